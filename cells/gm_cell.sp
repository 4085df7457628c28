* gm_cell: fully differential degenerated transconductor of the vireo-ladder filter.
* gm = (i(OUTP) - i(OUTN)) / (v(INP) - v(INN)), i = current driven out of an output pin:
* positive, 0.50 mS at tt. OUTP is the drain of the INN device (INP up: M1 sinks more
* from OUTN, M2 less from OUTP). Input and output common mode are VREF = 0.6 VDD.
* VBN: gate of the 10 uA NMOS unit (nfet_01v8 W=8 L=1); VBP: gate of the 10 uA PMOS unit
* (pfet_01v8_lvt W=4 L=2); VCTL: gate of the steered loads, from the node's cmfb_amp diode.
*
.subckt gm_cell INP INN OUTP OUTN VBN VBP VCTL VDD VSS
*
* Input pair, nfet_01v8_lvt W=40 L=1 (4 fingers of 10): at 110 uA gm1 = 1.40 mS
* (gm/Id 12.8), Vdsat 0.14 V; W*L = 40 um^2 for flicker and matching. L = 1.5 or 2 was
* tried: it cuts gds only 5-15% and adds 1.2-2.5 deg of lag at 19.2 MHz.
* Drains on the 2-finger side (ad < as) to keep the output capacitance low.
xm1 OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm2 OUTP INN S2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
*
* Split tail: 11 VBN units per source (nfet_01v8 W=88 L=1, 11 fingers of 8), 110 uA each.
* Vdsat 0.10 V; Vds - Vdsat >= 0.17 V at ss_cold with +-75 mV differential input.
xt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
xt2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
*
* Degeneration R between the sources, two halves of res_high_po 2.85 um x 8.5 um
* (about 1.11 kOhm each, 2.23 kOhm in all; halves for interdigitation, SM is their
* midpoint). gm = gm1/(1 + gm1 R/2) = 0.506 mS at tt, loop gain gm1 R/2 = 1.56.
xr1 S1 SM VSS sky130_fd_pr__res_high_po_2p85 l=8.5
xr2 SM S2 VSS sky130_fd_pr__res_high_po_2p85 l=8.5
*
* Phase trim across R: two cap_mim_m3_1 3 x 3 um (about 20 fF each) in antiparallel,
* so each source carries one bottom plate. Their lead (about +0.37 deg at 19.2 MHz)
* nulls the lag of the pair (-0.46 deg at tt without them).
xc1 S2 S1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc2 S1 S2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* estimated bottom-plate (met3) capacitance to substrate, 1 fF per cap: an estimate
cb1 S1 VSS 1f
cb2 S2 VSS 1f
*
* Fixed loads: 8 VBP units per side (pfet_01v8_lvt W=32 L=2, 8 fingers of 4), 80 uA.
* Large overdrive (Vdsat 0.38 V) keeps their gm, so their noise, low; W*L = 64 um^2.
xpf1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpf2 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
*
* Steered loads: pfet_01v8_lvt W=12 L=2 (3 fingers of 4) on VCTL, about 28 uA (25%).
* Same L as the cmfb_amp diode (W=6.3 L=2 at 15 uA): mirror ratio N = 12/6.3 = 1.9,
* chosen so that the node common mode sits at VREF at tt with the amplifier balanced.
xps1 OUTP VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xps2 OUTN VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
*
.ends gm_cell
