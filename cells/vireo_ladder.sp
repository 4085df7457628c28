* vireo_ladder: third-order gm-C ladder low-pass filter

.subckt vireo_ladder INP INN OUTP OUTN VCM RANGE IBIAS VDD VSS
xf INP INN OUTP OUTN VCM RANGE IBIAS VDD VSS K1 K1 KL KL K3 K3 vireo_filter
.ends vireo_ladder

.subckt vireo_filter INP INN OUTP OUTN VCM RANGE IBIAS VDD VSS K1A K1C KLA KLC K3A K3C
* vireo_filter carries each CMFB loop's control net as two pins (K*A at the amplifier's diode,
* K*C at the cells' steered gates) so that a bench can break the loop; vireo_ladder joins them.

* --- bias: mirror tree from IBIAS; VREF divider, brought out as VCM -------------------------
xbias IBIAS VBN VBP VCM VDD VSS bias_tree
xrd RANGE RLO VDD VSS range_drv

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

* --- integrating capacitor banks, predistorted per node (cap_bank P N RLO VSS) -------------
* The fixed half of each bank is its nominal value less the node's parasitics (cell drains and
* gates, CMFB sense network, the switched half's off capacitance, wires); see cap_bank.sp. The
* sizes below come from scripts/predistort.py on the runs of block bench node_cap and bench ac
* at tt, with gm_cell and cmfb_amp extracted: 0.72-0.78 pF of parasitics per side in the high
* range; every node's low-to-high capacitance ratio within 2.00 +-0.73% at every corner (row
* node_cap_ratio).
* parameters: unit MIM sizes of the fixed (wf, lf) and switched (ws, ls) halves, 5 units each
* per side, and the switch's fingers (nsw)
xb1 V1P V1N RLO VSS cap_bank wf=20.20 lf=20.20 ws=22.36 ls=22.36 nsw=20
xbl VLP VLN RLO VSS cap_bank wf=25.56 lf=25.56 ws=27.37 ls=27.37 nsw=24
xb3 V3P V3N RLO VSS cap_bank wf=20.35 lf=20.35 ws=22.36 ls=22.36 nsw=20

* --- output source followers, one per side, each into 1 pF of ADC sampling load ------------
xs1 V3P OUTP VBN VDD VSS sf_buf
xs2 V3N OUTN VBN VDD VSS sf_buf

* --- estimated wire loads between the cells (the wiring between cells is not drawn) ---------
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
.ends vireo_filter
