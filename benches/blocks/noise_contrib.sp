* vireo_ladder noise contributors (DR-6): which devices make the input-referred noise
* The whole filter as in benches/noise.sp (source resistors noiseless). Each range's -3 dB corner
* is measured first (ac, meas), then ngspice's noise summary is integrated from 10 kHz to that
* corner, written by `print all` and ranked by class in the post (vireo_meas.noise):
* share_<class>_<range>_pct of the noise power, and vn_band_<range>_uv, ngspice's own
* input-referred total over the band (a cross-check of the bench noise).
.include cells/vireo_filter.sp
.param rng=0
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {rng*vdd}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp sp cmd dc 0 ac 0.5
Vsn cmd sn dc 0 ac 0.5
Rsp sp inp 500 noisy=0
Rsn sn inn 500 noisy=0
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
.control
op
ac dec 100 100k 100meg
let hdb = db(v(outp) - v(outn))
let h3 = hdb[0] - 3.0103
meas ac fc when hdb = h3 fall = 1
noise v(outp,outn) vsp dec 20 10k $&fc 1
print all > noise_contrib_low.txt
alterparam rng=1
reset
op
ac dec 100 100k 100meg
let hdb = db(v(outp) - v(outn))
let h3 = hdb[0] - 3.0103
* a failed meas keeps its old value: clear it first
let fc = 0
meas ac fc when hdb = h3 fall = 1
noise v(outp,outn) vsp dec 20 10k $&fc 1
print all > noise_contrib_high.txt
.endc
.end
