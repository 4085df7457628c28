vireo_ladder tune: the master's lock at 1.62 and 1.98 V, from trials at codes 16 and 32
* vireo_ladder's tuning blocks and the filter's bias tree, wired as in loop.sp and in the same
* order, with tune_logic's lines replaced by pulse sources (0.15 ns edges at 19.2 MHz) as in
* bench tune_trial. Each run starts powered up and settled at the operating point, as during
* a pass: a first trial sets the node's history and the second is read 5 ns after its strobe
* edge. Every supply and the logic's levels move together between runs.
.include ../header.spice
.include ../cells.spice
.include ../tune_master.sp
.param code=16
.param tp=52.08n
.param tr=0.15n
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
Ib vdd ibias dc 10u

* logic lines
Vrst reset_m 0 pulse(0 {vdd} {-tr/2} {tr} {tr} {tp-tr} {4*tp})
Vpha pha 0 pulse(0 {vdd} {tp-tr/2} {tr} {tr} {tp-tr} {4*tp})
Vphb phb 0 pulse(0 {vdd} {2*tp-tr/2} {tr} {tr} {tp-tr} {4*tp})
Vstb strobe 0 pulse(0 {vdd} {3*tp-tr/2} {tr} {tr} {tp-tr} {4*tp})
Ven en_m 0 dc {vdd}
Vm5 m5 0 dc 0
Vm4 m4 0 dc 0
Vm3 m3 0 dc 0
Vm2 m2 0 dc 0
Vm1 m1 0 dc 0
Vm0 m0 0 dc 0

* the banks' preset (PREN_M) on the enable: released, as after a pass's first RESET
xm vdp vdn vmid vrp vrn vh vl vcm_m vbn reset_m pha phb en_m en_m m5 m4 m3 m2 m1 m0 mp mn
+ vbnm km km vddt 0 tune_master
xr en_m vbn vcm_m vh vl vdp vdn vmid vrp vrn vddt 0 tune_ref
xc mp mn vh vl strobe en_m vbnm cmp vddt 0 tune_cmp
xbias ibias vbn vbp vref vdd 0 bias_tree

* the logic's input flop on CMP
Ccmp cmp 0 5f

* Steps of at most 0.5 ns with trtol=1, as in bench tune_trial. The PWL source only puts a
* timepoint at the reading, so the node is not interpolated there.
Vmark mark 0 pwl(0 0 369.56n 0 416n 0)
Rmark mark 0 1k
.option klu trtol=1
.save v(mp) v(mn) v(vh) v(vl)

.control
* Runs, each named by a number: the code, plus 100 at 1.62 V or 200 at 1.98 V. The supply
* and the code are altered in place, because alterparam and reset cost a netlist load each.
foreach spec 116 132 216 232
  let sp = $spec
  let c = sp - 100*floor(sp/100)
  let vrun = 1.62
  if sp > 200
    let vrun = 1.98
  end
  set vr = "$&vrun"
  alter vdd dc = $vr
  alter vddt dc = $vr
  alter ven dc = $vr
  alter @vrst[pulse] = [ 0 $vr -0.075n 0.15n 0.15n 51.93n 208.32n ]
  alter @vpha[pulse] = [ 0 $vr 52.005n 0.15n 0.15n 51.93n 208.32n ]
  alter @vphb[pulse] = [ 0 $vr 104.085n 0.15n 0.15n 51.93n 208.32n ]
  alter @vstb[pulse] = [ 0 $vr 156.165n 0.15n 0.15n 51.93n 208.32n ]
  alter vm5 dc = $vr*(floor(c/32) - 2*floor(c/64))
  alter vm4 dc = $vr*(floor(c/16) - 2*floor(c/32))
  alter vm3 dc = $vr*(floor(c/8) - 2*floor(c/16))
  alter vm2 dc = $vr*(floor(c/4) - 2*floor(c/8))
  alter vm1 dc = $vr*(floor(c/2) - 2*floor(c/4))
  alter vm0 dc = $vr*(c - 2*floor(c/2))
  tran 0.05n 416.64n 0 0.5n
  let vdv = v(mp) - v(mn)
  let vsv = v(vh) - v(vl)
  meas tran vd_at find vdv at=369.56e-9
  meas tran vs_at find vsv at=369.56e-9
  set cc = "$&c"
  set vd = "$&vd_at"
  set vs = "$&vs_at"
  echo "trial $vr V code $cc vd $vd vs $vs"
  destroy all
end
.endc
.end
