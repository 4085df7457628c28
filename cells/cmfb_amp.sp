* cmfb_amp: common-mode feedback amplifier of one integrating node

.subckt cmfb_amp SP SN VREF VCTL VBN VDD VSS

* sense resistors
* 1.1 MOhm per side, res_high_po 0.35 um in twenty 50 um segments (about 57 kOhm each with
* their heads). The node's differential output resistance is about 0.17 MOhm per side (three
* gm_cells), so the sense network adds only about 1 uS per side. The sides alternate strip by
* strip in one array; the 16 heads beyond four segments add about 19 kOhm per side (under 2%).
xrp1 SP a1 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp2 a1 a2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp3 a2 a3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp4 a3 a4 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp5 a4 a5 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp6 a5 a6 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp7 a6 a7 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp8 a7 a8 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp9 a8 a9 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp10 a9 a10 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp11 a10 a11 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp12 a11 a12 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp13 a12 a13 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp14 a13 a14 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp15 a14 a15 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp16 a15 a16 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp17 a16 a17 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp18 a17 a18 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp19 a18 a19 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrp20 a19 CM VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn1 SN b1 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn2 b1 b2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn3 b2 b3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn4 b3 b4 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn5 b4 b5 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn6 b5 b6 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn7 b6 b7 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn8 b7 b8 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn9 b8 b9 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn10 b9 b10 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn11 b10 b11 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn12 b11 b12 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn13 b12 b13 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn14 b13 b14 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn15 b14 b15 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn16 b15 b16 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn17 b16 b17 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn18 b17 b18 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn19 b18 b19 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrn20 b19 CM VSS sky130_fd_pr__res_high_po_0p35 l=50

* sense capacitors
* 9.85 x 9.85 um MIM (about 200 fF) across each resistor. Above a few hundred kHz the midpoint
* CM is a capacitive divider, which keeps the 1 MOhm sense pole (about 17 MHz alone) out of the
* loop. Bottom plates on CM, away from the signal nodes.
xcp SP CM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn SN CM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* input pair, 25 uA each
* W=16 (2 fingers of 8) for a small offset: the pair's offset goes straight into the node's
* common mode (RV-1). The fingers are drawn apart in common centroid, each with its own
* source and drain.
xm1 X CM D1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm2 VCTL VREF D2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* degeneration, about 1.4 kOhm per side
* Bounds the amplifier's gm over the corners, and with it the loop crossover (9-12 MHz on V1 in
* the high range). 2.7 kOhm gave too little DC loop gain against mismatch (RV-1); 1.4 kOhm leaves
* about 70 deg of phase margin at ff_cold.
xra D1 T VSS sky130_fd_pr__res_high_po_1p41 l=4
xrb D2 T VSS sky130_fd_pr__res_high_po_1p41 l=4

* tail, 5 VBN units, 50 uA
xt T VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* diode loads
* W=11.1 L=2 in 3 fingers, the steered loads' geometry (W=12 L=2, 3 fingers) in the same model
* bin. At 25 uA the mirror ratio 12/11.1 centres the node common mode over the corners
* (-12 to +10 mV without mismatch). 1/gm about 7 kOhm. The sense side's diode keeps both
* drains at the same Vds. The fingers are drawn apart, crossed over three rows.
xpx X X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11.1 L=2 nf=3 ad=3.219 as=3.219 pd=23.94 ps=23.94
xpc VCTL VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11.1 L=2 nf=3 ad=3.219 as=3.219 pd=23.94 ps=23.94

.ends cmfb_amp
