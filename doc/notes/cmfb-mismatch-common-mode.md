# CMFB: node common mode under mismatch (RV-1) and its static error (R3-2)

**Symptom.** With 30 fixed-seed mismatch samples (block bench cm_offset, schematic), the largest
node common-mode error reached 65.3 mV at ff_cold (sigma 16.3 mV) and 50.4 mV at tt, against the
50 mV of row startup. Without mismatch the error was +12 mV at tt and +28 mV at ff_cold, above
the plan's 20 mV (R3-2).

**Cause.** Two things added up. The fixed loads of all 14 half-cells mirror one PMOS diode fed
by one NMOS unit (bias_tree xmp0, xmn1), so that single draw moved every node together. And the
CMFB loop had little DC gain (amplifier gm bounded by 2.7 kOhm of degeneration, a 14 kOhm diode
on VCTL), so each uA of load-to-tail imbalance gave about 10 mV. The nominal error also moved
by about 30 mV between the corners, because the mirror ratio 12/6.3 put the diode and the
steered loads in different model bins.

**Fix.** The VBP reference is four repeated units (four NMOS units into four PMOS diodes, 40 uA).
The amplifier runs at 50 uA with a W=16 pair and 1.4 kOhm per side, and its diodes take the
steered loads' geometry (W=11.1 against 12, L=2, three fingers, one bin), which centres the
nominal error. The attempts, each on the whole filter (cm_offset with 30 samples, cmfb for the
phase margin, both through `signoff sim` on the schematic):

| change | tt, 30 samples | ff_cold, 30 samples | cmfb PM, ff_cold high |
|---|---|---|---|
| as found | 50.4 mV | 65.3 mV (sigma 16.3) | 66 deg |
| VBP from four units | 47.2 mV | 62.2 mV (sigma 10.3) | 66 deg |
| and pair W=8, 1.4 kOhm | 34.4 mV | 44.5 mV | 56 deg |
| and pair W=16, 1.0 kOhm | 27.6 mV | 36.0 mV | 51 deg (fails 55) |
| 60 uA, diode W=12 (N = 1), pair W=16, 1.4 kOhm | 44.6 mV | 52.5 mV | 71 deg |
| 50 uA, diode W=12 | 35.7 mV | 25.9 mV (ss_hot 46.9) | 73 deg |
| 50 uA, diode W=11.1 (built) | 24.1 mV | 34.9 mV | 70 deg |

More gain alone costs phase margin one for one, because the crossover moves towards the VCTL
pole; the larger amplifier current lowers the diode's impedance (7.8 kOhm at tt), which pushes
that pole out and buys the margin back. Without mismatch the built design reads -1.6 (tt),
-11.3 (ss_cold), -12.1 (ss_hot) and +9.7 mV (ff_cold), so R3-2's 20 mV is now met (row
cm_static). The rows cm_mismatch (30 samples at each corner) and cm_static keep both cases. With the core
drawn and extracted, the worst corner moved to ss_cold (32.3 mV against 30.5 mV at ff_cold), so
the row runs its samples at all four corners.
