# Bench tran and bench tune set different codes: the banks' floating plates remember the ramp

**Symptom.** At tt bench tune sets code 24 and bench tran code 25; at ss_cold, after the
power-down change of commit 2f089e8, 14 and 15. The plan wants the same code from both.

**Cause.** Bench tune starts from the operating point (a long power-down) and bench tran from a
supply ramp. In the master's banks, the bottom plate of every array line that is off, and in
the high range that of the switched base, floats behind an open nfet. The operating point puts
those plates at 0 V, the leakage level. The ramp instead lifts them with the node through the
MIM, to about 1.0 V by the first trial (xb1's BPP, BHP9 and BSP9 read 0.997, 0.989 and 0.989 V
in a scratch copy of the loop deck started from the ramp, against -0.012 to -0.014 V from the
operating point). The off switches' drain junctions then see about 1 V less bias, so the node's
capacitance is lower. In plain ngspice runs of the two decks at tt, cut after the pass:

| deck | node slope over phase A, trials 1 to 6 (mV in 36 ns) |
|---|---|
| bench tran, from the ramp | 152.53, 184.66, 167.28, 159.43, 163.15, 165.10 |
| bench tune, from the operating point | 151.34, 182.96, 165.87, 158.47, 161.98, 163.96 |
| bench tune, started from the same ramp as bench tran | 152.39, 184.49, 167.16, 159.60, 163.31, 165.26 |

The pair's inputs, its sources, VBPM, KM and every bank line agreed within 0.3 mV between the
first two, and halving the largest step or the default reltol moved bench tran's slopes by
under 0.1%. So the master's capacitance is 0.6 to 0.9% lower after a ramp, about 0.6 code, and
at tt the last trial (code 25) sits 0.5 mV below Vs after the ramp against 3.7 mV below it
after a long power-down.

**Status.** Open, for the bank's owner. Both states are the product's own: after a ramp the
plates leak back to VSS over a time set by junction leakage. The filter's banks have the same
floating plates, so the filter's corner carries the same kind of history. A defined level on
an off line's plate (a small pull-up while its switch is open) would end it, but the bank is
part of the filter, which this issue leaves as it is. On signoff/pending as tune_tran_code.
