* tune_master: replica integrating node of the tuning loop

.subckt tune_master VDP VDN VMID VRP VRN VH VL VCM_M VBN RESET_M PHA PHB EN_M PREN_M
+ TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0 P N VBNM KA KC VDD VSS wfb=14.435

* --- logic inputs ---------------------------------------------------------------------------
xpi1 RB RESET_M VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 RB RESET_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi2 R RB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni2 R RB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi3 AN PHA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 AN PHA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi4 BN PHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 BN PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi5 PD EN_M VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni5 PD EN_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi6 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni6 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- switch enables -------------------------------------------------------------------------
* AE = PHA AND NOT R, BE = PHB AND NOT R, so the input never steps while the reset still
* holds the node. HE = NOR(AE, BE, R, RDYB) puts the inputs at VMID in DECIDE; in RESET they take
* VRN, VRP (see the reset input gates below).
xpa1 iae1 AN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa2 AE R iae1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna1 AE AN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 AE R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 ibe1 BN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 BE R ibe1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb1 BE BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 BE R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1 ihe1 AE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xph2 ihe2 BE ihe1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xph5 ihe3 RDYB ihe2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xph4 HE R ihe3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnh1 HE AE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2 HE BE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh4 HE R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh5 HE RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa3 AEN AE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna3 AEN AE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb3 BEN BE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 BEN BE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph3 HEN HE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh3 HEN HE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* chopper: straight (SE) in RESET and A, crossed (XE) in B and DECIDE. Staying crossed after B
* keeps the cell's own output capacitance from being swapped across the held node.
* XO = NOR(R, PHA), then three inverters, each about four times the last, to the chopper's
* 0.45 pF of gates on each line: 10-90% edges of 0.1 to 0.2 ns at ss_cold and ss_hot, and XE
* flips about 0.3 ns after PHA falls. SE follows XE by one stage.
xpx1 ixe1 R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx2 XO PHA ixe1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnx1 XO R VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnx2 XO PHA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpx3 SO XO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnx3 SO XO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx4 XE SO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnx4 XE SO VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpx5 SE XE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnx5 SE XE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* --- bias ready -----------------------------------------------------------------------------
* HE waits for VBNM. The tails sit on VBN and conduct as soon as the pair's gates rise, while the
* loads and the CMFB wait for the own bias branch: enabled together, the tails pulled the node's
* common mode from 0.97 to 0.51 V, and the CMFB was still slewing it back at the first trial.
* RDYB is high whenever VBNM is off, so it also holds HE low in power-down.
* pull-up: weak, a slow rise at the power-down, and no current in power-down
xrdp RDYB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
* lvt, so that it trips well below VBNM's working level at every corner
xrdn RDYB VBNM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tails' channels give charge to VBN as their drains rise, and RDYB falls at that instant, so
* this takes most of it back (+9 mV on bench tune's VBN at ss_cold without it). Left alone, the
* filter's VBN held it for some tenths of a us, and with it tune_ref's BP and Vs (tran_settle_vs
* at ss_hot). At the power-down RDYB rises within about 0.1 us and returns the charge before the
* tails release theirs, so VBN steps up by 4 to 7 mV there (review case RG-3).
xckq VBN RDYB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* --- input switches -------------------------------------------------------------------------
* Transmission gates of lvt devices, because the levels are near 1 V: at 1.62 V an NMOS alone
* is nearly off, and the regular pfet's threshold is near 1 V.
* About 350 Ohm at ss_cold; with the tap's own resistance and the pair's gate charge this delays
* each input step by a fixed fraction of T, which the dV divider's ratio takes up.
xsap INA AE VDP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsaq INA AEN VDP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsbp INA BE VDN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbq INA BEN VDN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xshp INA HE VMID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshq INA HEN VMID VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsan INB AE VDN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsam INB AEN VDN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsbn INB BE VDP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbm INB BEN VDP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xshn INB HE VMID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshm INB HEN VMID VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* power-down: both inputs to VSS (HE is low then) from a VBN-biased sink of about 1 uA, so the
* pair's gates fall over about 0.5 us at every corner and the tails' channel charge leaves VBN
* slowly. Gated sinks of L=8 devices took the gates down in 20 ns at ff_cold and the filter's
* nodes stepped by 54 mV (bench tran).
xlia1 INA PD lia VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlia2 lia VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlib1 INB PD lib VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlib2 lib VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
* in RESET the inputs sit at VRN, VRP (-3.4 mV), so that the cell's gm cancels what its own
* output conductance draws from the node at -Vs: the reset lines then carry no static current
xsrp INA R VRN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrq INA RB VRN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsrn INB R VRP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrm INB RB VRP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* --- the replica cell and its CMFB -------------------------------------------------------------
* The cell's tails sit on the filter's own VBN (gates only), so that its tail current, and with
* it gm, is the filter cells' own; a mirrored copy was 4% off (see the note). Their drains move
* by tens of mV in a trial, which reach VBN through about 20 fF each, against bias_tree's
* 2 x 1.82 pF and the filter's tail gates on that line.
* The CMFB's reference is VMID, the reset levels' own middle, so that RESET never forces the
* node's common mode away from where the loop holds it.
* KA (the CMFB diode) and KC (the cell's steered gates) are one net outside, split so that a
* testbench can break the loop.
xg INA INB CP CN VBN VBPM KC VDD VSS gm_cell
* The cell's VSS pin is also its body and its substrate taps, so on the shared substrate its
* tails cannot be cut at their sources (a source switch on that pin would be bypassed by the
* substrate). EN_M low pulls the pair's gates to VSS instead (above), which stops the tail
* current.
xa P N VMID KA VBNM VDD VSS cmfb_amp

* --- output chopper ----------------------------------------------------------------------------
* Its on-resistance R sits between the cell's output conductance and the node, so the node gets
* gm/(1 + go R) in both phases and chopping does not cancel it (review case TL-3). At 1.62 V the
* node's common mode leaves the nfet little overdrive and the pfet carries most of the current,
* so the pfet is four times the nfet. R is at most 0.23 kOhm (ss_hot, go R 0.27%), from the
* devices' gds over phases A and B in bench tune_trial (chop_r_ohm).
xcsp CP SE P VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcsq CP XE P VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xcsn CN SE N VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcsm CN XE N VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xcxp CP XE N VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcxq CP SE N VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xcxn CN XE P VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcxm CN SE P VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* --- reset switches ----------------------------------------------------------------------------
* P to VL and N to VH: start at -Vs. About 120 Ohm at ss_cold, so the node settles to 0.1% of
* the 2 Vs step well inside one period (10 pF a side).
xrpn P R VL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrpp P RB VL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.38
xrnn N R VH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrnp N RB VH VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.38

* --- power-down hold -------------------------------------------------------------------------
* EN_M low joins P to N and holds them at 0.6 VDD from a divider of the master's own (2.5 uA,
* 173 kOhm), never from VCM_M. It is weak on purpose: the node's 2 x 10 to 17 pF need be near
* VMID only after a long power-down. After DONE the loads go off before the tails, the node
* falls to about 0.4 V and the hold takes about 10 us to bring it back (review case RG-1). The
* switches are small, so that their drains add under 1 fF to the node.
xhp P PD HM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xhq P PDB HM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xhn N PD HM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xhm N PDB HM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xhr1 VDD hr1 VSS sky130_fd_pr__res_high_po w=1 l=450
xhr2 hr1 HM VSS sky130_fd_pr__res_high_po w=1 l=450
xhr3 HM hr3 VSS sky130_fd_pr__res_high_po w=1 l=450
xhr4 hr3 hr4 VSS sky130_fd_pr__res_high_po w=1 l=450
xhr5 hr4 VSS VSS sky130_fd_pr__res_high_po w=1 l=450

* --- replica of V1's parasitics ------------------------------------------------------------------
* V1 carries three cell outputs, two cells' gates and one sense network per side. The master
* carries its own cell's outputs, the drains of five more cells and a second sense network; the
* comparator's input pairs stand in for the gate loads.
* The five cells are drawn here as their drain devices only, every one off with its terminals on
* a rail or on the node, so that no node floats. Five whole gm_cells and a second cmfb_amp, off,
* took half of bench tune's loop run (see the note). At the same wfb they gave V1 5.8 to 10.2 fF
* a side more at code 0 than this copy does.
* drain devices of five gm_cells, per side: pair, fixed loads, steered loads
xdnp P VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=58 pd=205.8 ps=411.6
xdnn N VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=58 pd=205.8 ps=411.6
xdfp P VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=40 ad=23.2 as=29 pd=171.6 ps=214.5
xdfn N VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=40 ad=23.2 as=29 pd=171.6 ps=214.5
xdsp P VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=15 ad=11.6 as=11.6 pd=85.8 ps=85.8
xdsn N VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=15 ad=11.6 as=11.6 pd=85.8 ps=85.8
* ESTIMATE: the drawn gm_cell's output wiring between OUTP and OUTN, five times (2.3 fF in its
* extraction). Its 20.8 fF a side to nets at ac ground, five times, is not drawn: the output
* chopper's 0.31 pF a side, which like a wire's moves under 5% over the corners, stands in for it.
cdwd P N 11.5f

