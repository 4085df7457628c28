vireo_ladder tran: the whole circuit started from a supply ramp, tuned by its loop, then at work
* 0-1 us: VDD and the bench's IBIAS ramp from 0 V with RSTN low. At the operating point every line
* out of the controller is 0, so the preset holds every unit on and the tuning blocks are off
* through the ramp. CLK from 2.906 us.
* RSTN rises at 3 us, 2 us after the supply settles; the one-shot pass ends at DONE (about 5.04 us).
* 5.85-6.16 us: idle window: supply current and each node's common mode.
* From 6.2 us: a 1 MHz tone (200 mVppd) and a tone at 3 x the range's corner (200 mVppd) from
* 500 Ohm per side; 6.5-7.5 us: the 1 MHz gain by a least-squares fit of both tones.
* benches/tran/run.py runs this deck once per range, each in its own ngspice process, because
* the logic in d_cosim can run one analysis only. Its windows must match the times here.
.include ../header.spice
.include ../cells.spice
.include ../vireo_filter.sp
.include ../tune_master.sp
.include ../tune_logic.sp
.include ../vireo_ladder.sp
.include range.spice
* reltol 2e-3: 145 against 194 CPU-s a range at tt, gain within 0.0005 dB, common-mode error and
* step within 0.003 mV, the same code, against the default
* vntol 1e-5 and abstol 1e-10 (for the CI budget): against the CI run of commit a278b7b, the same
* codes at the four corners, gain within 0.00001 dB, startup within 0.009 mV, tune_cm_step within
* 0.11 mV, the settling rows within 0.004 mV and 0.0004%. Its time is not shown to fall: 1931
* CPU-s over the eight decks on eight cores, against 2105 in a run whose controller differed
* (the reverted attempt in the first-pass note), and 48.5 against 47.5 CPU-minutes in two-core CI
.option klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.param f2={28.8meg*(1+rng)}
VDD vdd 0 pwl(0 0 1u {vdd})
Ib vdd ibias pwl(0 0 1u 10u)
Erange ranges 0 vdd 0 {rng}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp1 sp1 cmd dc 0 sin(0 50m 1meg 6.2u 0 0)
Vsp2 sp sp1 dc 0 sin(0 50m {f2} 6.2u 0 0)
Vsn1 cmd sn1 dc 0 sin(0 50m 1meg 6.2u 0 0)
Vsn2 sn1 sn dc 0 sin(0 50m {f2} 6.2u 0 0)
Rsp sp inp 500
Rsn sn inn 500

* the receiver's 19.2 MHz reference and the control pins, each from 500 Ohm
* CLK starts two periods before RSTN, which rises 41.76 ns after a rising edge. Until then the
* controller's outputs read 0, which is its reset state, so a late clock changes nothing but cost.
* CLK stops in a low phase at 5.13 us, two edges after DONE, because each period costs about 50
* time steps and nothing in the logic moves after DONE with TRACK low.
Vclkr clkr 0 pulse(0 {vdd} 2.90616u 0.2n 0.2n 25.84n 52.08n)
Bclk clks 0 v = v(clkr) * (time < 5.13u ? 1 : 0)
Rclk clks clk 500
Vrstn rstns 0 pwl(0 0 3u 0 3.0002u {vdd})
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
.save v(outp) v(outn) v(sp) v(sn) v(vcm) i(vdd) v(rstn) v(done)
.save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.xf.v1p) v(xdut.xf.v1n) v(xdut.xf.vlp) v(xdut.xf.vln) v(xdut.xf.v3p) v(xdut.xf.v3n)
* the tuning references and the first RESET, for the settling figures
.save v(xdut.vh) v(xdut.vl) v(xdut.vcm_m) v(xdut.vmid) v(xdut.reset_m)
* A 2 ns maximum step gives the figures of a 1 ns one (4 ns lowers the 1 MHz gain by 0.004 dB).
* Leave trtol at the 1 that XSPICE sets: with xtrtol=7 the pass ended at code 30 instead of 24.
.control
tran 2n 7.5u 0 2n
linearize v(outp) v(outn) v(sp) v(sn) v(vcm) i(vdd) v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xf.v1p) v(xdut.xf.v1n) v(xdut.xf.vlp) v(xdut.xf.vln) v(xdut.xf.v3p) v(xdut.xf.v3n) v(xdut.vh) v(xdut.vl) v(xdut.vcm_m) v(xdut.vmid) v(xdut.reset_m)
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let idd = -i(vdd)
let cm1 = (v(xdut.xf.v1p) + v(xdut.xf.v1n)) / 2
let cml = (v(xdut.xf.vlp) + v(xdut.xf.vln)) / 2
let cm3 = (v(xdut.xf.v3p) + v(xdut.xf.v3n)) / 2
let vref = v(vcm)
wrdata tran.txt vsrc vout idd cm1 cml cm3 vref v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata tran_ref.txt v(xdut.vh) v(xdut.vl) v(xdut.vcm_m) v(xdut.vmid) v(xdut.reset_m)
rusage time totiter traniter tranpoints trantime
.endc
.end
