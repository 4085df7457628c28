# vireo-ladder

A fully differential gm-C channel-select low-pass filter for the baseband of a wideband radio
receiver, on SKY130. Its -3 dB corner is 9.6 MHz in the low range and 19.2 MHz in the high range
(RANGE pin). It is a signal-flow simulation of a doubly terminated third-order LC ladder
(R. Schaumann, "Realization Methods", sections 4.2.2 and 4.2.3) by seven identical
transconductors of 0.50 mS, with one common-mode feedback loop per integrating node,
switched MIM banks for the two ranges, predistorted for each node's parasitics, and a source
follower on each output for the ADC's 1 pF sampling load. A master-slave tuning loop sets the
banks' 6-bit trim code against the receiver's 19.2 MHz reference: a replica of node V1 integrates
a reference step for two clock periods, a comparator judges the ramp, and a successive-
approximation controller (SystemVerilog) finds the code in 40 periods after reset.

Status: the whole filter works on transistors and meets every row of its specification at every
corner of the lock and over its mismatch samples, at the trim code's reset value R0 (untrimmed).
The core (gm_cell and cmfb_amp) is drawn in Magic, clean in DRC and LVS, and its extraction is
simulated in every instance; the other blocks are schematics with estimated parasitics. The tuning
loop runs in the whole circuit from power-on and from a long power-down, with the controller's RTL
in ngspice through d_cosim, and tunes the corner to within -1.5 to +0.5% at the four corners from
either start, within 1.7% over 30 mismatch samples at tt and at ss_hot and within 2.4% at the four
crossings outside the lock (doc/crossings.md), each at the temperature and supply of the pass (CI
run of commit bf73348; the crossings from `make crossings` on the sources of commit a9c0919). Four
of the tuning blocks' own rows miss (the master's start level, its capacitance ratio, the
comparator's offset and the lock's move over the supply) and stand on `signoff/pending`, as does
the first pass's settling at three of the crossings, with the plan's targets that the design
misses. `signoff run signoff/core.toml` ends SIGNOFF PASS and `signoff run
signoff/vireo_ladder.toml` ends SIGNOFF OPEN, which is not a sign-off. The transconductor has a
Verilog-A model fitted at each corner from the extracted cell, which carries the long records. The
datasheet is doc/datasheet.md.

## Block diagram

```
            500 Ohm            V1 (C1)              VL (CL)              V3 (C3)
 INP/INN ---/\/\/---> G1 (+) ---+---> G4 (+) -------+---> G6 (+) -------+---> sf_buf x2 ---> OUTP/OUTN
                                 |<--- G3 (-) -------|<--- G5 (-) -------|                  (1 pF each)
                          G2 (-) = 1/Rs              |             G7 (-) = 1/RL
                                 |                   |                   |
                          cmfb_amp + cap_bank   cmfb_amp + cap_bank  cmfb_amp + cap_bank
                          10 / 5 pF per side    15 / 7.5 pF          10 / 5 pF   (RANGE = 0 / 1)

 bias_tree: IBIAS (10 uA) -> VBN, VBP mirror lines; VREF = 0.6 VDD divider = VCM pin
 trim_drv: RANGE, PREN, TRIM[5:0] -> RLO, TH[9:0], TS[9:0] -> bottom-plate switches of the banks

 tuning loop (cells/vireo_ladder.sp):
   tune_ref: VCM_M, reset levels VH/VL (Vs = VH - VL), dV taps VDP/VDN
   tune_master: gm_cell + cmfb_amp onto 2 x V1's bank (trial code) -> node P/N
   tune_cmp: (P - N) against Vs, clocked by STROBE -> CMP
   tune_ctrl (rtl/tune_ctrl.sv): CLK, RSTN, TRACK, OVR, CODE_IN, CMP -> TRIM (CODE), trial code,
     PREN, DONE, RESET_M, PHA, PHB, STROBE, EN_M, PREN_M
```

Node equations, per side, with gm = (i(OUTP) - i(OUTN)) / (v(INP) - v(INN)):
C1 dV1/dt = gm (Vin - V1 - VL), CL dVL/dt = gm (V1 - V3), C3 dV3/dt = gm (VL - V3); the
output is V3, DC gain 1/2 (cells/vireo_filter.sp).

| block | file | layout | what it is |
|---|---|---|---|
| gm_cell | cells/gm_cell.sp | layout/gm_cell.tcl | nfet_01v8_lvt pair, split tail 2 x 110 uA, res_high_po degeneration, PMOS loads (fixed on VBP, steered on VCTL) |
| cmfb_amp | cells/cmfb_amp.sp | layout/cmfb_amp.tcl | 1.1 MOhm resistive averaging with parallel MIM, degenerated NMOS pair at 50 uA, diode-connected PMOS on VCTL |
| cap_bank | cells/cap_bank.sp (typed by cells/cap_bank.py) | not drawn | per side a fixed half (5 base units, array on TH) and a switched half (5 base units on the RLO switch, array on TS) of cap_mim_m3_1; each half's 63-unit trim array in ten lines (1, 2, 4 units, then seven segments of 8), each line on its own nfet_01v8 switch |
| bias_tree | cells/bias_tree.sp | not drawn | unit diodes for VBN and VBP (VBP from four units), res_high_po VREF divider with MIM decoupling |
| sf_buf | cells/sf_buf.sp | not drawn | nfet_01v8_lvt follower in its own p-well, body tied to source, 100 uA sink |
| trim_drv | cells/trim_drv.sp | not drawn | static CMOS: RLO = NOT RANGE, TH = the code (TRIM[2:0] binary, TRIM[5:3] to a 7-segment thermometer), TS = TH AND RLO; PREN low turns every line and RLO on |
| vireo_filter | cells/vireo_filter.sp | not drawn | the filter: G1-G7, three CMFB amplifiers, three trimmed banks, trim_drv, bias, followers, estimated wire loads; pins as the top's plus PREN, TRIM5-TRIM0, VBN and the CMFB loop breaks |
| tune_master | cells/tune_master.sp | not drawn | replica of node V1 for the tuning loop: one gm_cell and one cmfb_amp into two of V1's banks (the second one V1 array unit and the switches' capacitance short), input switches, output chopper, reset switches, the drain devices of five gm_cells (off) and a bare copy of the sense network as V1's parasitics, its own trim_drv (preset by PREN_M) and load bias line, a bias-ready line that holds the pair's gates until its bias is up, and a weak hold of the node in power-down |
| tune_ref | cells/tune_ref.sp (typed by cells/tune_ref.py) | not drawn | VCM_M divider, two pfet_01v8_lvt followers for the reset levels VH and VL, the dV divider of unit resistors between them (dV/Vs = 56/144), a corrector that holds replicas of their middle VMID at VCM_M; the VCM_M divider and the followers' gate string stay on in power-down |
| tune_cmp | cells/tune_cmp.sp | not drawn | two preamp pairs (each master node against its own reset level) on resistor loads, StrongARM latch, buffered NOR latch, CMOS output |
| tune_logic | cells/tune_logic.sp (typed by cells/tune_logic.py) | RTL | the controller's simulation view: rtl/tune_ctrl.sv in d_cosim (Icarus), adc and dac bridges with 0.1 ns edges, a dig_buf on every pin and every output, dig_out drivers on CODE and DONE |
| dig_buf, dig_out | cells/dig_buf.sp, cells/dig_out.sp | not drawn | two-inverter CMOS buffers between the logic and the analog blocks, and the CODE and DONE pin drivers (1 pF) |
| vireo_ladder | cells/vireo_ladder.sp | not drawn | the top: tune_master, tune_ref, tune_cmp, vireo_filter and tune_logic |

