* cap_bank: one integrating node's capacitor bank, grounded on each side (P and N)
*
* Per side: a fixed half (5 cap_mim_m3_1 units from the node to VSS) and a switched half (5 units
* from the node to a bottom-plate node BP, and an nfet_01v8 switch from BP to VSS gated by RLO).
* RLO high (RANGE = 0, low range): switched half in, C = fixed + switched. RLO low (high range):
* the switched half hangs in series with the switch's off capacitance and the bottom-plate
* parasitic, which adds about 0.125 pF to the node at tt (bench cap_bank prints it).
*
* MIM: the kit's model is a bare C between c0 and c1. c0 is the top plate (capm, reached through
* via3 from met4) and c1 the bottom plate (met3), as the kit's Magic extraction names them: every
* top plate is on the node, so the node never sees a bottom-plate parasitic. Unit w and l must lie
* in 2..30 um (the kit's generator); C = 2.00 fF/um2 x (w + 0.15)(l + 0.15) at tt.
*
* Parameters (per unit, both sides alike; the sizes are set per node at the top level):
*   wf lf  fixed-half unit. Default 22.21 um: 1.00 pF, 5 pF for the half before predistortion
*   ws ls  switched-half unit. Default 22.21 um: 1.00 pF, 5 pF for the half
*   nsw    switch fingers of 5 um (L = 0.15). Default 20 (W = 100 um): Ron at the terminals
*          (channel and the kit's diffusion resistance) 7.6 Ohm at tt, 7.5 at ss_cold, 10.6 at
*          ss_hot, 4.9 at ff_cold; omega_c Ron Cs = 0.0036 at 9.6 MHz, ss_hot, 5.6 pF half
*   For V1 and V3: 5 + 5 pF (defaults). For VL: 7.5 + 7.5 pF, units of 1.5 pF, w = l = 27.24;
*   there nsw = 24 keeps omega_c Ron Cs under 0.005 at ss_hot as well.

.subckt cap_bank P N RLO VSS wf=22.21 lf=22.21 ws=22.21 ls=22.21 nsw=20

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
* switch: nsw fingers of 5 um, L=0.15; drains (inner diffusions) on BPP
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
* switch: nsw fingers of 5 um, L=0.15; drains (inner diffusions) on BPN
xswn BPN RLO VSS VSS sky130_fd_pr__nfet_01v8 w={5*nsw} l=0.15 nf={nsw}
+ ad={int((nsw+1)/2)*5*0.29} as={int((nsw+2)/2)*5*0.29}
+ pd={2*int((nsw+1)/2)*5.29} ps={2*int((nsw+2)/2)*5.29}
* ESTIMATE (until extraction): BPN to substrate. The met3 bottom plates, each 0.3 um beyond
* the capm on every side, over field: 12.4 aF/um2 and 41 aF/um (the kit's Magic tables),
* plus 10 fF for the wire to the switch: about 60 fF for the default units.
cbpn BPN VSS {5*(12.37e-18*(ws+0.6)*(ls+0.6) + 40.99e-18*2*(ws+ls+1.2)) + 10e-15}

.ends cap_bank
