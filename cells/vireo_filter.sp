* vireo_filter: third-order gm-C ladder low-pass filter with trimmed banks

.subckt vireo_filter INP INN OUTP OUTN VCM RANGE IBIAS VDD VSS K1A K1C KLA KLC K3A K3C
+ PREN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN
* Each CMFB loop's control net is two pins (K*A at the amplifier's diode, K*C at the cells'
* steered gates), so that a bench can break the loop; the top joins them. VBN is brought out
* for the tuning master's own mirror branch (gate loads only).

* --- bias: mirror tree from IBIAS; VREF divider, brought out as VCM -------------------------
xbias IBIAS VBN VBP VCM VDD VSS bias_tree

* --- range and trim code to the banks (PREN low: every unit and the range switch on) --------
xtd RANGE PREN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RLO
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 VDD VSS trim_drv

* --- seven identical transconductors (gm_cell INP INN OUTP OUTN VBN VBP VCTL VDD VSS) --------
* Signal-flow simulation of the doubly terminated ladder Rs = RL = 1 kOhm, C1 = C3 = 20 nF,
* L2 = 30 mH (R. Schaumann, "Realization Methods", sections 4.2.2 and 4.2.3, Figure 4.15), scaled
* by 1000 in frequency and to 1/gm = 2 kOhm; the gyrator pair G3/G4 loads CL (L2 = CL/gm^2).
* Per side, with gm = (i(OUTP) - i(OUTN))/vid and each bank grounded on each side:
*   C1 dV1/dt = gm (Vin - V1 - VL)   C1 = 10 / 5 pF   (low / high range)
*   CL dVL/dt = gm (V1 - V3)         CL = 15 / 7.5 pF
*   C3 dV3/dt = gm (VL - V3)         C3 = 10 / 5 pF, output V3, DC gain 1/2
* A "-" cell is the same cell with its input wires crossed.

* G1: IN -> V1, +   source conductance 1/Rs as a Norton current
xg1 INP INN V1P V1N VBN VBP K1C VDD VSS gm_cell
* G2: V1 -> V1, -   Rs termination (output fed back to its own input, crossed)
xg2 V1N V1P V1P V1N VBN VBP K1C VDD VSS gm_cell
* G3: VL -> V1, -   gyrator, back half
xg3 VLN VLP V1P V1N VBN VBP K1C VDD VSS gm_cell
* G4: V1 -> VL, +   gyrator, forward half
xg4 V1P V1N VLP VLN VBN VBP KLC VDD VSS gm_cell
* G5: V3 -> VL, -   gyrator, back half
xg5 V3N V3P VLP VLN VBN VBP KLC VDD VSS gm_cell
* G6: VL -> V3, +   gyrator, forward half
xg6 VLP VLN V3P V3N VBN VBP K3C VDD VSS gm_cell
* G7: V3 -> V3, -   RL termination
xg7 V3N V3P V3P V3N VBN VBP K3C VDD VSS gm_cell

* --- one CMFB amplifier per integrating node (cmfb_amp SP SN VREF VCTL VBN VDD VSS) ---------
xa1 V1P V1N VCM K1A VBN VDD VSS cmfb_amp
xal VLP VLN VCM KLA VBN VDD VSS cmfb_amp
xa3 V3P V3N VCM K3A VBN VDD VSS cmfb_amp

* --- integrating capacitor banks, predistorted per node ------------------------------------
* The base of each fixed half is its nominal value at the reset code R0 = 24 less the node's
* parasitics (cell drains and gates, CMFB sense network, the off units, wires); the switched
* half's base matches it, so the range ratio holds at every code (see cap_bank.sp). The array
* unit wu puts each node at 0.707 of its capacitance at R0 at code 0 and 1.475 at code 63 (block
* bench node_cap at tt). Sizes from scripts/predistort.py on node_cap and ac at tt with the core
* extracted, with --code0-ratio 0.707 --low-shift-pct -0.46.
* The low range sits 0.46% under its corner target: the node's parasitics and the off units do
* not follow the MIM corner, so the low-to-high ratio rises at cap high and falls at cap low,
* and the shift centres that residue (0.98% at ss_cold and at ff_cold at code 0, row
* node_cap_ratio). The low range's corner at tt is 9.64 MHz for it.
* parameters: base unit sizes of the fixed (wf, lf) and switched (ws, ls) halves, 5 units each
* per side; array unit wu; switch width per pF wpf
xb1 V1P V1N RLO TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9
+ VSS cap_bank wf=15.42 lf=15.42 ws=18.725 ls=18.725 wu=5.43 wpf=25
xbl VLP VLN RLO TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9
+ VSS cap_bank wf=20.01 lf=20.01 ws=22.94 ls=22.94 wu=6.67 wpf=25
xb3 V3P V3N RLO TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9
+ VSS cap_bank wf=15.61 lf=15.61 ws=18.725 ls=18.725 wu=5.43 wpf=25

* --- output source followers, one per side, each into 1 pF of ADC sampling load ------------
xs1 V3P OUTP VBN VDD VSS sf_buf
xs2 V3N OUTN VBN VDD VSS sf_buf

* --- ESTIMATE: wire loads between the cells (the wiring between cells is not drawn) ---------
* Node wires run past three cells, one CMFB amplifier and one bank: about 300 um of metal 2/3 at
* about 0.1 fF/um to substrate and neighbours.
cw1p V1P VSS 30f
cw1n V1N VSS 30f
cwlp VLP VSS 25f
cwln VLN VSS 25f
cw3p V3P VSS 25f
cw3n V3N VSS 25f
* bias lines run along all seven cells: about 1 mm each
cwbn VBN VSS 100f
cwbp VBP VDD 100f
* ESTIMATE: RLO and the 20 trim lines run past the three banks, about 400 um each
cwrlo RLO VSS 40f
cwh0 TH0 VSS 40f
cwh1 TH1 VSS 40f
cwh2 TH2 VSS 40f
cwh3 TH3 VSS 40f
cwh4 TH4 VSS 40f
cwh5 TH5 VSS 40f
cwh6 TH6 VSS 40f
cwh7 TH7 VSS 40f
cwh8 TH8 VSS 40f
cwh9 TH9 VSS 40f
cws0 TS0 VSS 40f
cws1 TS1 VSS 40f
cws2 TS2 VSS 40f
cws3 TS3 VSS 40f
cws4 TS4 VSS 40f
cws5 TS5 VSS 40f
cws6 TS6 VSS 40f
cws7 TS7 VSS 40f
cws8 TS8 VSS 40f
cws9 TS9 VSS 40f
.ends vireo_filter
