tune_cap_ratio block bench: the master's node capacitance against the filter's V1, high range
* Start: the operating point with the master powered up and its node held, as in DECIDE.
* The whole filter (RANGE high) and the tuning master with its references and comparator, both
* on the same code, which the bench holds through the blocks' own CMOS inputs (TRIM for the
* filter, TRIAL for the master; RESET_M, PHA and PHB low, so the master holds its node with the
* inputs at VMID). Each node is read as benches/blocks/node_cap.sp reads V1: a differential ac
* current of 1 A per side at 19.2 MHz, C = Im(Y)/omega per side with Y = 1 A / ((v(P) - v(N))/2),
* and VL, V3 held at ac ground by 1 F a side while V1 is read.
* Figures, at codes 0, 24 (R0) and 63:
*   c1_<code>_pf   V1's capacitance per side
*   cm_<code>_pf   the master's capacitance per side
*   ratio_<code>   cm / c1
*   err_<code>_pct ratio against the design ratio 2 - u/c1, in %, with u = (c1_63 - c1_0)/63
*                  (V1's mean array unit: the master's fixed part is one such unit, half its own
*                  LSB, below twice V1's)
*   cap_ratio_err_pct  the largest of the three errors, with its sign
.include cells/vireo_filter.sp
.include cells/tune_master.sp
.include cells/tune_ref.sp
.include cells/tune_cmp.sp
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc {vdd}
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Vsp sp cmd dc 0
Vsn cmd sn dc 0
Rsp sp inp 500
Rsn sn inn 500
xf inp inn outp outn vcm range ibias vdd 0 k1 k1 kl kl k3 k3
+ pren b5 b4 b3 b2 b1 b0 vbn vireo_filter
Clp outp 0 1p
Cln outn 0 1p
* the code, on the filter's TRIM and the master's TRIAL alike (altered below)
.param code=0
.csparam vsupply={vdd}
Vpren pren 0 dc {vdd}
Vb5 b5 0 dc {vdd*(floor(code/32) - 2*floor(code/64))}
Vb4 b4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
Vb3 b3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
Vb2 b2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
Vb1 b1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
Vb0 b0 0 dc {vdd*(code - 2*floor(code/2))}
* the master, its references and comparator, logic lines low
Vrst rst 0 dc 0
Vpha pha 0 dc 0
Vphb phb 0 dc 0
Vstb stb 0 dc 0
Ven enm 0 dc {vdd}
xref enm vbn vcmm vh vl vdp vdn vmid vrp vrn vdd 0 tune_ref
* the banks' preset (PREN_M) on the enable: released, as after a pass's first RESET
xm vdp vdn vmid vrp vrn vh vl vcmm vbn rst pha phb enm enm b5 b4 b3 b2 b1 b0 p n vbnm km km vdd 0 tune_master
xc p n vh vl stb enm vbnm cmp vdd 0 tune_cmp
Ccmp cmp 0 5f
* ac grounds on VL and V3 (1 F each side), test currents into V1 and the master (ac only)
cglp xf.vlp 0 1
cgln xf.vln 0 1
cg3p xf.v3p 0 1
cg3n xf.v3n 0 1
* One ac run reads both nodes: the two circuits meet only at VBN, which moved V1's
* capacitance by 2e-8 of itself with the master's current on (tried at tt).
ij1p 0 xf.v1p dc 0 ac 1
ij1n xf.v1n 0 dc 0 ac 1
ijmp 0 p dc 0 ac 1
ijmn n 0 dc 0 ac 1
* Each ac analysis finds its own operating point: gmin stepping at once (plain Newton fails
* here after 100 iterations), with KLU. The code is altered in place, not re-parsed.
.options klu noopiter

.control
set supply = "$&vsupply"
let fm = 19.2e6
foreach cd 0 24 63
  let c = $cd
  alter vb5 dc = $supply*(floor(c/32) - 2*floor(c/64))
  alter vb4 dc = $supply*(floor(c/16) - 2*floor(c/32))
  alter vb3 dc = $supply*(floor(c/8) - 2*floor(c/16))
  alter vb2 dc = $supply*(floor(c/4) - 2*floor(c/8))
  alter vb1 dc = $supply*(floor(c/2) - 2*floor(c/4))
  alter vb0 dc = $supply*(c - 2*floor(c/2))
  ac lin 1 $&fm $&fm
  let y = 1 / ((v(xf.v1p) - v(xf.v1n)) / 2)
  let c1 = imag(y) / (2*pi*fm) * 1e12
  set c1_{$cd} = "$&c1"
  let y = 1 / ((v(p) - v(n)) / 2)
  let cm = imag(y) / (2*pi*fm) * 1e12
  set cm_{$cd} = "$&cm"
end
let c1_0_pf = $c1_0
let c1_24_pf = $c1_24
let c1_63_pf = $c1_63
let cm_0_pf = $cm_0
let cm_24_pf = $cm_24
let cm_63_pf = $cm_63
let u = (c1_63_pf - c1_0_pf)/63
let ratio_0 = cm_0_pf/c1_0_pf
let ratio_24 = cm_24_pf/c1_24_pf
let ratio_63 = cm_63_pf/c1_63_pf
let err_0_pct = (ratio_0/(2 - u/c1_0_pf) - 1)*100
let err_24_pct = (ratio_24/(2 - u/c1_24_pf) - 1)*100
let err_63_pct = (ratio_63/(2 - u/c1_63_pf) - 1)*100
let cap_ratio_err_pct = err_0_pct
if abs(err_24_pct) > abs(cap_ratio_err_pct)
  let cap_ratio_err_pct = err_24_pct
end
if abs(err_63_pct) > abs(cap_ratio_err_pct)
  let cap_ratio_err_pct = err_63_pct
end
print c1_0_pf c1_24_pf c1_63_pf cm_0_pf cm_24_pf cm_63_pf
print ratio_0 ratio_24 ratio_63 err_0_pct err_24_pct err_63_pct cap_ratio_err_pct
.endc
.end
