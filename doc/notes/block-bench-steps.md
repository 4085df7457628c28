# Block benches: the latch and the figures at coarse time steps

**Symptom.** To cut the CPU time of the tuning blocks' benches, tune_trial was first run with a
largest step of 0.5 ns and of 1 ns instead of the print step of 0.05 ns (KLU, ngspice's default
trtol of 7). At R0 and tt the comparator then answered 0 with V_d 3.1 mV above Vs, where the
0.05 ns run answered 1. With 2 ns it answered 1 again, but Vs at the strobe moved by 0.1 mV and
start_err_pct from -0.085% to -0.059%. In tune_start, 0.5 ns steps with trtol=1 read the start
error 0.004% of 2 Vs lower than 0.05 ns steps (-0.0754% against -0.0714% at tt, code 0).

**Cause.** Two separate ones. The StrongARM latch resolves a few mV from a symmetric reset
state, and with trtol 7 the truncation-error control lets the step grow across the first part
of the regeneration, so the integration error decides. The start error is read 0.5 ns after
RESET_M falls, while the node still rings from the switches' charge. Between two 0.5 ns points
the measure interpolates linearly through that ring.

**Fix.** The transient benches (tune_trial, tune_start, tune_cmp) run with `trtol=1` and a
largest step of 0.5 ns (0.2 ns in tune_cmp), and a bench-only PWL source puts breakpoints at
every instant that a figure reads, so no read value is interpolated. Checked against a run at
half the step and against the old 0.05 ns deck (plain ngspice runs, on 2026-12-25, of the decks
that signoff wrote, with only the step and the breakpoints changed):

| figure | 0.05 ns, trtol 7 (old) | 0.05 ns, trtol 1 | 0.25 ns, trtol 1 | 0.5 ns, trtol 1 |
|---|---|---|---|---|
| tune_start start_0_pct, tt | -0.07154 | -0.07144 | -0.07168 | -0.07130 |
| tune_start start_24_pct, tt | -0.07015 | -0.07015 | -0.07034 | -0.06969 |
| tune_start start_63_pct, tt | -0.02418 | -0.02437 | -0.02418 | -0.02468 |
| tune_trial start_err_pct, ff_cold | -0.18986 | -0.16810 | -0.16849 | -0.16832 |

The old deck's trtol was its own error at ff_cold: Vs is read 5 ns after the strobe edge, when
the latch fires and kicks VH and VL, and the old run read it 0.09 mV high. Note that Vs itself
moves 0.8 mV over the trial at ff_cold (227.73 mV at the end of RESET, 226.92 mV at the
strobe), so start_err_pct there depends on that choice of instant.
