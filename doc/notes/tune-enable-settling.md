# tune_master: the enable pulled the master's node down and kicked VBN

**Symptom.** After commit 8b47e0f two settling rows missed. tune_first_pass (V_d - Vs at the
first trial of the first pass against the second pass, bench tune) read 0.099% of 2 Vs at
ss_cold and 0.063% at ss_hot. tran_settle_vs (Vs at the first RESET against the pass's end,
bench tran, from the supply ramp) read 0.137% at ss_hot. Both limits are 0.05%. In bench tran
at ss_hot Vs jumped to 265.7 mV at the enable and crept down to 244.4 mV, while bench tune, from
a long power-down with only bias_tree on VBN, settled in time.

**How it was measured.** The causes and the attempts come from plain ngspice runs of scratch
copies of the decks that signoff wrote for bench tune (ss_cold unless named) and bench tran
(ss_hot, low range, stopped at 5.1 us), with tune_master edited in the copy and more nodes
saved. The figures were computed with the benches' own functions (settle.strobe_margin and
settle.reference_errors), and the unedited copies reproduce the signoff figures exactly
(0.0994% and 0.1366%).

## Cause

The master's tails sit on VBN, so they conduct as soon as HE puts the pair's gates at VMID,
which happened at the enable. The loads wait for the own bias branch (VBPM about 40 ns) and
the CMFB for VBNM (about 70 ns), and KC starts near 1.36 V with the steered loads off. At
ss_cold the node's common mode fell from 0.97 to 0.51 V in the first 67 ns. The CMFB then
slewed it back, overshot to 1.05 V and was still moving by 70 mV/us at the first RESET. Just
before that RESET the common mode sat at 1042 mV, against 1020 mV at the same point of the
second pass. The first pass's error splits as follows (ss_cold, % of 2 Vs):

| part | before | after the fix |
|---|---|---|
| start level (V_d + Vs at the end of RESET) | +0.075 | +0.005 |
| Vs at the end of RESET | +0.106 | +0.074 |
| ramp over A and B | -0.119 | -0.143 |
| Vs at STROBE | +0.037 | +0.031 |
| total (pass_diff_pct) | +0.099 | -0.033 |

In bench tran the same enable kicks the filter's VBN. The tails' channels and the master's
bias branch give charge to VBN as their drains rise. On the bench's VBN (bias_tree only) that
is a 15 to 21 mV step that decays with about 40 ns. On the whole circuit the filter's tail gates
hold it at a few mV, and it took about 0.4 us to leave (ss_hot: +6.6 mV at 3.12 us, +3.4 mV at
3.25 us, +1.4 mV at 3.4 us), with a second bump about 0.1 us after the first. tune_ref
makes Vs from xig's current, which mirrors BP, which mirrors one VBN unit, so Vs followed VBN
and was still 0.7 mV high at the first RESET. The 0.1 us of GH - GL across R3 adds its own lag.
With the bias branch kept on, VBN's rise at the enable was still +4.2 mV. With the pair's
gates held at VMID it was +3.5 mV, and only with both did it fall to +0.9 mV, so the tails and
the bias branch both feed it.

## Attempts

| variant | tune_first_pass, ss_cold | tran_settle_vs, ss_hot |
|---|---|---|
| as built (8b47e0f) | 0.099 | 0.137 |
| 1. 50 fF from VBN to a line that falls with EN_M | 0.109 | 0.062 |
| 2. HE waits for VBNM, no capacitor | -0.035 | 0.147 |
| 2b. HE waits for VBPM, 50 fF to that ready line | 0.053 | not run |
| 3. HE waits for VBNM, 50 fF from VBN to RDYB (kept) | -0.033 | 0.006 |
| 3 with 40.5 fF | -0.033 | 0.033 (ss_cold -0.015) |

