records hd3: one tone at 2 MHz into the filter, coherent record for HD3
* As bench hd3 with the amplitude, range, netlist and step taken from run.spice, which
* scripts/records.py writes beside this deck: vppd (differential peak to peak at the source),
* rng, tstep. The record runs from 1 us to 5 us (8 periods), sampled at tstep.
.include ../header.spice
.include run.spice
.include ../vireo_filter.sp
.param f0=2meg
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {rng*vdd}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp sp cmd dc 0 sin(0 {vppd/4} {f0} 0 0 0)
Vsn cmd sn dc 0 sin(0 {vppd/4} {f0} 0 0 0)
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
.tran {tstep} 5u 1u {tstep}
.save v(outp) v(outn)
.control
pre_osdi ../vireo_gm.osdi
run
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3.txt vout
.endc
.end
