# vireo-ladder datasheet

vireo-ladder is a fully differential gm-C low-pass filter for channel selection in the baseband
of a wideband receiver, on SKY130. It has a third-order all-pole response with its -3 dB corner at 9.6 MHz (RANGE = 0) or 19.2 MHz (RANGE = 1) and a passband gain of -6.9 dB. It
simulates a doubly terminated LC ladder by signal flow (R. Schaumann, "Realization Methods",
sections 4.2.2 and 4.2.3) with seven identical transconductors of 0.50 mS. Each of the three
integrating nodes has its own common-mode feedback loop and a switched MIM bank whose fixed part
is predistorted for the node's parasitics. A source follower on each output drives the ADC's
1 pF sampling load. A master-slave tuning loop sets the banks' 6-bit code against the receiver's
19.2 MHz reference within 40 clock periods of reset. The specification's figures are untrimmed,
at the code's reset value R0, and the tuned corners are given beside them.

Every figure here comes from ngspice on the kit's models, with the transconductor and the CMFB
amplifier extracted from their layout and the other blocks as schematics with estimated
parasitics, unless a figure says that it comes from the Verilog-A model.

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
 trim_drv: RANGE, PREN, TRIM[5:0] -> bottom-plate switches of the three banks

 tuning loop: tune_ref (VCM_M, reset levels, dV) -> tune_master (replica of V1 at twice its
 capacitance, on the trial code) -> tune_cmp -> tune_ctrl (SAR, RTL) -> TRIM = CODE, DONE
