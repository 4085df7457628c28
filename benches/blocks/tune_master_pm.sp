tune_master_pm block bench: the tuning master's CMFB loop, broken at KA/KC
* Start: the operating point with the master powered up and its node held, as in DECIDE.
* tune_master with tune_ref and tune_cmp on the filter's bias_tree, the logic's lines held low
* through the blocks' own CMOS inputs (node held, inputs at VMID, chopper crossed as in DECIDE).
* The loop is broken between the CMFB amplifier's diode (KA) and the cell's steered gates (KC)
* by double injection, as in bench cmfb_node: Tv = -v(a)/v(kc), Ti = (1 - i(vx))/i(vx),
* T = (Tv Ti - 1)/(Tv + Ti + 2).
* Figures: pm_deg (least of codes 0 and 63, the node's least and largest capacitance),
* pm_0_deg, pm_63_deg, fu_0_mhz, fu_63_mhz (crossovers), cm_err_mv (node common mode less VMID
* at code 0, the operating point).
.include cells/bias_tree.sp
.include cells/gm_cell.sp
.include cells/cmfb_amp.sp
.include cells/cap_bank.sp
.include cells/trim_drv.sp
.include cells/tune_master.sp
.include cells/tune_ref.sp
.include cells/tune_cmp.sp
.param code=0
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
ib vddf ibias 10u
xbias ibias vbn vbp vref vddf 0 bias_tree
Vb5 b5 0 dc {vdd*(floor(code/32) - 2*floor(code/64))}
Vb4 b4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
Vb3 b3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
Vb2 b2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
Vb1 b1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
Vb0 b0 0 dc {vdd*(code - 2*floor(code/2))}
Vrst rst 0 dc 0
Vpha pha 0 dc 0
Vphb phb 0 dc 0
Vstb stb 0 dc 0
Ven enm 0 dc {vdd}
xref enm vbn vcmm vh vl vdp vdn vmid vrp vrn vdd 0 tune_ref
* the banks' preset (PREN_M) on the enable: released, as after a pass's first RESET
xm vdp vdn vmid vrp vrn vh vl vcmm vbn rst pha phb enm enm b5 b4 b3 b2 b1 b0 p n vbnm a kc vdd 0 tune_master
xc p n vh vl stb enm vbnm cmp vdd 0 tune_cmp
Ccmp cmp 0 5f
* loop break: run 1 series voltage at vx, run 2 current into a
vx a kc dc 0 ac 1
ix 0 a dc 0 ac 0
.control
* ---- code 0 ----
op
let cm_err_mv = ((v(p) + v(n))/2 - v(vmid))*1e3
set cme = "$&cm_err_mv"
ac dec 40 10k 1g
let tv = -v(a)/v(kc)
alter vx acmag=0
alter ix acmag=1
ac dec 40 10k 1g
let ti = (1 - i(vx))/i(vx)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu0 when tdb=0 fall=1
meas ac ph0 find tph at=fu0
let pm0 = 180 + ph0
set pm0 = "$&pm0"
let f0 = fu0/1e6
set fu0 = "$&f0"
* ---- code 63 ----
alterparam code=63
reset
alter vx acmag=1
alter ix acmag=0
op
ac dec 40 10k 1g
let tv = -v(a)/v(kc)
alter vx acmag=0
alter ix acmag=1
ac dec 40 10k 1g
let ti = (1 - i(vx))/i(vx)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu63 when tdb=0 fall=1
meas ac ph63 find tph at=fu63
let pm_63_deg = 180 + ph63
let fu_63_mhz = fu63/1e6
let pm_0_deg = $pm0
let fu_0_mhz = $fu0
let cm_err_mv = $cme
let pm_deg = pm_0_deg
if pm_63_deg < pm_deg
  let pm_deg = pm_63_deg
end
print pm_0_deg pm_63_deg fu_0_mhz fu_63_mhz cm_err_mv pm_deg
.endc
.end
