* cmfb_amp: common-mode feedback amplifier for one integrating node of vireo-ladder.
* SP/SN: the node pair; VREF: 0.6 VDD reference; VCTL: diode-connected PMOS gate,
* mirrored into the steered load halves (pfet_01v8_lvt W=12 L=2) of the node's gm_cells;
* VBN: 10 uA NMOS unit gate. Polarity: node common mode up -> M1 takes more of the tail,
* M2 and the VCTL diode less -> VCTL rises -> steered load current falls (negative
* feedback). From a node at 0 V, M1 is off, the diode takes all 30 uA and VCTL pulls the
* loads on. Supply current 30 uA.
*
.subckt cmfb_amp SP SN VREF VCTL VBN VDD VSS
*
* Sense resistors: 1.0 MOhm per side, res_high_po 0.35 um, four 250 um segments each
* (about 250 kOhm a segment). 1 MOhm against the node's differential output resistance
* of about 0.17 MOhm per side (three gm_cells), so the sense network adds 1 uS per side.
xrp1 SP a1 VSS sky130_fd_pr__res_high_po_0p35 l=250
xrp2 a1 a2 VSS sky130_fd_pr__res_high_po_0p35 l=250
xrp3 a2 a3 VSS sky130_fd_pr__res_high_po_0p35 l=250
xrp4 a3 CM VSS sky130_fd_pr__res_high_po_0p35 l=250
xrn1 SN b1 VSS sky130_fd_pr__res_high_po_0p35 l=250
xrn2 b1 b2 VSS sky130_fd_pr__res_high_po_0p35 l=250
xrn3 b2 b3 VSS sky130_fd_pr__res_high_po_0p35 l=250
xrn4 b3 CM VSS sky130_fd_pr__res_high_po_0p35 l=250
*
* Parallel caps, cap_mim_m3_1 9.85 x 9.85 um (about 200 fF each): with them the sense
* midpoint CM is a capacitive divider above a few hundred kHz (400 fF against about
* 30 fF of gate and resistor-end capacitance), so the 1 MOhm sense pole (about 17 MHz
* alone) stays out of the loop. Bottom plates on CM, away from the signal nodes.
xcp SP CM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn SN CM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* estimated bottom-plate (met3) capacitance to substrate, 4 fF per cap: an estimate
cbp CM VSS 8f
*
* NMOS pair, nfet_01v8_lvt W=4 L=1, 15 uA each: M1 on the sense midpoint, M2 on VREF.
xm1 X CM D1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 VCTL VREF D2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* Source degeneration, res_high_po 1.41 um x 9.6 um (about 2.5 kOhm) per side: bounds the
* amplifier's gm (and so the loop crossover, 5-7 MHz in the high range) over corners.
xra D1 T VSS sky130_fd_pr__res_high_po_1p41 l=9.6
xrb D2 T VSS sky130_fd_pr__res_high_po_1p41 l=9.6
*
* Tail: 3 VBN units (nfet_01v8 W=24 L=1, 3 fingers of 8), 30 uA.
xt T VBN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
*
* Loads: diode-connected pfet_01v8_lvt W=6.3 L=2 on both sides. The VREF side's gate is
* VCTL; the sense side's matching diode keeps both drains at the same Vds. L = 2 as in the
* steered loads (mirror N = 12/6.3 = 1.9); 1/gm about 14 kOhm at 15 uA.
xpx X X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.3 L=2 ad=1.827 as=1.827 pd=13.18 ps=13.18
xpc VCTL VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.3 L=2 ad=1.827 as=1.827 pd=13.18 ps=13.18
*
.ends cmfb_amp
