cap_bank block bench: capacitance per side in both ranges, switch on-resistance
* RANGE is a bench level into the real range_drv, whose RLO drives this bank and two more banks
* (the six switch gates it drives in the filter). The nodes sit at 0.6 VDD through 1 GOhm; an ac
* current of 1 A into P at 15 MHz reads P's admittance. Figures:
*   c_low_pf, c_high_pf  capacitance per side seen at P, RANGE = 0 (switches on) and RANGE = 1
*   ron_ohm          on-resistance of P's switch, from the bottom-plate voltage in the low range:
*                    Ron = Re(v(bp) / i_s), i_s = j omega Cs (v(P) - v(bp))
*   c_sw_pf          the switched half Cs, = (c_low - c_high)/k with k = v(bp)/v(P) in the high range
*   c_add_high_pf    what the off switched half adds to the node in the high range, Cs (1 - k)
*   c_off_pf         the bottom-plate node's capacitance to VSS in the high range (switch off
*                    capacitance plus the estimated plate parasitic), Cs (1 - k)/k
*   rlo_low_v, rlo_high_v   RLO in the low and high range
*   rlo_fall_ns, rlo_rise_ns   RLO's 10-90 % edges after a RANGE step with 100 ps edges
.include cells/cap_bank.sp
.include cells/range_drv.sp

.param vdd=1.8
vdd   vdd  0 {vdd}
* RANGE: dc level for op/ac (alter), and a pulse with 100 ps edges for the tran at the end
vrng  range 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
xdrv  range rlo vdd 0 range_drv
xdut  p n rlo 0 cap_bank
xld1  l1p l1n rlo 0 cap_bank
xld2  l2p l2n rlo 0 cap_bank
vcm   cm 0 {0.6*vdd}
rbp   p cm 1g
rbn   n cm 1g
rb1p  l1p cm 1g
rb1n  l1n cm 1g
rb2p  l2p cm 1g
rb2n  l2n cm 1g
iac   0 p dc 0 ac 1

.control
* low range: RANGE = 0, RLO high, switches on
op
let rl = v(rlo)
echo "rlo_low_v = $&rl"
let vv = v(vdd)
set vddv = "$&vv"
ac lin 1 15meg 15meg
let w = 2*pi*15e6
let cl = imag(1/v(p))/w
let vbl = v(xdut.bpp)
let vpl = v(p)
set clow = "$&cl"
let clp = cl*1e12
echo "c_low_pf = $&clp"
set vbr = "$&vbl"
* keep the low-range voltages as real and imaginary parts for the Ron figure
let vbre = real(vbl)
let vbim = imag(vbl)
let vpre = real(vpl)
let vpim = imag(vpl)
set vbre = "$&vbre"
set vbim = "$&vbim"
set vpre = "$&vpre"
set vpim = "$&vpim"

* high range: RANGE = 1, RLO low, switches off
alter vrng dc = $vddv
op
let rh = v(rlo)
echo "rlo_high_v = $&rh"
ac lin 1 15meg 15meg
let w = 2*pi*15e6
let ch = imag(1/v(p))/w
let chp = ch*1e12
echo "c_high_pf = $&chp"
let k = real(v(xdut.bpp)/v(p))
let cs = ($clow - ch)/k
let csp = cs*1e12
echo "c_sw_pf = $&csp"
let cadd = cs*(1 - k)*1e12
echo "c_add_high_pf = $&cadd"
let coff = cs*(1 - k)/k*1e12
echo "c_off_pf = $&coff"
* Ron from the low-range voltages: i_s = j w Cs (vp - vb), Ron = Re(vb / i_s)
let vb = $vbre + j($vbim)
let vp = $vpre + j($vpim)
let is = j(w*cs)*(vp - vb)
let ron = real(vb/is)
echo "ron_ohm = $&ron"

* RLO edges (10-90 %) with the six switch gates on it
tran 20p 110n
meas tran rlo_fall_s trig v(rlo) val={0.9*$vddv} fall=1 targ v(rlo) val={0.1*$vddv} fall=1
meas tran rlo_rise_s trig v(rlo) val={0.1*$vddv} rise=1 targ v(rlo) val={0.9*$vddv} rise=1
let tf = rlo_fall_s*1e9
let tr = rlo_rise_s*1e9
echo "rlo_fall_ns = $&tf"
echo "rlo_rise_ns = $&tr"
.endc
.end