The capacitor in attempt 1 took back the first kick (tune, ss_cold: +13.9 mV at 12 ns became
+1.3 mV). However, the master's common-mode dip stayed, and so did the slow part of VBN's bump
in bench tran. Attempt 2 removed the dip, but the tails now turned on alone about 90 ns after
the enable and their kick was left in full (+9.4 mV on the bench's VBN). Waiting for VBPM (2b)
turned the tails on before the CMFB, and the common mode dipped again (0.83 V). As a
diagnostic, two more settling periods (settling count 18) with the design as built gave 0.074%
at ss_cold. That is not a fix, because DONE must stay 40 periods after RSTN, but it showed that
the first trial's error was not only a slow tail.

## Fix

The pair's gates now wait for the master's own bias. RDYB is pulled up by a weak pfet and
pulled down by an lvt nfet on VBNM, and it replaces PD in HE's NOR. In power-down VBNM is held
at VSS, so RDYB is high and HE is low as before, and the detector draws nothing (idd_pd_ua is
unchanged). After the enable the loads come up first and lift the node to 1.2 to 1.3 V. Then the
tails turn on, and the CMFB, already biased, brings the common mode back in its linear range.
Before the first RESET it sits at 1022 mV, 2 mV from the second pass.

RDYB falls at the moment the tails take their charge from VBN, so 50 fF from VBN to RDYB gives
most of it back. On this branch, without the slow power-down of main, RDYB's slow pull-up
(L = 8) returned the charge at the power-down while the tails released theirs, the power-down
step on VBN halved, and tune_cm_step fell from 39 to 54 mV to 14 to 18 mV over the corners.
On main that timing no longer holds (last section).

| bench tune, before / after | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| pass_diff_pct | 0.0048 / -0.0034 | 0.0994 / -0.0325 | 0.0627 / 0.0148 | -0.0143 / -0.0245 |
| settle_vs_pct | -0.0067 / -0.0142 | -0.0079 / -0.0254 | 0.0179 / -0.0058 | -0.0042 / -0.0071 |
| settle_vcm_mv | -0.004 / -0.003 | -0.013 / -0.008 | -0.017 / -0.014 | 0.000 / 0.000 |
| settle_vmid_mv | -0.17 / -0.13 | -0.55 / -0.41 | -0.59 / -0.44 | -0.03 / -0.02 |
| vbn_step_en_mv | 20.1 / 6.7 | 15.4 / -8.3 | 18.8 / 6.3 | 21.4 / 7.4 |
| vbn_step_done_mv | -13.8 / -6.4 | -11.1 / -4.8 | -11.3 / -5.9 | -16.8 / -7.0 |
| idd_pd_ua | 32.66 / 32.66 | 29.19 / 29.19 | 30.19 / 30.19 | 35.62 / 35.61 |
| code (both passes) | 24 / 24 | 14 / 14 | 6 / 6 | 55 / 55 |
| err_low_pct, err_high_pct (after) | 0.43, -0.09 | -0.72, -0.66 | -1.38, -1.52 | 0.51, -0.25 |
| supply_err_pct | 0.129 / 0.123 | 0.370 / 0.363 | -0.072 / -0.081 | 0.100 / 0.098 |

| bench tran, before / after | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| settle_vs_pct | 0.0349 / -0.0098 | 0.0485 / -0.0317 | 0.1366 / 0.0063 | 0.0041 / -0.0073 |
| settle_vcm_mv | -0.006 / -0.003 | -0.018 / -0.009 | -0.022 / -0.015 | 0.000 / 0.000 |
| settle_vmid_mv | -0.29 / -0.19 | -0.65 / -0.50 | -0.64 / -0.53 | -0.08 / -0.05 |
| cm_step_mv | 48.9 / 18.2 | 39.9 / 13.9 | 39.3 / 16.6 | 54.1 / 16.9 |
| done_us | 2.0426 / 2.0426 | 2.0434 / 2.0434 | 2.0432 / 2.0432 | 2.0423 / 2.0423 |
| code, low and high range | 25, 25 / 25, 25 | 14, 14 / 14, 15 | 6, 6 / 6, 6 | 55, 55 / 55, 55 |
| tuned_err_high_pct | -1.24 / -1.24 | -0.66 / -1.99 | -1.52 / -1.52 | -0.25 / -0.25 |

tune_cm_step (at most 50 mV) was missing at ff_cold before the fix (54.1 mV). At ss_cold the
high range now keeps 15 where it kept 14, which moves its tuned error from -0.66% to -1.99%.
The lock sits on that boundary there (bench tune's lock_code_162 is 14.49), and bench tune
keeps 14 in both passes.

Commands: `signoff sim signoff/vireo_ladder.toml BENCH --corner CORNERS --samples 0 -j N`,
with BENCH tune or tran, on 8b47e0f (before, one run for each tune corner, one tran run at
ss_hot and one at tt, ss_cold and ff_cold) and on adee85a (after, one run of all four corners
for each bench).

The block benches hold EN_M high from the start, so they see only the new devices' loads. At
tt, before / after: tune_start 0.109 / 0.108% and tune_lock_supply 1.987 / 1.982% (both rows
missed before as well), tune_cap_ratio 0.0785 / 0.0785% and tune_master_pm 86.41 / 86.41 deg
(`signoff sim signoff/vireo_ladder.toml tune_trial tune_start tune_master_pm tune_cap_ratio
--corner tt --samples 0 -j 3`).

## Still open

The bias branch's own kick at the enable is left (+5 to +7 mV on the bench's VBN just after
the enable). The capacitor was sized with xmbs's present gate drive, which is being changed.
If that drive changes when VBNM comes up, and with it the moment RDYB falls, the capacitor
must be checked again. tran_settle_vs moves by about +0.003% a fF at ss_hot and +0.002% a fF at
ss_cold (attempt 3 at 40.5 fF). 50 fF leaves ss_cold at -0.032%, the nearest to the limit.

The first pass still differs from the second by up to 0.033% (ss_cold). Most of this is in Vs
at the end of RESET and in the ramp, and we think it comes from the trials' history rather
than from settling.
The first RESET starts from V_d near 0 (a 226 mV step), while every later trial starts from
about +Vs (430 mV). The reset's pull on the followers' gates differs accordingly, and GH - GL
at the end of RESET is 0.39 mV lower in the first pass (ss_cold).

## On main, with the slow power-down

The figures above were measured on a branch without the slow power-down at DONE (note
tune_master-power-down). On main, with both changes and the controller's PREN_M (sources of
commit 8360a5a, `signoff sim signoff/vireo_ladder.toml tune tran --corner
tt,ss_cold,ss_hot,ff_cold --samples 0`):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tune_first_pass (%) | -0.008 | +0.020 | +0.013 | -0.040 |
| tran_settle_vs (%) | -0.012 | -0.023 | +0.024 | -0.017 |
| tune_cm_step (mV) | 19.0 | 12.0 | 13.9 | 24.1 |
| vbn_step_done_mv | +5.7 | +3.6 | +4.6 | +7.2 |

The power-down step on VBN has turned positive: RDYB rises within about 0.1 us and returns the
50 fF's charge before the tails release theirs (review case RG-3), so the capacitor is no longer
sized for the power-down. The enable's figures are as above.

