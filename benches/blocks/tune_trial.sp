tune_trial block bench: one trial of the tuning master at a given code
* Start: powered up and settled at the operating point, as during a pass.
* tune_master, tune_ref and tune_cmp, biased from the filter's own bias_tree (VBN, gates only).
* The logic's lines come from pulse sources with 0.15 ns edges at 19.2 MHz (T = 52.08 ns): a
* first trial sets the node's history, the second is measured. RESET_M [0, T), PHA [T, 2T),
* PHB [2T, 3T), STROBE [3T, 4T) in each trial of 4T; the code is the parameter code.
* Figures:
*   vd_mv      the master's V_d = v(P) - v(N) 5 ns after the second strobe edge (node held),
*              when the comparator's latch fires
*   vs_mv      Vs = v(VH) - v(VL) at that time (the comparator's threshold)
*   dv_mv      dV = v(VDP) - v(VDN) in the second phase A
*   cmp        the comparator's answer at the end of DECIDE (1: V_d above Vs)
*   cmp_ok     1 if at the lock code and one code either side the answer agrees with V_d - Vs
*              wherever they differ by more than 0.5 mV
*   cmp_code   that lock code, floor(code_cross) kept within 1..62
*   start_err_pct   V_d at the end of the second RESET against -Vs, in % of 2 Vs
*   idd_ua     supply current of the three blocks, averaged over the second trial, and each
*              block's own (idd_master_ua, idd_ref_ua, idd_cmp_ua)
*   code_cross the code at which V_d would equal Vs, from 1/(V_d + Vs) at codes 16 and 32,
*              which is linear in the node capacitance
*   chop_r_ohm      the output chopper's largest on-resistance over phases A and B, from its
*                   devices' gds (code 24), and chop_r_162_ohm the same at 1.62 V
*   chop_gor_pct    go R of the chopper: the share of the cell's output voltage that the
*                   chopper drops at the end of DECIDE, where only go drives it (code 24)
*   supply_move_pct how far the lock moves from 1.62 V to 1.98 V at the corner's process and
*                   temperature (every block's supply moved), in % of C: code_cross's move
*                   over the node capacitance at code_cross, in LSBs
*   move_ref_pct, move_switch_pct, move_chop_pct, move_cmp_pct
*                   its located terms, each in % of C. References: dV/Vs at the taps.
*                   Input switches and taps: the integral of the pair's gate voltage, signed
*                   by the chopper's state, over 2 T dV. Chopper: 1 - go R. Comparator: the
*                   charge into its input pairs' gates over the charge into the node, from
*                   the end of RESET to the reading (the node's charge is the chopper's
*                   current, its voltage times its gds). move_rest_pct is what the four
*                   leave: the replica's gm and the node's own capacitance over the supply,
*                   which the filter's V1 shares in part.
.include cells/bias_tree.sp
.include cells/gm_cell.sp
.include cells/cmfb_amp.sp
.include cells/cap_bank.sp
.include cells/trim_drv.sp
.include cells/tune_master.sp
.include cells/tune_ref.sp
.include cells/tune_cmp.sp
.param code=24
.csparam vsupply={vdd}
.param tp=52.08n
.param tr=0.15n
vdd vdd 0 {vdd}
* one supply for each block, so that each block's current is a figure
vddr vddr 0 {vdd}
vddc vddc 0 {vdd}
* the filter's bias tree on its own supply, so that idd is the tuning blocks' alone
vddf vddf 0 {vdd}
ib vddf ibias 10u
xbias ibias vbn vbp vref vddf 0 bias_tree
* logic lines (bench sources into the blocks' own CMOS inputs)
vrst rst 0 pulse(0 {vdd} {-tr/2} {tr} {tr} {tp-tr} {4*tp})
vpha pha 0 pulse(0 {vdd} {tp-tr/2} {tr} {tr} {tp-tr} {4*tp})
vphb phb 0 pulse(0 {vdd} {2*tp-tr/2} {tr} {tr} {tp-tr} {4*tp})
vstb stb 0 pulse(0 {vdd} {3*tp-tr/2} {tr} {tr} {tp-tr} {4*tp})
ven enm 0 dc {vdd}
* code bits from the parameter
vt5 t5 0 dc {vdd*(floor(code/32) - 2*floor(code/64))}
vt4 t4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0 0 dc {vdd*(code - 2*floor(code/2))}
xref enm vbn vcmm vh vl vdp vdn vmid vrp vrn vddr 0 tune_ref
* the banks' preset (PREN_M) on the enable: released, as after a pass's first RESET
xm vdp vdn vmid vrp vrn vh vl vcmm vbn rst pha phb enm enm t5 t4 t3 t2 t1 t0 p n vbnm k k vdd 0 tune_master
xc p n vh vl stb enm vbnm cmp vddc 0 tune_cmp
* the logic's input flop on CMP
ccmp cmp 0 5f

* Steps of at most 0.5 ns with trtol=1. With the default trtol of 7 and 0.5 ns, the latch
* decided against 3 mV of V_d - Vs at R0; 0.05 ns with trtol 7 took four times as long.
* The PWL source below only puts timepoints at the instants read, so nothing read is
* interpolated between steps.
vmark mark 0 pwl(0 0 259.9n 0 290n 0 369.56n 0 414n 0 415.6n 0)
rmark mark 0 1k
.options klu trtol=1
.save v(p) v(n) v(vh) v(vl) v(vdp) v(vdn) v(cmp) i(vdd) i(vddr) i(vddc)
.save v(xm.ina) v(xm.inb) v(xm.cp) v(xm.cn) v(xm.se) v(xm.xe)
.save @m.xm.xcsp.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm.xcsq.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xm.xcsn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm.xcsm.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xm.xcxp.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm.xcxq.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xm.xcxn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm.xcxm.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xc.xm1a.msky130_fd_pr__nfet_01v8[qg] @m.xc.xm2a.msky130_fd_pr__nfet_01v8[qg]

.control
set supply = "$&vsupply"
let vnom = $supply

* Runs, each named by a number: the code, plus 100 at 1.62 V or 200 at 1.98 V (every block's
* supply and the logic's levels). R0 = 24 gives the figures, codes 16 and 32 the crossing, at
* the corner's supply and at 1.62 and 1.98 V; a supply the corner already has is not run
* again. The supplies and codes are altered between runs rather than re-parsed (alterparam
* and reset cost a netlist load each).
set specs = ( 24 16 32 )
if abs(vnom - 1.62) > 1e-3
  set specs = ( $specs 116 132 )
end
if abs(vnom - 1.98) > 1e-3
  set specs = ( $specs 216 232 )
end
foreach spec $specs
  let sp = $spec
  let c = sp - 100*floor(sp/100)
  let ks = floor(sp/100) - 10*floor(sp/1000)
  let vrun = vnom
  if ks = 1
    let vrun = 1.62
  end
  if ks = 2
    let vrun = 1.98
  end
  set vr = "$&vrun"
  alter vdd dc = $vr
  alter vddr dc = $vr
  alter vddf dc = $vr
  alter vddc dc = $vr
  alter ven dc = $vr
  alter @vrst[pulse] = [ 0 $vr -0.075n 0.15n 0.15n 51.93n 208.32n ]
  alter @vpha[pulse] = [ 0 $vr 52.005n 0.15n 0.15n 51.93n 208.32n ]
  alter @vphb[pulse] = [ 0 $vr 104.085n 0.15n 0.15n 51.93n 208.32n ]
  alter @vstb[pulse] = [ 0 $vr 156.165n 0.15n 0.15n 51.93n 208.32n ]
  alter vt5 dc = $vr*(floor(c/32) - 2*floor(c/64))
  alter vt4 dc = $vr*(floor(c/16) - 2*floor(c/32))
  alter vt3 dc = $vr*(floor(c/8) - 2*floor(c/16))
  alter vt2 dc = $vr*(floor(c/4) - 2*floor(c/8))
  alter vt1 dc = $vr*(floor(c/2) - 2*floor(c/4))
  alter vt0 dc = $vr*(c - 2*floor(c/2))
  tran 0.05n 416.64n 0 0.5n
  let vdv = v(p) - v(n)
  let vsv = v(vh) - v(vl)
  meas tran vd_at find vdv at=369.56e-9
  meas tran vs_at find vsv at=369.56e-9
  meas tran cmp_at find v(cmp) at=415.6e-9
  let dvv = v(vdp) - v(vdn)
  meas tran dv_at find dvv at=290e-9

  * the pair's gate voltage as the node sees it, from the end of RESET to the reading
  let vgs = (v(xm.ina) - v(xm.inb))*(v(xm.se) - v(xm.xe))/$vr
  meas tran qg integ vgs from=260.3e-9 to=369.56e-9

  * at the end of DECIDE the inputs sit at VMID, so only go drives the chopper's current
  let vcd = v(xm.cp) - v(xm.cn)
  meas tran vcd_at find vcd at=414e-9
  meas tran vpd_at find vdv at=414e-9

  let rsp = 1/(@m.xm.xcsp.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcsq.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rsn = 1/(@m.xm.xcsn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcsm.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rxp = 1/(@m.xm.xcxp.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcxq.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rxn = 1/(@m.xm.xcxn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcxm.msky130_fd_pr__pfet_01v8_lvt[gds])
  meas tran rsp_max max rsp from=263e-9 to=311e-9
  meas tran rsn_max max rsn from=263e-9 to=311e-9
  meas tran rxp_max max rxp from=315e-9 to=363e-9
  meas tran rxn_max max rxn from=315e-9 to=363e-9
  let rmax = max(max(rsp_max, rsn_max), max(rxp_max, rxn_max))

  * the node's charge and the comparator's share of it, each side
  let ip = (v(xm.cp) - v(p))*(@m.xm.xcsp.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcsq.msky130_fd_pr__pfet_01v8_lvt[gds]) + (v(xm.cn) - v(p))*(@m.xm.xcxn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcxm.msky130_fd_pr__pfet_01v8_lvt[gds])
  let in = (v(xm.cn) - v(n))*(@m.xm.xcsn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcsm.msky130_fd_pr__pfet_01v8_lvt[gds]) + (v(xm.cp) - v(n))*(@m.xm.xcxp.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xm.xcxq.msky130_fd_pr__pfet_01v8_lvt[gds])
  meas tran qp integ ip from=260.4e-9 to=369.56e-9
  meas tran qn integ in from=260.4e-9 to=369.56e-9
  meas tran vp0 find v(p) at=260.4e-9
  meas tran vp1 find v(p) at=369.56e-9
  meas tran vn0 find v(n) at=260.4e-9
  meas tran vn1 find v(n) at=369.56e-9
  meas tran qcp0 find @m.xc.xm1a.msky130_fd_pr__nfet_01v8[qg] at=260.4e-9
  meas tran qcp1 find @m.xc.xm1a.msky130_fd_pr__nfet_01v8[qg] at=369.56e-9
  meas tran qcn0 find @m.xc.xm2a.msky130_fd_pr__nfet_01v8[qg] at=260.4e-9
  meas tran qcn1 find @m.xc.xm2a.msky130_fd_pr__nfet_01v8[qg] at=369.56e-9
  let cnode = qp/(vp1 - vp0) + qn/(vn1 - vn0)
  let ccmp = (qcp1 - qcp0)/(vp1 - vp0) + (qcn1 - qcn0)/(vn1 - vn0)

  let yy = 1/(vd_at + vs_at)
  set y{$spec} = "$&yy"
  set s{$spec} = "$&vs_at"
  let dd = vd_at - vs_at
  set d{$spec} = "$&dd"
  set c{$spec} = "$&cmp_at"
  let rr = dv_at/vs_at
  set r{$spec} = "$&rr"
  let gw = qg/(2*52.08e-9*dv_at)
  set g{$spec} = "$&gw"
  let lo = 1 + vcd_at/vpd_at
  set l{$spec} = "$&lo"
  set m{$spec} = "$&rmax"
  let kk = ccmp/cnode
  set k{$spec} = "$&kk"
  set cc = "$&c"
  set ec = "$&dd"
  set er = "$&rr"
  set eg = "$&gw"
  set el = "$&lo"
  set em = "$&rmax"
  set ek = "$&kk"
  let cpf = cnode/2*1e12
  set en = "$&cpf"
  echo "run $spec: code $cc, $vr V, V_d - Vs $ec V, dV/Vs $er, gate integral $eg of 2 T dV, go R $el, chopper R $em Ohm, node $en pF a side, comparator's share $ek"
  if sp = 24
    let vd_mv = vd_at*1e3
    let vs_mv = vs_at*1e3
    let dv_mv = dv_at*1e3
    meas tran cmp_v find v(cmp) at=415.6e-9
    let cmp = 0
    if cmp_v > 0.9
      let cmp = 1
    end
    if cmp_v < 0.9 and cmp_v > 0.2
      echo "error: comparator output undecided"
      let cmp = -1
    end
    meas tran vstart find vdv at=259.9e-9
    let start_err_pct = (vstart + vs_at)/(2*vs_at)*100
    meas tran im avg i(vdd) from=208.32e-9 to=416.64e-9
    meas tran ir avg i(vddr) from=208.32e-9 to=416.64e-9
    meas tran ic avg i(vddc) from=208.32e-9 to=416.64e-9
    let idd_master_ua = -im*1e6
    let idd_ref_ua = -ir*1e6
    let idd_cmp_ua = -ic*1e6
    let idd_ua = idd_master_ua + idd_ref_ua + idd_cmp_ua
    set f_vd = "$&vd_mv"
    set f_vs = "$&vs_mv"
    set f_vsv = "$&vs_at"
    set f_dv = "$&dv_mv"
    set f_cmp = "$&cmp"
    set f_start = "$&start_err_pct"
    set f_idd = "$&idd_ua"
    set f_im = "$&idd_master_ua"
    set f_ir = "$&idd_ref_ua"
    set f_ic = "$&idd_cmp_ua"
  end
  * 1/(V_d + Vs) is linear in the code: solve for V_d = Vs, i.e. 1/(2 Vs), with Vs at R0
  if sp = 32
    let code_cross = 16 + 16*(1/(2*$f_vsv) - $y16)/($y32 - $y16)
    set f_cross = "$&code_cross"
  end
  destroy all
end

* the corner's own supply stands in for a run at 1.62 or 1.98 V
let vnom = $supply
if abs(vnom - 1.62) < 1e-3
  set y116 = "$y16"
  set y132 = "$y32"
  set s116 = "$s16"
  set s132 = "$s32"
  set r116 = "$r16"
  set r132 = "$r32"
  set g116 = "$g16"
  set g132 = "$g32"
  set l116 = "$l16"
  set l132 = "$l32"
  set m116 = "$m16"
  set m132 = "$m32"
  set k116 = "$k16"
  set k132 = "$k32"
end
if abs(vnom - 1.98) < 1e-3
  set y216 = "$y16"
  set y232 = "$y32"
  set s216 = "$s16"
  set s232 = "$s32"
  set r216 = "$r16"
  set r232 = "$r32"
  set g216 = "$g16"
  set g232 = "$g32"
  set l216 = "$l16"
  set l232 = "$l32"
  set m216 = "$m16"
  set m232 = "$m32"
  set k216 = "$k16"
  set k232 = "$k32"
end

* the lock at each supply, each with its own Vs; C/u at the crossing from the corner's runs
let cross_lo = 16 + 16*(1/($s116 + $s132) - $y116)/($y132 - $y116)
let cross_hi = 16 + 16*(1/($s216 + $s232) - $y216)/($y232 - $y216)
let units = $y16*16/($y32 - $y16) - 16 + $f_cross
let supply_move_pct = (cross_hi - cross_lo)/units*100
let move_ref_pct = (($r216 + $r232)/($r116 + $r132) - 1)*100
let move_switch_pct = (($g216 + $g232)/($g116 + $g132) - 1)*100
let move_chop_pct = ((2 - $l216 - $l232)/(2 - $l116 - $l132) - 1)*100
let move_cmp_pct = -($k216 + $k232 - $k116 - $k132)/2*100
let move_rest_pct = supply_move_pct - move_ref_pct - move_switch_pct - move_chop_pct - move_cmp_pct
let r162 = $m116
if $m132 > r162
  let r162 = $m132
end
echo "lock at 1.62 V: code $&cross_lo, at 1.98 V: code $&cross_hi, C/u at the crossing $&units"
set f_move = "$&supply_move_pct"
set f_mref = "$&move_ref_pct"
set f_msw = "$&move_switch_pct"
set f_mchop = "$&move_chop_pct"
set f_mcmp = "$&move_cmp_pct"
set f_mrest = "$&move_rest_pct"
set f_r162 = "$&r162"
let chop_gor = $l24*100
set f_gor = "$&chop_gor"

* back to the corner's supply for the comparator's check
alter vdd dc = $supply
alter vddr dc = $supply
alter vddf dc = $supply
alter vddc dc = $supply
alter ven dc = $supply
alter @vrst[pulse] = [ 0 $supply -0.075n 0.15n 0.15n 51.93n 208.32n ]
alter @vpha[pulse] = [ 0 $supply 52.005n 0.15n 0.15n 51.93n 208.32n ]
alter @vphb[pulse] = [ 0 $supply 104.085n 0.15n 0.15n 51.93n 208.32n ]
alter @vstb[pulse] = [ 0 $supply 156.165n 0.15n 0.15n 51.93n 208.32n ]

* The comparator is judged where the node ends within a few mV of Vs: at the lock code (the
* SAR keeps the largest code with V_d above Vs) and one code either side. Codes already run
* are not run again.
let lock = floor($f_cross)
if lock < 1
  let lock = 1
end
if lock > 62
  let lock = 62
end
let below = lock - 1
let above = lock + 1
set lk = "$&lock"
set lo = "$&below"
set hi = "$&above"
set cmpbad = 0
foreach cd $lo $lk $hi
  set ran = 0
  if $cd = 16
    set dd = "$d16"
    set ca = "$c16"
    set ran = 1
  end
  if $cd = 24
    set dd = "$d24"
    set ca = "$c24"
    set ran = 1
  end
  if $cd = 32
    set dd = "$d32"
    set ca = "$c32"
    set ran = 1
  end
  if $ran = 0
    let c = $cd
    alter vt5 dc = $supply*(floor(c/32) - 2*floor(c/64))
    alter vt4 dc = $supply*(floor(c/16) - 2*floor(c/32))
    alter vt3 dc = $supply*(floor(c/8) - 2*floor(c/16))
    alter vt2 dc = $supply*(floor(c/4) - 2*floor(c/8))
    alter vt1 dc = $supply*(floor(c/2) - 2*floor(c/4))
    alter vt0 dc = $supply*(c - 2*floor(c/2))
    tran 0.05n 416.64n 0 0.5n
    let vdv = v(p) - v(n)
    let vsv = v(vh) - v(vl)
    meas tran vd_at find vdv at=369.56e-9
    meas tran vs_at find vsv at=369.56e-9
    meas tran cmp_at find v(cmp) at=415.6e-9
    let dd = vd_at - vs_at
    set dd = "$&dd"
    set ca = "$&cmp_at"
    destroy all
  end
  echo "code $cd: V_d - Vs $dd V, CMP $ca V"
  if ($dd > 0.5e-3 and $ca < 0.9) or ($dd < -0.5e-3 and $ca > 0.2)
    set cmpbad = 1
  end
end

let vd_mv = $f_vd
let vs_mv = $f_vs
let dv_mv = $f_dv
let cmp = $f_cmp
let start_err_pct = $f_start
let idd_ua = $f_idd
let idd_master_ua = $f_im
let idd_ref_ua = $f_ir
let idd_cmp_ua = $f_ic
let code_cross = $f_cross
let cmp_code = $lk
let cmp_ok = 1 - $cmpbad
let chop_r_ohm = $m24
let chop_r_162_ohm = $f_r162
let chop_gor_pct = $f_gor
let supply_move_pct = $f_move
let move_ref_pct = $f_mref
let move_switch_pct = $f_msw
let move_chop_pct = $f_mchop
let move_cmp_pct = $f_mcmp
let move_rest_pct = $f_mrest
print cmp_ok cmp_code vd_mv vs_mv dv_mv cmp start_err_pct idd_ua idd_master_ua idd_ref_ua idd_cmp_ua code_cross
print chop_r_ohm chop_r_162_ohm chop_gor_pct supply_move_pct move_ref_pct move_switch_pct move_chop_pct move_cmp_pct move_rest_pct
.endc
.end
