records ac: small-signal response of the filter, the reference for the multitone record
* run.spice (written by scripts/records.py) includes the netlist and sets rng.
.include ../header.spice
.include run.spice
.include ../vireo_filter.sp
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {rng*vdd}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp sp cmd dc 0 ac 0.5
Vsn cmd sn dc 0 ac 0.5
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
.control
pre_osdi ../vireo_gm.osdi
op
ac dec 200 100k 300meg
let h = v(outp) - v(outn)
wrdata ac.txt h
.endc
.end
