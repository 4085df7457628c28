* vireo_ladder ac: frequency response in both ranges (RANGE altered in one deck)
* Figures (post, vireo_meas): fc_low_mhz fc_high_mhz ratio att3_low_db att3_high_db.
* H = (v(OUTP) - v(OUTN)) / differential source voltage; the sources are 500 Ohm per side at
* the VCM common mode, each output drives 1 pF, VCM carries its stated load (0.5 uA, 10 pF).
.include cells/vireo_filter.sp
.param rng=0
VDD vdd 0 {vdd}
* the bench's bias current into IBIAS
Ib vdd ibias dc 10u
* RANGE: 0 = low range, 1 = high range (static CMOS level)
Vrange ranges 0 dc {rng*vdd}
Rrange ranges range 500
* VCM load allowed by the datasheet: 0.5 uA DC and 10 pF (a driver's common-mode sense)
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
* driving stage: common mode taken from VCM, 500 Ohm per side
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
* ADC sampling load
Clp outp 0 1p
Cln outn 0 1p
.control
op
ac dec 50 100k 300meg
let h = v(outp) - v(outn)
wrdata ac_low.txt h
alterparam rng=1
reset
op
ac dec 50 100k 300meg
let h = v(outp) - v(outn)
wrdata ac_high.txt h
.endc
.end
