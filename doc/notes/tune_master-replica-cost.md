# tune_master: the replica of V1's parasitics took half of bench tune's loop run

**Symptom.** Bench tune's loop deck took 113 to 127 CPU-s at tt (Sparse, 1 ns step, 2.7 us), so
bench tune, with its 60 mismatch samples, was near half of the CI budget alone. Without the
master's five dummy gm_cells and its second cmfb_amp the same deck took 60 CPU-s.

**Cause.** The count of devices, not a floating node. Each gm_cell and cmfb_amp simulates its
extraction (64 and 23 MOSFETs with their wire capacitors), so the replica was about 340 of the
deck's 900 MOSFETs. With and without it, ngspice took the same steps (7006 against 6984 accepted
timepoints, 27306 against 27085 iterations): the loss was all in device load and matrix
factoring (80 against 43 s of load). The dummy cells alone cost 53 CPU-s, the second cmfb_amp
10 CPU-s (each taken out on its own, plain ngspice runs of the deck that signoff wrote).

**Fix.** The master now carries the five cells' drain devices only: per side one nfet_01v8_lvt
(the pairs' drains), one pfet_01v8_lvt for the fixed loads and one for the steered loads, at the
cells' total widths, fingers and drain junctions, each off with its gate and source on a rail.
The drawn cell's output wiring (20.8 fF a side and 2.3 fF across, from its extraction) is
carried five times as an ESTIMATE capacitor. The second sense network is cmfb_amp's resistors
and capacitors without the amplifier, with its wiring at SP and SN from the extraction. The loop
deck now takes 63 CPU-s under the same conditions, and the code at tt is unchanged (24). With
bench tune's new solver, step and window, the deck took 103 CPU-s with the old replica and 43
with the new one, run side by side at tt.

The old dummy cells' ten input gates and the second amplifier's reference input sat on VCM_M, so
the node's common-mode moves reached it. Without them, VCM_M at the first STROBE is 1127 mV at tt
against 1205 mV before, and Vs 213 mV against 228 mV (205 mV at the last trial), so the first
trials see references nearer their settled values (review case TM-1). Just before RSTN, VCM_M
now sits at 1176 mV, drifting up with its divider open, where the dummies had pulled it to 933
mV. The codes from bench tune at the four corners are unchanged (24, 10, 2 and 57).

The new replica tracks the old one within 10 fF a side at the four corners (master's node at
code 0, scratch ac deck of the master with its references). With wfb = 14.95 bench
tune_cap_ratio gives -0.44% at tt, +0.04% at ss_cold, -0.47% at ss_hot and -0.49% at ff_cold,
against -0.54, -0.11, -0.58 and -0.54% before. That before ran the old dummies at wfb 14.90.
At the same wfb of 14.95 the old dummies give -0.32, +0.11, -0.36 and -0.32%: the new copy has
5.8 to 10.2 fF a side less at code 0 (6.8593 against 6.8675 pF at tt), so it tracks V1 a little
worse than the old dummies and is still outside +-0.3% at three corners. Tying the copy's pair
gates and sources to VCM_M instead of VSS, as the old dummies' gates were, moved the corners
apart rather than together (-0.44, +0.06, -0.29 and -0.43%). The missing capacitance is not
located yet; the second bank is re-trimmed again with the chopper of review case TL-3.

What is left is the comparator. Its input pairs stand in for the gates on V1 (twice G2's and
G4's), but they load the master's node with 458 fF a side at tt, 542 at ss_cold, 488 at ss_hot
and 453 at ff_cold (master's node at code 0 with and without tune_cmp on it). The four gm_cell
gates and G2's excess phase, which V1 shows as capacitance at 19.2 MHz, come to 444, 473, 464 and
431 fF (twice what V1 loses with G2's and then G4's inputs moved to VCM). The comparator is 14
to 24 fF high at three corners and 69 fF high at ss_cold, which is the spread of the row. Note that wfb = 15.00 puts every corner inside the limit (-0.22, +0.26, -0.25 and
-0.27% in the scratch deck) at the cost of ss_cold, and moves the tuned corners up by about
0.2%.