The cells are SPICE subcircuits on the kit's devices, written for this project by hand, with the
reasons for their sizes beside the devices. cap_bank.sp is the exception: its 273 regular lines
are typed by cells/cap_bank.py (`python3 cells/cap_bank.py > cells/cap_bank.sp`), which is
edited in its place.

The banks are trimmed by a 6-bit code. Code n puts n array units into the fixed half of every
bank in both ranges and, in the low range, n more into the switched half, so a code step moves
the low range by exactly twice the high range's step and the range ratio holds at every code.
The array is sized so that each node carries about 0.71 of its capacitance at the reset code
R0 = 24 at code 0 and about 1.48 of it at code 63 (block bench node_cap, rows trim_range_low and
trim_range_high). The static benches (ac, noise, hd3, cmfb and the block benches) instantiate
vireo_filter with its K pins joined, PREN high and TRIM held at R0 through trim_drv's CMOS inputs
by the bench's own sources, because ac and noise analyses run no logic, so their figures are the
untrimmed ones. Benches tran and tune run the top, vireo_ladder, with the loop acting.

## Tuning loop

Untrimmed, the corner follows the poly resistors and MIM capacitors, from 7.35 MHz (ss_hot) to
13.2 MHz (ff_cold) in the low range. The loop measures the time constant C/gm of a replica of
node V1 against the receiver's 19.2 MHz reference (T = 52.08 ns) and writes the banks' code.
tune_master is one gm_cell and one cmfb_amp (the drawn ones, extracted) on twice V1's high-range
bank, with the drain devices of five more cells and a second sense network, so that its fixed
capacitance is twice V1's over process, on the same array at the trial code. Its second bank's
fixed part is half an LSB small, so that the SAR rounds. In each trial the node is reset to -Vs,
integrates +dV for one period with the output chopper straight and -dV for one period with it
crossed (the cell's offset cancels), and tune_cmp compares it with +Vs. The node reaches Vs when
C_m/gm = T dV/Vs, and dV/Vs = 56/144 is a resistor ratio between the two reset-level followers of
tune_ref. A larger code is more capacitance and a lower ramp, so the SAR keeps a trial bit when
the node ends above Vs. The chopper's gates are 16 um (nfet) and 64 um (pfet) wide, so its
on-resistance costs the node at most 0.30% of gm (go R, ss_hot). The controller, rtl/tune_ctrl.sv,
is described in doc/tune_ctrl.md (ports, sequence, its bench and its flow); in the whole circuit
it runs as RTL in ngspice through d_cosim.

| pin | direction | use |
|---|---|---|
| CLK | in | 19.2 MHz reference, duty 40-60%, through a CMOS input buffer |
| RSTN | in | low: the preset (PREN low) holds every unit and the range switch on, code R0, tuning blocks off (EN_M low); keep it low for at least 2 us after the supply settles |
| TRACK | in | 0: one pass, then the master is powered down; 1: passes repeat and the code follows by one LSB after four agreeing passes |
| OVR, CODE_IN[5:0] | in | override: the code follows CODE_IN and the loop stays idle |
| CODE[5:0] | out | the filter's code (readback), 1 pF each |
| DONE | out | high from the end of the first pass, 40 periods (2.08 us) after RSTN |

| edge after RSTN rises | what happens |
|---|---|
| 0 | PREN rises (RSTN through the controller, combinational): the filter runs at R0 |
| 1, 2 | reset synchroniser |
| 3 | EN_M rises: the master, tune_ref's followers and tune_cmp power up; the settling count (13 periods) starts |
| 16 + 4k, k = 0..5 | RESET of trial k, the trial code applied |
| 17 + 4k, 18 + 4k | phase A (+dV, chopper straight), phase B (-dV, crossed) |
| 19 + 4k | STROBE rises: DECIDE, the comparator resolves on the held node |
| 20 + 4k | CMP registered, the next trial starts |
| 40 | DONE, the filter's code written once; EN_M falls unless TRACK is high |

Every line out of the controller is 0 in reset: the enable EN_M is active high and the preset
PREN active low, so the simulator's operating point, in which every d_cosim output reads 0, is
the product's reset state. Bench tune starts there with the supply on, as after a long
power-down, and bench tran from its supply ramp with RSTN low, as after power-on.

**Power-down and enable.** With EN_M low the references stay at their working levels: tune_ref
keeps its VCM_M divider and its followers' gate string on, 29 to 36 uA in all the tuning blocks
(row tune_pd_current, at most 40). The master's node is joined and held at 0.6 VDD by a divider
of its own, never from VCM_M, and its pair's gates are low, so its tails, which sit on the
filter's VBN, carry no current. The controller's PREN_M holds the master's bank units on, so
their bottom plates sit at VSS. At the enable the master's own bias branch comes up first, and
the pair's gates wait for it (a bias-ready line on VBNM), so that the tails never pull the node
down before its CMFB can act. A 50 fF MIM from VBN to the ready line takes back the charge that
the tails' channels draw from VBN as they turn on. PREN_M rises with the first RESET, when the
node has settled, so the plates of the lines that the trials leave off float from VSS at the
same node level however the product started. At DONE the pair's gates and the bias branch go
down slowly, from sinks biased by VBN, over about 0.5 and 1 us, so that VBN moves by at most
7 mV and the filter's nodes by at most 24 mV (row tune_cm_step, at most 50). The history of these
choices is in doc/notes/ (tune_ref power-down, tune_master power-down, the enable's settling).

| figure (row) | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Vs at the last settling period against the pass's end, % of 2 Vs, bench tune (tune_settle_vs) | +-0.05 | -0.012 | -0.024 | -0.004 | -0.006 |
| the same from power-on, bench tran, worse range (tran_settle_vs) | +-0.05 | -0.012 | -0.023 | +0.024 | -0.017 |
| VMID at the last settling period against the pass's end, mV, bench tune (tune_settle_vmid) | +-5 | -0.14 | -0.41 | -0.45 | -0.03 |
| V_d - Vs at the first trial, first pass against second, % of 2 Vs (tune_first_pass) | +-0.05 | -0.002 | +0.024 | +0.011 | -0.034 |
| tuning blocks' current powered down, uA (tune_pd_current) | at most 40 | 32.7 | 29.2 | 30.2 | 35.6 |
| VBN's step at the enable / at the power-down, mV, bench tune (figures) | | 6.6 / 5.7 | -8.5 / 3.6 | 6.0 / 4.6 | 7.3 / 7.2 |
| largest node common-mode step within 1 us of DONE, mV, bench tran (tune_cm_step) | at most 50 | 19.0 | 12.0 | 13.8 | 24.0 |

These figures are from benches tune and tran and the block benches tune_trial, tune_cap_ratio,
tune_start and tune_master_pm at the four corners in the CI run of commit bf73348 (Results,
below), with gm_cell and cmfb_amp extracted in every instance and the other blocks as schematics.

### Tuned corners

Bench tune runs one pass of the loop on the master, tune_ref, tune_cmp, the controller and the
filter's bias tree, reads the CODE pins and runs the whole top's ac at that code in both ranges.
Bench tran runs the whole circuit from its supply ramp and runs the same ac deck at the code that
the loop wrote. The untrimmed corners are bench ac's at R0, and the whole table comes from the CI
run of commit bf73348 (gm_cell and cmfb_amp extracted, the rest schematic).

| corner | untrimmed low / high (MHz) | code, tune | tuned low / high (MHz), tune | tuned error low / high, tune | code, tran | tuned error low / high, tran |
|---|---|---|---|---|---|---|
| tt | 9.642 / 19.18 | 24 | 9.642 / 19.18 | +0.43 / -0.09% | 24 | +0.43 / -0.09% |
| ss_cold | 8.341 / 16.68 | 14 | 9.531 / 19.07 | -0.72 / -0.66% | 14 | -0.72 / -0.66% |
| ss_hot | 7.350 / 14.66 | 6 | 9.468 / 18.91 | -1.38 / -1.52% | 6 | -1.38 / -1.52% |
| ff_cold | 13.20 / 26.16 | 55 | 9.649 / 19.15 | +0.51 / -0.25% | 55 | +0.51 / -0.25% |

The loop brings a spread of -23% to +38% down to -1.5% to +0.5% at the temperature and supply of
the pass, from either start, against the goal of +-3%, and both starts set the same code. Over 30
fixed-seed mismatch samples (bench tune in the CI run of commit bf73348) the worse range's tuned
error is 0.28 to 1.23% at tt and 0.10 to 1.65% at ss_hot, the corner with the largest LSB (row
tune_mismatch). Before PREN_M, bench tran set one code more than bench tune at tt, because after a
supply ramp the plates of the master's off lines rode up with the node and its capacitance was 0.6
to 0.9% lower (review case RF-11). Bench tune at 1.62, 1.8 and 1.98 V moves the tuned corner by
-0.08 to +0.36% (row tune_supply), although the master's lock itself moves by 1.8 to 2.1% of C over
the supply, because the filter's own right code moves with it (row tune_lock_supply, missed by
design, on signoff/pending with the analysis).

![tuning](doc/plots/tuning_tt.png)

The plot is bench tune at tt (`scripts/plots.py`, from `signoff sim signoff/vireo_ladder.toml
tune --corner tt` on the sources of commit 8360a5a): the master's differential node and the
trial code against time, from the long power-down, two passes with TRACK high. The CODE pins
read R0 (24) from the first CLK edge and keep 24.

### Error budget

Each line of the plan's budget against what was measured. The right code is the code that puts
the filter on 9.6 / 19.2 MHz, from bench tune's ac deck at the codes either side (24.15, 13.53,
5.10 and 55.14 at tt, ss_cold, ss_hot and ff_cold, mean of the two ranges). The first two lines
come from the runs of ac, node_cap and gm_cell of 2026-12-24; the filter has not changed since.
The rest comes from the run named above, without mismatch unless stated.

