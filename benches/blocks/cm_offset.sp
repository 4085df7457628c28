vireo_ladder cm_offset: node common mode and output offset at the operating point (RV-1)
* Figures: cm_err_mv, the largest |node common mode - VCM| over V1, VL and V3; cm1_mv cml_mv
* cm3_mv, each node's error; out_offset_mv, v(OUTP) - v(OUTN) with the inputs at VCM.
* The DC point is the same in both ranges (the switches only move bottom plates), so the
* low range alone is run.
.include cells/vireo_filter.sp
VDD vdd 0 {vdd}
Ib vdd ibias dc 10u
Vrange ranges 0 dc 0
Rrange ranges range 500
Icml vcm 0 dc 0.5u
Ccml vcm 0 10p
Ecm cmd 0 vcm 0 1
Rsp cmd inp 500
Rsn cmd inn 500
xdut inp inn outp outn vcm range ibias vdd 0 k1 k1 kl kl k3 k3
+ pren trim5 trim4 trim3 trim2 trim1 trim0 vbn vireo_filter
* TRIM held at the reset code R0 = 24 (PREN high), so the figures are the untrimmed ones
Vpren pren 0 dc {vdd}
Vt5 trim5 0 dc 0
Vt4 trim4 0 dc {vdd}
Vt3 trim3 0 dc {vdd}
Vt2 trim2 0 dc 0
Vt1 trim1 0 dc 0
Vt0 trim0 0 dc 0
Clp outp 0 1p
Cln outn 0 1p
* Plain Newton from the start point fails here and falls back to gmin stepping after 100
* iterations, so gmin stepping starts at once. KLU takes it in a fifth of Sparse's time.
.options klu noopiter
.control
op
let cm1_mv = ((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))*1e3
let cml_mv = ((v(xdut.vlp) + v(xdut.vln))/2 - v(vcm))*1e3
let cm3_mv = ((v(xdut.v3p) + v(xdut.v3n))/2 - v(vcm))*1e3
let cm_err_mv = max(abs(cm1_mv), max(abs(cml_mv), abs(cm3_mv)))
let out_offset_mv = (v(outp) - v(outn))*1e3
print cm1_mv cml_mv cm3_mv cm_err_mv out_offset_mv
.endc
.end
