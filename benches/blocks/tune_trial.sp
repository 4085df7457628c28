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
xm vdp vdn vmid vrp vrn vh vl vcmm vbn rst pha phb enm t5 t4 t3 t2 t1 t0 p n vbnm k k vdd 0 tune_master
xc p n vh vl stb enm vbnm cmp vddc 0 tune_cmp
* the logic's input flop on CMP
ccmp cmp 0 5f

* Steps of at most 0.5 ns with trtol=1. With the default trtol of 7 and 0.5 ns, the latch
* decided against 3 mV of V_d - Vs at R0; 0.05 ns with trtol 7 took four times as long.
* The PWL source below only puts timepoints at the instants read, so nothing read is
* interpolated between steps.
vmark mark 0 pwl(0 0 259.9n 0 290n 0 369.56n 0 415.6n 0)
rmark mark 0 1k
.options klu trtol=1
.save v(p) v(n) v(vh) v(vl) v(vdp) v(vdn) v(cmp) i(vdd) i(vddr) i(vddc)

.control
set supply = "$&vsupply"

* R0 = 24 gives the figures, codes 16 and 32 the crossing. The code sources are altered
* between runs rather than re-parsed (alterparam and reset cost a netlist load each).
foreach cd 24 16 32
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
  let yy = 1/(vd_at + vs_at)
  set y{$cd} = "$&yy"
  let dd = vd_at - vs_at
  set d{$cd} = "$&dd"
  set c{$cd} = "$&cmp_at"
  if $cd = 24
    let vd_mv = vd_at*1e3
    let vs_mv = vs_at*1e3
    let dvv = v(vdp) - v(vdn)
    meas tran dv_at find dvv at=290e-9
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
  destroy all
end

* 1/(V_d + Vs) is linear in the code: solve for V_d = Vs, i.e. 1/(2 Vs), with Vs at R0
let code_cross = 16 + 16*(1/(2*$f_vsv) - $y16)/($y32 - $y16)
set f_cross = "$&code_cross"

* The comparator is judged where the node ends within a few mV of Vs: at the lock code (the
* SAR keeps the largest code with V_d above Vs) and one code either side. Codes already run
* are not run again.
let lock = floor(code_cross)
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
print cmp_ok cmp_code vd_mv vs_mv dv_mv cmp start_err_pct idd_ua idd_master_ua idd_ref_ua idd_cmp_ua code_cross
.endc
.end
