# Bench tran timed out in CI

**Symptom.** In the clean-clone `.ci/run` of commit 6775e83, bench tran had not finished after
30 minutes at any corner, so rows func_tt, func, startup, idd, tune_done and tune_cm_step gave no
value and the run ended SIGNOFF FAIL. The configuration gives the bench 100 minutes, but
benches/sim.py stopped every ngspice process after its own 30.

**Cause.** Each range ran 16 us of the whole circuit at a 1 ns maximum step with the Sparse
solver, about 16 CPU-minutes a process at tt on a loaded machine. Most of the record was waiting:
2 us of ramp, 2 us of reset, and 10 us after DONE for an idle window and a 4 us fit. The loop
itself is 2.1 us. Two things set the cost of what is left. XSPICE holds trtol at 1, so the
truncation error, not the maximum step, sets most steps, and every corner of the CLK pulse is a
breakpoint after which the step starts again from a tiny value, which comes to about 50 steps a
clock period.

**Fix.** Each ngspice process now gets the bench's `minutes` from the configuration, and the
deck is cut to what each figure needs (7.5 us, timeline below). It runs KLU with a 2 ns maximum
step and reltol 2e-3, CLK starts two periods before RSTN and stops two edges after DONE.

| time (us) | what happens |
|---|---|
| 0-1 | VDD and IBIAS ramp from 0 V, RSTN low |
| 2.906 | CLK starts, two periods before RSTN |
| 3 | RSTN rises, 2 us after the supply settles |
| about 5.04 | DONE, then its 1 us common-mode window |
| 5.13 | CLK stops |
| 5.85-6.16 | idle window: supply current and node common modes |
| 6.2 | tones start |
| 6.5-7.5 | 1 MHz gain fit, one period |

The two processes together went from 1877 to 773 CPU-seconds at tt, and at ss_cold from about
1850 to 645 (the low range alone 927 before), on a machine shared with other runs. The figures
held: the same code and DONE in both ranges, the gain within 0.002 dB, the common-mode step
within 0.05 mV at tt and 0.2 mV at ss_cold. A run at a 1 ns maximum step gave the same figures
as the 2 ns one at tt, low range. With every controller line 0 in reset, starting CLK two
periods before RSTN and reltol 2e-3 took a range at tt from 194 to 145 CPU-s, with the gain
within 0.0005 dB, the common-mode error and step within 0.003 mV and the same code against the
default tolerance. In the CI run of commit ba67187 the bench took about 24 CPU-minutes over the
four corners. The idle window now sits 0.8 us after DONE
instead of 3 us, where idd still decays by a few uA and the node common mode drifts by about
0.1 mV, so idd reads 1.933 mA against 1.930 at tt and cm_err 1.55 mV against 1.64.

**Traps met on the way.**
- `set xtrtol=7` cut the steps by 40%, but the pass then ended at code 30 instead of 24. Leave
  trtol at 1 in any deck with the logic.
- A 4 ns maximum step lowered the high range's 1 MHz gain by 0.004 dB against 2 ns and 1 ns
  (the fit's own scatter is 0.001 dB), so 2 ns it is.
- tune_ctrl's outputs read 0 until its first clock edge, and PD_M is active high, so a CLK that
  starts just before RSTN leaves the master running through the whole reset, a state the
  product never has. The code then came out 24 instead of 23. CLK therefore starts 0.5 us after
  the supply settles, as it always did; the clock during reset costs about 15% of the
  iterations. Now that every controller line is 0 in reset, CLK starts two periods before RSTN.
- reltol 5e-3 in bench tune's loop deck moved the code from 25 to 23 at tt, where 2e-3 held it
  within 0.05 mV of the default run at every strobe.
- Slower CLK edges (1 ns) and a tanh-shaped clock without breakpoints both took more Newton
  iterations in all: the first added steps, the second had fewer steps but more iterations on
  each.
