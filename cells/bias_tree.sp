* bias_tree: bias lines and common-mode reference

.subckt bias_tree IBIAS VBN VBP VREF VDD VSS

* NMOS unit diode
* Every sink in the design is k units of it (nfet_01v8 W=8 L=1 at 10 uA): 11 per tail, 5 per
* CMFB tail, 10 per follower sink. The VBN draw is common to the tails and, through the VBP
* units, to the fixed loads, so its mismatch mostly cancels in the node common mode.
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* IBIAS to VBN: a short res_high_po (no DC current: the line feeds gates only). The diode stays a
* plain diode (an R inside its gate loop would ring against the 10-15 pF of the line).
xrn IBIAS VBN VSS sky130_fd_pr__res_high_po w=1 l=2
* VBN decoupler: 2 MIM units of 1.82 pF (the kit's largest, 30 x 30 um), top plate (c0) on VBN.
* With the diode's 1/gm and the sink gates on the line (about 10 pF) they lower the line's noise at
* 10 MHz from 4.3 to 3.0 nV/rtHz (bench bias_tree); it reaches every tail as common mode.
xcn1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBP reference, four repeated units
* Four VBN units pull 40 uA out of four PMOS unit diodes (lvt, W=4 L=2), so each unit still runs at
* 10 uA. This one draw reaches all 14 fixed loads; as four units its mismatch is half that of
* one (RV-1: node common-mode sigma 16 -> 10 mV at ff_cold, bench cm_offset, 30 samples,
* schematic, before the CMFB amplifier change).
xmn1a VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1b VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1c VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1d VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp0a VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0b VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0c VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0d VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP decoupler to VDD (the loads' sources are on VDD, so supply ripple stays common to gate and
* source): 2 x 1.82 pF, top plate on VBP. Noise at 10 MHz 8.4 -> 4.9 nV/rtHz.
xcp1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VREF divider
* Five identical res_high_po units (w=2 l=59, about 9.8 kOhm each at tt), 2 above VREF and 3
* below: VREF = 3/5 VDD whatever the sheet resistance and its temperature coefficient. w=2
* rather than 1 halves the mismatch (VREF sigma 0.48 mV at tt, 8 samples). VREF is also the top
* pin VCM, for gate loads only. Its source resistance is 11.7 kOhm at tt (13.7 kOhm at ss_hot),
* so the datasheet's 0.5 uA DC load moves it by 5.9 mV (6.9 mV); 3 mV would need 75 uA in the
* divider alone.
xrt1 VDD rt1 VSS sky130_fd_pr__res_high_po w=2 l=59
xrt2 rt1 VREF VSS sky130_fd_pr__res_high_po w=2 l=59
xrb1 VREF rb1 VSS sky130_fd_pr__res_high_po w=2 l=59
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=2 l=59
xrb3 rb2 VSS VSS sky130_fd_pr__res_high_po w=2 l=59
* VREF decoupler, 5 units of 1.82 pF
* With a 10 pF gate load on VCM, VREF's pole is near 0.7 MHz: it filters the divider's noise and
* holds VREF against the load's charge.
xcr1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias_tree
