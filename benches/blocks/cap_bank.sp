cap_bank block bench: capacitance per side in both ranges and codes, switch on-resistance
* RANGE and TRIM are bench levels into the real trim_drv, whose RLO, TH and TS drive V1's bank
* and the banks of VL and V3 (every gate they drive in the filter), each with the filter's sizes.
* TRIM starts at the reset code R0 = 24 (PREN high), so c_low_pf and c_high_pf are the untrimmed
* ones. The nodes sit at 0.6 VDD through 1 GOhm; an ac current of 1 A into P reads P's
* admittance. Figures:
*   c_low_pf, c_high_pf  capacitance per side seen at P at 15 MHz, code R0, RANGE = 0 and 1
*   c_low0_pf, c_high0_pf, c_low63_pf, c_high63_pf   the same at codes 0 and 63
*   ron_ohm          on-resistance of P's base switch (RLO), from the plate voltage in the low
*                    range at code 0: Ron = Re(v(bp) / i_s), i_s = j omega Cs (v(P) - v(bp))
*   c_sw_pf          the switched base Cs, = (c_low0 - c_high0)/k with k = v(bp)/v(P) in the
*                    high range (at code 0 the TS array is off in both ranges, so it cancels)
*   c_add_high_pf    what the off switched base adds to the node in the high range, Cs (1 - k)
*   c_off_pf         the base plate's capacitance to VSS in the high range, Cs (1 - k)/k
*   wrc_th_max, wrc_ts_max   largest omega Ron C of the array lines of weight 1, 2, 4 and 8 at
*                    code 63, TH lines at 19.2 MHz (high range), TS lines at 9.6 MHz (low range).
*                    From the plate voltage alone: i = j omega C (v(P) - v(b)), so
*                    omega Ron C = Im(v(b) / (v(P) - v(b)))
*   rlo_low_v, rlo_high_v   RLO in the low and high range
*   rlo_fall_ns, rlo_rise_ns   RLO's 10-90 % edges after a RANGE step with 100 ps edges
*   ts_fall_ns, ts_rise_ns     TS5's edges (an 8-unit segment) after the same RANGE step
*   th_fall_ns, th_rise_ns     TH5's edges after a TRIM3 step with 100 ps edges (code 24 to 16)
.include cells/cap_bank.sp
.include cells/trim_drv.sp

