cmfb_node block bench: CMFB loop of node V1 (three gm_cells, one cmfb_amp), double injection at VCTL
* Loop broken at VCTL by Middlebrook's double injection: Tv = -v(a)/v(vctl) (series voltage),
* Ti = i(into amplifier)/i(into cells) (shunt current), T = (Tv Ti - 1)/(Tv + Ti + 2). Figures:
* pm_deg (least of both ranges), fu_mhz (high range crossover), cm_err_mv (node common mode less
* VREF, high range op), pm_high_deg, pm_low_deg, fu_low_mhz, t_dc_db (loop gain at 10 kHz),
* vctl_kohm (the VCTL diode's impedance at 10 kHz, from terminal quantities).
.include cells/gm_cell.sp
.include cells/cmfb_amp.sp
.param vref={0.6*vdd}
* node bank per side: cap_mim_m3_1 side cw (46.22 um: 4.3 pF, high range; 67.86 um: 9.25 pF, low
* range). With the cells' own parasitics the node then carries what V1 carries in the whole filter
* (4.9 / 9.9 pF per side, block bench node_cap at tt), so this loop sees the filter's capacitance.
.param cw=46.22
vdd vdd 0 {vdd}
* bench fixtures (not IP): ideal 10 uA into a unit NMOS diode (VBN) and out of a unit PMOS diode (VBP)
vddb vddb 0 {vdd}
ibn vddb vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
* references at 0.6 VDD: the CMFB reference, G1's input common mode, VL's stand-in at G3's input
vref vref 0 {vref}
vcm vcm 0 {vref}
vl vl 0 {vref}
* node V1: G1 (+, input VCM), G2 (-, own node crossed), G3 (-, VL stand-in)
xg1 vcm vcm v1p v1n vbn vbp vctl vdd 0 gm_cell
xg2 v1n v1p v1p v1n vbn vbp vctl vdd 0 gm_cell
xg3 vl vl v1p v1n vbn vbp vctl vdd 0 gm_cell
xcmfb v1p v1n vref a vbn vdd 0 cmfb_amp
xcbp v1p 0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
xcbn v1n 0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
* loop break at VCTL: a = amplifier pin, vctl = the cells' steered gates
* run 1: series voltage injection; run 2: current injection into a
vx a vctl dc 0 ac 1
ix 0 a dc 0 ac 0
.control
* ---- high range ----
op
let cm_err_mv = ((v(v1p)+v(v1n))/2 - v(vref))*1e3
print cm_err_mv
ac dec 40 10k 1g
let tv = -v(a)/v(vctl)
alter vx acmag=0
alter ix acmag=1
ac dec 40 10k 1g
let ti = (1 - i(vx))/i(vx)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
* the diode's impedance from the current run: v(a) = Z/(1 + T) with the loop closed
let zvctl = v(a)*(1 + t)
let vctl_kohm = real(zvctl[0])/1e3
print vctl_kohm
let tdb = db(t)
let tph = 180/pi*cph(t)
let fu_high_hz = -1
meas ac fu_high_hz when tdb=0 fall=1
meas ac ph_high_deg find tph at=fu_high_hz
let pm_high_deg = 180 + ph_high_deg
let fu_mhz = fu_high_hz/1e6
let t_dc_db = tdb[0]
set pmh = $&pm_high_deg
if fu_high_hz > 0
  print pm_high_deg fu_mhz t_dc_db
else
  echo "error: no crossover in the high range"
end
* ---- low range ----
alterparam cw=67.86
reset
alter vx acmag=1
alter ix acmag=0
op
ac dec 40 10k 1g
let tv = -v(a)/v(vctl)
alter vx acmag=0
alter ix acmag=1
ac dec 40 10k 1g
let ti = (1 - i(vx))/i(vx)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fu_low_hz = -1
meas ac fu_low_hz when tdb=0 fall=1
meas ac ph_low_deg find tph at=fu_low_hz
let pm_low_deg = 180 + ph_low_deg
let fu_low_mhz = fu_low_hz/1e6
let pm_deg = min($pmh, pm_low_deg)
if fu_low_hz > 0
  print pm_low_deg fu_low_mhz pm_deg
else
  echo "error: no crossover in the low range"
end
.endc
.end