| line | plan | measured | run |
|---|---|---|---|
| rounding, half an LSB | 0.73% (ss_hot) | 0.82% at ss_hot (LSB 1.64% of C there), 0.43% at ff_cold | node_cap |
| the filter's corner against gm/C1 over process | 0.6% + 0.3 / 0.6% | fc C1/gm within -0.75 to +0.59% of tt's over the four corners (high range) | ac, node_cap, gm_cell |
| master's lock against the right code: large-signal gm, output-conductance residue, chopper, taps | 0.35% + 0.25% (+ chopper) | crossing codes 24.55, 14.48, 6.09, 54.90: -0.10, +0.45, +0.49 and -0.74 codes from the aim of right code + 0.5, so 0.1 to 0.8% of C | tune_trial, tune |
| master's capacitance against twice V1's, codes 0, R0, 63 | 0.3% | -0.44 to +0.41% (row tune_cap_ratio, on signoff/pending) | tune_cap_ratio |
| master's start level against -Vs | (random, 0.3%) | -0.02 to +0.53% of 2 Vs (row tune_start, on signoff/pending) | tune_start |
| the lock's move over the supply, 1.62 to 1.98 V | +-0.5% about 1.8 V | the tuned corner moves -0.08 to +0.36% (tune_supply); the lock +1.82 to +2.09% of C, with the filter's right code | tune, tune_trial |
| references at the first trials, from the product's start | 0 (settled) | Vs within 0.024% of 2 Vs; first trial's margin within 0.034% between passes at the lock's corners, -0.06 to -0.09% at three of the crossings (on signoff/pending) | tune, tran |
| comparator, 3 sigma | 0.54% | offset sigma 0.836 mV, 3 sigma 0.57% of the 2 Vs ramp at tt (row tune_cmp_offset, on signoff/pending) | tune_cmp, 30 samples |
| replica gm against the filter's cells, MIM ratio, chopping, skew (random) | 1.0%, 0.2%, 0.2%, 0.3% | not measured one by one; together with the rest in row tune_mismatch | tune, 30 samples at tt and ss_hot |
| tuned corner, all lines | sum 3.3%, RSS 1.3% | -1.52 to +0.51% over the corners, from either start; 0.28 to 1.23% (tt) and 0.10 to 1.65% (ss_hot) over the samples | tune, tran |

