# Whole filter: ratio 1.88 before the banks were predistorted

**Symptom.** The first whole-filter run of bench ac at tt (schematic, nominal banks 5 + 5 pF on
V1 and V3, 7.5 + 7.5 pF on VL) gave fc 9.098 / 17.131 MHz, ratio 1.883: corner_high and ratio
missed.

**Cause.** The parasitics on each node (two or three cell drains, one or two cell inputs, the
CMFB sense network's 200 fF capacitors, whose midpoint is a virtual ground for the differential
signal, the switched half's off capacitance and the wires) add about 0.64-0.68 pF per side in
the high range (block bench node_cap at tt): 13% of 5 pF, against 6% of the low range's 10 pF.

**First fix, withdrawn.** The node-equation model (vireo_meas.ladder) was fitted to the ac
response to read each node's effective capacitance. Without an output pole the fit left 0.17 dB
rms and read a negative parasitic on VL; with the output stage's time constant added it fitted to
0.001 dB and the banks it sized gave fc 9.583 / 19.119 MHz, ratio 1.995. A test then showed that
the fit cannot be trusted for single nodes: the response is a cubic (four coefficients) against
seven unknowns (three time constants, three node losses, a gain) and is symmetric in V1 and V3,
so many node sets fit exactly, and the per-node parasitics it printed (0.59 pF on V1 and V3,
0.79 pF on VL) were one of them, not a measurement.

**Fix.** The block bench node_cap measures each node directly in the whole filter: the other two
nodes are held at ac ground by 1 F (open at DC), a differential current goes into the node, and
the admittance gives its capacitance and conductance per side in each range. scripts/predistort.py
takes those and the cell's gm, finds the time constants that put each range's corner on target
with the measured losses (the ladder's 2:3:2 ratios), and corrects its aim by the small offset
between the node equations and the transistors (0.3-0.5%: the cells' excess phase and the output
stage, which the node equations leave out). After one pass at tt: fc 9.593 / 19.184 MHz, ratio
2.000; a second pass moved no unit by more than 0.01 um. The low-to-high capacitance ratio of
every node is now a row of its own (node_cap_ratio, within 2.00 +-1% at every corner).

**On the extracted core.** With gm_cell and cmfb_amp extracted, the banks sized on the schematic
gave fc 9.42-9.57 / 18.70-18.99 MHz at tt (8 samples), ratio 1.975 at ff_cold, and a node
capacitance ratio 1.36% off 2.00 at ff_cold (row node_cap_ratio, limit 1%). The drawn cells
carry more than the schematic's estimates: 0.72-0.78 pF of parasitics per side in the high range
(block bench node_cap at tt), against 0.64-0.68 pF. One pass of scripts/predistort.py on the
extracted runs at tt gave the banks now in cells/vireo_ladder.sp: fc 9.59 / 19.18 MHz at tt,
ratio 1.992-2.006 and node capacitance ratios within 0.73% at the four corners.