* sense network of cmfb_amp without its amplifier: the midpoint SC is held by the resistors
xsp1 P sa1 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp2 sa1 sa2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp3 sa2 sa3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp4 sa3 sa4 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp5 sa4 sa5 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp6 sa5 sa6 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp7 sa6 sa7 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp8 sa7 sa8 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp9 sa8 sa9 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp10 sa9 sa10 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp11 sa10 sa11 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp12 sa11 sa12 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp13 sa12 sa13 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp14 sa13 sa14 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp15 sa14 sa15 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp16 sa15 sa16 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp17 sa16 sa17 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp18 sa17 sa18 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp19 sa18 sa19 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsp20 sa19 SC VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn1 N sb1 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn2 sb1 sb2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn3 sb2 sb3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn4 sb3 sb4 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn5 sb4 sb5 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn6 sb5 sb6 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn7 sb6 sb7 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn8 sb7 sb8 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn9 sb8 sb9 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn10 sb9 sb10 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn11 sb10 sb11 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn12 sb11 sb12 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn13 sb12 sb13 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn14 sb13 sb14 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn15 sb14 sb15 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn16 sb15 sb16 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn17 sb16 sb17 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn18 sb17 sb18 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn19 sb18 sb19 VSS sky130_fd_pr__res_high_po_0p35 l=50
xsn20 sb19 SC VSS sky130_fd_pr__res_high_po_0p35 l=50
xscp P SC sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xscn N SC sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* ESTIMATE: the drawn cmfb_amp's wiring at SP and SN, from its extraction
cswp P SC 9.7f
cswn N SC 9.9f
cswgp P VSS 1.6f
cswgn N VSS 1.5f

