* sf_buf: output source follower

.subckt sf_buf IN OUT VBN VDD VSS

* follower
* nfet_01v8_lvt in its own p-well over deep n-well, body tied to its source: no body effect, so
* the gain is about 0.98 into 1 pF. L=0.5 rather than 0.15 for a lower gds and a Vgs that moves
* less over the corners. W=20 puts OUT at 0.29 V at ss_cold (sink still 0.2 V above its Vdsat)
* and 0.56 V at ff_cold; a wider device would lower Vgs only a little but load V3 more.
xmf VDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* ESTIMATE (until extraction): p-well to deep n-well junction
* The deep n-well sits on VDD, and the kit's MOSFET model leaves this junction out. P-well about
* 8 x 7 um: 56 um2 x 0.38 fF/um2 and 30 um x 0.37 fF/um (the kit's pw2dn diode at 0 V), times
* about 0.7 at 1.3 V of reverse bias: 23 fF typical, 28 fF at ss.
cdnw OUT VDD 25f

* sink, 10 VBN units in one device of 10 fingers, 100 uA
xms OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10
+ ad=11.6 as=13.92 pd=82.9 ps=99.48

.ends sf_buf
