vireo_ladder tune: one pass of the tuning loop on the master, references and comparator
* vireo_ladder's tuning blocks, wired as there and in the same order, with the filter's bias tree
* standing in for the filter (it is the filter's first instance, so it draws the mismatch of
* the filter's own bias tree, and its VBN feeds only gates). The run starts as the product does
* after a long power-down: the supply on, RSTN low, and at the operating point every line out of
* the controller at 0, so the tuning blocks are off (EN_M low) and the preset is on (PREN low).
* RSTN rises at 0.1 us and DONE follows 40 periods of CLK later. The master's node and its trial
* code are saved for the record's plot.
* The tuning blocks have a supply of their own (VDDT, at VDD), so that their current can be
* read while powered down, just before RSTN rises.
* mode.spice, written by run.py, sets TRACK and the stop time. A nominal run holds TRACK high
* for a second pass, whose first RESET (edge 40, at DONE) gives the settled references, and
* drops it at 2.2 us, so that the master powers down at the second pass's end (edge 64) and
* VBN's step there stands for the one at DONE. A mismatch sample keeps TRACK low and stops
* after DONE.
.include ../header.spice
.include ../cells.spice
.include ../tune_master.sp
.include ../tune_logic.sp
.include mode.spice
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
Ib vdd ibias dc 10u
Vclk clks 0 pulse(0 {vdd} 0.05u 0.2n 0.2n 25.84n 52.08n)
Rclk clks clk 500
Vrstn rstns 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Rrstn rstns rstn 500
Rtrack tracks track 500
Rovr ovr 0 500
Rci5 ci5 0 500
Rci4 ci4 0 500
Rci3 ci3 0 500
Rci2 ci2 0 500
Rci1 ci1 0 500
Rci0 ci0 0 500
xm vdp vdn vmid vrp vrn vh vl vcm_m vbn reset_m pha phb en_m pren_m m5 m4 m3 m2 m1 m0 mp mn
+ vbnm km km vddt 0 tune_master
xr en_m vbn vcm_m vh vl vdp vdn vmid vrp vrn vddt 0 tune_ref
xc mp mn vh vl strobe en_m vbnm cmp vddt 0 tune_cmp
xbias ibias vbn vbp vref vdd 0 bias_tree
xl clk rstn track ovr ci5 ci4 ci3 ci2 ci1 ci0 cmp
+ t5 t4 t3 t2 t1 t0 m5 m4 m3 m2 m1 m0 pren reset_m pha phb strobe en_m pren_m
+ code5 code4 code3 code2 code1 code0 done vdd 0 tune_logic
* the filter's load on the logic's code lines and the pins' loads
Clt5 t5 0 50f
Clt4 t4 0 50f
Clt3 t3 0 50f
Clt2 t2 0 50f
Clt1 t1 0 50f
Clt0 t0 0 50f
Clc5 code5 0 1p
Clc4 code4 0 1p
Clc3 code3 0 1p
Clc2 code2 0 1p
Clc1 code1 0 1p
Clc0 code0 0 1p
Cld done 0 1p
.save v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(mp) v(mn) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
.save v(strobe) v(cmp)
.save v(vcm_m) v(vmid) v(vh) v(vl) i(vddt)
.save v(reset_m) v(en_m) v(vbn)
* KLU and a 4 ns largest step: about 45 against 63 CPU-s at tt with Sparse and 1 ns. Against a
* 2 ns step the node moved under 0.03 mV at every strobe. A sample's run stops about 60 ns after
* DONE.
* reltol 2e-3 takes 32 against 41 CPU-s at tt, with the node within 0.05 mV of the default
* run's at every strobe (0.12 mV at ss_cold, where a code is about 4 mV); 5e-3 moved the code.
* vntol 1e-5 and abstol 1e-10 (for the CI budget): 35.8 against 44.0 CPU-s on one sample's deck
* at tt, the node within 0.034 mV at every strobe. Against the CI run of commit a278b7b: at the
* four corners the same codes, settling
* rows within 0.003 mV and 0.0004%, tune_first_pass within 0.007%; of the 60 samples at tt and
* ss_hot one (ss_hot sample 6, on a code's edge) moved by a code, 0.61 to 1.14%, the row's range
* unchanged (note on CI time under load).
.option klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.csparam tstop={tstop}
.control
tran 1n $&tstop 0 4n
linearize v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(mp) v(mn) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0) v(strobe) v(cmp)
+ v(vcm_m) v(vmid) v(vh) v(vl) vddt#branch v(reset_m) v(en_m) v(vbn)
let vd = v(mp) - v(mn)
wrdata loop.txt v(rstn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vd v(m5) v(m4) v(m3) v(m2) v(m1) v(m0) v(strobe) v(cmp)
let idd_tune = -vddt#branch
wrdata loop_pd.txt v(vcm_m) v(vmid) v(vh) v(vl) idd_tune
wrdata loop_seq.txt v(reset_m) v(en_m) v(vbn)
.endc
.end
