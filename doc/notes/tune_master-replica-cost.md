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
deck now takes 63 CPU-s under the same conditions, and the code at tt is unchanged (24).

The new replica tracks the old one within 10 fF a side at the four corners (master's node at
code 0, scratch ac deck of the master with its references). With wfb = 14.95 bench
tune_cap_ratio gives -0.44% at tt, +0.04% at ss_cold, -0.47% at ss_hot and -0.49% at ff_cold,
against -0.54, -0.11, -0.58 and -0.54% before, so it is better at every corner but still
outside +-0.3% at three. Beyond the master's own parts, V1 needs 558 fF a side at ss_cold and
608 fF at ss_hot, while the drain devices and the sense network give 544 and 555 fF: V1 gains
about 50 fF from cold to hot and the replica 11 fF. That part was not located here. Note that
wfb = 15.00 should put every corner within about +-0.26%, with ss_cold at +0.26%, and move the
tuned corners up by about 0.2% (estimated from the measured 300 fF a side per um of wfb; not
run).
