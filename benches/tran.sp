* vireo_ladder tran: the whole filter at work, started from a supply ramp, in both ranges
* 0-2 us: VDD (and the bench's IBIAS) ramp from 0 V with a 2 us edge; nothing is preset.
* 8-10 us: idle window: supply current and each node's common mode against VREF.
* from 10 us: a 1 MHz tone (200 mVppd) and a tone at 3 x the range's corner (200 mVppd) from
* 500 Ohm per side; 12-16 us: the 1 MHz gain by a least-squares fit of both tones.
* Figures (post, vireo_meas): gain_db cm_err_mv idd_ma, each the worse of the two ranges.
.include cells/vireo_filter.sp
.param rng=0
.param f2={28.8meg*(1+rng)}
VDD vdd 0 pwl(0 0 2u {vdd})
Ib vdd ibias pwl(0 0 2u 10u)
Erange range 0 vdd 0 {rng}
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp1 sp1 cmd dc 0 sin(0 50m 1meg 10u 0 0)
Vsp2 sp sp1 dc 0 sin(0 50m {f2} 10u 0 0)
Vsn1 cmd sn1 dc 0 sin(0 50m 1meg 10u 0 0)
Vsn2 sn1 sn dc 0 sin(0 50m {f2} 10u 0 0)
Rsp sp inp 500
Rsn sn inn 500
xdut inp inn outp outn vcm range ibias vdd 0 k1 k1 kl kl k3 k3
+ pre trim5 trim4 trim3 trim2 trim1 trim0 vbn vireo_filter
* TRIM held at the reset code R0 = 24 (PRE low), so the figures are the untrimmed ones
Vpre pre 0 dc 0
Vt5 trim5 0 dc 0
Vt4 trim4 0 dc {vdd}
Vt3 trim3 0 dc {vdd}
Vt2 trim2 0 dc 0
Vt1 trim1 0 dc 0
Vt0 trim0 0 dc 0
Clp outp 0 1p
Cln outn 0 1p
.save v(outp) v(outn) v(sp) v(sn) v(vcm) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.vlp) v(xdut.vln) v(xdut.v3p) v(xdut.v3n)
.control
let r = 0
while r < 2
  if r = 1
    alterparam rng=1
    reset
    set rname = high
  else
    set rname = low
  end
  tran 2n 16u 0 1n
  linearize v(outp) v(outn) v(sp) v(sn) v(vcm) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.vlp) v(xdut.vln) v(xdut.v3p) v(xdut.v3n)
  let vsrc = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  let idd = -i(vdd)
  let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
  let cml = (v(xdut.vlp) + v(xdut.vln)) / 2
  let cm3 = (v(xdut.v3p) + v(xdut.v3n)) / 2
  let vref = v(vcm)
  wrdata tran_{$rname}.txt vsrc vout idd cm1 cml cm3 vref
  let r = r + 1
end
.endc
.end
