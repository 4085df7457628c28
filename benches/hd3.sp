* vireo_ladder hd3: 300 mVppd differential at 2 MHz at the input pins, low range
* The 500 Ohm sources meet gate inputs (tens of fF), so the pins carry the source amplitude
* within 0.01 dB at 2 MHz. The run starts from the operating point (the common mode is settled
* there), the differential response settles for 1 us (two periods; its slowest pole is about
* 50 ns), then 8 whole periods (4 us) are resampled at 0.5 ns for a rectangular-window FFT
* (a coherent record; post, vireo_meas). Figure: hd3_dbc.
* A 2 ns largest step: -53.961 dBc at tt against -53.957 at 1 ns; at ff_cold, run with KLU,
* -50.728 against -50.725 at 1 ns and -50.724 at 0.5 ns. It takes about a third of the time.
.include cells/vireo_filter.sp
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc 0
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
* 150 mV peak differential: 75 mV peak on each side
Vsp sp cmd dc 0 sin(0 75m 2meg 0 0 0)
Vsn cmd sn dc 0 sin(0 75m 2meg 0 0 0)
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
.save v(outp) v(outn) v(sp) v(sn)
.control
tran 0.5n 4.9995u 1u 2n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3.txt vout
.endc
.end
