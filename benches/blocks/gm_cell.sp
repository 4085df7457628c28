gm_cell block bench: gm, excess phase at 19.2 MHz, tail margin, output conductance and capacitances
* Figures, from terminal voltages and currents (the cell may be the extracted one):
*   gm_ms          (i(OUTP) - i(OUTN)) / (v(INP) - v(INN)) at 1 kHz, i out of the pins
*   phase_err_deg  phase of that differential output current against the input at 19.2 MHz
*   tail_margin_mv least Vds - Vdsat of the two tails, +150 mV and -150 mV differential DC input
*                  (+-75 mV a side, the peak that G1 sees in the hd3 bench):
*                  Vds is v(S1), v(S2) of the cell; Vdsat comes from a replica tail of the bench
*   idd_ua         cell supply current; icm_ua: common-mode current the held outputs absorb
*                  (load current above tail current per side, VCTL at the CMFB diode's 25 uA)
*   cin_ff cout_ff input and output capacitance per side, differential drive, at 19.2 MHz
*   gout_us        differential output conductance per side (at 1 kHz)
*   node_gain      gm / (3 gout + 1 uS): node V1 estimate, three cells and 1 MOhm sense per side
.include cells/gm_cell.sp
.param vref={0.6*vdd}
vdd vdd 0 {vdd}
* bench fixtures (not IP), on their own supply: ideal 10 uA into a unit NMOS diode (VBN)
* and out of a unit PMOS diode (VBP); VCTL from the cmfb_amp diode geometry at 25 uA
vddb vddb 0 {vdd}
ibn vddb vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
xbc vctl vctl vddb vddb sky130_fd_pr__pfet_01v8_lvt W=11.1 L=2 nf=3 ad=3.219 as=3.219 pd=23.94 ps=23.94
ibc vctl 0 25u
* inputs at VREF, differential ac drive; outputs held at VREF by sources (ac short)
vip inp 0 dc {vref} ac 0.5
vin inn 0 dc {vref} ac -0.5
vop outp 0 dc {vref} ac 0
von outn 0 dc {vref} ac 0
xdut inp inn outp outn vbn vbp vctl vdd 0 gm_cell
* replica tails (bench fixtures): the tail's geometry on VBN, drain copied from S1 and S2, so
* that their Vdsat is the cell's tails' without probing inside the cell
es1 rs1 0 xdut.s1 0 1
es2 rs2 0 xdut.s2 0 1
xrt1 rs1 vbn 0 0 sky130_fd_pr__nfet_01v8 W=88 L=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
xrt2 rs2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=88 L=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
.control
* ---- tail margin: +150 mV and -150 mV differential DC input ----
op
let vpa = v(inp) + 0.075
let vna = v(inp) - 0.075
set vpa = $&vpa
set vna = $&vna
set vr = $&v(inp)
alter vip dc = $vpa
alter vin dc = $vna
op
let m = v(xdut.s1) - @m.xrt1.msky130_fd_pr__nfet_01v8[vdsat]
set m1 = $&m
let m = v(xdut.s2) - @m.xrt2.msky130_fd_pr__nfet_01v8[vdsat]
set m2 = $&m
alter vip dc = $vna
alter vin dc = $vpa
op
let m = v(xdut.s1) - @m.xrt1.msky130_fd_pr__nfet_01v8[vdsat]
set m3 = $&m
let m = v(xdut.s2) - @m.xrt2.msky130_fd_pr__nfet_01v8[vdsat]
set m4 = $&m
echo "tails Vds-Vdsat (V), +150 mV: $m1 $m2, -150 mV: $m3 $m4"
let tail_margin_mv = min(min($m1, $m2), min($m3, $m4))*1e3
print tail_margin_mv
* ---- operating point at balance ----
alter vip dc = $vr
alter vin dc = $vr
op
let idd_ua = -i(vdd)*1e6
let icm_ua = (i(vop)+i(von))/2*1e6
print idd_ua icm_ua
* ---- gm and its phase: differential input, outputs shorted ----
ac lin 3 1e3 19.2e6
let w = 2*pi*19.2e6
let gmv = (i(vop)-i(von))/(v(inp)-v(inn))
let gm_ms = real(gmv[0])*1e3
let ph = 180/pi*cph(gmv)
let phase_err_deg = ph[2]
let cinv = -imag(i(vip))/(w*0.5)
let cin_ff = cinv[2]*1e15
print gm_ms phase_err_deg cin_ff
set gm = $&gm_ms
* ---- output admittance: differential drive on the outputs, inputs at ac ground ----
alter vip acmag=0
alter vin acmag=0
alter vop acmag=0.5
alter von acmag=-0.5
ac lin 3 1e3 19.2e6
let w = 2*pi*19.2e6
let yo = -(i(vop)-i(von))
let gout_us = real(yo[0])*1e6
let coutv = imag(yo)/w
let cout_ff = coutv[2]*1e15
let node_gain = $gm*1e3/(3*gout_us + 1)
print gout_us cout_ff node_gain
.endc
.end
