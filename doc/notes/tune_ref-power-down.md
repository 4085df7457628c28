# tune_ref: the references were not at their working levels after a power-down (TM-1)

**Symptom.** From a long power-down (bench tune, RSTN at 0.1 us) the one-shot pass set codes
25, 7, 3 and 58 at tt, ss_cold, ss_hot and ff_cold. Just before RSTN, VCM_M sat 720 mV above
0.6 VDD at tt, and the tuning blocks drew 0.02 uA.

**Cause.** EN_M low opened the VCM_M divider and the followers' gate string, so VCM_M drifted
to VDD and needed about 0.8 us after the enable against the 13 periods before the first trial.
Three more slow paths showed up once the divider and string stayed on. The followers' current
sources were biased from VBNM, which came up about 0.3 us after the enable while the followers'
sinks were on at once, so VH and VL fell by 0.4 V. With the followers off, their n-wells leak
VH and VL toward VSS, and the lines' climb at the enable kicked GH and GL through the
followers' gate-to-source and gate-to-well capacitance (0.34 pF each), which took about 0.15 us
to recover. And the corrector, injecting at the top of a resistive string, moved Vs by a fifth
of what it moved VMID, ran out of range at ss_cold (VMID 119 mV above VCM_M, 264 mV once its
tail was halved), and read VMID, which floats in power-down.

**Fix.** Everything that sets a level is always on: the VCM_M divider (2.5 uA, 0.16 us), the
gate string, the followers' bias diode (one VBN unit) and the corrector, whose tail moved to the
filter's VBN. The string is fed from BP at GH, R3 sets GH - GL, and the corrector sinks at GL,
so it moves both gates and leaves Vs alone. It reads RM, the middle of two always-on replicas of
the followers (a hundredth of their size and current), not VMID. EN_M low opens the followers'
sources and drains and holds VH and VL at RM. Small capacitors from each line to the other
follower's gate cancel half of the gates' coupling to their own line.

| bench tune (long power-down) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code, before | 25 | 7 | 3 | 58 |
| code, pass 1 / pass 2, after | 24 / 24 | 10 / 10 | 1 / 1 | 57 / 57 |
| tune_trial's warm code_cross (tt on this tree, the rest before the tail switch grew) | 24.39 | 10.71 | 1.62 | 58.15 |
| settle_vs_pct | 0.010 | 0.044 | 0.053 | 0.001 |
| settle_vcm_mv | -0.015 | -0.024 | -0.025 | -0.005 |
| settle_vmid_mv | -0.02 | 0.33 | 0.31 | -0.06 |
| pass_diff_pct | -0.021 | 0.098 | -0.145 | -0.016 |
| idd_pd_ua (before: 0.02, 0.004, 0.05, 0.01) | 26.6 | 23.4 | 24.3 | 29.5 |
| VMID above VCM_M, powered down (vmid_pd_mv) | 25 | 77 | 53 | 1.3 |

Bench tune_start at tt went from -0.071% to +0.030% and at ss_hot from 0.37% to 0.46%.

From power-on (bench tran) the codes were 24 at tt and 10 at ss_cold in both ranges, and the
references missed badly at the first RESET: settle_vs_pct 0.226% and 2.62%, settle_vmid_mv 1.1
and 38.6 mV, settle_vcm_mv -0.15 and -0.50 mV (tune_cm_step 48.7 and 40.4 mV). The hold on VH and VL comes from RM through the
replicas' 500 kOhm pair, which is still climbing when RSTN rises (1.117 V at 3.1 us at ss_cold,
against 1.049 V after a long power-down), and the corrector's loop at ss_cold, with GL's
311 kOhm and about 2.3 pF, takes about 0.3 us, so the enable's kick on VMID (+120 mV) was not
gone by the first RESET.

**Still open.** Both passes agree at every corner, so the code that differs from the warm code
(ff_cold, one LSB low; tt did too until the tail switch grew) is not a settling error. A trial's start level depends on the
previous trial's end, because the reset's pull on VH and VL still shows on the gates at the end
of RESET, and tune_trial repeats one code while a pass comes from another; at tt the crossing
is only 0.34 code above 24. At ss_hot and ss_cold Vs still carries the enable's kick at the
first RESET (0.053% and 0.044% against 0.05%), and pass_diff_pct is -0.145% at ss_hot and 0.098%
at ss_cold, which
(with the full neutralisers) was mostly in the first trial's ramp, not its start level. A lower
resistance in the gate string (more always-on current) or a corrector with more gain than the
present 5 to 9 would attack both; the budget leaves about 10 uA. Failing that, the settling
count must grow (DONE within 3.5 us allows up to 45 settling periods).

