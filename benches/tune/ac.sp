vireo_ladder tune: the filter's response at the code that the loop set, both ranges
* The whole circuit as in loop.sp, with tune_logic replaced by static levels at that code
* (logic_static.sp), because ac runs no logic. The master is powered down, as after DONE.
* The supply is the corner's unless code.spice moves it.
.include ../header.spice
.include ../cells.spice
.include ../vireo_filter.sp
.include ../tune_master.sp
.include logic_static.sp
.include ../vireo_ladder.sp
.include code.spice
.param rng=0
VDD vdd 0 {supply}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {rng*supply}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp sp cmd dc 0 ac 0.5
Vsn cmd sn dc 0 ac 0.5
Rsp sp inp 500
Rsn sn inn 500
xdut inp inn outp outn vcm range ibias clk rstn track ovr ci5 ci4 ci3 ci2 ci1 ci0
+ code5 code4 code3 code2 code1 code0 done vdd 0 vireo_ladder
Rclk clk 0 500
Rrstn rstn vdd 500
Rtrack track 0 500
Rovr ovr 0 500
Rci5 ci5 0 500
Rci4 ci4 0 500
Rci3 ci3 0 500
Rci2 ci2 0 500
Rci1 ci1 0 500
Rci0 ci0 0 500
Clp outp 0 1p
Cln outn 0 1p
* Each ac finds its own operating point, so there is no op before it: an op of the whole circuit
* is the greater part of the deck's time. KLU: 11 against 15 CPU-s at tt, the corners unchanged.
* Plain Newton never converges here, so noopiter starts gmin stepping at once (10.4 against
* 12.2 CPU-s at tt, the corners the same to every digit).
.option klu noopiter
.control
ac dec 50 100k 300meg
let h = v(outp) - v(outn)
wrdata ac_low.txt h
alterparam rng=1
reset
ac dec 50 100k 300meg
let h = v(outp) - v(outn)
wrdata ac_high.txt h
.endc
.end
