* sf_buf: output source follower, one per output side (OUTP, OUTN into 1 pF each)
*
* IN   a filter node (V3 side) at VREF = 0.6 VDD; OUT about 0.3-0.56 V over the corners
* VBN  the NMOS unit's gate line: the sink is 10 units, 100 uA
*
* The follower is nfet_01v8_lvt in its own p-well over deep n-well, body tied to its source:
* no body effect, so the gain is gm/(gm + gds + gds_sink), about 0.99 into 1 pF. The deep n-well
* sits on VDD; the p-well (= OUT) to deep n-well junction is not in the kit's MOSFET model and is
* carried below as an estimate.

.subckt sf_buf IN OUT VBN VDD VSS

* Follower: W=20 L=0.5 in 4 fingers of 5 um. L=0.5 rather than 0.15 for a lower gds and a Vgs that
* moves less over the corners; W=20 puts OUT at 0.29 V at ss_cold (sink still 0.2 V above its
* Vdsat) and 0.56 V at ff_cold; a wider device would lower Vgs only a little but add input
* capacitance to V3. Drain (the inner diffusions) at VDD.
xmf VDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* ESTIMATE (until extraction): p-well to deep n-well junction, OUT to VDD. P-well about 8 x 7 um
* (device, p-tap ring, enclosures): 56 um2 x 0.38 fF/um2 and 30 um x 0.37 fF/um (kit's pw2dn
* diode at 0 V), times about 0.7 at the 1.3 V of reverse bias: 23 fF typical, 28 fF at ss.
cdnw OUT VDD 25f

* Sink: 10 VBN units (W=8 L=1 each) as one device of 10 fingers, 100 uA; Vdsat about 0.1 V.
xms OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10
+ ad=11.6 as=13.92 pd=82.9 ps=99.48

.ends sf_buf
