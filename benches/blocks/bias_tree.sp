bias_tree block bench: bias lines, VREF error and source resistance, supply current
* The block sees its real loads: every sink in the filter on VBN (189 units: 14 tails x 11,
* 3 CMFB tails x 5, 2 follower sinks x 10) and every fixed load half on VBP (14 x 8 units), each
* lumped as one device of the summed width, drains at a typical level. Figures:
*   vref_err_mv     VREF - 0.6 VDD with 0.5 uA drawn from VREF (the datasheet's DC load limit)
*   vref_err0_mv    the same with no load
*   vref_rout_kohm  VREF's DC source resistance, from the two loads
*   ibias_total_ua  all the current the block costs: its VDD current plus the 10 uA at IBIAS
*   idd_ua          its VDD current alone
*   vbn, vbp        the two bias lines (V), vbp as a gate voltage to VSS
*   iunit_n_ua, iunit_p_ua   current of one unit in the lumped loads (mirror check)
*   vref_zout_kohm  |Z| of VREF at 1 MHz with a 10 pF gate load on it
*   vbn_noise_*_nv, vbp_noise_*_nv   noise density of the lines at 1 and 10 MHz (nV/rtHz)
.include cells/bias_tree.sp

.param vdd=1.8
vdd   vdd  0 {vdd}
* IBIAS from its own source node, so that the block's VDD current is read alone
vib   vib  0 {vdd}
ib    vib  ibias dc 10u ac 1
xdut  ibias vbn vbp vref vdd 0 bias_tree

* loads: 189 NMOS units (W=8 L=1 each) drains at 0.5 V; 112 PMOS units (W=4 L=2) drains at VREF
vdn   dn   0 0.5
vipn  dn   dn1 0
xln   dn1 vbn 0 0 sky130_fd_pr__nfet_01v8 w={8*189} l=1 nf=189
+ ad={189*8*0.29} as={189*8*0.29} pd={189*2*(8+0.29)} ps={189*2*(8+0.29)}
* the PMOS loads' sources on their own copy of VDD, so that the block's supply current is read alone
vddl  vddl 0 {vdd}
vdp   dp   0 {0.6*vdd}
vipp  dp1  dp 0
xlp   dp1 vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w={4*112} l=2 nf=112
+ ad={112*4*0.29} as={112*4*0.29} pd={112*2*(4+0.29)} ps={112*2*(4+0.29)}

* 10 pF gate load on VREF (the datasheet's limit) and a DC load current switched by alter
cgl   vref 0 10p
iload vref 0 dc 0 ac 1

.control
op
let err0 = (v(vref) - 0.6*v(vdd))*1000
let vref0 = v(vref)
set vref0 = "$&vref0"
echo "vref_err0_mv = $&err0"
alter iload dc = 0.5e-6
op
let err1 = (v(vref) - 0.6*v(vdd))*1000
let rout = ($vref0 - v(vref))/0.5e-6/1000
let itot = (-i(vdd) + 10e-6)*1e6
let iun = i(vipn)/189*1e6
let iup = i(vipp)/112*1e6
echo "vref_err_mv = $&err1"
echo "vref_rout_kohm = $&rout"
echo "ibias_total_ua = $&itot"
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
echo "vbn = $&v(vbn)"
echo "vbp = $&v(vbp)"
echo "iunit_n_ua = $&iun"
echo "iunit_p_ua = $&iup"
ac lin 1 1meg 1meg
let zr = mag(v(vref))/1000
let zr0 = zr
echo "vref_zout_kohm = $&zr0"
* noise on the bias lines at 1 and 10 MHz (nV/rtHz): copied into every sink and load
noise v(vbn) ib lin 10 1meg 10meg
setplot previous
let nn1 = onoise_spectrum[0]*1e9
let nn10 = onoise_spectrum[9]*1e9
echo "vbn_noise_1mhz_nv = $&nn1"
echo "vbn_noise_10mhz_nv = $&nn10"
noise v(vbp) ib lin 10 1meg 10meg
setplot previous
let np1 = onoise_spectrum[0]*1e9
let np10 = onoise_spectrum[9]*1e9
echo "vbp_noise_1mhz_nv = $&np1"
echo "vbp_noise_10mhz_nv = $&np10"
.endc
.end
