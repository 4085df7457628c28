# Whole filter: ratio 1.88 before the banks were predistorted

**Symptom.** The first whole-filter run of bench ac at tt (schematic, nominal banks 5 + 5 pF on
V1 and V3, 7.5 + 7.5 pF on VL) gave fc 9.098 / 17.131 MHz, ratio 1.883: corner_high and ratio
missed.

**Cause.** The parasitics on each node (two or three cell drains, one or two cell inputs, the CMFB
sense network's 200 fF capacitors, whose midpoint is a virtual ground for the differential
signal, the switched half's off capacitance and the wires) add 0.59 pF per side on V1 and V3 and
0.79 pF on VL. Against the high range's 5 pF that is 12%, against the low range's 10 pF 6%.

**First fix attempt, failed.** A fit of the node-equation model (three time constants, three node
losses, an output gain) to the ac response left 0.17 dB rms and read a negative parasitic on VL:
the model had no output pole, and the followers into their 1 pF (about 190 MHz, 5.8 deg at
19.2 MHz) were absorbed into wrong node time constants.

**Fix.** The model (vireo_meas.ladder) got the output stage's time constant; the fit then leaves
0.001 dB rms. scripts/predistort.py reads the fitted effective capacitance of each node, takes
the fixed halves down to land the high range on 19.2 MHz and sizes the switched halves for
9.6 MHz. After one pass: fc 9.583 / 19.119 MHz, ratio 1.995 at tt; a second pass moved no unit
by more than 0.01 um, so none was made.