## From power-on: the hold and the gates' common mode (TM-1, continued)

**Symptom.** From the supply ramp (bench tran, RSTN at 3 us) the references missed at the first
RESET on this tree: settle_vs_pct 0.23% at tt and 2.6% at ss_cold, settle_vmid_mv 38.6 at
ss_cold. In power-down VH and VL sat at 1.117 V at ss_cold and were still climbing at RSTN,
against 1.05 V after a long power-down.

**Cause.** Two slow paths. In power-down RM holds VH and VL, about 6.7 pF at ss_cold (read from
the lines' climb), and RM sat 250 kOhm from the replicas, which sourced only 4 uA between them.
The lines slewed until about 2.5 us, and the corrector, with that 1.7 us pole inside its loop,
overshot and was still pulling the gates down at RSTN. The second path showed once the hold
was fast. GH's decoupler went to VSS, so GH followed the corrector's moves of GL only through
R3 (about 0.1 us), and the gates' common-mode settling after the enable's kick appeared as an
error in GH - GL, which is Vs. That left settle_vs_pct at 0.049% at tt and 0.062% at ss_cold.

**Fix.** The replicas are a fortieth of the followers (W=10, 6.25 and 3.75 uA from BP) and sit
60 kOhm from RM, so RM with the lines settles with about 0.2 us and the hold is at its level
by 2 us at ss_cold. GH's 1.8 pF decoupler sits across R3, from GH to GL, so that the corrector
moves both gates at once. The always-on current grew by 6 uA.

| bench tran (power-on) | tt | ss_cold |
|---|---|---|
| settle_vs_pct, before / after | 0.226 / 0.035 | 2.62 / 0.048 |
| settle_vmid_mv, before / after | 1.1 / -0.28 | 38.6 / -0.65 |
| settle_vcm_mv, before / after | -0.15 / -0.006 | -0.50 / -0.018 |
| code (both ranges), before / after | 24 / 25 | 10 / 15 |
| tuned_err_low_pct / tuned_err_high_pct, after | -0.75 / -1.24 | -2.03 / -1.99 |
| tune_cm_step (mV), before / after | 48.7 / 48.8 | 40.4 / 39.7 |

With the replicas alone (GH's decoupler still to VSS) bench tran gave settle_vs_pct 0.049% at tt
and 0.062% at ss_cold. The code at ss_cold moved from 10 to 15 (bench tune gives 14, one LSB apart). Bench tune (long power-down, no samples) after both changes:

| bench tune | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code, pass 1 / pass 2 | 25 / 25 | 14 / 14 | 6 / 6 | 55 / 55 |
| settle_vs_pct | -0.006 | -0.007 | 0.019 | -0.004 |
| settle_vmid_mv | -0.16 | -0.54 | -0.57 | -0.02 |
| pass_diff_pct (before: -0.001, 0.086, 0.076, -0.021) | 0.003 | 0.040 | 0.056 | -0.016 |
| idd_pd_ua (before: 23 to 30) | 32.7 | 29.2 | 30.2 | 35.6 |
| vmid_pd_mv | 26.7 | 80.4 | 55.0 | 3.1 |
| err_pct | 1.24 | 0.72 | 1.52 | 0.51 |

The replicas' lower resistors move RM, and with it the working VMID, about 10 mV down: in a
scratch copy of the tuning blocks from power-on, VMID sat 24 mV above VCM_M at tt (33 before)
and 75 mV at ss_cold (85 before). VMID is the master's CMFB reference, so the master's node
common mode moves down by the same.

GH's decoupler across R3 moves bench tune_start's start error (after / before, no samples):
0.074 / 0.025% at tt, 0.49 / 0.46% at ss_hot, -0.18 / -0.16% at ss_cold, -0.058 / -0.042% at
ff_cold. Bench tune_trial at tt gave code_cross 25.064 against 25.091 before. With the planted fault
settle_quarter applied, bench tune gave settle_vs_pct 7.2% and 5.5% and settle_vmid_mv 27 and
26 mV at tt and ss_hot, but the same codes (25 and 6), so tune_low no longer catches it.

**Still open.** Vs in bench tran still settles with about 0.15 us after the enable at ss_cold
(0.048% at the first RESET), slower than in bench tune, where VBN is bias_tree's alone. The
followers' current sources hang on BP, and BP on the filter's VBN, which the enable steps by
21 to 39 mV. pass_diff_pct at ss_hot is 0.056% against 0.05%. The enable's step on VBN comes
mostly from the master's own bias branch and tails, whose channels lose charge as their drains
rise, and the power-down step from the same charge coming back. A capacitor from VBN to a node
that swings against them (falling fast at the enable, rising slowly with TE at the power-down)
would cancel both; it is not tried.
