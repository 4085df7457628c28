* cap_bank: switched MIM bank of one integrating node

.subckt cap_bank P N RLO VSS wf=22.21 lf=22.21 ws=22.21 ls=22.21 nsw=20
* Per side, a fixed half of 5 cap_mim_m3_1 units (wf x lf) and a switched half of 5 units
* (ws x ls) whose bottom plate goes to VSS through an nfet_01v8 switch of nsw fingers of 5 um.
* RLO high (low range) puts the switched half in. In the high range it hangs in series with the
* switch's off capacitance and the bottom-plate parasitic, about 0.13 pF on the node at tt
* (bench cap_bank). The 22.21 um defaults give 1.00 pF a unit; the top level sizes each node.
* Every top plate (c0, capm through via3 from met4) is on the node, so the node never sees a
* bottom-plate parasitic. C = 2.00 fF/um2 (w + 0.15)(l + 0.15) at tt, w and l within 2..30 um.

* --- side P ---
* fixed half: top plate on P, bottom plate on VSS
xcfp1 P VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfp2 P VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfp3 P VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfp4 P VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfp5 P VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
* switched half: top plate on P, bottom plate on BPP
xcsp1 P BPP sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsp2 P BPP sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsp3 P BPP sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsp4 P BPP sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsp5 P BPP sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
* switch, drains (inner diffusions) on BPP
* Ron at the terminals (channel and the kit's diffusion resistance) is 7.6 Ohm at tt and
* 10.6 Ohm at ss_hot for nsw = 20, so omega_c Ron Cs stays under 0.005; VL takes nsw = 24.
xswp BPP RLO VSS VSS sky130_fd_pr__nfet_01v8 w={5*nsw} l=0.15 nf={nsw}
+ ad={int((nsw+1)/2)*5*0.29} as={int((nsw+2)/2)*5*0.29}
+ pd={2*int((nsw+1)/2)*5.29} ps={2*int((nsw+2)/2)*5.29}
* ESTIMATE (until extraction): BPP to substrate. The met3 bottom plates, each 0.3 um beyond
* the capm on every side, over field: 12.4 aF/um2 and 41 aF/um (the kit's Magic tables),
* plus 10 fF for the wire to the switch: about 60 fF for the default units.
cbpp BPP VSS {5*(12.37e-18*(ws+0.6)*(ls+0.6) + 40.99e-18*2*(ws+ls+1.2)) + 10e-15}

* --- side N ---
* fixed half: top plate on N, bottom plate on VSS
xcfn1 N VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfn2 N VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfn3 N VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfn4 N VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfn5 N VSS sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
* switched half: top plate on N, bottom plate on BPN
xcsn1 N BPN sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsn2 N BPN sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsn3 N BPN sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsn4 N BPN sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
xcsn5 N BPN sky130_fd_pr__cap_mim_m3_1 w={ws} l={ls}
* switch, drains (inner diffusions) on BPN
xswn BPN RLO VSS VSS sky130_fd_pr__nfet_01v8 w={5*nsw} l=0.15 nf={nsw}
+ ad={int((nsw+1)/2)*5*0.29} as={int((nsw+2)/2)*5*0.29}
+ pd={2*int((nsw+1)/2)*5.29} ps={2*int((nsw+2)/2)*5.29}
* ESTIMATE (until extraction): BPN to substrate. The met3 bottom plates, each 0.3 um beyond
* the capm on every side, over field: 12.4 aF/um2 and 41 aF/um (the kit's Magic tables),
* plus 10 fF for the wire to the switch: about 60 fF for the default units.
cbpn BPN VSS {5*(12.37e-18*(ws+0.6)*(ls+0.6) + 40.99e-18*2*(ws+ls+1.2)) + 10e-15}

.ends cap_bank
