records two_tone: two tones of equal amplitude at 1.9 and 2.1 MHz, coherent record for IM3
* run.spice (written by scripts/records.py) includes the netlist and sets vppd (each tone,
* differential peak to peak at the source), rng and tstep. The record runs from 2 us to 12 us,
* so its bins are 100 kHz apart and both tones and both IM3 products (1.7, 2.3 MHz) sit on them.
.include ../header.spice
.include run.spice
.include ../vireo_filter.sp
.param f1=1.9meg f2=2.1meg
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {rng*vdd}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp1 sp1 cmd dc 0 sin(0 {vppd/4} {f1} 0 0 0)
Vsp2 sp sp1 dc 0 sin(0 {vppd/4} {f2} 0 0 0)
Vsn1 cmd sn1 dc 0 sin(0 {vppd/4} {f1} 0 0 0)
Vsn2 sn1 sn dc 0 sin(0 {vppd/4} {f2} 0 0 0)
Rsp sp inp 500
Rsn sn inn 500
xdut inp inn outp outn vcm range ibias vdd 0 k1 k1 kl kl k3 k3
+ pren trim5 trim4 trim3 trim2 trim1 trim0 vbn vireo_filter
* TRIM held at the reset code R0 = 24 (PREN high), so the figures are the untrimmed ones
Vpren pren 0 dc {vdd}
Vt5 trim5 0 dc 0
Vt4 trim4 0 dc {vdd}
Vt3 trim3 0 dc {vdd}
Vt2 trim2 0 dc 0
Vt1 trim1 0 dc 0
Vt0 trim0 0 dc 0
Clp outp 0 1p
Cln outn 0 1p
* the model's linear common mode can latch the operating point at a railed CMFB output
.nodeset v(xdut.v1p)={0.6*vdd} v(xdut.v1n)={0.6*vdd} v(xdut.vlp)={0.6*vdd}
.nodeset v(xdut.vln)={0.6*vdd} v(xdut.v3p)={0.6*vdd} v(xdut.v3n)={0.6*vdd}
.tran {tstep} 12u 2u {tstep}
.save v(outp) v(outn)
.control
pre_osdi ../vireo_gm.osdi
run
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata two_tone.txt vout
.endc
.end
