* vireo_ladder node capacitance and conductance: what each integrating node carries, per side
* The whole filter at its operating point. For each node in turn, the other two nodes are held
* at ac ground by 1 F on each side (open at DC, so the operating point is the filter's own), and
* a differential ac current of +-1 A goes into the node's two sides. The admittance per side,
* Y = 1 A / (v(P) - v(N))/2, gives C = Im(Y)/omega (bank plus every parasitic on the node) and
* G = Re(Y) (on V1 and V3 this includes the terminating cell's own gm). Measured at each range's
* corner (9.6 / 19.2 MHz), in both ranges, at the reset code R0 = 24 (the untrimmed figures) and
* at codes 0 and 63 (TRIM levels altered in one deck). Figures, per side:
*   c<node>_<range>_pf, g<node>_<range>_us   node 1, l, 3 at R0 (scripts/predistort.py reads them)
*   c<node>_<range>_code0_pf, c<node>_<range>_code63_pf   the same capacitance at codes 0 and 63
*   cap_ratio_err_pct   the largest |C_low / C_high / 2 - 1| over the nodes and the three codes
*                       (DR-3: the predistortion's residue), and each code's own
*                       (cap_ratio_err_r0_pct, _code0_pct, _code63_pct)
*   trim_ratio_min_code the largest C(0) / C(R0) over the nodes and ranges
*   trim_ratio_max_code the smallest C(63) / C(R0) over the nodes and ranges
.include cells/vireo_filter.sp
.param rng=0 code=24
.csparam vsupply={vdd}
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
xdut inp inn outp outn vcm range ibias vdd 0 k1 k1 kl kl k3 k3
+ pren trim5 trim4 trim3 trim2 trim1 trim0 vbn vireo_filter
* TRIM held at the run's code (PREN high): first the reset code R0 = 24, the untrimmed figures
Vpren pren 0 dc {vdd}
Vt5 trim5 0 dc {vdd*floor(code/32)}
Vt4 trim4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 trim3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 trim2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 trim1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 trim0 0 dc {vdd*(code - 2*floor(code/2))}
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
* Each ac analysis finds its own operating point: gmin stepping at once (plain Newton fails
* here after 100 iterations), with KLU. RANGE and TRIM are altered in place, not re-parsed.
.options klu noopiter

.control
set supply = "$&vsupply"
foreach code 24 0 63
  if $code = 24
    set tag = ""
  else
    set tag = "_code$code"
  end
  let r = 0
  while r < 2
    if r = 1
      alter vrange dc = $supply
      set rname = high
      let fm = 19.2e6
    else
      alter vrange dc = 0
      set rname = low
      let fm = 9.6e6
    end
    let c = $code
    alter vt5 dc = $supply*floor(c/32)
    alter vt4 dc = $supply*(floor(c/16) - 2*floor(c/32))
    alter vt3 dc = $supply*(floor(c/8) - 2*floor(c/16))
    alter vt2 dc = $supply*(floor(c/4) - 2*floor(c/8))
    alter vt1 dc = $supply*(floor(c/2) - 2*floor(c/4))
    alter vt0 dc = $supply*(c - 2*floor(c/2))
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
      let c{$k}_{$rname}{$tag}_pf = imag(y) / (2 * pi * fm) * 1e12
      print c{$k}_{$rname}{$tag}_pf
      if $code = 24
        let g{$k}_{$rname}_us = real(y) * 1e6
        print g{$k}_{$rname}_us
      end
      let cv = c{$k}_{$rname}{$tag}_pf
      set c{$k}{$rname}{$code} = "$&cv"
      alter @ij{$k}p[acmag] = 0
      alter @ij{$k}n[acmag] = 0
      foreach o 1 l 3
        alter cg{$o}p = 1e-18
        alter cg{$o}n = 1e-18
      end
    end
    let r = r + 1
  end
end

* range ratio residue, per code and worst
let cap_ratio_err_r0_pct = max(abs($c1low24/$c1high24/2 - 1), max(abs($cllow24/$clhigh24/2 - 1), abs($c3low24/$c3high24/2 - 1)))*100
let cap_ratio_err_code0_pct = max(abs($c1low0/$c1high0/2 - 1), max(abs($cllow0/$clhigh0/2 - 1), abs($c3low0/$c3high0/2 - 1)))*100
let cap_ratio_err_code63_pct = max(abs($c1low63/$c1high63/2 - 1), max(abs($cllow63/$clhigh63/2 - 1), abs($c3low63/$c3high63/2 - 1)))*100
let worst = max(cap_ratio_err_code0_pct, cap_ratio_err_code63_pct)
let cap_ratio_err_pct = max(cap_ratio_err_r0_pct, worst)
print cap_ratio_err_r0_pct cap_ratio_err_code0_pct cap_ratio_err_code63_pct cap_ratio_err_pct


* trim range against R0, per node the worse range, then the worst node
let lo1 = max($c1low0/$c1low24, $c1high0/$c1high24)
let hi1 = min($c1low63/$c1low24, $c1high63/$c1high24)
let lol = max($cllow0/$cllow24, $clhigh0/$clhigh24)
let hil = min($cllow63/$cllow24, $clhigh63/$clhigh24)
let lo3 = max($c3low0/$c3low24, $c3high0/$c3high24)
let hi3 = min($c3low63/$c3low24, $c3high63/$c3high24)
let trim_ratio_min_code = max(lo1, max(lol, lo3))
let trim_ratio_max_code = min(hi1, min(hil, hi3))
print trim_ratio_min_code trim_ratio_max_code
.endc
.end
