tune_start block bench: the master's node at the end of RESET (TR-1)
* Start: powered up and settled at the operating point, as during a pass.
* As bench tune_trial: tune_master, tune_ref and tune_cmp on the filter's bias_tree, the logic's
* lines from pulse sources with 0.15 ns edges at 19.2 MHz (T = 52.08 ns). One whole trial
* leaves the node near +Vs, then RESET_M [4T, 5T) and the node held (PHA, PHB low) to 6T.
* Figures, worst of codes 0, 24 (R0) and 63:
*   start_err_pct  V_d = v(P) - v(N) 0.5 ns after RESET_M falls, against -Vs, in % of 2 Vs, with
*                  Vs = v(VH) - v(VL) 1 ns before 6T, when the lines have settled
*   start_<code>_pct   the same at each code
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
vpha pha 0 pulse(0 {vdd} {tp-tr/2} {tr} {tr} {tp-tr} {8*tp})
vphb phb 0 pulse(0 {vdd} {2*tp-tr/2} {tr} {tr} {tp-tr} {8*tp})
vstb stb 0 pulse(0 {vdd} {3*tp-tr/2} {tr} {tr} {tp-tr} {8*tp})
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
* Steps of at most 0.5 ns with trtol=1, as in bench tune_trial. The PWL source below only
* puts timepoints at the two instants read: interpolated between 0.5 ns steps, the start read
* 0.004% of 2 Vs low.
vmark mark 0 pwl(0 0 260.9n 0 311.48n 0)
rmark mark 0 1k
.options klu trtol=1
.save v(p) v(n) v(vh) v(vl)

.control
set supply = "$&vsupply"
let worst = 0
set w = 0
* the code sources are altered between runs rather than re-parsed
foreach cd 0 24 63
  let c = $cd
  alter vt5 dc = $supply*(floor(c/32) - 2*floor(c/64))
  alter vt4 dc = $supply*(floor(c/16) - 2*floor(c/32))
  alter vt3 dc = $supply*(floor(c/8) - 2*floor(c/16))
  alter vt2 dc = $supply*(floor(c/4) - 2*floor(c/8))
  alter vt1 dc = $supply*(floor(c/2) - 2*floor(c/4))
  alter vt0 dc = $supply*(c - 2*floor(c/2))
  tran 0.05n 312.48n 0 0.5n
  let vdv = v(p) - v(n)
  let vsv = v(vh) - v(vl)
  meas tran vst find vdv at=260.9e-9
  meas tran vsq find vsv at=311.48e-9
  let e = (vst + vsq)/(2*vsq)*100
  set s{$cd} = "$&e"
  let worst = $w
  if abs(e) > abs(worst)
    let worst = e
  end
  set w = "$&worst"
  destroy all
end
let start_0_pct = $s0
let start_24_pct = $s24
let start_63_pct = $s63
let start_err_pct = $w
print start_0_pct start_24_pct start_63_pct start_err_pct
.endc
.end
