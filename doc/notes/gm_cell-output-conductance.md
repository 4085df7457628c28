# gm_cell: node DC gain below 30

**Symptom.** The block bench (benches/blocks/gm_cell.sp, schematic) prints a differential
output conductance of 11.6 uS per side at tt (12.2 ss_cold, 14.4 ss_hot, 11.3 ff_cold).
Node V1 (three cells, 1 MOhm sense resistor per side) then has gm/G_node = 14.1 at tt,
13.2 ss_cold, 9.9 ss_hot, 17.5 ff_cold, against the target of >= 30 (G_node <= 16.7 uS,
i.e. about 5 uS per cell per side).

**Cause.** Device probes at tt: the fixed loads (8 VBP units, 80 uA) have gds 5.4 uS, the
steered loads 1.8 uS, the degenerated lvt pair about 4.5 uS. The VBP unit (pfet_01v8_lvt
W=4 L=2 at 10 uA) has Vdsat 0.375 V (0.41 V at ss), and the loads see Vsd = VDD - VREF =
0.4 VDD = 0.65-0.72 V: they sit at the knee, where a DC sweep of one 80 uA load gives
gds 4.2 uS at Vsd 0.70 V and 5.3 uS at 0.64 V against 2.4 uS well in saturation. The loads
alone use more than the whole budget at every corner. A longer pair (L = 1.5, L = 2 at the
same gm1) lowers the pair's part by only 5-15% and adds 1.2-2.5 deg of lag at 19.2 MHz,
so it was not kept. There is no headroom for a PMOS cascode at 0.4 VDD.

**Fix.** Not fixed in this cut. Open options, each an interface or architecture change:
a PMOS unit with lower overdrive (lower load noise margin), a lower VREF share for the
output common mode, or a degenerated cross-coupled pair per cell cancelling part of the
conductance (its resistor-set conductance moves against the loads' over corners: about
-1 to +9 uS of residue from ff_cold to ss_hot by hand estimate, not simulated).