Three lines miss their own budget (the master's capacitance ratio, its start level and the
comparator's offset, each by under 0.3% of the corner), and the tuned corner holds with room. The
tuning blocks draw 0.89 mA at tt while tuning (master 398 uA, tune_ref 433 uA, comparator 61 uA,
block bench tune_trial), against the plan's 0.53 mA, and 29 to 36 uA powered down.

### Where the loop departs from the plan

| plan (architecture, Tuning loop) | as built | why |
|---|---|---|
| the master's tails cut by a source switch in power-down | the pair's gates pulled to VSS, slowly, from VBN-biased sinks | the replica gm_cell's VSS pin is its body and substrate, so a switch there is bypassed (review case RF-1) |
| the output chopper at most 0.3 kOhm at its worst corner | 0.07 to 0.34 kOhm, go R at most 0.30% against the plan's 0.4% | the node's common mode sits high at ss_cold; on signoff/pending |
| the lock's move over 1.62 to 1.98 V at most 1% | 1.8 to 2.1%, with the filter's own right code; the tuned corner's move is a row of its own (tune_supply, within 1%) | holding the lock would leave the tuned corner off by the filter's move; on signoff/pending |
| tune_ctrl's outputs as listed | one more, PREN_M, the master's banks' preset until the first RESET | the plates of the master's off lines must start a pass at one level from either start (RF-11) |
| about 0.53 mA while tuning | 0.89 mA | the reset followers run at 250 and 150 uA for the start level (TR-1); on signoff/pending |

## Layout

The core is drawn by `layout/core.tcl`, which runs one Magic Tcl script a cell on the kit's
generators (`make layout`; GDS under build/layout, never committed). Both cells are judged alone
by `signoff/core.toml` (DRC in KLayout and Magic, LVS in netgen, extraction with capacitance),
and `signoff/vireo_ladder.toml` simulates their extraction in every instance of the filter. The
wiring between the cells is not drawn, so the top level keeps its estimated wire loads.

| cell | size | matching |
|---|---|---|
| gm_cell | 34.4 x 65.8 um | input pair in common centroid (A B / B A quadrants, each device two halves), tails interleaved finger by finger in one row of 22, degeneration halves interdigitated R1 R2 R1 R2 with the phase-trim MIMs mirrored about the axis, dummies at the row ends, substrate and n-well tap rings |
| cmfb_amp | 50.2 x 55.8 um | sense resistors of both sides alternating strip by strip in one array of 42 with end dummies, sense MIMs mirrored, input pair dummy A B B A dummy, diode loads crossed over three rows |

![gm_cell](doc/plots/layout_gm_cell.png)
![cmfb_amp](doc/plots/layout_cmfb_amp.png)

The pictures are made by `scripts/layout_png.py` (run with `$PYTHON_EXE`, which has the klayout
module) from the GDS of `make layout`.

## Pins and use

| pin | use |
|---|---|
| INP, INN | differential input from 500 Ohm per side, common mode at VCM |
| OUTP, OUTN | differential output, each into 1 pF; output common mode 0.29-0.56 V over the corners (block bench sf_buf, schematic) |
| VCM | VREF = 0.6 VDD, the common-mode reference for the driving stage: gate loads only, at most 0.5 uA DC and 10 pF (VREF moves 4.9-6.9 mV under that load: block bench bias_tree, schematic; every bench carries the load) |
| RANGE | static CMOS: 0 = low range (9.6 MHz), 1 = high range (19.2 MHz) |
| IBIAS | takes 10 uA from outside |
| VDD, VSS | 1.62-1.98 V; -40 to 85 C |
| CLK, RSTN, TRACK, OVR, CODE_IN[5:0], CODE[5:0], DONE | the tuning loop's pins (see Tuning loop) |

The pin figures come from the run of the results table below.

## Results

Every row of the specification's lock and the project's own rows, from `signoff run
signoff/vireo_ladder.toml` in the clean-clone CI run of commit bf73348 (`.ci/run` pinned to two
cores, 2026-12-25, SIGNOFF OPEN), at the lock's corners tt, ss_cold, ss_hot and ff_cold, with
fixed-seed mismatch samples where a row asks for them (8 for the lock's rows, 30 at every corner
for cm_mismatch, 30 at tt for out_offset and tune_cmp_offset, 30 at tt and ss_hot for
tune_mismatch). The locked rows are untrimmed: TRIM held at R0. Every row not met is on
`signoff/pending`. The netlist column says what was simulated: gm_cell and cmfb_amp are the
extraction of their layout in every instance, the other blocks are schematics with estimated
parasitics, and the controller is its RTL. The table was made by `scripts/results_table.py`
from that run.

| row | limit | tt | worst (where) | unit | netlist | status |
|---|---|---|---|---|---|---|
| -3 dB corner, low range, typical with mismatch (extracted) (corner_low) | at least 8.64, at most 10.56 | 9.539 to 9.718 (8 samples) | 9.718 (tt sample 5) | MHz | extracted core, rest schematic | met on the schematic |
| -3 dB corner, high range, typical with mismatch (extracted) (corner_high) | at least 17.28, at most 21.12 | 18.98 to 19.33 (8 samples) | 18.98 (tt sample 3) | MHz | extracted core, rest schematic | met on the schematic |
| high-to-low corner ratio (extracted) (ratio) | at least 1.92, at most 2.08 | 1.99 | 1.982 (ff_cold) |  | extracted core, rest schematic | met on the schematic |
| high-to-low corner ratio, typical with mismatch (extracted) (ratio_mismatch) | at least 1.92, at most 2.08 | 1.989 to 1.99 (8 samples) | 1.989 (tt sample 5) |  | extracted core, rest schematic | met on the schematic |
| attenuation at 3 x corner relative to DC gain, low range (extracted) (atten_low) | at least 26 | 29.61 | 29.22 (ss_hot) | dB | extracted core, rest schematic | met on the schematic |
| attenuation at 3 x corner relative to DC gain, high range (extracted) (atten_high) | at least 26 | 29.75 | 29.26 (ss_hot) | dB | extracted core, rest schematic | met on the schematic |
| HD3 at 300 mVppd, 2 MHz, low range (transistors, extracted core) (hd3) | at most -36 | -53.96 | -50.73 (ff_cold) | dBc | extracted core, rest schematic | met on the schematic |
| HD3 at 300 mVppd, 2 MHz, low range, stretch goal (hd3_stretch) | at most -44 | -53.96 | -50.73 (ff_cold) | dBc | extracted core, rest schematic | met on the schematic (stretch) |
| input-referred noise, 10 kHz to corner, low range (.noise estimate) (noise_low) | at most 400 | 229.6 | 240.8 (ss_hot) | uVrms | extracted core, rest schematic | met on the schematic |
| input-referred noise, 10 kHz to corner, high range (.noise estimate) (noise_high) | at most 400 | 303.3 | 319.9 (ss_hot) | uVrms | extracted core, rest schematic | met on the schematic |
| CMFB loop phase margin, worst of three loops, low range (cmfb_pm_low) | at least 55 | 84.81 | 80.74 (ff_cold) | deg | extracted core, rest schematic | met on the schematic |
| CMFB loop phase margin, worst of three loops, high range (cmfb_pm_high) | at least 55 | 77.97 | 72.15 (ff_cold) | deg | extracted core, rest schematic | met on the schematic |
| whole filter in transient: 1 MHz passband gain, typical corner (func_tt) | at least -9, at most -3 | -6.963 | -6.963 (tt) | dB | extracted core, rest schematic | met on the schematic |
| whole filter in transient: 1 MHz passband gain, every corner (func) | at least -9, at most -3 | -6.963 | -7.221 (ss_hot) | dB | extracted core, rest schematic | met on the schematic |
| start-up from a supply ramp: worst node common-mode error (startup) | at most 50 | 2.471 | 10.61 (ss_hot) | mV | extracted core, rest schematic | met on the schematic |
| supply current, idle, from a transient, typical (idd) | at most 4 | 1.958 | 1.958 (tt) | mA | extracted core, rest schematic | met on the schematic |
| model -3 dB corner against the transistors, worst of both ranges (model_corner) | at most 5 | 0.3689 | 0.3689 (tt) | % | model against extracted core, rest schematic | met on the schematic |
| model -3 dB corner against the transistors, stretch goal (model_corner_stretch) | at most 3 | 0.3689 | 0.3689 (tt) | % | model against extracted core, rest schematic | met on the schematic (stretch) |
| tuning controller: failed checks of its self-checking bench around a model of the master (logic_bench) | at most 0 | 0 | 0 (tt) |  | RTL in Icarus | met |
| tuning controller: outputs unknown (X or Z) after reset in Icarus (logic_reset) | at most 0 | 0 | 0 (tt) |  | RTL in Icarus | met |
| tuning controller routed by the stock flow: violations after detailed routing (flow_routed) | at most 0 | 0 | 0 (tt) |  | routed netlist (sky130hd) | met |
| tuning controller: worst setup slack at the slow corner, 5% derate (flow_setup_slow) | at least 0 | 24.13 | 24.13 (tt) | ns | routed netlist (sky130hd) | met |
| tuning controller: worst hold slack at the slow corner, 5% derate (flow_hold_slow) | at least 0 | 0.224 | 0.224 (tt) | ns | routed netlist (sky130hd) | met |
| tuning controller: worst setup slack at the fast corner, 5% derate (flow_setup_fast) | at least 0 | 29.25 | 29.25 (tt) | ns | routed netlist (sky130hd) | met |
| tuning controller: worst hold slack at the fast corner, 5% derate (flow_hold_fast) | at least 0 | 0.115 | 0.115 (tt) | ns | routed netlist (sky130hd) | met |
| DR-1: transconductor gm = (i(OUTP) - i(OUTN))/vid, 0.50 mS +-3% at typical (gm_cell_gm) | at least 0.485, at most 0.515 | 0.506 | 0.506 (tt) | mS | extracted | met |
| DR-3: transconductor excess phase at 19.2 MHz within +-0.5 deg (gm_cell_phase) | at least -0.5, at most 0.5 | -0.1342 | -0.1984 (ff_cold) | deg | extracted | met |
| DR-4, RB-1: least tail Vds - Vdsat with +-150 mV differential DC input (+-75 mV a side, G1's peak in the hd3 bench) (gm_cell_tail) | at least 0 | 267.8 | 148.8 (ss_cold) | mV | extracted | met |
| R2-2: VREF (the VCM pin) against 0.6 VDD under the datasheet's 0.5 uA load (vcm_loaded) | at least -10, at most 10 | -5.867 | -6.861 (ss_hot) | mV | schematic | met on the schematic |
| DR-5: output follower gain at 1 MHz into 1 pF (follower_gain) | at least 0.95 | 0.9819 | 0.9784 (ss_hot) |  | schematic | met on the schematic |
| DR-3: bank switch on-resistance at the slow cold corner (switch_ron) | at most 10 | not run at tt | 8.464 (ss_cold) | Ohm | schematic | met on the schematic |
| TR: trim_drv's outputs against the expected levels in every one of the 256 input states (RANGE, PREN, TRIM) (trim_decode) | at most 0 | 0 | 0 (tt) | states | schematic | met on the schematic |
| DR-6: design aim, not in the specification: split tails at most half the high range's noise power (noise_tail_share) | at most 50 | 54.3 | 63.35 (ss_cold) | % | extracted core, rest schematic | missed on the schematic (stretch) |
| DR-2: node V1's CMFB loop alone (block bench, about 8 deg above the whole filter's bench cmfb at ff_cold), design target 60 deg in both ranges (cmfb_node_pm) | at least 60 | 84.51 | 80.7 (ff_cold) | deg | extracted | met (stretch) |
| DR-3: each node's capacitance, low range over high range, within 2.00 +-1% (predistortion residue), worst of codes 0, R0 and 63 (node_cap_ratio) | at most 1 | 0.1672 | 0.9771 (ff_cold) | % | extracted core, rest schematic | met on the schematic |
| TR: trim range at code 0, each node's capacitance over its capacitance at R0, worst node and range (trim_range_low) | at most 0.72 | 0.7069 | 0.7158 (ff_cold) | of C(R0) | extracted core, rest schematic | met on the schematic |
| TR: trim range at code 63, each node's capacitance over its capacitance at R0, worst node and range (trim_range_high) | at least 1.42 | 1.475 | 1.46 (ff_cold) | of C(R0) | extracted core, rest schematic | met on the schematic |
| RV-1: largest node common-mode error against VCM, 30 mismatch samples (cm_mismatch) | at most 50 | 2.87 to 25.05 (30 samples) | 33.1 (ff_cold sample 8) | mV | extracted core, rest schematic | met on the schematic |
| R3-2: node common-mode error against VCM without mismatch, the plan's 20 mV (cm_static) | at most 20 | 1.643 | 9.864 (ss_hot) | mV | extracted core, rest schematic | met on the schematic |
| design aim, not in the specification: differential output DC offset within 10 mV, 30 mismatch samples (out_offset) | at least -10, at most 10 | -5.718 to 5.904 (30 samples) | 5.904 (tt sample 23) | mV | extracted core, rest schematic | met on the schematic (stretch) |
| the model's fitted gm at typical, the plan's 0.50 mS +-3% (moves with planted fault 1) (model_gm) | at least 0.485, at most 0.515 | 0.506 | 0.506 (tt) | mS | model against extracted core, rest schematic | met on the schematic |
| TR-2: RSTN to DONE in the whole circuit, one-shot pass (40 rising CLK edges: 2.031 to 2.083 us, by the phase of RSTN) (tune_done) | at least 2.03, at most 2.085 | 2.043 | 2.042 (ff_cold) | us | extracted core, rest schematic | met on the schematic |
| TR-4: largest node common-mode step within 1 us of DONE, whole circuit from the supply ramp, against the startup row's 50 mV (tune_cm_step) | at most 50 | 18.97 | 24 (ff_cold) | mV | extracted core, rest schematic | met on the schematic |
| TM-1, PC-2: Vs at the end of the last settling period against its value at the pass's end, in % of 2 Vs, whole circuit from power-on, worse range (tran_settle_vs) | at least -0.05, at most 0.05 | -0.01186 | 0.02425 (ss_hot) | % | extracted core, rest schematic | met on the schematic |
| TM-1, PC-2: VCM_M at the end of the last settling period against its value at the pass's end, whole circuit from power-on, worse range (tran_settle_vcm) | at least -5, at most 5 | -0.003462 | -0.01417 (ss_hot) | mV | extracted core, rest schematic | met on the schematic |
| TM-1, PC-2: VMID at the end of the last settling period against its value at the pass's end, whole circuit from power-on, worse range (tran_settle_vmid) | at least -5, at most 5 | 0.04498 | -0.2782 (ss_cold) | mV | extracted core, rest schematic | met on the schematic |
| tuned -3 dB corner against 9.6 MHz, low range, after one pass of the loop (tune_low) | at least -3, at most 3 | 0.4336 | -1.379 (ss_hot) | % | extracted core, rest schematic | met on the schematic |
| tuned -3 dB corner against 19.2 MHz, high range, after one pass of the loop (tune_high) | at least -3, at most 3 | -0.08601 | -1.516 (ss_hot) | % | extracted core, rest schematic | met on the schematic |
| the loop locks: tuned -3 dB corner within 10% in both ranges (untrimmed -23% to +36%) (tune_lock) | at most 10 | 0.4336 | 1.516 (ss_hot) | % | extracted core, rest schematic | met on the schematic |
| TM-1, PC-2: Vs at the end of the last settling period against its value at the same instant one pass later, in % of 2 Vs, after a long power-down (tune_settle_vs) | at least -0.05, at most 0.05 | -0.01242 | -0.02416 (ss_cold) | % | extracted core, rest schematic | met on the schematic |
| TM-1, PC-2: VCM_M at the end of the last settling period against its value one pass later, after a long power-down (tune_settle_vcm) | at least -5, at most 5 | -0.003163 | -0.01307 (ss_hot) | mV | extracted core, rest schematic | met on the schematic |
| TM-1, PC-2: VMID at the end of the last settling period against its value one pass later, after a long power-down (tune_settle_vmid) | at least -5, at most 5 | -0.1361 | -0.4456 (ss_hot) | mV | extracted core, rest schematic | met on the schematic |
| PC-5: with TRACK high, V_d - Vs at the first trial (code 32) of the first pass against the second pass, in % of 2 Vs (tune_first_pass) | at least -0.05, at most 0.05 | -0.00158 | -0.0335 (ff_cold) | % | extracted core, rest schematic | met on the schematic |
| PC-2: the tuning blocks' supply current powered down (the references kept at their working levels), against the always-on budget (tune_pd_current) | at most 40 | 32.66 | 35.61 (ff_cold) | uA | extracted core, rest schematic | met on the schematic |
| TL-3: the tuned corner's move from 1.62 V to 1.98 V at the corner's process and temperature, the master's lock move less the filter's right code's move, in % of C, worse range (tune_supply) | at least -1, at most 1 | 0.1227 | 0.3639 (ss_cold) | % | extracted core, rest schematic | met on the schematic |
| TR-5: tuned -3 dB corner, worse range, 30 mismatch samples (tune_mismatch) | at most 3 | 0.2818 to 1.228 (30 samples) | 1.649 (ss_hot sample 18) | % | extracted core, rest schematic | met on the schematic |
| TL-2: the comparator's answer agrees with the sign of V_d - Vs at the master's lock code and one code either side, one trial each (1: every answer right) (tune_cmp_answer) | at least 1 | 1 | 1 (tt) |  | extracted core, rest schematic | met on the schematic |
| TL-3, PC-4: the master's lock move from 1.62 V to 1.98 V at the corner's process and temperature, in % of C (the filter's own corner moves too: row tune_supply judges the difference) (tune_lock_supply) | at least -1, at most 1 | 1.982 | 2.093 (ss_cold) | % | extracted core, rest schematic | missed on the schematic |
| TR-5: tuning comparator input offset, sigma of 30 mismatch samples (tune_cmp_offset) | at most 0.7 | not run at tt | 0.836 (tt, sigma of 30 samples) | mV | schematic | missed on the schematic |
| TR-2: tuning comparator decision time with 1 mV of overdrive, slow and cold (tune_cmp_time) | at most 10 | not run at tt | 9.773 (ss_cold) | ns | schematic | met on the schematic |
| TR-5: master node capacitance over V1's (high range) against 2 less half the master's LSB, worst of codes 0, 24, 63 (tune_cap_ratio) | at least -0.3, at most 0.3 | 0.07854 | -0.4362 (ss_cold) | % | extracted core, rest schematic | missed on the schematic |
| TR-1: master's differential node at the end of RESET against -Vs, in % of 2 Vs, worst of codes 0, 24, 63 (tune_start) | at least -0.1, at most 0.1 | 0.1081 | 0.5303 (ss_hot) | % | extracted core, rest schematic | missed on the schematic |
| TR-1: tuning master's CMFB loop phase margin, least of codes 0 and 63 (tune_master_pm) | at least 55 | 86.41 | 84.45 (ff_cold) | deg | extracted core, rest schematic | met on the schematic |

Bench tran runs the whole circuit from its supply ramp with the loop acting, so its rows
(func_tt, func, startup, idd, tune_done, tune_cm_step) are met at the code that the loop wrote
(24, 14, 6 and 55 at tt, ss_cold, ss_hot and ff_cold, in both ranges).

The noise figures are estimates from ngspice's .noise (its devices are silent in transient). Three
rows are the project's design aims and gate nothing: noise_tail_share (the split tails make
54-63% of the noise power, against an aim of 50%), cmfb_node_pm (node V1's loop alone, aimed at
60 deg) and out_offset (the differential output DC offset under mismatch, aimed at within
10 mV). The rows named after a review case (DR-, R2-,
R3-, RV-) are the project's own and bind like the lock's, except those marked stretch.

The core alone, `signoff run signoff/core.toml` in the same CI run (SIGNOFF PASS), extracted:

| row | limit | tt | worst (where) | unit | netlist | status |
|---|---|---|---|---|---|---|
| transconductor gm = (i(OUTP) - i(OUTN))/vid of the extracted cell, typical (core_gm) | at least 0.45, at most 0.55 | 0.506 | 0.506 (tt) | mS | extracted | met |
| drawn CMFB amplifier: node V1's loop alone (three extracted gm_cells, one extracted cmfb_amp; about 8 deg above the whole filter's bench cmfb at ff_cold), least phase margin of both ranges (cmfb_amp_pm) | at least 60 | 84.51 | 80.7 (ff_cold) | deg | extracted | met |

