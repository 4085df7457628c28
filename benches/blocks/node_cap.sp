* vireo_ladder node capacitance and conductance: what each integrating node carries, per side
* The whole filter at its operating point. For each node in turn, the other two nodes are held
* at ac ground by 1 F on each side (open at DC, so the operating point is the filter's own), and
* a differential ac current of +-1 A goes into the node's two sides. The admittance per side,
* Y = 1 A / (v(P) - v(N))/2, gives C = Im(Y)/omega (bank plus every parasitic on the node) and
* G = Re(Y) (on V1 and V3 this includes the terminating cell's own gm). Measured at each range's
* corner (9.6 / 19.2 MHz), in both ranges. Figures, per side: c<node>_<range>_pf and
* g<node>_<range>_us for node 1, l, 3 (scripts/predistort.py reads them), and
* cap_ratio_err_pct, the largest |C_low / C_high / 2 - 1| over the three nodes (DR-3: the
* predistortion's residue, 0.05 pF per side against 5 pF, is 1%).
.include cells/vireo_filter.sp
.param rng=0
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange range 0 dc {rng*vdd}
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp sp cmd dc 0
Vsn cmd sn dc 0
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
* ac grounds (1e-18 F: absent; altered to 1 F for the nodes not under test)
cg1p xdut.v1p 0 1e-18
cg1n xdut.v1n 0 1e-18
cglp xdut.vlp 0 1e-18
cgln xdut.vln 0 1e-18
cg3p xdut.v3p 0 1e-18
cg3n xdut.v3n 0 1e-18
* differential test currents into each node (ac only)
ij1p 0 xdut.v1p dc 0 ac 0
ij1n xdut.v1n 0 dc 0 ac 0
ijlp 0 xdut.vlp dc 0 ac 0
ijln xdut.vln 0 dc 0 ac 0
ij3p 0 xdut.v3p dc 0 ac 0
ij3n xdut.v3n 0 dc 0 ac 0
.control
let r = 0
while r < 2
  if r = 1
    alterparam rng=1
    reset
    set rname = high
    let fm = 19.2e6
  else
    set rname = low
    let fm = 9.6e6
  end
  op
  foreach k 1 l 3
    foreach o 1 l 3
      alter cg{$o}p = 1
      alter cg{$o}n = 1
    end
    alter cg{$k}p = 1e-18
    alter cg{$k}n = 1e-18
    alter @ij{$k}p[acmag] = 1
    alter @ij{$k}n[acmag] = 1
    ac lin 1 $&fm $&fm
    let y = 1 / ((v(xdut.v{$k}p) - v(xdut.v{$k}n)) / 2)
    let c{$k}_{$rname}_pf = imag(y) / (2 * pi * fm) * 1e12
    let g{$k}_{$rname}_us = real(y) * 1e6
    print c{$k}_{$rname}_pf g{$k}_{$rname}_us
    let cv = c{$k}_{$rname}_pf
    set c{$k}{$rname} = "$&cv"
    alter @ij{$k}p[acmag] = 0
    alter @ij{$k}n[acmag] = 0
    foreach o 1 l 3
      alter cg{$o}p = 1e-18
      alter cg{$o}n = 1e-18
    end
  end
  let r = r + 1
end
let e1 = abs($c1low / $c1high / 2 - 1)
let el = abs($cllow / $clhigh / 2 - 1)
let e3 = abs($c3low / $c3high / 2 - 1)
let cap_ratio_err_pct = e1 * 100
if el > e1
  let cap_ratio_err_pct = el * 100
end
if e3 * 100 > cap_ratio_err_pct
  let cap_ratio_err_pct = e3 * 100
end
print cap_ratio_err_pct
.endc
.end
