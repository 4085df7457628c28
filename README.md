# vireo-ladder

A fully differential gm-C channel-select low-pass filter for the baseband of a wideband radio
receiver, on SKY130. Its -3 dB corner is 9.6 MHz in the low range and 19.2 MHz in the high range
(RANGE pin). It is a signal-flow simulation of a doubly terminated third-order LC ladder
(R. Schaumann, "Realization Methods", sections 4.2.2 and 4.2.3) by seven identical
transconductors of 0.50 mS, with one common-mode feedback loop per integrating node,
switched MIM banks for the two ranges, predistorted for each node's parasitics, and a source
follower on each output for the ADC's 1 pF sampling load.

Status: the whole filter works on transistors (schematic) and meets every row of its
specification that is built, at every corner of the lock; the core is not drawn yet and the
Verilog-A model is not built yet (see `signoff/pending`).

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
 range_drv: RLO = NOT RANGE -> bottom-plate switches of the three banks
```

Node equations, per side, with gm = (i(OUTP) - i(OUTN)) / (v(INP) - v(INN)):
C1 dV1/dt = gm (Vin - V1 - VL), CL dVL/dt = gm (V1 - V3), C3 dV3/dt = gm (VL - V3); the
output is V3, DC gain 1/2 (cells/vireo_ladder.sp).

| block | file | what it is |
|---|---|---|
| gm_cell | cells/gm_cell.sp | nfet_01v8_lvt pair, split tail 2 x 110 uA, res_high_po degeneration, PMOS loads (fixed on VBP, steered on VCTL) |
| cmfb_amp | cells/cmfb_amp.sp | 1 MOhm resistive averaging with parallel MIM, degenerated NMOS pair, diode-connected PMOS on VCTL |
| cap_bank | cells/cap_bank.sp | per side a fixed and a switched half of cap_mim_m3_1 units, bottom-plate NMOS switch |
| bias_tree | cells/bias_tree.sp | unit diodes for VBN and VBP, res_high_po VREF divider with MIM decoupling |
| sf_buf | cells/sf_buf.sp | nfet_01v8_lvt follower in its own p-well, body tied to source, 100 uA sink |
| range_drv | cells/range_drv.sp | one inverter, RLO = NOT RANGE |
| vireo_ladder | cells/vireo_ladder.sp | the top: G1-G7, three CMFB amplifiers, three banks, bias, followers, estimated wire loads |

The cells are SPICE subcircuits on the kit's devices, written for this project, with the reasons
for their sizes beside the devices (cap_bank's repeated unit-capacitor lines were typed out by a
throwaway script that was not kept).

## Pins and use

| pin | use |
|---|---|
| INP, INN | differential input from 500 Ohm per side, common mode at VCM |
| OUTP, OUTN | differential output, each into 1 pF; output common mode 0.29-0.56 V over the corners (block bench sf_buf, schematic, `signoff run` of 2026-12-24) |
| VCM | VREF = 0.6 VDD, the common-mode reference for the driving stage: gate loads only, at most 0.5 uA DC and 10 pF (VREF moves 4.9-6.9 mV under that load: block bench bias_tree, schematic, same run; every bench carries the load) |
| RANGE | static CMOS: 0 = low range (9.6 MHz), 1 = high range (19.2 MHz) |
| IBIAS | takes 10 uA from outside |
| VDD, VSS | 1.62-1.98 V; -40 to 85 C |

## Results

Every row of the specification's lock and the project's own rows for the design-review cases,
from `signoff run signoff/vireo_ladder.toml` on 2026-12-24 on the sources of the commit that
carries this table: schematic (no layout is drawn yet), corners tt, ss_cold, ss_hot, ff_cold of
the lock, 8 fixed-seed mismatch samples at tt where a row asks for them. Rows marked
"(extracted)" will be judged on the drawn and extracted core; until then the schematic stands in,
as `signoff/pending` says. The table was made by `scripts/results_table.py` from that run.

| row | limit | tt | worst (where) | unit | status |
|---|---|---|---|---|---|
| -3 dB corner, low range, typical with mismatch (extracted) (corner_low) | at least 8.64, at most 10.56 | 9.504 to 9.618 (8 samples) | 9.504 (tt sample 1) | MHz | met on the schematic |
| -3 dB corner, high range, typical with mismatch (extracted) (corner_high) | at least 17.28, at most 21.12 | 19.01 to 19.23 (8 samples) | 19.01 (tt sample 1) | MHz | met on the schematic |
| high-to-low corner ratio (extracted) (ratio) | at least 1.92, at most 2.08 | 2 | 1.994 (ff_cold) |  | met on the schematic |
| high-to-low corner ratio, typical with mismatch (extracted) (ratio_mismatch) | at least 1.92, at most 2.08 | 1.999 to 2 (8 samples) | 1.999 (tt sample 5) |  | met on the schematic |
| attenuation at 3 x corner relative to DC gain, low range (extracted) (atten_low) | at least 26 | 29.61 | 29.2 (ss_hot) | dB | met on the schematic |
| attenuation at 3 x corner relative to DC gain, high range (extracted) (atten_high) | at least 26 | 29.81 | 29.3 (ss_hot) | dB | met on the schematic |
| HD3 at 300 mVppd, 2 MHz, low range (transistors, extracted core) (hd3) | at most -36 | -53.92 | -50.4 (ff_cold) | dBc | met on the schematic |
| HD3 at 300 mVppd, 2 MHz, low range, stretch goal (hd3_stretch) | at most -44 | -53.92 | -50.4 (ff_cold) | dBc | met on the schematic (stretch) |
| input-referred noise, 10 kHz to corner, low range (.noise estimate) (noise_low) | at most 400 | 229.8 | 242.6 (ss_hot) | uVrms | met on the schematic |
| input-referred noise, 10 kHz to corner, high range (.noise estimate) (noise_high) | at most 400 | 304.1 | 322.6 (ss_hot) | uVrms | met on the schematic |
| CMFB loop phase margin, worst of three loops, low range (cmfb_pm_low) | at least 55 | 84.15 | 77.85 (ff_cold) | deg | met on the schematic |
| CMFB loop phase margin, worst of three loops, high range (cmfb_pm_high) | at least 55 | 75.08 | 67 (ff_cold) | deg | met on the schematic |
| whole filter in transient: 1 MHz passband gain, typical corner (func_tt) | at least -9, at most -3 | -6.987 | -6.987 (tt) | dB | met on the schematic |
| whole filter in transient: 1 MHz passband gain, every corner (func) | at least -9, at most -3 | -6.987 | -7.248 (ss_hot) | dB | met on the schematic |
| start-up from a supply ramp: worst node common-mode error (startup) | at most 50 | 12.04 | 28.13 (ff_cold) | mV | met on the schematic |
| supply current, idle, from a transient, typical (idd) | at most 4 | 1.841 | 1.841 (tt) | mA | met on the schematic |
| model -3 dB corner against the transistors, worst of both ranges | at most 5 | - | - | % | not measured |
| model -3 dB corner against the transistors, stretch goal | at most 3 | - | - | % | not measured (stretch) |
| DR-1: transconductor gm = (i(OUTP) - i(OUTN))/vid, 0.50 mS +-3% at typical (gm_cell_gm) | at least 0.485, at most 0.515 | 0.5059 | 0.506 (tt) | mS | met on the schematic |
| DR-3: transconductor excess phase at 19.2 MHz within +-0.5 deg (gm_cell_phase) | at least -0.5, at most 0.5 | -0.07355 | 0.2742 (ss_cold) | deg | met on the schematic |
| DR-4: least tail Vds - Vdsat with +-75 mV differential DC input (gm_cell_tail) | at least 0 | 286 | 168.3 (ss_cold) | mV | met on the schematic |
| R2-2: VREF (the VCM pin) against 0.6 VDD under the datasheet's 0.5 uA load (vcm_loaded) | at least -10, at most 10 | -5.867 | -6.861 (ss_hot) | mV | met on the schematic |
| DR-5: output follower gain at 1 MHz into 1 pF (follower_gain) | at least 0.95 | 0.9819 | 0.9784 (ss_hot) |  | met on the schematic |
| DR-3: bank switch on-resistance at the slow cold corner (switch_ron) | at most 10 | not run at tt | 7.536 (ss_cold) | Ohm | met on the schematic |
| DR-6: design aim, not in the specification: split tails at most half the high range's noise power (noise_tail_share) | at most 50 | 54.4 | 63.75 (ss_cold) | % | missed on the schematic (stretch) |
| DR-2: node V1's CMFB loop alone (block bench), design target 60 deg in both ranges (cmfb_node_pm) | at least 60 | 78.95 | 73.42 (ff_cold) | deg | met on the schematic (stretch) |
| DR-3: each node's capacitance, low range over high range, within 2.00 +-1% (predistortion residue) (node_cap_ratio) | at most 1 | 0.135 | 0.517 (ss_cold) | % | met on the schematic |

The noise figures are estimates from ngspice's .noise (its devices are silent in transient). The
stretch row noise_tail_share is a design aim of the project, not of the specification: the split
tails make 54-64% of the noise power (bench noise_contrib, schematic, same run), which the next noise work targets.

Frequency response and input-referred noise at tt (schematic; made by `make plots`, which runs
benches ac and noise through `signoff sim` at tt and then `scripts/plots.py`):

![response](doc/plots/response_tt.png)
![noise](doc/plots/noise_tt.png)

## Running it

Needed on the machine: `signoff`, the sign-off tool that this project needs and does not contain
(only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails is on
`signoff/pending`, and is not a sign-off), ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with the
packages of `requirements.txt` (`make setup`).

    make sim BENCH=tran CORNER=tt     # run the whole filter at typical: start-up, gain, current
    make test                         # the measurement code's tests (pytest)
    make signoff                      # every check, every corner, as CI runs it
    make plots                        # the plots above

`make sim` takes any bench of `signoff/vireo_ladder.toml`: ac, hd3, noise, cmfb, tran, and the
block benches gm_cell, cmfb_node, bias_tree, sf_buf, cap_bank, node_cap, noise_contrib. The
measurement code (`vireo_meas/`, numpy and scipy) turns each run's data files into the figures
that `signoff` judges. `scripts/predistort.py` sizes the banks from a node_cap run (each node's
capacitance and conductance, measured in the whole filter) and an ac run at the same corner.

Times on this 8-core machine (2026-12-24): the longest single bench, tran at one corner (both
ranges, 2 x 16 us), 14.7 s at tt and 14.8 s at ss_cold; the whole `signoff run` 25 s; the whole
of `.ci/run` from a clean clone with an empty HOME and a copy of the lock beside it, 31 s (apt
and pip packages already installed on the machine). These
are measurements, not timed tests.

## Open items and review

- `signoff/pending`: every unmet row and every part not built yet (the model, the drawn core,
  the planted faults, the crossings run). CI prints it.
- `doc/design_review.rst`: the review table of the plan, each case with its test or run.
- `doc/notes/`: each design failure met, with its cause and fix.
