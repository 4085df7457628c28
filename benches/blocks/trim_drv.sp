trim_drv block bench: decode of every input state and the output levels
* RANGE, PREN and TRIM5-TRIM0 are bench levels into trim_drv's own CMOS inputs, taken through
* all 256 input states by op runs. The outputs carry the filter's wire estimates; the banks'
* switch gates draw no DC current, so they are left to bench cap_bank, which measures the
* edges into them. Figures:
*   decode_errors   states in which any of the 21 outputs is not the expected logic level
*                   (with PRE = NOT PREN: RLO = PRE OR NOT RANGE, TH0-TH2 = TRIM(k) OR PRE,
*                   TH(k+2) = (TRIM[5:3] >= k) OR PRE, TS = TH AND RLO)
*   level_err_mv    worst distance of an output from its rail over the 256 states
*   idd_na          largest static supply current over the 256 states
.include cells/trim_drv.sp

.param vdd=1.8
vdd   vdd  0 {vdd}
vrng  range 0 dc 0
vpren pren 0 dc 0
vt5   trim5 0 dc 0
vt4   trim4 0 dc 0
vt3   trim3 0 dc 0
vt2   trim2 0 dc 0
vt1   trim1 0 dc 0
vt0   trim0 0 dc 0
xdut  range pren trim5 trim4 trim3 trim2 trim1 trim0 rlo
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 vdd 0 trim_drv
cwrlo rlo 0 40f
cwh0 th0 0 40f
cwh1 th1 0 40f
cwh2 th2 0 40f
cwh3 th3 0 40f
cwh4 th4 0 40f
cwh5 th5 0 40f
cwh6 th6 0 40f
cwh7 th7 0 40f
cwh8 th8 0 40f
cwh9 th9 0 40f
cws0 ts0 0 40f
cws1 ts1 0 40f
cws2 ts2 0 40f
cws3 ts3 0 40f
cws4 ts4 0 40f
cws5 ts5 0 40f
cws6 ts6 0 40f
cws7 ts7 0 40f
cws8 ts8 0 40f
cws9 ts9 0 40f

.control
* counters in the constant plot, so that they outlive every op's plot
let decode_errors = 0
let level_err_mv = 0
let idd_na = 0
let states = 0
let state = 0
let vsup = 0
let rr = 0
let pp = 0
let cc = 0
let bit5 = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let upper = 0
op
let vsup = v(vdd)
while state < 256
  let rr = floor(state/128)
  let pp = floor(state/64) - 2*rr
  let cc = state - 64*floor(state/64)
  let bit5 = floor(cc/32)
  let bit4 = floor(cc/16) - 2*floor(cc/32)
  let bit3 = floor(cc/8) - 2*floor(cc/16)
  let bit2 = floor(cc/4) - 2*floor(cc/8)
  let bit1 = floor(cc/2) - 2*floor(cc/4)
  let bit0 = cc - 2*floor(cc/2)
  let upper = floor(cc/8)
  alter vrng dc = rr*vsup
  alter vpren dc = pp*vsup
  alter vt5 dc = bit5*vsup
  alter vt4 dc = bit4*vsup
  alter vt3 dc = bit3*vsup
  alter vt2 dc = bit2*vsup
  alter vt1 dc = bit1*vsup
  alter vt0 dc = bit0*vsup
  op
  let rail = v(vdd)
  let rlo_x = 1 - pp*rr
  let th_x0 = 1 - pp*(1 - bit0)
  let th_x1 = 1 - pp*(1 - bit1)
  let th_x2 = 1 - pp*(1 - bit2)
  let bad = abs((v(rlo) gt rail/2) - rlo_x)
  let worst = abs(v(rlo) - rlo_x*rail)
  foreach k 0 1 2 3 4 5 6 7 8 9
    if $k < 3
      let thx = th_x{$k}
    else
      let thx = 1 - pp*(1 - (upper ge ($k - 2)))
    end
    let tsx = thx*rlo_x
    let bad = bad + abs((v(th{$k}) gt rail/2) - thx) + abs((v(ts{$k}) gt rail/2) - tsx)
    let worst = max(worst, max(abs(v(th{$k}) - thx*rail), abs(v(ts{$k}) - tsx*rail)))
  end
  if bad > 0
    let decode_errors = decode_errors + 1
    echo "state $&state: $&bad outputs wrong"
  end
  let level_err_mv = max(level_err_mv, worst*1e3)
  let idd_na = max(idd_na, abs(i(vdd))*1e9)
  let states = states + 1
  let state = state + 1
  * drop the op's plot: vector lookups slow down as the plots pile up (70 s against 14 s here)
  destroy all
end
print states decode_errors level_err_mv idd_na
.endc
.end
