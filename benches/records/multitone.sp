records multitone: 20 tones from 0.5 to 60 MHz, coherent record for the spectrum
* run.spice (written by scripts/records.py) includes the netlist and sets rng, tstep, the tones
* f1 to f20 (on the 25 kHz grid of the record), their phases p1 to p20 (rad) and amp, each tone's
* peak on one side (half its differential peak). The record runs from 2 us to 42 us.
.include ../header.spice
.include run.spice
.include ../vireo_filter.sp
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {rng*vdd}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Bsp sp cmd v = {amp} * (
+   sin(2*pi*{f1}*time + {p1})
+   + sin(2*pi*{f2}*time + {p2})
+   + sin(2*pi*{f3}*time + {p3})
+   + sin(2*pi*{f4}*time + {p4})
+   + sin(2*pi*{f5}*time + {p5})
+   + sin(2*pi*{f6}*time + {p6})
+   + sin(2*pi*{f7}*time + {p7})
+   + sin(2*pi*{f8}*time + {p8})
+   + sin(2*pi*{f9}*time + {p9})
+   + sin(2*pi*{f10}*time + {p10})
+   + sin(2*pi*{f11}*time + {p11})
+   + sin(2*pi*{f12}*time + {p12})
+   + sin(2*pi*{f13}*time + {p13})
+   + sin(2*pi*{f14}*time + {p14})
+   + sin(2*pi*{f15}*time + {p15})
+   + sin(2*pi*{f16}*time + {p16})
+   + sin(2*pi*{f17}*time + {p17})
+   + sin(2*pi*{f18}*time + {p18})
+   + sin(2*pi*{f19}*time + {p19})
+   + sin(2*pi*{f20}*time + {p20})
+ )
Esn cmd sn sp cmd 1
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
.tran {tstep} 42u 2u {tstep}
.save v(outp) v(outn) v(sp) v(sn)
.control
pre_osdi ../vireo_gm.osdi
run
linearize v(outp) v(outn) v(sp) v(sn)
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
wrdata multitone.txt vout vsrc
.endc
.end