```

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | input | differential input, common mode at VCM, from 500 Ohm per side |
| OUTP, OUTN | output | differential output, source followers, 1 pF each |
| VCM | output | common-mode reference (VREF = 0.6 VDD) for the driving stage, gate loads only |
| RANGE | input | static CMOS level: 0 selects 9.6 MHz, 1 selects 19.2 MHz |
| IBIAS | input | bias current, 10 uA into the pin |
| VDD, VSS | supply | 1.8 V nominal |
| CLK | input | 19.2 MHz reference, duty 40-60%, for the tuning loop |
| RSTN | input | active low: the banks preset (PREN low), code R0; hold low 2 us after the supply settles |
| TRACK | input | 0: one tuning pass, then the master powers down; 1: tracking |
| OVR, CODE_IN[5:0] | input | override: the code follows CODE_IN |
| CODE[5:0] | output | the filter's code, readback |
| DONE | output | the code holds the loop's result |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| IBIAS | | 10 | | uA |
| source resistance, each side | | 500 | | Ohm |
| input common mode | | VCM | | V |
| load on each output | | 1 | | pF |
| load on VCM | | | 0.5 uA, 10 pF | |
| input swing at 2 MHz for the HD3 row | | 300 | | mVppd |

The specification's corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C) and ff_cold (1.98 V, -40 C). The passive devices move with them in the kit's corner files.

## Electrical characteristics

Every row of the specification and the project's own rows, from `signoff run
signoff/vireo_ladder.toml` in the clean-clone CI run of commit bf73348 on 2026-12-25 (SIGNOFF
OPEN: every row not met is on the pending list). The specification's rows are untrimmed, at the
reset code R0. Minimum and maximum are over the four corners and every mismatch sample
that the row runs. Typical is the tt value, or the mean of the tt samples for a row with
mismatch. The table is printed by `python3 scripts/results_table.py --datasheet` from that run.
"Extracted core, rest schematic" means gm_cell and cmfb_amp extracted in every instance and the
other blocks as schematics. Rows named after a review case (DR-, R2-, R3-, RV-) are the
project's own, and the rows called design aims are stretch rows that gate nothing.

| figure | min | typ | max | unit | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| -3 dB corner, low range, typical with mismatch (extracted) (corner_low) | 9.539 | 9.629 (8 samples) | 9.718 | MHz | at least 8.64, at most 10.56 | extracted core, rest schematic | ac |
| -3 dB corner, high range, typical with mismatch (extracted) (corner_high) | 18.98 | 19.16 (8 samples) | 19.33 | MHz | at least 17.28, at most 21.12 | extracted core, rest schematic | ac |
| high-to-low corner ratio (extracted) (ratio) | 1.982 | 1.99 | 2 |  | at least 1.92, at most 2.08 | extracted core, rest schematic | ac |
| high-to-low corner ratio, typical with mismatch (extracted) (ratio_mismatch) | 1.989 | 1.99 (8 samples) | 1.99 |  | at least 1.92, at most 2.08 | extracted core, rest schematic | ac |
| attenuation at 3 x corner relative to DC gain, low range (extracted) (atten_low) | 29.22 | 29.61 | 29.83 | dB | at least 26 | extracted core, rest schematic | ac |
| attenuation at 3 x corner relative to DC gain, high range (extracted) (atten_high) | 29.26 | 29.75 | 30.09 | dB | at least 26 | extracted core, rest schematic | ac |
| HD3 at 300 mVppd, 2 MHz, low range (transistors, extracted core) (hd3) | -55.9 | -53.96 | -50.73 | dBc | at most -36 | extracted core, rest schematic | hd3 |
| HD3 at 300 mVppd, 2 MHz, low range, stretch goal (hd3_stretch) | -55.9 | -53.96 | -50.73 | dBc | at most -44 | extracted core, rest schematic | hd3 |
| input-referred noise, 10 kHz to corner, low range (.noise estimate) (noise_low) | 213.2 | 229.6 | 240.8 | uVrms | at most 400 | extracted core, rest schematic | noise |
| input-referred noise, 10 kHz to corner, high range (.noise estimate) (noise_high) | 278.5 | 303.3 | 319.9 | uVrms | at most 400 | extracted core, rest schematic | noise |
| CMFB loop phase margin, worst of three loops, low range (cmfb_pm_low) | 80.74 | 84.81 | 87.93 | deg | at least 55 | extracted core, rest schematic | cmfb |
| CMFB loop phase margin, worst of three loops, high range (cmfb_pm_high) | 72.15 | 77.97 | 86.03 | deg | at least 55 | extracted core, rest schematic | cmfb |
| whole filter in transient: 1 MHz passband gain, typical corner (func_tt) | -6.963 | -6.963 | -6.963 | dB | at least -9, at most -3 | extracted core, rest schematic | tran |
| whole filter in transient: 1 MHz passband gain, every corner (func) | -7.221 | -6.963 | -6.874 | dB | at least -9, at most -3 | extracted core, rest schematic | tran |
| start-up from a supply ramp: worst node common-mode error (startup) | 2.471 | 2.471 | 10.61 | mV | at most 50 | extracted core, rest schematic | tran |
| supply current, idle, from a transient, typical (idd) | 1.958 | 1.958 | 1.958 | mA | at most 4 | extracted core, rest schematic | tran |
| model -3 dB corner against the transistors, worst of both ranges (model_corner) | 0.1902 | 0.3689 | 0.3689 | % | at most 5 | model against extracted core, rest schematic | model |
| model -3 dB corner against the transistors, stretch goal (model_corner_stretch) | 0.1902 | 0.3689 | 0.3689 | % | at most 3 | model against extracted core, rest schematic | model |
| tuning controller: failed checks of its self-checking bench around a model of the master (logic_bench) | 0 | 0 | 0 |  | at most 0 | RTL in Icarus | logic |
| tuning controller: outputs unknown (X or Z) after reset in Icarus (logic_reset) | 0 | 0 | 0 |  | at most 0 | RTL in Icarus | logic |
| tuning controller routed by the stock flow: violations after detailed routing (flow_routed) | 0 | 0 | 0 |  | at most 0 | routed netlist (sky130hd) | flow |
| tuning controller: worst setup slack at the slow corner, 5% derate (flow_setup_slow) | 24.13 | 24.13 | 24.13 | ns | at least 0 | routed netlist (sky130hd) | flow |
| tuning controller: worst hold slack at the slow corner, 5% derate (flow_hold_slow) | 0.224 | 0.224 | 0.224 | ns | at least 0 | routed netlist (sky130hd) | flow |
| tuning controller: worst setup slack at the fast corner, 5% derate (flow_setup_fast) | 29.25 | 29.25 | 29.25 | ns | at least 0 | routed netlist (sky130hd) | flow |
| tuning controller: worst hold slack at the fast corner, 5% derate (flow_hold_fast) | 0.115 | 0.115 | 0.115 | ns | at least 0 | routed netlist (sky130hd) | flow |
| DR-1: transconductor gm = (i(OUTP) - i(OUTN))/vid, 0.50 mS +-3% at typical (gm_cell_gm) | 0.506 | 0.506 | 0.506 | mS | at least 0.485, at most 0.515 | extracted | gm_cell |
| DR-3: transconductor excess phase at 19.2 MHz within +-0.5 deg (gm_cell_phase) | -0.1984 | -0.1342 | 0.1753 | deg | at least -0.5, at most 0.5 | extracted | gm_cell |
| DR-4, RB-1: least tail Vds - Vdsat with +-150 mV differential DC input (+-75 mV a side, G1's peak in the hd3 bench) (gm_cell_tail) | 148.8 | 267.8 | 379.1 | mV | at least 0 | extracted | gm_cell |
| R2-2: VREF (the VCM pin) against 0.6 VDD under the datasheet's 0.5 uA load (vcm_loaded) | -6.861 | -5.867 | -4.889 | mV | at least -10, at most 10 | schematic | bias_tree |
| DR-5: output follower gain at 1 MHz into 1 pF (follower_gain) | 0.9784 | 0.9819 | 0.9832 |  | at least 0.95 | schematic | sf_buf |
| DR-3: bank switch on-resistance at the slow cold corner (switch_ron) | 8.464 | - | 8.464 | Ohm | at most 10 | schematic | cap_bank |
| TR: trim_drv's outputs against the expected levels in every one of the 256 input states (RANGE, PREN, TRIM) (trim_decode) | 0 | 0 | 0 | states | at most 0 | schematic | trim_drv |
| DR-6: design aim, not in the specification: split tails at most half the high range's noise power (noise_tail_share) | 53.84 | 54.3 | 63.35 | % | at most 50 | extracted core, rest schematic | noise_contrib |
| DR-2: node V1's CMFB loop alone (block bench, about 8 deg above the whole filter's bench cmfb at ff_cold), design target 60 deg in both ranges (cmfb_node_pm) | 80.7 | 84.51 | 91.18 | deg | at least 60 | extracted | cmfb_node |
| DR-3: each node's capacitance, low range over high range, within 2.00 +-1% (predistortion residue), worst of codes 0, R0 and 63 (node_cap_ratio) | 0.1672 | 0.1672 | 0.9771 | % | at most 1 | extracted core, rest schematic | node_cap |
| TR: trim range at code 0, each node's capacitance over its capacitance at R0, worst node and range (trim_range_low) | 0.6999 | 0.7069 | 0.7158 | of C(R0) | at most 0.72 | extracted core, rest schematic | node_cap |
| TR: trim range at code 63, each node's capacitance over its capacitance at R0, worst node and range (trim_range_high) | 1.46 | 1.475 | 1.487 | of C(R0) | at least 1.42 | extracted core, rest schematic | node_cap |
| RV-1: largest node common-mode error against VCM, 30 mismatch samples (cm_mismatch) | 2.869 | 9.511 (30 samples) | 33.1 | mV | at most 50 | extracted core, rest schematic | cm_offset |
| R3-2: node common-mode error against VCM without mismatch, the plan's 20 mV (cm_static) | 1.643 | 1.643 | 9.864 | mV | at most 20 | extracted core, rest schematic | cm_offset |
| design aim, not in the specification: differential output DC offset within 10 mV, 30 mismatch samples (out_offset) | -5.718 | -0.05473 (30 samples) | 5.904 | mV | at least -10, at most 10 | extracted core, rest schematic | cm_offset |
| the model's fitted gm at typical, the plan's 0.50 mS +-3% (moves with planted fault 1) (model_gm) | 0.506 | 0.506 | 0.506 | mS | at least 0.485, at most 0.515 | model against extracted core, rest schematic | model |
| TR-2: RSTN to DONE in the whole circuit, one-shot pass (40 rising CLK edges: 2.031 to 2.083 us, by the phase of RSTN) (tune_done) | 2.042 | 2.043 | 2.043 | us | at least 2.03, at most 2.085 | extracted core, rest schematic | tran |
| TR-4: largest node common-mode step within 1 us of DONE, whole circuit from the supply ramp, against the startup row's 50 mV (tune_cm_step) | 11.99 | 18.97 | 24 | mV | at most 50 | extracted core, rest schematic | tran |
| TM-1, PC-2: Vs at the end of the last settling period against its value at the pass's end, in % of 2 Vs, whole circuit from power-on, worse range (tran_settle_vs) | -0.02289 | -0.01186 | 0.02425 | % | at least -0.05, at most 0.05 | extracted core, rest schematic | tran |
| TM-1, PC-2: VCM_M at the end of the last settling period against its value at the pass's end, whole circuit from power-on, worse range (tran_settle_vcm) | -0.01417 | -0.003462 | -0.0001567 | mV | at least -5, at most 5 | extracted core, rest schematic | tran |
| TM-1, PC-2: VMID at the end of the last settling period against its value at the pass's end, whole circuit from power-on, worse range (tran_settle_vmid) | -0.2782 | 0.04498 | 0.1054 | mV | at least -5, at most 5 | extracted core, rest schematic | tran |
| tuned -3 dB corner against 9.6 MHz, low range, after one pass of the loop (tune_low) | -1.379 | 0.4336 | 0.509 | % | at least -3, at most 3 | extracted core, rest schematic | tune |
| tuned -3 dB corner against 19.2 MHz, high range, after one pass of the loop (tune_high) | -1.516 | -0.08601 | -0.08601 | % | at least -3, at most 3 | extracted core, rest schematic | tune |
| the loop locks: tuned -3 dB corner within 10% in both ranges (untrimmed -23% to +36%) (tune_lock) | 0.4336 | 0.4336 | 1.516 | % | at most 10 | extracted core, rest schematic | tune |
| TM-1, PC-2: Vs at the end of the last settling period against its value at the same instant one pass later, in % of 2 Vs, after a long power-down (tune_settle_vs) | -0.02416 | -0.01242 | -0.004197 | % | at least -0.05, at most 0.05 | extracted core, rest schematic | tune |
| TM-1, PC-2: VCM_M at the end of the last settling period against its value one pass later, after a long power-down (tune_settle_vcm) | -0.01307 | -0.003163 | 0.0001662 | mV | at least -5, at most 5 | extracted core, rest schematic | tune |
| TM-1, PC-2: VMID at the end of the last settling period against its value one pass later, after a long power-down (tune_settle_vmid) | -0.4456 | -0.1361 | -0.02597 | mV | at least -5, at most 5 | extracted core, rest schematic | tune |
| PC-5: with TRACK high, V_d - Vs at the first trial (code 32) of the first pass against the second pass, in % of 2 Vs (tune_first_pass) | -0.0335 | -0.00158 | 0.02389 | % | at least -0.05, at most 0.05 | extracted core, rest schematic | tune |
| PC-2: the tuning blocks' supply current powered down (the references kept at their working levels), against the always-on budget (tune_pd_current) | 29.19 | 32.66 | 35.61 | uA | at most 40 | extracted core, rest schematic | tune |
| TL-3: the tuned corner's move from 1.62 V to 1.98 V at the corner's process and temperature, the master's lock move less the filter's right code's move, in % of C, worse range (tune_supply) | -0.08302 | 0.1227 | 0.3639 | % | at least -1, at most 1 | extracted core, rest schematic | tune |
| TR-5: tuned -3 dB corner, worse range, 30 mismatch samples (tune_mismatch) | 0.09809 | 0.6057 (30 samples) | 1.649 | % | at most 3 | extracted core, rest schematic | tune |
| TL-2: the comparator's answer agrees with the sign of V_d - Vs at the master's lock code and one code either side, one trial each (1: every answer right) (tune_cmp_answer) | 1 | 1 | 1 |  | at least 1 | extracted core, rest schematic | tune_trial |
| TL-3, PC-4: the master's lock move from 1.62 V to 1.98 V at the corner's process and temperature, in % of C (the filter's own corner moves too: row tune_supply judges the difference) (tune_lock_supply) | 1.818 | 1.982 | 2.093 | % | at least -1, at most 1 | extracted core, rest schematic | tune_trial |
| TR-5: tuning comparator input offset, sigma of 30 mismatch samples (tune_cmp_offset) | 0.836 | - | 0.836 | mV | at most 0.7 | schematic | tune_cmp |
| TR-2: tuning comparator decision time with 1 mV of overdrive, slow and cold (tune_cmp_time) | 9.773 | - | 9.773 | ns | at most 10 | schematic | tune_cmp |
| TR-5: master node capacitance over V1's (high range) against 2 less half the master's LSB, worst of codes 0, 24, 63 (tune_cap_ratio) | -0.4362 | 0.07854 | 0.4141 | % | at least -0.3, at most 0.3 | extracted core, rest schematic | tune_cap_ratio |
| TR-1: master's differential node at the end of RESET against -Vs, in % of 2 Vs, worst of codes 0, 24, 63 (tune_start) | -0.01937 | 0.1081 | 0.5303 | % | at least -0.1, at most 0.1 | extracted core, rest schematic | tune_start |
| TR-1: tuning master's CMFB loop phase margin, least of codes 0 and 63 (tune_master_pm) | 84.45 | 86.41 | 90.44 | deg | at least 55 | extracted core, rest schematic | tune_master_pm |

| model parameter | tt | ss_cold | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| gm | 0.506 | 0.4952 | 0.4385 | 0.6069 | mS |
| gm3 | -0.1946 | -0.1711 | -0.1264 | -0.3439 | mA/V^3 |
| go | 11.58 | 11.88 | 14.25 | 11.25 | uS |
| tau | 19.43 | -25.31 | -2.243 | 28.71 | ps |
| cin | 122.6 | 118 | 121.5 | 123.5 | fF |
| cout | 57.03 | 58.84 | 60.14 | 54.07 | fF |
| cctl | 290.8 | 289.5 | 287.8 | 294.3 | fF |
| vctl0 | 0.9208 | 0.6041 | 0.7229 | 1.113 | V |
| gctl | 130.3 | 159.2 | 121.1 | 144.5 | uS |
| gocm | 6.539 | 7.073 | 9.993 | 5.156 | uS |
| gicm | 11.21 | 16.67 | 14.2 | 11.19 | uS |
| idd | 214.3 | 208.1 | 212.2 | 215.5 | uA |
| vcm | 1.08 | 0.972 | 0.972 | 1.188 | V |
| corner error, low range | 0.2085 | 0.1732 | 0.084 | 0.1894 | % |
| corner error, high range | 0.3689 | 0.3197 | 0.1902 | 0.3667 | % |
| same, high range, without cin, cout, tau | 6.343 | 6.39 | 5.904 | 6.669 | % |
| model fitted again against its parameters | 0.0003751 | 0.0007057 | 0.0003981 | 0.00102 | % |

| model parameter | tt | ss_cold | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| gm | 0.506 | 0.4952 | 0.4385 | 0.6069 | mS |
| gm3 | -0.1946 | -0.1711 | -0.1264 | -0.3439 | mA/V^3 |
| go | 11.58 | 11.88 | 14.25 | 11.25 | uS |
| tau | 19.43 | -25.31 | -2.243 | 28.71 | ps |
| cin | 122.6 | 118 | 121.5 | 123.5 | fF |
| cout | 57.03 | 58.84 | 60.14 | 54.07 | fF |
| cctl | 290.8 | 289.5 | 287.8 | 294.3 | fF |
| vctl0 | 0.9208 | 0.6041 | 0.7229 | 1.113 | V |
| gctl | 130.3 | 159.2 | 121.1 | 144.5 | uS |
| gocm | 6.539 | 7.073 | 9.993 | 5.156 | uS |
| gicm | 11.21 | 16.67 | 14.2 | 11.19 | uS |
| idd | 214.3 | 208.1 | 212.2 | 215.5 | uA |
| vcm | 1.08 | 0.972 | 0.972 | 1.188 | V |
| corner error, low range | 0.2085 | 0.1732 | 0.084 | 0.1894 | % |
| corner error, high range | 0.3689 | 0.3197 | 0.1902 | 0.3667 | % |
| same, high range, without cin, cout, tau | 6.343 | 6.39 | 5.904 | 6.669 | % |
| model fitted again against its parameters | 0.0003751 | 0.0007057 | 0.0003981 | 0.00102 | % |

The -3 dB corner rows bind at tt, with 8 mismatch samples. Over process the untrimmed corner
moves with the passives. The table below is from the same CI run (benches ac at R0, tran and
sf_buf).

| corner | fc, RANGE = 0 | fc, RANGE = 1 | DC gain | supply current (bench tran) | output common mode (bench sf_buf, schematic) |
|---|---|---|---|---|---|
| tt | 9.64 MHz | 19.18 MHz | -6.88 dB | 1.96 mA | 0.45 V |
| ss_cold | 8.34 MHz | 16.68 MHz | -6.93 dB | 1.89 mA | 0.29 V |
| ss_hot | 7.35 MHz | 14.66 MHz | -7.16 dB | 1.93 mA | 0.34 V |
| ff_cold | 13.20 MHz | 26.16 MHz | -6.76 dB | 1.99 mA | 0.56 V |

The noise figures are estimates from ngspice's .noise, integrated from 10 kHz to the corner and
referred to the differential input.

The drawn core alone, `signoff run signoff/core.toml` in the same CI run (SIGNOFF PASS): the
extracted transconductor's gm is 0.506 mS at tt (row core_gm, 0.45 to 0.55 mS), node V1's loop
alone with the extracted cells has at least 80.7 deg of phase margin (row cmfb_amp_pm), both
cells are clean in DRC (KLayout and Magic) and match in LVS. The drawn areas are 2284 um2
(gm_cell) and 2799 um2 (cmfb_amp).

## Tuning

The loop sets the banks' 6-bit code (0 to 63, reset value R0 = 24) once after RSTN rises, or
keeps it tracking with TRACK high. Code 0 gives 0.70 to 0.72 of each node's capacitance at R0
and code 63 gives 1.46 to 1.49 (rows trim_range_low and trim_range_high), which covers the
corners' needs of 0.77 (ss_hot) to 1.36 (ff_cold). One step is 0.8 to 1.6% of the corner.

| parameter | value | condition |
|---|---|---|
| RSTN to DONE | 40 CLK periods: 2.035 to 2.036 us (bench tune), 2.042 to 2.043 us (bench tran, row tune_done) | one-shot pass, 19.2 MHz |
| code range | 0 to 63, R0 = 24 | |
| tuned corner error, worse range | -1.52 to +0.51% | four corners, from a long power-down (bench tune) and from the supply ramp (bench tran), at the temperature and supply of the pass |
| tuned corner error, worse range | 0.28 to 1.23% (tt), 0.10 to 1.65% (ss_hot) | 30 fixed-seed mismatch samples each (row tune_mismatch), at the temperature and supply of the pass |
| tuned corner error, either range | -2.37 to +2.20% | the four crossings outside the lock, codes 29, 37, 50, 17 in benches tune and tran alike (`make crossings` on the sources of commit a9c0919), at the temperature and supply of the pass |
| tuned corner's move, 1.62 to 1.98 V | -0.08 to +0.36% | the master's lock at 1.62 V and at 1.98 V against the filter's right code at each (row tune_supply), the move of a fresh lock at each supply. A held code moves with the filter's right code, +1.7 to +2.0% of C (bench tune's filter_move figures at the four corners, `signoff sim signoff/vireo_ladder.toml tune --samples 0` on the sources of commit 7cbf983, gm_cell and cmfb_amp extracted, the rest schematic) |
| tuning blocks' current while tuning | 0.89 mA | tt: master 398 uA, tune_ref 433 uA, comparator 61 uA |
| tuning blocks' current powered down | 29 to 36 uA | the four corners (row tune_pd_current) |
| largest node common-mode step at DONE | 12 to 24 mV | the four corners (row tune_cm_step) |

| corner | code, bench tune | tuned low / high (MHz) | code, bench tran |
|---|---|---|---|
| tt | 24 | 9.642 / 19.18 | 24 |
| ss_cold | 14 | 9.531 / 19.07 | 14 |
| ss_hot | 6 | 9.468 / 18.91 | 6 |
| ff_cold | 55 | 9.649 / 19.15 | 55 |

These come from benches tune, tran and tune_trial at the four corners and the mismatch samples of
bench tune in the CI run of commit bf73348 (gm_cell and cmfb_amp extracted, the other blocks
schematic). Bench tran starts from the supply ramp and bench tune
from a long power-down, and both set the same codes. While tuning, the filter runs at R0, and its
code changes once, at DONE. With TRACK low the tuning blocks are then powered down, and the supply
current is 1.89 to 1.99 mA over the corners (row idd, bench tran after DONE), the tuning blocks' 29
to 36 uA included.

## Dynamic range and linearity

The long records are made on the model filter by `make records` (scripts/records.py) at tt
and written to doc/records.md, where every run is listed. The model filter is the filter with
seven fitted vireo_gm cells and every other block as in the transistor filter. Its only
nonlinearity in the transconductors is gm3, so its HD3 is 0.7 dB better than the transistors'
at 300 mVppd and 3.3 to 3.5 dB better at 700 mVppd. The dynamic range below therefore takes the
largest input from the same HD3 sweep run on the transistors. The two-tone and multitone rows
exist on the model only and are likely optimistic in the same way, by more at larger
amplitudes. Amplitudes are differential peak
to peak at the source.

| figure | RANGE = 0 | RANGE = 1 | unit | netlist (runs in doc/records.md) |
|---|---|---|---|---|
| HD3 at 300 mVppd, 2 MHz | -53.95 | -54.22 | dBc | transistors, extracted core (hd3_transistors_*_0300) |
| largest input at HD3 = -40 dBc, 2 MHz | 600 | 602 | mVppd | transistors, extracted core (hd3_transistors_*) |
| same, on the model | 685 | 692 | mVppd | model (hd3_model_*) |
| IM3, two tones at 1.9 and 2.1 MHz, 150 mVppd each (300 mVppd together) | -57.5 | -57.5 | dBc | model (two_tone_*_0150) |
| IM3, same tones, 300 mVppd each | -45.2 | -45.3 | dBc | model (two_tone_*_0300) |
| input third-order intercept, per tone | 4.10 | 4.12 | Vppd | model (two_tone sweeps) |
| output third-order intercept, per tone | 1.84 | 1.85 | Vppd | model (two_tone sweeps) |
| largest in-band intermodulation bin, 20-tone signal of 300 mVppd | -65.9 | -66.3 | dBc | model (multitone_*) |
| input-referred noise, 10 kHz to the corner | 229 | 303 | uVrms | transistors, extracted core (bench noise) |
| dynamic range, input at HD3 = -40 dBc (rms) over the noise | 59.3 | 56.9 | dB | transistors |
| figure of merit P / (N fc DR), DR as a power ratio | 141 | 123 | aJ | transistors |

P is the supply power at tt (1.928 mA from bench tran at 1.8 V), N = 3 and fc is the corner of
the range (bench noise). The tones of the multitone record follow the model filter's ac
response within 0.035 dB. The plot of that record:

![multitone](plots/records_multitone_tt.png)

## Verilog-A model

model/vireo_gm.va describes one transconductor by its equations. With vd = v(INP) - v(INN),
the differential output current is gm (vd - tau dvd/dt) + gm3 vd^3, shared equally by the two
outputs, and each output also sinks go times its distance from the output common mode. Both
outputs source a common-mode current gctl (vctl0 - VCTL) - gocm (voc - vcm) - gicm (vic - vcm),
so the model settles with the transistor CMFB amplifiers at the right operating point. cin and
cout load each input and output to VSS, and cctl loads VCTL to VDD. The model bench (bench model) fits every parameter at each corner from the extracted
cell, under the filter's own bias tree:

| model parameter | tt | ss_cold | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| gm | 0.506 | 0.4952 | 0.4385 | 0.6069 | mS |
| gm3 | -0.1946 | -0.1711 | -0.1264 | -0.3439 | mA/V^3 |
| go | 11.58 | 11.88 | 14.25 | 11.25 | uS |
| tau | 19.43 | -25.31 | -2.243 | 28.71 | ps |
| cin | 122.6 | 118 | 121.5 | 123.5 | fF |
| cout | 57.03 | 58.84 | 60.14 | 54.07 | fF |
| cctl | 290.8 | 289.5 | 287.8 | 294.3 | fF |
| vctl0 | 0.9208 | 0.6041 | 0.7229 | 1.113 | V |
| gctl | 130.3 | 159.2 | 121.1 | 144.5 | uS |
| gocm | 6.539 | 7.073 | 9.993 | 5.156 | uS |
| gicm | 11.21 | 16.67 | 14.2 | 11.19 | uS |
| idd | 214.3 | 208.1 | 212.2 | 215.5 | uA |
| vcm | 1.08 | 0.972 | 0.972 | 1.188 | V |
| corner error, low range | 0.2041 | 0.1741 | 0.08199 | 0.1801 | % |
| corner error, high range | 0.3668 | 0.3229 | 0.2378 | 0.3552 | % |
| same, high range, without cin, cout, tau | 6.357 | 6.453 | 5.934 | 6.592 | % |
| model fitted again against its parameters | 0.0003751 | 0.0007057 | 0.0003981 | 0.00102 | % |

The corner error compares the filter built from seven fitted cells with the transistor filter,
the other blocks being the same netlists in both. Without cin, cout and tau the model's
high-range corner is about 6% high (the line "same, high range, without cin, cout, tau"),
which is review case DR-7. The model needs
`.nodeset` at 0.6 VDD on the filter's six node nets: its common mode is linear, and once the CMFB
outputs rail, the operating point can otherwise latch at tens of volts. The model is meant for
small-signal and distortion work at a settled operating point. VBN and VBP are not ports, so the
bias lines lose the cells' gate load, its supply current flows at any supply voltage, and its
common-mode terms are linear, so it does not describe start-up or large common-mode steps. The
bench fits the fitted model again in the same fixture and stops if any parameter comes back
more than 1% off (last line).

## Plots

Made by `make plots` (`scripts/plots.py`) from fresh `signoff sim` runs, extracted core.

Frequency response at every corner, both ranges (bench ac):

![response over corners](plots/response_corners.png)

Input-referred noise density at tt, .noise estimate (bench noise):

![noise](plots/noise_tt.png)

Output spectrum at 2 MHz, 300 mVppd, low range, tt (bench hd3):

![HD3 spectrum](plots/hd3_spectrum_tt.png)

The three CMFB loop gains at ff_cold, the corner with the least phase margin (bench cmfb):

![CMFB loops](plots/cmfb_loops_ff_cold.png)

Start-up from the supply ramp (0 to 1.8 V in 2 us) in both ranges at tt (bench tran). The node
common modes overshoot VREF by up to 0.53 V at the end of the ramp and settle within 10 mV of it
by about 2.7 us:

![start-up](plots/startup_tt.png)

The drawn core (`make layout`, `scripts/layout_png.py`):

![gm_cell](plots/layout_gm_cell.png)
![cmfb_amp](plots/layout_cmfb_amp.png)

## Application notes

**Driving stage and VCM.** Drive INP and INN from a differential source of 500 Ohm per side
whose common mode follows VCM. VCM is the filter's own reference, a resistive divider at
0.6 VDD with MIM decoupling, and must see gate loads only: at most 0.5 uA DC and 10 pF. Under
that load VREF falls by 4.9 to 6.9 mV (row vcm_loaded, bias_tree schematic). A driver that draws more from VCM pulls
the reference down and takes the tails towards triode at ss_cold, so buffer VCM where the
driver's common-mode sense is not a gate. The passband gain is -6.88 dB at tt (bench ac,
extracted core). The doubly terminated ladder's 1/2 gives -6.02 dB and the followers' gain of
0.982 (row follower_gain, schematic) another 0.16 dB. We put the remaining 0.7 dB down to the
nodes' finite DC gain, which no run separates.

**Tuning.** Hold RSTN low while the supply comes up and for at least 2 us after it settles, with
CLK running or not: the preset keeps every bank unit's bottom plate at VSS, so no code write later
steps the nodes' common mode. After RSTN rises the filter runs at R0 at once, and 40 periods of CLK
later (2.08 us) DONE rises with the tuned code on CODE[5:0]. With TRACK low the master, its
references and its comparator are then powered down, and idd is back to its untrimmed value. The
code is then held, so the corner follows the die's temperature and the supply as the untrimmed
corner does (8.34 MHz at ss_cold against 7.35 MHz at ss_hot, about 12%; bench ac at R0 in the CI
run of commit bf73348, core extracted): pulse RSTN again, outside reception, once the die has
reached the temperature at which the filter is to work. RSTN falling after a held code has been run
only in the controller's RTL bench (bench logic); on transistors every pass starts with RSTN low
from the start, bench tune's from its operating point and bench tran's from the supply ramp.
Without CLK the filter stays at R0.

**RANGE.** RANGE is a static CMOS input to trim_drv, which switches the bottom
plates of the banks. 0 gives 9.6 MHz and 1 gives 19.2 MHz. The ratio between the ranges is 1.99
to 2.01 at every corner (row ratio, extracted core). RANGE is meant to be set before the filter is used. A change of range
while the filter runs has not been simulated.

**IBIAS.** Feed 10 uA into IBIAS from a current reference. The bias tree mirrors it to the
transconductors' tails (VBN) and loads (VBP), the CMFB amplifiers and the followers. The
degeneration resistors set most of the transconductance: with a loop gain gm1 R/2 of 1.56, a 10%
error in IBIAS moves gm, and the corner, by about 2%. That is an estimate from
gm = gm1 / (1 + gm1 R/2) and has not been simulated. IBIAS also sets the headroom and the supply
current.

**Outputs.** OUTP and OUTN are NMOS source followers, one per side, each sinking 100 uA. They
are sized for the 1 pF sampling load of an ADC. Their common mode sits about one threshold below
the filter's nodes, 0.29 V (ss_cold) to 0.56 V (ff_cold), so the ADC's input must accept that
range, or be AC coupled. The followers' gain is 0.978 to 0.983 (row follower_gain), and their
-3 dB bandwidth is 166 to 221 MHz into 1 pF. These figures come from block bench sf_buf on the
follower's schematic, in the same run.

**Supply and start-up.** The filter starts from a supply ramp with RSTN low, so the preset holds
every bank unit on and the tuning blocks stay off. The bench tran ramps VDD and IBIAS together
over 1 us, and every node's common mode settles within 10 mV of VCM in every corner (row
startup, extracted core). That figure is read 0.8 us after DONE, while the common mode is still
recovering from DONE's step by about 0.1 mV.

## What is not in this design

Tracking mode, the override and a code rewrite while receiving have not been simulated on
transistors, only in the controller's RTL bench. Four of the tuning blocks' own rows miss (the
master's start level and capacitance ratio, the comparator's offset and the lock's move over the
supply; README, Error budget), although the tuned corner holds its +-3%. Only gm_cell and cmfb_amp are drawn. The
banks, trim_drv, the bias tree, the followers, the tuning blocks and the wiring between cells
are schematics with estimated parasitics, and the controller is its RTL.
