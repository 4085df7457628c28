# tune_ref and tune_master: the one-shot code came from unsettled references (TM-1)

**Symptom.** From a long power-down (bench tune, RSTN at 0.1 us) the one-shot pass set codes
25, 7, 3 and 58 at tt, ss_cold, ss_hot and ff_cold, while tune_trial's warm crossing codes were
24.6 and 10.8 at tt and ss_cold. Just before RSTN, VCM_M sat 720 mV above 0.6 VDD at tt and the
tuning blocks drew 0.02 uA.

**Cause.** EN_M low opened the VCM_M divider and the followers' gate string, so VCM_M drifted to
VDD, and the master's node fell to 0 V. After the enable VCM_M needed about 0.8 us against the
13 periods before the first trial. Two more slow paths showed up once those were fixed. The
followers' current sources were biased from VBNM, which came up about 0.3 us after the enable,
while the followers' sinks were on at once, so VH and VL were pulled down by 0.4 V. And with the
followers off, their n-wells leak VH and VL toward VSS, so the lines' climb at the enable kicked
GH and GL through the followers' Cgs by about 25 mV, which took about 0.15 us to recover.

**Fix.** In tune_ref the VCM_M divider (4.9 uA, 0.16 us) and the gate string (about 9 uA,
3.6 pF a gate) are always on. The corrector reads a small always-on replica follower on the
string's midpoint instead of VMID, with its tail on the filter's VBN, so it holds its working
level in power-down and never sees the reset's steps. The followers' bias diode runs at 2.5 uA
from VBN all the time, and EN_M low opens the followers' sources and drains, with VH and VL
held at the replica's level. In tune_master EN_M low cuts the cell's tails at their sources
(600 um switch, 0.8 mV at 220 uA), joins P to N and holds them at 0.6 VDD from a divider of the
master's own (4.9 uA).

| bench tune, tt / ss_cold | before | after |
|---|---|---|
| code (warm crossing of the same tree, tune_trial) | 25 / 7 | 24 / 10 |
| idd_pd_ua | 0.022 / 0.004 | 33.9 / 26 (about) |
| settle_vs_pct | not measured | -0.063 / -0.133 |
| settle_vmid_mv | not measured | 0.16 / 6.9 |
| pass_diff_pct | not measured | 0.012 / 0.075 |
| vbn_step_en_mv | not measured | -51.5 / 3.1 |

**Still open.** At ss_cold the settling rows miss. The tail switch's slow driver turns the
master's tails on 0.2 to 0.3 us after the enable, and VBN dips by 30 mV. The corrector's tail
sits on VBN, so the dip moves RG, which moves Vs by about 14 mV, and that recovers with the
string's time constant only just before the first RESET. The corrector still saturates at
ss_cold (VMID about 180 mV above VCM_M), so its loop does not speed that recovery.
