* vireo_ladder noise: .noise estimate in both ranges, input-referred, 10 kHz to the corner
* The source resistors are the driver's and are made noiseless (noisy=0), so the figure is the
* filter's own noise referred to the differential source voltage: onoise / |H|, integrated from
* 10 kHz to the corner that the same deck's ac run measures (post, vireo_meas).
* Figures: vn_low_uv vn_high_uv. ngspice's default sparse solver (KLU breaks .noise).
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
ac dec 50 10k 100meg
let h = v(outp) - v(outn)
wrdata nac_low.txt h
noise v(outp,outn) vsp dec 50 10k 100meg
setplot previous
wrdata noise_low.txt onoise_spectrum
alterparam rng=1
reset
op
ac dec 50 10k 100meg
let h = v(outp) - v(outn)
wrdata nac_high.txt h
noise v(outp,outn) vsp dec 50 10k 100meg
setplot previous
wrdata noise_high.txt onoise_spectrum
.endc
.end
