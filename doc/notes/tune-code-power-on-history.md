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

**Attempts.** The master's banks have PREN tied high, so nothing sets their plates before a
pass; the filter's are held at VSS by the preset until RSTN. On commit 941eaa2, each run with
`signoff sim signoff/vireo_ladder.toml tune tran` at the four corners:

1. PREN on EN_M, so every unit is on in power-down. Codes from tune / tran: 24 / 25 (tt),
   14 / 14 (ss_cold), 6 / 6, 55 / 55. After a ramp the weak hold has brought the node only to
   0.25 V by the enable (2.5 uA into the node with every unit on), so at the release the plates
   still start 0.85 V below the node's later level and ride up with it.
2. The preset held from power-down until the first RESET by a NOR latch (set by PD, cleared by
   RESET_M), so the plates are released with the node at its working level. Codes 24, 14, 6 and
   55 from both benches, and every row of tune and tran held. However, with EN_M held high and
   RESET_M low the latch has two operating points, and the AC block benches (tune_cap_ratio,
   tune_master_pm) found the preset one: tune_cap_ratio read +320% at tt. A `.nodeset` on the
   latch did not move the operating point (ngspice with noopiter), so the change was taken out.
3. The preset's release on a line of the controller's own, PREN_M (rtl/tune_ctrl.sv), which is
   low in reset and while the master is off, and rises with the first RESET of a pass, when the
   node has settled at its working level. The block benches hold it high, as after that RESET.
   Codes 24, 14, 6 and 55 from both benches at every corner, every row of tune and tran held,
   and the block benches' figures unchanged (signoff sim tune tran, and tune_trial tune_cap_ratio
   tune_start tune_master_pm, at the four corners on the sources of commit 8360a5a). Kept.

**Status.** Fixed by attempt 3. After a ramp the plates of the master's off lines still float,
but now from VSS at the node's working level, as after a long power-down. The filter's banks are
held at VSS by their own preset until RSTN, when the filter's nodes already sit at their working
level, so the filter's corner did not carry this history.
