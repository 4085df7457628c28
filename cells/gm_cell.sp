* gm_cell: degenerated differential transconductor

.subckt gm_cell INP INN OUTP OUTN VBN VBP VCTL VDD VSS

* Input pair, nfet_01v8_lvt W=40 L=1 (4 fingers of 10)
* OUTP is the drain of the INN device, so gm = (i(OUTP) - i(OUTN))/vid is positive with i the
* current out of a pin. At 110 uA gm1 = 1.40 mS (gm/Id 12.8), Vdsat 0.14 V; W*L = 40 um^2 for
* flicker and matching. L = 1.5 or 2 was tried: it cuts gds only 5-15% and adds 1.2-2.5 deg of
* lag at 19.2 MHz.
* Drains on the 2-finger side (ad < as) to keep the output capacitance low.
* Drawn common centroid, each device as two halves of 2 fingers: xm1a xm2a over xm2b xm1b.
xm1a OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm1b OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2a OUTP INN S2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2b OUTP INN S2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Split tail: 11 VBN units per source (nfet_01v8 W=88 L=1, 11 fingers of 8), 110 uA each.
* Vdsat 0.10 V; Vds - Vdsat >= 0.14 V at ss_cold with +-150 mV differential input (G1's peak).
* Drawn as one row of 22 fingers, drains alternating S1 S2.
xt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
xt2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48

* Degeneration R between the sources, two halves of res_high_po 2.85 um wide, each the
* resistance of one 8.5 um bar (about 1.11 kOhm each, 2.23 kOhm in all; halves for
* interdigitation, SM is their midpoint). gm = gm1/(1 + gm1 R/2) = 0.506 mS at tt, loop
* gain gm1 R/2 = 1.56. Each half is drawn as two series segments of 3.62 um, not 4.25:
* every segment has its own contact heads (about 143 Ohm at tt).
xr1a S1 R1M VSS sky130_fd_pr__res_high_po_2p85 l=3.62
xr1b R1M SM VSS sky130_fd_pr__res_high_po_2p85 l=3.62
xr2a SM R2M VSS sky130_fd_pr__res_high_po_2p85 l=3.62
xr2b R2M S2 VSS sky130_fd_pr__res_high_po_2p85 l=3.62

* Phase trim across R: two cap_mim_m3_1 2 x 2 um (about 9 fF each) in antiparallel, so each
* source carries one bottom plate. Their lead nulls the pair's lag. The drawn source wiring adds
* lead of its own, so 3 x 3 um, right for the schematic, left the extraction +0.47 deg at
* ss_cold; 2 x 2 um gives -0.20 to +0.18 deg over the corners, extracted.
xc1 S2 S1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2 S1 S2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Fixed loads: 8 VBP units per side (pfet_01v8_lvt W=32 L=2, 8 fingers of 4), 80 uA.
* Large overdrive (Vdsat 0.38 V) keeps their gm, so their noise, low; W*L = 64 um^2.
xpf1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpf2 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Steered loads: pfet_01v8_lvt W=12 L=2 (3 fingers of 4) on VCTL, about 28 uA (25%).
* The cmfb_amp diode has the same L and bin (W=11.1 at 25 uA): N = 12/11.1 centres the node
* common mode over the corners.
xps1 OUTP VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xps2 OUTN VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

.ends gm_cell
