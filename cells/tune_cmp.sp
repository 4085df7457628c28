* tune_cmp: clocked comparator of the tuning master

.subckt tune_cmp INP INN REFP REFN CLK EN_M VBN OUT VDD VSS

* --- logic inputs ---------------------------------------------------------------------------
xpdi1 PD EN_M VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndi1 PD EN_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdi2 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndi2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpci1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnci1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch clock: CKE = NOR(CKB, PD), so PD holds the latch in reset
xpce1 ice1 CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpce2 CKE PD ice1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnce1 CKE CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnce2 CKE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch clock delay, two RC sections: the latch fires 3.9 ns (ff_cold) to 8.5 ns (ss_cold) after
* the clock edge, and the decision then takes 9.8 ns at ss_cold, against 10. Fired at the edge,
* the latch saw the node about 20 mV early. The delay tracks the preamp's loads, which set how
* fast the preamp settles onto the node after the edge.
xrd1 CKE CD1 VSS sky130_fd_pr__res_high_po w=0.35 l=26
xcd1 CD1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xpd1 CD2 CD1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 CD2 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrd2 CD2 CD3 VSS sky130_fd_pr__res_high_po w=0.35 l=26
xcd2 CD3 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xpd2 CD4 CD3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 CD4 CD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* two inverters to the latch's tail and reset gates (about 60 fF)
xpck1 CKN CD4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnck1 CKN CD4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpck2 CKL CKN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnck2 CKL CKN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- preamp ---------------------------------------------------------------------------------
* Each pair compares one master node with its own reset level (INP with REFP, INN with REFN),
* so near the decision both pairs sit near balance and a gm mismatch between them multiplies
* only the small residue, never the 200 mV threshold itself.
* nfet_01v8 rather than lvt: its threshold mismatch is 3.4 mV um against 5.5. W=48 L=3
* (144 um2) gives each pair about 0.4 mV of sigma, near weak inversion for gain, and the two
* pairs add to 0.56 mV. Their gates on INP and INN also stand in for the gate loads that V1
* carries and the master lacks (see tune_master), which holds their area: the load is about
* 3.5 fF per um2 of gate, 449 fF a side at tt (520 fF at ss_cold) with the outputs joined.
* Pair 1 (INP against REFP) and pair 2 (INN against REFN), each at 3 VBN units (30 uA), for a
* preamp fast enough to settle within the latch's clock delay.
xm1a OM INP S1 VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm1b OP REFP S1 VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm2a OP INN S2 VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm2b OM REFN S2 VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* tails with a power-down switch below each. Pair 2 sits 200 mV below pair 1, so its tail has
* 165 mV less drain voltage (0.17 V at ss_cold), and at W=24 its current was 3.4% below pair 1's.
* Unequal pair gm turns the node's common-mode error against VH and VL (-30 mV at ss_cold) into
* offset, 36 uV/mV at ss_cold. With pair 2's tail at W=25 the four corners give -12 to +4 uV/mV.
xt1 S1 VBN T1 VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xt2 S2 VBN T2 VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=3 ad=4.833 as=4.833 pd=34.49 ps=34.49
xsw1 T1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 T2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, about 19 kOhm each, 30 uA each: 0.56 V below VDD at tt, so the latch's inputs stay
* near 1.0 V at ss_cold; gain about 4. 4 um wide, because their mismatch at 1 um would add
* 0.3 mV at the input; their poly-to-substrate capacitance is part of the preamp's load.
xrlp VDD OP VSS sky130_fd_pr__res_high_po w=4 l=230
xrlm VDD OM VSS sky130_fd_pr__res_high_po w=4 l=230

* --- StrongARM latch -------------------------------------------------------------------------
* Input pair W=32 L=1: its offset is divided by the preamp's gain of about 4, and it sets how
* the cross-coupled pair's mismatch reaches the input. At W=8 and W=16 the comparator's sigma
* was 0.87 and 0.80 mV (30 samples at tt). Its gates are most of the preamp's load.
xla LX1 OP LT VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlb LX2 OM LT VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlt LT CKL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* cross-coupled pair: LA falls when OP is above OM. W=8 L=0.5 rather than minimum: at 0.3 um2
* their threshold mismatch (6-10 mV) reached the input as about 1 mV of the comparator's sigma.
xln1 LA LB LX1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xln2 LB LA LX2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp1 LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp2 LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* reset to VDD while CKL is low
xlr1 LA CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr2 LB CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr3 LX1 CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr4 LX2 CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- SR latch ---------------------------------------------------------------------------------
* LA and LB are buffered first: the latch's gates load them by its state (a channel on or off
* under each gate), which put about 2 mV of memory into the decision when they hung on LA, LB.
xpb1 SB LA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 SB LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb2 RB LB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 RB LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR latch: Q = NOR(RB, QB), QB = NOR(SB, Q); SB high sets Q, RB high clears it
xsq1 isq RB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq2 Q QB isq VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq3 Q RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsq4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb1 isb SB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2 QB Q isb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb3 QB SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- output ----------------------------------------------------------------------------------
xpo1 QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo2 OUT QN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno2 OUT QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- ESTIMATE: wires (the block is not drawn) -------------------------------------------------
cwop OP VSS 5f
cwom OM VSS 5f
cwla LA VSS 3f
cwlb LB VSS 3f
cwck CKL VSS 5f

* --- preamp output equalizer -----------------------------------------------------------------
* On while CLK is low. The preamp trails the node's ramp by about 4 ns, and from that lag it
* could not settle before the latch fired (1.6 to 2.7 mV low against the node 5 ns after the
* edge). Released at the edge, it starts from zero, so the delay shortens only its gain, never
* its threshold. While CLK is low it also takes the pairs' Miller part off the node (23 fF a
* side). Kept last: the devices above then keep their mismatch draws, and row
* tune_cmp_offset stays comparable.
xpcq CKQ CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncq CKQ CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeq OP CKQ OM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tune_cmp
