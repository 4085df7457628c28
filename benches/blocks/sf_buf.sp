sf_buf block bench: gain, bandwidth, output level, sink margin, input capacitance, HD3
* The follower is biased from the real bias tree (10 uA into IBIAS) and drives 1 pF (the ADC's
* sampling load). Its input is fed from 0.6 VDD through 2 kOhm, the output resistance of a
* terminating cell (1/gm), so the input capacitance is seen as the filter node sees it. Figures:
*   gain            v(out)/v(in) at 1 MHz (in = the block's pin)
*   bw_mhz          -3 dB frequency of v(out)/v(in), from the 1 MHz gain
*   vout_dc         output common mode (V)
*   sink_margin_mv  Vds - Vdsat of the sink (needs the schematic's device names)
*   gm_ms           the follower's gm (same)
*   cin_ff          input capacitance at 10 MHz, Im(i_in/v_in)/omega
*   hd3_dbc         third harmonic of a 2 MHz tone of 75 mV peak on IN, coherent 2 us record
*   hd2_dbc         second harmonic of the same record; vout_pk_mv its output tone, tone_points
*                   the record's sample count (4000 when the record is coherent)
.include cells/sf_buf.sp
.include cells/bias_tree.sp

.param vdd=1.8
vdd   vdd  0 {vdd}
vib   vib  0 {vdd}
ib    vib  ibias 10u
xbias ibias vbn vbp vref vdd 0 bias_tree

* source: 0.6 VDD common mode with ac 1 for the small-signal runs, and the 2 MHz tone for tran
vsrc  src  tone dc {0.6*vdd} ac 1
vtone tone 0 dc 0 sin(0 75m 2meg)
rs    src  sin 2k
vimeas sin in 0
xdut  in out vbn vdd 0 sf_buf
cl    out 0 1p

.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
op
let vo = v(out)
echo "vout_dc = $&vo"
let margin = (@m.xdut.xms.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xms.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo "sink_margin_mv = $&margin"
let gmf = @m.xdut.xmf.msky130_fd_pr__nfet_01v8_lvt[gm]*1000
echo "gm_ms = $&gmf"

ac lin 1 1meg 1meg
let g = mag(v(out)/v(in))
echo "gain = $&g"
set gval = "$&g"
ac lin 1 10meg 10meg
let cin = imag(i(vimeas)/v(in))/(2*pi*10e6)*1e15
echo "cin_ff = $&cin"
ac dec 50 1meg 100g
let gr = mag(v(out)/v(in))/$gval
meas ac bw3 when gr=0.7071068 fall=1
let bwm = bw3/1e6
echo "bw_mhz = $&bwm"

* tone: 2 periods to settle, then 4 periods (2 us) sampled every 0.5 ns, the last sample one step
* short of the record's end, so that the 4000 samples are exactly coherent (rectangular window)
tran 0.5n 2.9995u 1u 0.5n
linearize v(out)
let vo = v(out) - mean(v(out))
let w1 = 2*pi*2e6*time
let h1 = sqrt(mean(vo*cos(w1))^2 + mean(vo*sin(w1))^2)
let h2 = sqrt(mean(vo*cos(2*w1))^2 + mean(vo*sin(2*w1))^2)
let h3 = sqrt(mean(vo*cos(3*w1))^2 + mean(vo*sin(3*w1))^2)
let npts = length(vo)
echo "tone_points = $&npts"
let vpk = 2*h1*1000
echo "vout_pk_mv = $&vpk"
let hd2 = 20*log10(h2/h1)
let hd3 = 20*log10(h3/h1)
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
.endc
.end
