* vireo_ladder cmfb: loop gain of each of the three CMFB loops, both ranges
* Each loop is broken at its control net (between the CMFB amplifier's diode, K*A, and the
* steered load gates, K*C) by Middlebrook's double injection: a series voltage source and a
* shunt current source at the break, two ac runs, T = (Tv Ti - 1) / (Tv + Ti + 2), where
* Tv = -v(K*A)/v(K*C) with the voltage injected and Ti = -i(driver)/i(load) with the current
* injected (i(driver) = i(load) - 1 A). The loops not under test stay closed (their sources carry no ac).
* Figures (post, vireo_meas): pm_low_deg pm_high_deg (least of the three loops) and each loop's.
.include cells/vireo_filter.sp
.param rng=0
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {rng*vdd}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp sp cmd dc 0
Vsn cmd sn dc 0
Rsp sp inp 500
Rsn sn inn 500
xdut inp inn outp outn vcm range ibias vdd 0 k1a k1c kla klc k3a k3c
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
* breaks: v(K*C) - v(K*A) = injected voltage; current injected into K*A (the driver side)
Vj1 k1c k1a dc 0 ac 0
Ij1 0 k1a dc 0 ac 0
Vjl klc kla dc 0 ac 0
Ijl 0 kla dc 0 ac 0
Vj3 k3c k3a dc 0 ac 0
Ij3 0 k3a dc 0 ac 0
.control
* per loop and range: lgv_* holds v(K*A), v(K*C) with the voltage injected, lgi_* holds the
* current into the load side with 1 A injected; vireo_meas combines them into T.
let r = 0
while r < 2
  if r = 1
    alterparam rng=1
    reset
    set rname = high
  else
    set rname = low
  end
  op
  foreach k 1 l 3
    alter @vj{$k}[acmag] = 1
    ac dec 40 10k 3g
    wrdata lgv_v{$k}_{$rname}.txt v(k{$k}a) v(k{$k}c)
    alter @vj{$k}[acmag] = 0
    alter @ij{$k}[acmag] = 1
    ac dec 40 10k 3g
    * i(vj) flows from K*C through the source to K*A: the load side's current is -i(vj)
    let iload = -i(vj{$k})
    wrdata lgi_v{$k}_{$rname}.txt iload
    alter @ij{$k}[acmag] = 0
  end
  let r = r + 1
end
.endc
.end