* --- bank: twice V1's high-range bank ------------------------------------------------------------
* Two banks with V1's own units, so that every parasitic of the bank (switches off, plates,
* straps) doubles with it over process. The second bank's fixed units (wfb) are smaller by one
* V1 array unit, half the master's LSB so that the SAR's truncation rounds, and by what the
* switches above add beyond the chopper's share of the replica (about 0.32 pF a side in all).
* 0.01 um of wfb moves tune_cap_ratio by 0.04%. RANGE is tied high (high range).
* PREN_M holds every unit on until the pass's first RESET, so every off line's bottom plate is
* released at VSS with the node at its working level. With PREN tied high the plates rode up
* with the node from a supply ramp to about 1 V, since the weak hold is still far from 0.6 VDD
* when RSTN rises, and the node was 0.6 to 0.9% smaller than after a long power-down.
xtd VDD PREN_M TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0 RLOM
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 VDD VSS trim_drv
xb1 P N RLOM TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9
+ VSS cap_bank wf=15.42 lf=15.42 ws=18.725 ls=18.725 wu=5.43 wpf=25
xb2 P N RLOM TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9
+ VSS cap_bank wf={wfb} lf={wfb} ws=18.725 ls=18.725 wu=5.43 wpf=25

* --- own bias branch --------------------------------------------------------------------------
* Eight units on the filter's VBN (gates only there) pull 80 uA out of eight PMOS unit diodes,
* as in bias_tree, for VBPM, the cell's load line. Four PMOS units on VBPM feed four NMOS unit
* diodes for VBNM, which biases the CMFB amplifier and the comparator (VBNM pin); its current
* is about 4% high, which only those blocks see. EN_M low opens the branch and pulls both lines
* off. The branch runs at twice the units of
* bias_tree's, with one decoupler on VBNM, so that both lines are up about 0.1 us after the
* enable: with half the current and twice the capacitance the CMFB came up 0.3 us late, and the
* tails pulled the node down to 0.3 V before it did.
xmb1 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb4 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb5 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb6 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb7 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb8 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbs VBPM GS BD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* xmbs turns on at once and off slowly: a VBN-biased sink (0.15 uA at ff_cold) takes GS down over
* about 1 us, so the eight units reach triode gradually. Cut at once, their gates' charge
* stepped VBN and moved the filter's nodes by about 15 mV at ff_cold.
xgsu GS PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsd GS PD gsd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgsb gsd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgsc GS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmp1 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp7 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp8 VBPM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo VBPM PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbp VBPM VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmq1 VBNM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq2 VBNM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq3 VBNM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq4 VBNM VBPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 VBNM VBNM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 VBNM VBNM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3 VBNM VBNM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4 VBNM VBNM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmno VBNM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbn1 VBNM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* --- ESTIMATE: wires (the block is not drawn) --------------------------------------------------
* node wires past two banks, six cells and two CMFB amplifiers, twice V1's 30 fF
cwp P VSS 60f
cwn N VSS 60f
cwcp CP VSS 10f
cwcn CN VSS 10f
cwa INA VSS 10f
cwb INB VSS 10f
cwbn VBNM VSS 50f
cwbp VBPM VDD 50f
.ends tune_master
