# tune_master: the cell's own output conductance loaded the reset lines

**Symptom.** With the node settled, V_d at the end of RESET stayed 0.2-0.3% of 2 Vs short of
-Vs at every code at tt (bench tune_start), and about 0.2 mV was left across each reset switch.

**Cause.** In RESET the cell's inputs sat at VMID, so its output current was set by its output
conductance alone: with its outputs at -Vs it pushed about 1 uA a side into the node, which the
reset lines took through the followers' output resistance (about 300 Ohm each). The
comparator's threshold is VH - VL unloaded, at the strobe.

**Fix.** In RESET the cell's inputs take VRN and VRP, two taps one unit either side of VMID on
the dV divider (-3.4 mV with the final 50/122 divider, a fixed fraction of Vs like dV itself),
so the cell's gm cancels what its output conductance draws at -Vs. At tt the start error went from 0.23-0.30% (codes 0
and 24) to -0.06 to -0.10% over codes 0, 24 and 63 (2 units of the 41/99 divider, with the
stronger followers of tune_ref-follower-gm.md); the correction is one node gain, so it is
exact at one corner only.
