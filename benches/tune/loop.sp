vireo_ladder tune: one pass of the tuning loop, supply up, inputs quiet
* RSTN rises at 0.5 us; DONE follows 40 periods of CLK later, and the CODE pins then hold the
* filter's code. The master's node and its trial code are saved for the record's plot.
.include ../header.spice
.include ../cells.spice
.include ../vireo_filter.sp
.include ../tune_logic.sp
.include ../vireo_ladder.sp
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Rrange range 0 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Rsp vcm inp 500
Rsn vcm inn 500
Vclk clks 0 pulse(0 {vdd} 0.1u 0.2n 0.2n 25.84n 52.08n)
Rclk clks clk 500
Vrstn rstns 0 pwl(0 0 0.5u 0 0.5002u {vdd})
Rrstn rstns rstn 500
Rtrack track 0 500
Rovr ovr 0 500
Rci5 ci5 0 500
Rci4 ci4 0 500
Rci3 ci3 0 500
Rci2 ci2 0 500
Rci1 ci1 0 500
Rci0 ci0 0 500
xdut inp inn outp outn vcm range ibias clk rstn track ovr ci5 ci4 ci3 ci2 ci1 ci0
+ code5 code4 code3 code2 code1 code0 done vdd 0 vireo_ladder
Clp outp 0 1p
Cln outn 0 1p
Clc5 code5 0 1p
Clc4 code4 0 1p
Clc3 code3 0 1p
Clc2 code2 0 1p
Clc1 code1 0 1p
Clc0 code0 0 1p
Cld done 0 1p
.save v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.mp) v(xdut.mn) v(xdut.m5) v(xdut.m4) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.m0)
.save v(xdut.strobe) v(xdut.cmp)
.control
tran 1n 2.9u 0 1n
linearize v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.mp) v(xdut.mn) v(xdut.m5) v(xdut.m4) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.m0) v(xdut.strobe) v(xdut.cmp)
let vd = v(xdut.mp) - v(xdut.mn)
wrdata loop.txt v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vd v(xdut.m5) v(xdut.m4) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.m0) v(xdut.strobe) v(xdut.cmp)
.endc
.end
