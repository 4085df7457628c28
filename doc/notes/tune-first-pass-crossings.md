# The first pass at the crossings

**Symptom.** In the crossings run of 2026-12-25 (`make crossings` on the sources of commit
a9c0919, doc/crossings.md), row tune_first_pass (V_d - Vs at the first trial, code 32, of the
first pass against the second pass, bench tune, TRACK high) read -0.061% of 2 Vs at
ss_cold_rc_typ, -0.070% at ff_hot_low_vdd and -0.090% at ss_cold_rc_low, against +-0.05%. It
read +0.026% at ff_cold_rc_high, and -0.040 to +0.020% at the lock's four corners in the CI run
of the same commit. Both passes kept the same code at every crossing (29, 37, 50 and 17), the
same as bench tran's, and the tuned corner was within -2.4 to +2.2%. Rows tune_settle_vs,
tune_settle_vcm and tune_settle_vmid held at every crossing, so the references were settled at
the first RESET.

**How it was measured.** A copy of the loop deck (gm_cell and cmfb_amp extracted, the rest schematic) that signoff wrote for bench tune at
ss_cold_rc_low, run by hand with plain ngspice (SPICE_USERINIT_DIR set to signoff's `spice`
folder), with one line added to write the node's common mode. The split below uses the bench's
own settle.strobe_margin; this rerun gives -0.082% where the bench printed -0.090%, as the edges
here are found on the raw record's samples.

| part, first pass less second (ss_cold_rc_low) | % of 2 Vs |
|---|---|
| start level (V_d + Vs at the end of RESET) | -0.007 |
| Vs at the end of RESET (enters with a minus sign) | -0.074 (Vs 0.26 mV lower) |
| ramp over A and B | -0.154 (0.53 mV of 409 mV) |
| Vs at STROBE | -0.005 |
| total | -0.082 |

VBN was the same in both passes to 0.01 mV, and the node's common mode at the end of RESET
was 1019.4 mV against 1019.8 mV.

## Cause, as far as it was followed

Two parts make the miss. The reset lines carry Vs 0.26 mV low at the end of the first RESET,
which is the load of the first RESET on lines that had idled (the same mechanism as row
tune_start's, note "tune_start: the reset lines are still settling at ss_hot, code 63"). The
larger part is the first trial's ramp, 0.13% smaller in the first pass. One difference between
the passes fits it (attempt 1 below moves it): PREN_M rises with the first RESET, so in the first
pass the plates of the bank lines that code 32 leaves off start to float from VSS at that
moment, while in the second pass they float from the levels the first pass left them at. The
switches' drain junctions then sit at other voltages, and the node's capacitance differs a
little (the mechanism of review case RF-11, much smaller). Review case RG-2 (the preset slows
the master's CMFB during the settling count) is a second candidate.

## Attempts

1. **PREN_M three periods before the first RESET** (edge 13 instead of 16; in the controller a
   second compare on the settling counter, the same 48 flip-flops). In hand runs of copies of
   bench tune's loop deck with the changed RTL compiled in, tune_first_pass became -0.011% at
   ss_cold_rc_low (from -0.082% in the same kind of run), +0.009% at ss_cold_rc_typ and +0.018%
   at tt, with the same codes (50, 29, 24). Built into the product, `signoff sim
   signoff/vireo_ladder.toml tune tran --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on the
   sources of commit 28315d0 with the change gave tune_first_pass -0.036 to +0.028% at the
   lock's corners, but two rows broke: at ss_hot bench tune's first pass kept code 5 while its
   second pass and bench tran kept 6 (the codes of the two benches differ again, review case
   RF-11), and tran_settle_vs read -0.058% at ss_cold (limit 0.05%; -0.023% before). The
   release switches every unit line of the master's banks while the references are still
   being judged, and a release earlier than the first RESET lets the off lines' plates start
   from a level that depends on the last settling periods. Reverted; the logic bench and the
   flow were run again on the reverted sources (failures = 0; the slacks as in CI).

## Status

Open, on signoff/pending (first_pass_crossings), after one attempt. The next attempts would
leave PREN_M at the first RESET and look at the ramp itself: the first trial's dV taps and the
reset lines' load in the first RESET (the same lines as row tune_start's), and the off lines'
plates, saved in the deck, in the first pass against the second.