Drawn areas (signoff's figures): gm_cell 2284 um2, cmfb_amp 2799 um2.

The model rows compare the filter built from seven fitted vireo_gm cells (the other blocks as in
the transistor filter) with the transistor filter at the same corner. The datasheet lists the
fitted parameters at each corner.

Frequency response and input-referred noise at tt (extracted core). `make plots` makes these and
the datasheet's other plots from fresh `signoff sim` runs through `scripts/plots.py`:

![response](doc/plots/response_tt.png)
![noise](doc/plots/noise_tt.png)

## Planted faults

Each planted fault is a patch under tests/faults/ that `signoff run` applies to a copy of the
project; the product never carries it. Every one is caught in CI.

| fault | configuration | slip | caught by |
|---|---|---|---|
| degeneration_halved, degeneration_halved_model | signoff/vireo_ladder.toml | gm_cell's degeneration resistors at half length in schematic and layout alike, so LVS still matches and gm rises 31% (review case DR-10) | row corner_low; the model's fitted gm (project row model_gm) |
| range_polarity | signoff/vireo_ladder.toml | trim_drv's RLO driver fed through one inverter more, so the base switches act in the wrong range (review case DR-8; ratio 0.76 in bench ac at tt) | row ratio |
| sar_polarity, sar_polarity_tune | signoff/vireo_ladder.toml | the SAR keeps a trial bit when CMP is low (the wrong comparator polarity) | row logic_bench (1233 failures); row tune_lock (code 63 at tt, tuned corner 32% low) |
| settle_quarter | signoff/vireo_ladder.toml | the controller's settling count cut to a quarter (4 periods for 16), so the master is enabled one period before its first RESET | row tune_settle_vs |
| pair_quadrant | signoff/core.toml | one quadrant of gm_cell's common-centroid pair on the wrong input | LVS of gm_cell |

## Running it

Needed on the machine: `signoff`, the sign-off tool that this project needs and does not contain
(only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails is on
`signoff/pending`, and is not a sign-off), ngspice, OpenVAF, Magic, netgen and KLayout, the
SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with the packages of `requirements.txt`
(`make setup`).

    make layout                       # draw the core: build/layout/gm_cell.gds, cmfb_amp.gds
    make model                        # compile model/vireo_gm.va: build/model/vireo_gm.osdi
    make sim BENCH=tran CORNER=tt     # the whole circuit at typical: start-up, the loop, gain, current
    make sim BENCH=tune CORNER=tt     # one pass of the loop, then the tuned corners
    make logic                        # the controller's self-checking bench in Icarus
    make flow                         # the controller through the stock OpenROAD flow
    make test                         # the measurement code's tests (pytest)
    make signoff                      # every check of both configurations, as CI runs it
    make crossings                    # each block's bench at the crossings (doc/crossings.md)
    make plots                        # the plots above and the datasheet's
    make records                      # the model's long records (doc/records.md)

`make sim` runs no mismatch samples unless `SAMPLES=N` is given (for example `make sim
BENCH=tune CORNER=ss_hot SAMPLES=30`), and takes any bench of `signoff/vireo_ladder.toml`: ac, hd3, noise, cmfb, tran, tune,
model, logic, flow, and the block benches gm_cell, cmfb_node, cm_offset, bias_tree, sf_buf,
cap_bank, trim_drv, node_cap, noise_contrib, tune_trial, tune_start, tune_cap_ratio, tune_cmp and
tune_master_pm. Benches tran and tune are command benches (benches/tran/run.py,
benches/tune/run.py): they compile the controller with Icarus into the run folder and run decks
with d_cosim, one ngspice process for each analysis, because the logic in d_cosim runs one
analysis a process. tran runs the two ranges side by side. Every figure comes from terminal voltages and currents, so the benches run on the
extracted cells as they do on the schematics (`signoff sim ... --schematic` runs the schematics).
The measurement code (`vireo_meas/`, numpy and scipy) turns each run's data files into the
figures that `signoff` judges. `scripts/predistort.py` sizes the banks from a node_cap run (each
node's capacitance and conductance, measured in the whole filter) and an ac run at the same
corner, now with the node_cap run's codes 0 and 63 for the trim array's unit; the banks in
cells/vireo_filter.sp come from it at tt with the core extracted, the low range shifted by
-0.46% so that the range-ratio residue is centred between the slow and fast corners.

The model bench (`benches/model/run.py`, bench model) works on the netlists that signoff hands it
at the corner, with the core extracted. It sweeps one gm_cell at DC under the filter's own bias
tree (differential input for gm and gm3, output for go, common modes and VCTL for the
common-mode terms) and runs it in ac for cin, cout and the excess phase tau. The fitting code is
`vireo_meas/fit.py`. The bench then runs the ac response of the transistor filter and of the
filter with seven fitted cells, and prints the corner error and every parameter.

The crossings run (`make crossings`, outside CI) runs every block's bench at slow and cold with
typical passives, fast and hot at low supply, and passives against transistors both ways, and
writes what `signoff sim` printed to doc/crossings.md. It includes the tuning benches and runs the
four crossings side by side without mismatch samples (about 10 minutes on eight cores). The record
in doc/crossings.md is the run of 2026-12-25 on the sources of commit a9c0919, before the
benches' tolerances of commit bf73348. There the loop sets
codes 29, 37, 50 and 17, the same in benches tune and tran, and the tuned corner is within -2.4 to
+2.2%. Row tune_first_pass misses at three crossings (-0.06 to -0.09% of 2 Vs against 0.05%, the
same code in both passes) and stands on signoff/pending. Rows tune_start, tune_cap_ratio and
tune_lock_supply miss there as at the lock's corners.

### CI budget

CI may run on a machine of two cores and must end within two hours there, so `.ci/run` is held to
120 CPU-minutes (user and system of everything it runs, printed at its end), with 60 as the aim.
Clean clones ran it alone on the machine on 2026-12-25 (3bb7fe2 on 2026-12-26), pinned to two
cores, with an empty HOME and the lock beside them; the earlier runs are kept for comparison:

| run | commit | wall time | CPU time | verdicts |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run` (two cores, alone, 2026-12-26) | 3bb7fe2 | 79 min 10 s | 156.8 CPU-min | core PASS, vireo_ladder OPEN |
| `taskset -c 0,1 bash .ci/run` (two cores, alone) | bf73348 | 60 min 4 s | 119.1 CPU-min | core PASS, vireo_ladder OPEN |
| `taskset -c 0,1 bash .ci/run` (two cores, alone) | a278b7b | 63 min 24 s | 125.9 CPU-min | core PASS, vireo_ladder OPEN |
| `taskset -c 0,1 bash .ci/run` (two cores, alone) | a9c0919 | 57 min 51 s | 114.7 CPU-min | core PASS, vireo_ladder OPEN |
| `taskset -c 2-6 bash .ci/run` (five cores, beside a second run) | 8360a5a | 39 min | 161.9 CPU-min | core PASS, vireo_ladder FAIL (fault sar_polarity_tune) |
| `taskset -c 0,1 bash .ci/run` (two cores, beside a six-core run) | ba67187 | 54 min 26 s | 105.4 CPU-min | core PASS, vireo_ladder OPEN |

Commits a9c0919 and a278b7b run the same benches (a278b7b changes only documents and
signoff/pending), yet printed 114.7 and 125.9 CPU-minutes: the same work varies by a tenth from
run to run, and more with the load on the machine (doc/notes/ci-budget-load.md). Commit bf73348
loosens the absolute tolerances of benches tune and tran (vntol 1e-5, abstol 1e-10, the same
codes at the four corners, one of 60 mismatch samples a code apart) and printed 119.1: within
the cap by less than the spread. Bench tran's eight ngspice runs took 47.8, 47.5 and 48.5
CPU-minutes in those three runs by ngspice's own analysis times, against 23.9 when it was
measured alone on six free cores on commit ba67187. Commit 3bb7fe2 changes only documents after
bf73348 and printed 156.8, over the cap; there bench tran's same eight runs took 59.4
CPU-minutes, about a quarter more than before for the same decks. The budget stands on
signoff/pending (ci_budget), and the aim of 60 is missed.

Each bench's share of the cap beside what its runs took, measured on commit ba67187 (one `signoff
sim` a bench with CI's corners and samples, pinned to six cores, about 102 CPU-minutes in all).
Bench tune has grown since: the tuned corners, the supply decks and the second pass, and a sixth
planted fault (settle_quarter) reruns it at the four corners.

| bench | runs | share (CPU-min) | measured on ba67187 (CPU-min) |
|---|---|---|---|
| tune | 4 corners, 30 samples at tt and at ss_hot | 55 | 51.3 |
| tran | 4 corners, two ranges each | 26 | 23.9 |
| cm_offset | 4 corners, 30 samples each | 8 | 6.9 |
| flow | once | 4 | 3.0 |
| tune_trial, tune_start, tune_cap_ratio, tune_master_pm, tune_cmp (30 samples at tt) | 4 corners | 8 | 6.2 |
| ac (8 samples at tt), hd3, noise, cmfb, model | 4 corners | 9 | 7.0 |
| the other block benches and logic | 4 corners | 4 | 4.0 |
| planted faults | 6 reruns | 6 | in the CI total |

On commit ba67187 bench tune took about 45 CPU-s a run: the loop deck about 32 s (KLU, a 4 ns largest step,
reltol 2e-3, 2.2 us) and the ac deck about 10 s. A mismatch sample prints only err_pct. Bench
tran takes about 3 CPU-minutes a range (7.5 us, KLU, a 2 ns largest step, reltol 2e-3). Each
lever was checked against a run at half the step, the old window or the default tolerance; the
figures are in the decks' comments and in doc/notes/tune_master-replica-cost.md,
doc/notes/tran-ci-timeout.md and doc/notes/block-bench-steps.md. Every ngspice process of the
command benches is limited to its bench's `minutes` in the configuration, and a time-out fails
its rows. These are measurements, not timed tests.

## Open items and review

- `signoff/pending`: every unmet figure, with its reason, and the plan's targets that the design
  misses (node gain, VCTL impedance, the tails' noise share, the current budget). CI prints it.
- `doc/design_review.rst`: the review tables, each case with its test or run.
- `doc/notes/`: each design failure met, with its cause and fix.
