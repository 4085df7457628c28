# cap_bank: range ratio residue 1.98% at ss_cold once the trim arrays were in

**Symptom.** The first trimmed banks (63-unit arrays in both halves, each unit's bottom plate
estimated on its own, 2.5 fF of plate and strap a unit, switches at 28 um/pF), predistorted at
tt, gave node_cap_ratio 1.98% at ss_cold in block bench node_cap (code 0; 1.37% at R0, 0.92% at
code 63), against 0.60% at tt and 0.54% at ff_cold. The limit is 1% at codes 0, R0 and 63.
Before the arrays the same row read 0.73% at ss_cold.

**Cause.** The predistortion makes the switched half equal to the fixed half plus the node's
parasitics at tt, and it does so with MIM. The parasitics do not follow the MIM corner
(cap_mim_m3_1 moves 2.00 to 2.23 fF/um2 and its edge term 0.15 to 0.245 um at cap high), so the
ratio C_low / C_high drifts by about (s - 1) D / 2 C_high, with s the MIM scale and D the
capacitance in the high range that is not MIM. The arrays added to D: in the high range every
unit of the switched array and every unit of the fixed array that is off hangs on the node
through its plate's parasitic and its switch's off capacitance (about 5% of a unit each, 126
units at code 0), besides the cells' own parasitics and the switched base's off capacitance
(0.10 pF). Code 0 is the worst case because C_high is smallest there (0.71 of R0). The three
nodes move alike in every run (at ss_cold within 0.1% of each other), although V1 carries three
cells and VL two, so the banks set the drift. With the array plate estimates set to zero as a
test, node V1's code-0 ratio at ss_cold still moved 1.09% off its tt value, against 1.38% for
the worst node with them, so the cells and the base switches alone use most of the 1% budget
at code 0.

**Fix.** Three changes, none of which eases the row:
- The units of one line share one met3 bottom plate (capm pitch w + 0.84 um) with one strap to
  the line's switch, as they would be drawn. The estimate falls to about 1.2 fF a unit.
- Switches at 25 um of width per pF switched: omega Ron C of the TH lines is 0.0044 at 19.2 MHz
  and of the TS lines 0.0022 at 9.6 MHz at ss_cold, and the base switch is 8.46 Ohm there
  (block bench cap_bank, `wrc_th_max`, `wrc_ts_max`, `ron_ohm`).
- scripts/predistort.py takes `--low-shift-pct`: the low range is sized 0.46% under its corner
  target at tt, which centres the residue between the cap-high and cap-low corners.

node_cap at the four corners after the fix: 0.17% at tt, 0.98% at ss_cold, 0.56% at ss_hot and
0.98% at ff_cold (worst code in each case, code 0). The price is the low range's corner at tt,
9.642 MHz instead of 9.60 (bench ac), and the corner ratio, 1.990 at tt and 1.982 at ff_cold
against 2.000 and 1.989 before. The row holds with about 0.02% to spare, and trim_range_low
reads 0.716 at ff_cold against 0.72, so the two rows leave little room to trade: a smaller
array would relieve node_cap_ratio and break trim_range_low.
