tune_cmp block bench: comparator offset and decision time
* The inputs come through 500 Ohm at the levels they meet in the master: REFP, REFN at
* VREF -+ Vs/2 with Vs = 200 mV, and INP, INN at VREF -+ (Vs + vin)/2, so that vin is the input
* against the threshold. CLK rises
* at 10 ns with 0.15 ns edges; OUT drives a CMOS inverter (the logic's input).
* Figures:
*   offset_mv  the vin at which OUT changes, found by 14 halvings of -4..+4 mV (0.5 uV), one
*              clocked decision from the operating point for each
*   time_ns    CLK's rising edge to OUT at VDD/2, the slower of a rise at 1 mV above the offset
*              and a fall at 1 mV below it (one run, the input stepped between clock edges)
*   idd_ua     supply current, averaged over one 52 ns period with the clock running
* Mismatch samples print offset_mv alone.
.include cells/tune_cmp.sp
.param vref={0.6*vdd}
.param vin=0
.param vs=0.2
.param tsc=0
.csparam vrefc={vref}
.csparam vsc={vs}
.csparam sample={MC_MM_SWITCH}
vdd vdd 0 {vdd}
* bench fixture (not IP): 10 uA into a unit NMOS diode for VBN
vddb vddb 0 {vdd}
ibn vddb vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vip sip 0 dc {vref + (vs + vin)/2}
vin sin 0 dc {vref - (vs + vin)/2}
* timing steps of -+1 mV in series (scaled by tsc, zero in the offset search)
vtp tpp sip pwl(0 {-0.5m*tsc} 40n {-0.5m*tsc} 40.2n {0.5m*tsc} 92n {0.5m*tsc} 92.2n {-0.5m*tsc})
vtn tpn sin pwl(0 {0.5m*tsc} 40n {0.5m*tsc} 40.2n {-0.5m*tsc} 92n {-0.5m*tsc} 92.2n {0.5m*tsc})
vrp srp 0 dc {vref + vs/2}
vrn srn 0 dc {vref - vs/2}
rip tpp inp 500
rin tpn inn 500
rrp srp refp 500
rrn srn refn 500
vclk clk 0 pulse(0 {vdd} 10n 0.15n 0.15n 25.89n 52.08n)
ven en 0 dc {vdd}
xdut inp inn refp refn clk en vbn out vdd 0 tune_cmp
* next stage: the logic's input
xlp outb out vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Steps of at most 0.2 ns with trtol=1 (see tune_trial: the default trtol lets the latch
* decide wrongly near balance).
.options klu trtol=1
.save v(out) v(clk) i(vdd)

.control
* ---- offset: halving search on vin, the input sources altered in place (no netlist reload) ----
set lo = -4e-3
set hi = 4e-3
repeat 14
  let mid = ($lo + $hi)/2
  alter vip dc = vrefc + (vsc + mid)/2
  alter vin dc = vrefc - (vsc + mid)/2
  set vm = "$&mid"
  tran 0.02n 40n 0 0.2n
  meas tran vo find v(out) at=38n
  if vo > 0.9
    set hi = "$vm"
  else
    set lo = "$vm"
  end
  destroy all
end
let vos = ($lo + $hi)/2
let offset_mv = vos*1e3
print offset_mv

* ---- decision time: 1 mV below the offset, then above (edge 2 sets OUT), then below (edge 3
* clears it). Mismatch samples skip it, as their only row is the offset's sigma. ----
set vm = "$&vos"
if sample = 0
  alterparam vin = $vm
  alterparam tsc = 1
  reset
  tran 0.01n 140n
  meas tran tc2 when v(clk)=0.9 rise=2
  meas tran tc3 when v(clk)=0.9 rise=3
  meas tran tup when v(out)=0.9 rise=1 from=60n
  meas tran tdn when v(out)=0.9 fall=1 from=110n
  meas tran iavg avg i(vdd) from=62.08n to=114.16n
  let t_up = tup - tc2
  let t_dn = tdn - tc3
  let time_ns = t_up*1e9
  if t_dn > t_up
    let time_ns = t_dn*1e9
  end
  let idd_ua = -iavg*1e6
  print time_ns idd_ua
end
.endc
.end
