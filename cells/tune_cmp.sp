* tune_cmp: clocked comparator of the tuning master

.subckt tune_cmp INP INN REFP REFN CLK PD VBN OUT VDD VSS

* OUT is the sign of (INP - INN) - (REFP - REFN), taken on each rising edge of CLK and held
* while CLK is low. Each preamp pair compares one master node with its own reset level (INP with
* REFP, INN with REFN), so near the decision both pairs sit close to balance and a gm mismatch
* between them multiplies only the small residue, never the 195 mV threshold itself.

* --- logic inputs ---------------------------------------------------------------------------
xpdi1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndi1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpci1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnci1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch clock: CKE = NOR(CKB, PD), so PD holds the latch in reset
xpce1 ice1 CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpce2 CKE PD ice1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnce1 CKE CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnce2 CKE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* two inverters to the latch's tail and reset gates (about 60 fF)
xpck1 CKN CKE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnck1 CKN CKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpck2 CKL CKN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnck2 CKL CKN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- preamp ---------------------------------------------------------------------------------
* nfet_01v8 rather than lvt: its threshold mismatch is 3.4 mV um against 5.5. W=24 L=6
* (144 um2) gives each pair about 0.4 mV of sigma. Their gates on INP and INN also stand in
* for the gate loads that V1 carries and the master lacks (see tune_master).
* Pair 1 (INP against REFP) and pair 2 (INN against REFN), each at 2 VBN units (20 uA).
xm1a OM INP S1 VSS sky130_fd_pr__nfet_01v8 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm1b OP REFP S1 VSS sky130_fd_pr__nfet_01v8 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm2a OP INN S2 VSS sky130_fd_pr__nfet_01v8 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm2b OM REFN S2 VSS sky130_fd_pr__nfet_01v8 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* tails with a power-down switch below each
xt1 S1 VBN T1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xt2 S2 VBN T2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsw1 T1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 T2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, about 22 kOhm each (res_high_po 1 um wide), 20 uA each: 0.45 V below VDD at tt, which
* keeps the latch's inputs near 1.2 V at ss_cold
xrlp VDD OP VSS sky130_fd_pr__res_high_po w=1 l=66
xrlm VDD OM VSS sky130_fd_pr__res_high_po w=1 l=66

* --- StrongARM latch -------------------------------------------------------------------------
* Input pair W=16 L=1 for a small offset of its own, which the preamp's gain of about 6 divides.
xla LX1 OP LT VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xlb LX2 OM LT VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xlt LT CKL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* cross-coupled pair: LA falls when OP is above OM
xln1 LA LB LX1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 LB LA LX2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp1 LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset to VDD while CKL is low
xlr1 LA CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr2 LB CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr3 LX1 CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr4 LX2 CKL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- SR latch (NAND, active-low set and reset) -----------------------------------------------
* Q = NAND(LA, QB), QB = NAND(LB, Q): LA low sets Q, LB low clears it, both high holds.
xsq1 Q LA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq3 Q LA isq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq4 isq QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 QB LB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3 QB LB isb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb4 isb Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- output ----------------------------------------------------------------------------------
xpo1 QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo2 OUT QN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno2 OUT QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tune_cmp