.param vdd=1.8
vdd   vdd  0 {vdd}
* RANGE: dc level for op/ac (alter), and a pulse with 100 ps edges for the tran at the end
vrng  range 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vpren pren 0 dc {vdd}
vt5   trim5 0 dc 0
vt4   trim4 0 dc {vdd}
* TRIM3 also steps for the edge run at the end (code 24 to 16 and back)
vt3   trim3 0 dc {vdd} pwl(0 {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
vt2   trim2 0 dc 0
vt1   trim1 0 dc 0
vt0   trim0 0 dc 0
xdrv  range pren trim5 trim4 trim3 trim2 trim1 trim0 rlo
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 vdd 0 trim_drv
* V1's bank under test, VL's and V3's as loads (sizes as in vireo_filter)
xdut  p n rlo th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 0
+ cap_bank wf=15.42 lf=15.42 ws=18.725 ls=18.725 wu=5.43 wpf=25
xld1  l1p l1n rlo th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 0
+ cap_bank wf=20.01 lf=20.01 ws=22.94 ls=22.94 wu=6.67 wpf=25
xld2  l2p l2n rlo th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 0
+ cap_bank wf=15.61 lf=15.61 ws=18.725 ls=18.725 wu=5.43 wpf=25
vcm   cm 0 {0.6*vdd}
rbp   p cm 1g
rbn   n cm 1g
rb1p  l1p cm 1g
rb1n  l1n cm 1g
rb2p  l2p cm 1g
rb2n  l2n cm 1g
iac   0 p dc 0 ac 1

.control
let w = 2*pi*15e6

* ---- code R0 ----
op
let vv = v(vdd)
set vddv = "$&vv"
let rl = v(rlo)
echo "rlo_low_v = $&rl"
ac lin 1 15meg 15meg
let c = imag(1/v(p))/w*1e12
echo "c_low_pf = $&c"
alter vrng dc = $vddv
op
let rh = v(rlo)
echo "rlo_high_v = $&rh"
ac lin 1 15meg 15meg
let c = imag(1/v(p))/w*1e12
echo "c_high_pf = $&c"

* ---- code 0: the base switch ----
alter vt4 dc = 0
alter vt3 dc = 0
alter vrng dc = 0
op
ac lin 1 15meg 15meg
let cl = imag(1/v(p))/w
let clp = cl*1e12
echo "c_low0_pf = $&clp"
set clow = "$&cl"
* keep the low-range voltages as real and imaginary parts for the Ron figure
let vbl = v(xdut.bpp)
let vpl = v(p)
let vbre = real(vbl)
let vbim = imag(vbl)
let vpre = real(vpl)
let vpim = imag(vpl)
set vbre = "$&vbre"
set vbim = "$&vbim"
set vpre = "$&vpre"
set vpim = "$&vpim"
alter vrng dc = $vddv
op
ac lin 1 15meg 15meg
let ch = imag(1/v(p))/w
let chp = ch*1e12
echo "c_high0_pf = $&chp"
let k = real(v(xdut.bpp)/v(p))
let cs = ($clow - ch)/k
let csp = cs*1e12
echo "c_sw_pf = $&csp"
let cadd = cs*(1 - k)*1e12
echo "c_add_high_pf = $&cadd"
let coff = cs*(1 - k)/k*1e12
echo "c_off_pf = $&coff"
let vb = $vbre + j($vbim)
let vp = $vpre + j($vpim)
let is = j(w*cs)*(vp - vb)
let ron = real(vb/is)
echo "ron_ohm = $&ron"

* ---- code 63: the array switches, each half at its range's corner ----
alter vt5 dc = $vddv
alter vt4 dc = $vddv
alter vt3 dc = $vddv
alter vt2 dc = $vddv
alter vt1 dc = $vddv
alter vt0 dc = $vddv
op
ac lin 1 15meg 15meg
let c = imag(1/v(p))/w*1e12
echo "c_high63_pf = $&c"
ac lin 1 19.2meg 19.2meg
let wrc_th_max = imag(v(xdut.bhp0)/(v(p) - v(xdut.bhp0)))
foreach line 1 2 3
  let x = imag(v(xdut.bhp{$line})/(v(p) - v(xdut.bhp{$line})))
  if x > wrc_th_max
    let wrc_th_max = x
  end
end
print wrc_th_max
alter vrng dc = 0
op
ac lin 1 15meg 15meg
let c = imag(1/v(p))/w*1e12
echo "c_low63_pf = $&c"
ac lin 1 9.6meg 9.6meg
let wrc_ts_max = imag(v(xdut.bsp0)/(v(p) - v(xdut.bsp0)))
foreach line 1 2 3
  let x = imag(v(xdut.bsp{$line})/(v(p) - v(xdut.bsp{$line})))
  if x > wrc_ts_max
    let wrc_ts_max = x
  end
end
print wrc_ts_max

* ---- RLO, TS5 and TH5 edges (10-90 %) into every switch gate of the three banks, from R0 ----
alter vt5 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
tran 20p 110n
meas tran rlo_fall_s trig v(rlo) val={0.9*$vddv} fall=1 targ v(rlo) val={0.1*$vddv} fall=1
meas tran rlo_rise_s trig v(rlo) val={0.1*$vddv} rise=1 targ v(rlo) val={0.9*$vddv} rise=1
let tf = rlo_fall_s*1e9
let tr = rlo_rise_s*1e9
echo "rlo_fall_ns = $&tf"
echo "rlo_rise_ns = $&tr"
meas tran ts_fall_s trig v(ts5) val={0.9*$vddv} fall=1 targ v(ts5) val={0.1*$vddv} fall=1
meas tran ts_rise_s trig v(ts5) val={0.1*$vddv} rise=1 targ v(ts5) val={0.9*$vddv} rise=1
meas tran th_fall_s trig v(th5) val={0.9*$vddv} fall=1 targ v(th5) val={0.1*$vddv} fall=1
meas tran th_rise_s trig v(th5) val={0.1*$vddv} rise=1 targ v(th5) val={0.9*$vddv} rise=1
let tf = ts_fall_s*1e9
let tr = ts_rise_s*1e9
echo "ts_fall_ns = $&tf"
echo "ts_rise_ns = $&tr"
let tf = th_fall_s*1e9
let tr = th_rise_s*1e9
echo "th_fall_ns = $&tf"
echo "th_rise_ns = $&tr"
.endc
.end
