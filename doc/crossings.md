# Crossings run

Written by `make crossings` (scripts/crossings.py) on 2026-12-24; rerun it to renew this file. Each block's bench ran once at each crossing of the specification's ranges, on the netlists that signoff/vireo_ladder.toml simulates (the drawn cells as extracted, the rest as schematic). These corners are not in the lock and gate nothing in CI. A row that the configuration binds at fewer corners is printed here too, with its corners and reason; `signoff sim` exits 1 when any printed row is missed.

| block | benches |
|---|---|
| gm_cell | gm_cell |
| cmfb_amp | cmfb_node |
| cap_bank, range_drv | cap_bank |
| bias_tree | bias_tree |
| sf_buf | sf_buf |
| vireo_ladder | cm_offset ac cmfb tran hd3 noise |

## Rows as signoff printed them

- ss_cold_rc_typ: row corner_low, met on the schematic: 10.2663 MHz (at least 8.64, at most 10.56) at ss_cold_rc_typ sample 7; 8 values from 10.076 to 10.266 [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ss_cold_rc_typ: row corner_high, met on the schematic: 20.4878 MHz (at least 17.28, at most 21.12) at ss_cold_rc_typ sample 7; 8 values from 20.102 to 20.488 [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ss_cold_rc_typ: row ratio, met on the schematic: 1.99485 (at least 1.92, at most 2.08) at ss_cold_rc_typ
- ss_cold_rc_typ: row ratio_mismatch, met on the schematic: 1.9947 (at least 1.92, at most 2.08) at ss_cold_rc_typ sample 5; 8 values from 1.9947 to 1.9956 [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ss_cold_rc_typ: row atten_low, met on the schematic: 29.5764 dB (at least 26) at ss_cold_rc_typ
- ss_cold_rc_typ: row atten_high, met on the schematic: 29.694 dB (at least 26) at ss_cold_rc_typ
- ss_cold_rc_typ: row hd3, met on the schematic: -52.5019 dBc (at most -36) at ss_cold_rc_typ
- ss_cold_rc_typ: row hd3_stretch, met on the schematic: -52.5019 dBc (at most -44) at ss_cold_rc_typ
- ss_cold_rc_typ: row noise_low, met on the schematic: 211.588 uVrms (at most 400) at ss_cold_rc_typ
- ss_cold_rc_typ: row noise_high, met on the schematic: 275.28 uVrms (at most 400) at ss_cold_rc_typ
- ss_cold_rc_typ: row cmfb_pm_low, met on the schematic: 85.378 deg (at least 55) at ss_cold_rc_typ
- ss_cold_rc_typ: row cmfb_pm_high, met on the schematic: 81.9099 deg (at least 55) at ss_cold_rc_typ
- ss_cold_rc_typ: row func_tt, met on the schematic: -6.99588 dB (at least -9, at most -3) at ss_cold_rc_typ [the row binds at tt only: the typical-corner function row; the row func holds the same at every corner]
- ss_cold_rc_typ: row func, met on the schematic: -6.99588 dB (at least -9, at most -3) at ss_cold_rc_typ
- ss_cold_rc_typ: row startup, met on the schematic: 8.71688 mV (at most 50) at ss_cold_rc_typ
- ss_cold_rc_typ: row idd, met on the schematic: 1.87072 mA (at most 4) at ss_cold_rc_typ [the row binds at tt only: the specification bounds the supply current at the typical corner only]
- ss_cold_rc_typ: row gm_cell_gm, missed: 0.5387596 mS (at least 0.485, at most 0.515) at ss_cold_rc_typ [the row binds at tt only: gm follows res_high_po over process by design (+-14%); the plan binds 0.50 mS at typical]
- ss_cold_rc_typ: row gm_cell_phase, met: 0.01081367 deg (at least -0.5, at most 0.5) at ss_cold_rc_typ
- ss_cold_rc_typ: row gm_cell_tail, met: 169.785 mV (at least 0) at ss_cold_rc_typ
- ss_cold_rc_typ: row vcm_loaded, met on the schematic: -5.6712 mV (at least -10, at most 10) at ss_cold_rc_typ
- ss_cold_rc_typ: row follower_gain, met on the schematic: 0.979063 (at least 0.95) at ss_cold_rc_typ
- ss_cold_rc_typ: row switch_ron, met on the schematic: 7.53585 Ohm (at most 10) at ss_cold_rc_typ [the row binds at ss_cold only: the plan bounds Ron at ss_cold (omega_c Ron Csw <= 0.005 there); the ratio row holds it at every corner]
- ss_cold_rc_typ: row cmfb_node_pm, met: 87.6187 deg (at least 60) at ss_cold_rc_typ
- ss_cold_rc_typ: row cm_mismatch, met on the schematic: 31.12956 mV (at most 50) at ss_cold_rc_typ sample 1; 30 values from 4.0358 to 31.13 [the row binds at tt, ss_cold, ss_hot, ff_cold only: every corner, because the worst one moves: ff_cold on the schematic (34.9 mV), ss_cold with the core extracted (32.3 mV against 30.5 at ff_cold and 30.9 at ss_hot), 30 samples each]
- ss_cold_rc_typ: row cm_static, met on the schematic: 8.716881 mV (at most 20) at ss_cold_rc_typ
- ss_cold_rc_typ: row out_offset, met on the schematic: 8.515313 mV (at least -10, at most 10) at ss_cold_rc_typ sample 19; 30 values from -6.7028 to 8.5153 [the row binds at tt only: a project figure for the datasheet, at typical]
- ff_hot_low_vdd: row corner_low, missed on the schematic: 11.1634 MHz (at least 8.64, at most 10.56) at ff_hot_low_vdd sample 7; 8 values from 10.994 to 11.163, 8 outside [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ff_hot_low_vdd: row corner_high, missed on the schematic: 22.1922 MHz (at least 17.28, at most 21.12) at ff_hot_low_vdd sample 7; 8 values from 21.862 to 22.192, 8 outside [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ff_hot_low_vdd: row ratio, met on the schematic: 1.98817 (at least 1.92, at most 2.08) at ff_hot_low_vdd
- ff_hot_low_vdd: row ratio_mismatch, met on the schematic: 1.98794 (at least 1.92, at most 2.08) at ff_hot_low_vdd sample 7; 8 values from 1.9879 to 1.9886 [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ff_hot_low_vdd: row atten_low, met on the schematic: 29.2989 dB (at least 26) at ff_hot_low_vdd
- ff_hot_low_vdd: row atten_high, met on the schematic: 29.6908 dB (at least 26) at ff_hot_low_vdd
- ff_hot_low_vdd: row hd3, met on the schematic: -51.6408 dBc (at most -36) at ff_hot_low_vdd
- ff_hot_low_vdd: row hd3_stretch, met on the schematic: -51.6408 dBc (at most -44) at ff_hot_low_vdd
- ff_hot_low_vdd: row noise_low, met on the schematic: 241.86 uVrms (at most 400) at ff_hot_low_vdd
- ff_hot_low_vdd: row noise_high, met on the schematic: 325.794 uVrms (at most 400) at ff_hot_low_vdd
- ff_hot_low_vdd: row cmfb_pm_low, met on the schematic: 86.5561 deg (at least 55) at ff_hot_low_vdd
- ff_hot_low_vdd: row cmfb_pm_high, met on the schematic: 79.4457 deg (at least 55) at ff_hot_low_vdd
- ff_hot_low_vdd: row func_tt, met on the schematic: -7.26773 dB (at least -9, at most -3) at ff_hot_low_vdd [the row binds at tt only: the typical-corner function row; the row func holds the same at every corner]
- ff_hot_low_vdd: row func, met on the schematic: -7.26773 dB (at least -9, at most -3) at ff_hot_low_vdd
- ff_hot_low_vdd: row startup, met on the schematic: 2.86633 mV (at most 50) at ff_hot_low_vdd
- ff_hot_low_vdd: row idd, met on the schematic: 1.92367 mA (at most 4) at ff_hot_low_vdd [the row binds at tt only: the specification bounds the supply current at the typical corner only]
- ff_hot_low_vdd: row gm_cell_gm, missed: 0.5219973 mS (at least 0.485, at most 0.515) at ff_hot_low_vdd [the row binds at tt only: gm follows res_high_po over process by design (+-14%); the plan binds 0.50 mS at typical]
- ff_hot_low_vdd: row gm_cell_phase, met: -0.3467155 deg (at least -0.5, at most 0.5) at ff_hot_low_vdd
- ff_hot_low_vdd: row gm_cell_tail, met: 215.637 mV (at least 0) at ff_hot_low_vdd
- ff_hot_low_vdd: row vcm_loaded, met on the schematic: -5.19614 mV (at least -10, at most 10) at ff_hot_low_vdd
- ff_hot_low_vdd: row follower_gain, met on the schematic: 0.980137 (at least 0.95) at ff_hot_low_vdd
- ff_hot_low_vdd: row switch_ron, missed on the schematic: 10.6229 Ohm (at most 10) at ff_hot_low_vdd [the row binds at ss_cold only: the plan bounds Ron at ss_cold (omega_c Ron Csw <= 0.005 there); the ratio row holds it at every corner]
- ff_hot_low_vdd: row cmfb_node_pm, met: 87.2753 deg (at least 60) at ff_hot_low_vdd
- ff_hot_low_vdd: row cm_mismatch, met on the schematic: 21.70703 mV (at most 50) at ff_hot_low_vdd sample 1; 30 values from 1.4854 to 21.707 [the row binds at tt, ss_cold, ss_hot, ff_cold only: every corner, because the worst one moves: ff_cold on the schematic (34.9 mV), ss_cold with the core extracted (32.3 mV against 30.5 at ff_cold and 30.9 at ss_hot), 30 samples each]
- ff_hot_low_vdd: row cm_static, met on the schematic: 2.860045 mV (at most 20) at ff_hot_low_vdd
- ff_hot_low_vdd: row out_offset, met on the schematic: -7.491432 mV (at least -10, at most 10) at ff_hot_low_vdd sample 20; 30 values from -7.4914 to 6.7849 [the row binds at tt only: a project figure for the datasheet, at typical]
- ss_cold_rc_low: row corner_low, missed on the schematic: 12.7871 MHz (at least 8.64, at most 10.56) at ss_cold_rc_low sample 7; 8 values from 12.532 to 12.787, 8 outside [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ss_cold_rc_low: row corner_high, missed on the schematic: 25.3419 MHz (at least 17.28, at most 21.12) at ss_cold_rc_low sample 7; 8 values from 24.85 to 25.342, 8 outside [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ss_cold_rc_low: row ratio, met on the schematic: 1.98236 (at least 1.92, at most 2.08) at ss_cold_rc_low
- ss_cold_rc_low: row ratio_mismatch, met on the schematic: 1.98183 (at least 1.92, at most 2.08) at ss_cold_rc_low sample 7; 8 values from 1.9818 to 1.9832 [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ss_cold_rc_low: row atten_low, met on the schematic: 29.686 dB (at least 26) at ss_cold_rc_low
- ss_cold_rc_low: row atten_high, met on the schematic: 29.971 dB (at least 26) at ss_cold_rc_low
- ss_cold_rc_low: row hd3, met on the schematic: -50.0438 dBc (at most -36) at ss_cold_rc_low
- ss_cold_rc_low: row hd3_stretch, met on the schematic: -50.0438 dBc (at most -44) at ss_cold_rc_low
- ss_cold_rc_low: row noise_low, met on the schematic: 206.286 uVrms (at most 400) at ss_cold_rc_low
- ss_cold_rc_low: row noise_high, met on the schematic: 270.888 uVrms (at most 400) at ss_cold_rc_low
- ss_cold_rc_low: row cmfb_pm_low, met on the schematic: 84.2382 deg (at least 55) at ss_cold_rc_low
- ss_cold_rc_low: row cmfb_pm_high, met on the schematic: 78.7801 deg (at least 55) at ss_cold_rc_low
- ss_cold_rc_low: row func_tt, met on the schematic: -6.99336 dB (at least -9, at most -3) at ss_cold_rc_low [the row binds at tt only: the typical-corner function row; the row func holds the same at every corner]
- ss_cold_rc_low: row func, met on the schematic: -6.99336 dB (at least -9, at most -3) at ss_cold_rc_low
- ss_cold_rc_low: row startup, met on the schematic: 8.28937 mV (at most 50) at ss_cold_rc_low
- ss_cold_rc_low: row idd, met on the schematic: 1.8771 mA (at most 4) at ss_cold_rc_low [the row binds at tt only: the specification bounds the supply current at the typical corner only]
- ss_cold_rc_low: row gm_cell_gm, missed: 0.594148 mS (at least 0.485, at most 0.515) at ss_cold_rc_low [the row binds at tt only: gm follows res_high_po over process by design (+-14%); the plan binds 0.50 mS at typical]
- ss_cold_rc_low: row gm_cell_phase, met: -0.1353933 deg (at least -0.5, at most 0.5) at ss_cold_rc_low
- ss_cold_rc_low: row gm_cell_tail, met: 171.059 mV (at least 0) at ss_cold_rc_low
- ss_cold_rc_low: row vcm_loaded, met on the schematic: -4.83578 mV (at least -10, at most 10) at ss_cold_rc_low
- ss_cold_rc_low: row follower_gain, met on the schematic: 0.979087 (at least 0.95) at ss_cold_rc_low
- ss_cold_rc_low: row switch_ron, met on the schematic: 7.53585 Ohm (at most 10) at ss_cold_rc_low [the row binds at ss_cold only: the plan bounds Ron at ss_cold (omega_c Ron Csw <= 0.005 there); the ratio row holds it at every corner]
- ss_cold_rc_low: row cmfb_node_pm, met: 85.7362 deg (at least 60) at ss_cold_rc_low
- ss_cold_rc_low: row cm_mismatch, met on the schematic: 29.84729 mV (at most 50) at ss_cold_rc_low sample 1; 30 values from 3.8802 to 29.847 [the row binds at tt, ss_cold, ss_hot, ff_cold only: every corner, because the worst one moves: ff_cold on the schematic (34.9 mV), ss_cold with the core extracted (32.3 mV against 30.5 at ff_cold and 30.9 at ss_hot), 30 samples each]
- ss_cold_rc_low: row cm_static, met on the schematic: 8.289369 mV (at most 20) at ss_cold_rc_low
- ss_cold_rc_low: row out_offset, met on the schematic: 7.88404 mV (at least -10, at most 10) at ss_cold_rc_low sample 19; 30 values from -7.0999 to 7.884 [the row binds at tt only: a project figure for the datasheet, at typical]
- ff_cold_rc_high: row corner_low, missed on the schematic: 8.4598 MHz (at least 8.64, at most 10.56) at ff_cold_rc_high sample 1; 8 values from 8.4598 to 8.6014, 8 outside [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ff_cold_rc_high: row corner_high, missed on the schematic: 17.0393 MHz (at least 17.28, at most 21.12) at ff_cold_rc_high sample 1; 8 values from 17.039 to 17.315, 7 outside [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ff_cold_rc_high: row ratio, met on the schematic: 2.01296 (at least 1.92, at most 2.08) at ff_cold_rc_high
- ff_cold_rc_high: row ratio_mismatch, met on the schematic: 2.01415 (at least 1.92, at most 2.08) at ff_cold_rc_high sample 1; 8 values from 2.0129 to 2.0141 [the row binds at tt only: a row with mismatch samples and no corners of its own is judged at the typical corner]
- ff_cold_rc_high: row atten_low, met on the schematic: 29.6436 dB (at least 26) at ff_cold_rc_high
- ff_cold_rc_high: row atten_high, met on the schematic: 29.6498 dB (at least 26) at ff_cold_rc_high
- ff_cold_rc_high: row hd3, met on the schematic: -55.5168 dBc (at most -36) at ff_cold_rc_high
- ff_cold_rc_high: row hd3_stretch, met on the schematic: -55.5168 dBc (at most -44) at ff_cold_rc_high
- ff_cold_rc_high: row noise_low, met on the schematic: 224.958 uVrms (at most 400) at ff_cold_rc_high
- ff_cold_rc_high: row noise_high, met on the schematic: 288.8 uVrms (at most 400) at ff_cold_rc_high
- ff_cold_rc_high: row cmfb_pm_low, met on the schematic: 85.0521 deg (at least 55) at ff_cold_rc_high
- ff_cold_rc_high: row cmfb_pm_high, met on the schematic: 78.4878 deg (at least 55) at ff_cold_rc_high
- ff_cold_rc_high: row func_tt, met on the schematic: -6.87458 dB (at least -9, at most -3) at ff_cold_rc_high [the row binds at tt only: the typical-corner function row; the row func holds the same at every corner]
- ff_cold_rc_high: row func, met on the schematic: -6.87458 dB (at least -9, at most -3) at ff_cold_rc_high
- ff_cold_rc_high: row startup, met on the schematic: 7.81931 mV (at most 50) at ff_cold_rc_high
- ff_cold_rc_high: row idd, met on the schematic: 1.93855 mA (at most 4) at ff_cold_rc_high [the row binds at tt only: the specification bounds the supply current at the typical corner only]
- ff_cold_rc_high: row gm_cell_gm, met: 0.5033791 mS (at least 0.485, at most 0.515) at ff_cold_rc_high [the row binds at tt only: gm follows res_high_po over process by design (+-14%); the plan binds 0.50 mS at typical]
- ff_cold_rc_high: row gm_cell_phase, met: 0.07679675 deg (at least -0.5, at most 0.5) at ff_cold_rc_high
- ff_cold_rc_high: row gm_cell_tail, met: 394.693 mV (at least 0) at ff_cold_rc_high
- ff_cold_rc_high: row vcm_loaded, met on the schematic: -6.52651 mV (at least -10, at most 10) at ff_cold_rc_high
- ff_cold_rc_high: row follower_gain, met on the schematic: 0.983135 (at least 0.95) at ff_cold_rc_high
- ff_cold_rc_high: row switch_ron, met on the schematic: 4.91191 Ohm (at most 10) at ff_cold_rc_high [the row binds at ss_cold only: the plan bounds Ron at ss_cold (omega_c Ron Csw <= 0.005 there); the ratio row holds it at every corner]
- ff_cold_rc_high: row cmfb_node_pm, met: 84.5838 deg (at least 60) at ff_cold_rc_high
- ff_cold_rc_high: row cm_mismatch, met on the schematic: 33.79638 mV (at most 50) at ff_cold_rc_high sample 8; 30 values from 1.9224 to 33.796 [the row binds at tt, ss_cold, ss_hot, ff_cold only: every corner, because the worst one moves: ff_cold on the schematic (34.9 mV), ss_cold with the core extracted (32.3 mV against 30.5 at ff_cold and 30.9 at ss_hot), 30 samples each]
- ff_cold_rc_high: row cm_static, met on the schematic: 7.819313 mV (at most 20) at ff_cold_rc_high
- ff_cold_rc_high: row out_offset, met on the schematic: 8.689016 mV (at least -10, at most 10) at ff_cold_rc_high sample 19; 30 values from -6.351 to 8.689 [the row binds at tt only: a project figure for the datasheet, at typical]

## Output

### ss_cold_rc_typ

slow and cold: ss, 1.62 V, -40 C, typical res and cap. `signoff sim benches/crossings/crossings.toml gm_cell cmfb_node cap_bank bias_tree sf_buf cm_offset ac cmfb tran hd3 noise --corner ss_cold_rc_typ` (exit 1):

```
ac ss_cold_rc_typ mismatch: fc_low_mhz=10.076..10.266(sigma 0.068), fc_high_mhz=20.102..20.488(sigma 0.136), ratio=1.9947..1.9956(sigma 0.000272), att3_low_db=29.499..29.666(sigma 0.0571), att3_high_db=29.613..29.796(sigma 0.0641), dc_gain_low_db=-6.9933..-6.8841(sigma 0.0444), dc_gain_high_db=-6.9933..-6.884(sigma 0.0444)
ac ss_cold_rc_typ: fc_low_mhz=10.19, fc_high_mhz=20.328, ratio=1.9949, att3_low_db=29.576, att3_high_db=29.694, dc_gain_low_db=-6.9016, dc_gain_high_db=-6.9016
hd3 ss_cold_rc_typ: hd3_dbc=-52.502, hd2_dbc=-122.71, fund_mv=67.194
noise ss_cold_rc_typ: vn_low_uv=211.59, vn_high_uv=275.28, fc_low_mhz_noise=10.185, fc_high_mhz_noise=20.321
cmfb ss_cold_rc_typ: pm_v1_low_deg=87.284, fu_v1_low_mhz=4.6314, pm_vl_low_deg=85.378, fu_vl_low_mhz=2.2684, pm_v3_low_deg=91.798, fu_v3_low_mhz=3.0644, pm_low_deg=85.378, pm_v1_high_deg=81.91, fu_v1_high_mhz=9.0065, pm_vl_high_deg=86.357, fu_vl_high_mhz=4.4594, pm_v3_high_deg=93.26, fu_v3_high_mhz=5.9956, pm_high_deg=81.91
tran ss_cold_rc_typ: gain_low_db=-6.9959, gain_high_db=-6.9929, cm_err_low_mv=8.7169, cm_err_high_mv=8.7169, idd_low_ma=1.8707, idd_high_ma=1.8707, gain_db=-6.9959, cm_err_mv=8.7169, idd_ma=1.8707
gm_cell ss_cold_rc_typ: tail_margin_mv=169.78, idd_ua=209.85, icm_ua=0.86288, gm_ms=0.53876, phase_err_deg=0.010814, cin_ff=122.74, gout_us=12.38, cout_ff=58.815, node_gain=14.126
bias_tree ss_cold_rc_typ: vref_err0_mv=-1.1213e-11, vref_err_mv=-5.6712, vref_rout_kohm=11.342, ibias_total_ua=84.042, idd_ua=74.042, vbn=0.71811, vbp=0.58836, iunit_n_ua=9.8728, iunit_p_ua=9.7677, vref_zout_kohm=6.7122, vbn_noise_1mhz_nv=18.394, vbn_noise_10mhz_nv=2.666, vbp_noise_1mhz_nv=65.13, vbp_noise_10mhz_nv=8.9296
sf_buf ss_cold_rc_typ: vout_dc=0.29181, sink_margin_mv=209.06, gm_ms=1.4743, gain=0.97906, cin_ff=6.3208, bw3=2.1072e+08, bw_mhz=210.72, tone_points=4000, vout_pk_mv=73.363, hd2_dbc=-61.302, hd3_dbc=-75.989
cap_bank ss_cold_rc_typ: rlo_low_v=1.62, c_low_pf=9.9993, rlo_high_v=1.592e-09, c_high_pf=5.1296, c_sw_pf=4.9996, c_add_high_pf=0.12994, c_off_pf=0.13341, ron_ohm=7.5358, rlo_fall_s=3.0888e-09, rlo_rise_s=6.756e-09, rlo_fall_ns=3.0888, rlo_rise_ns=6.756
cmfb_node ss_cold_rc_typ: cm_err_mv=-2.8721, vctl_kohm=6.7941, fu_high_hz=7.7896e+06, ph_high_deg=-92.381, pm_high_deg=87.619, fu_mhz=7.7896, t_dc_db=20.966, fu_low_hz=4.3512e+06, ph_low_deg=-91.924, pm_low_deg=88.076, fu_low_mhz=4.3512, pm_deg=87.619
cm_offset ss_cold_rc_typ mismatch: cm1_mv=-24.481..17.944(sigma 9.28), cml_mv=-31.13..9.0735(sigma 8.23), cm3_mv=-21.864..11.887(sigma 7.95), cm_err_mv=4.0358..31.13(sigma 6.25), out_offset_mv=-6.7028..8.5153(sigma 3.97)
cm_offset ss_cold_rc_typ: cm1_mv=-8.7169, cml_mv=-8.3832, cm3_mv=-8.403, cm_err_mv=8.7169, out_offset_mv=9.247e-10
row corner_low, met on the schematic: 10.2663 MHz (at least 8.64, at most 10.56) at ss_cold_rc_typ sample 7; 8 values from 10.076 to 10.266
row corner_high, met on the schematic: 20.4878 MHz (at least 17.28, at most 21.12) at ss_cold_rc_typ sample 7; 8 values from 20.102 to 20.488
row ratio, met on the schematic: 1.99485 (at least 1.92, at most 2.08) at ss_cold_rc_typ
row ratio_mismatch, met on the schematic: 1.9947 (at least 1.92, at most 2.08) at ss_cold_rc_typ sample 5; 8 values from 1.9947 to 1.9956
row atten_low, met on the schematic: 29.5764 dB (at least 26) at ss_cold_rc_typ
row atten_high, met on the schematic: 29.694 dB (at least 26) at ss_cold_rc_typ
row hd3, met on the schematic: -52.5019 dBc (at most -36) at ss_cold_rc_typ
row hd3_stretch, met on the schematic: -52.5019 dBc (at most -44) at ss_cold_rc_typ
row noise_low, met on the schematic: 211.588 uVrms (at most 400) at ss_cold_rc_typ
row noise_high, met on the schematic: 275.28 uVrms (at most 400) at ss_cold_rc_typ
row cmfb_pm_low, met on the schematic: 85.378 deg (at least 55) at ss_cold_rc_typ
row cmfb_pm_high, met on the schematic: 81.9099 deg (at least 55) at ss_cold_rc_typ
row func_tt, met on the schematic: -6.99588 dB (at least -9, at most -3) at ss_cold_rc_typ
row func, met on the schematic: -6.99588 dB (at least -9, at most -3) at ss_cold_rc_typ
row startup, met on the schematic: 8.71688 mV (at most 50) at ss_cold_rc_typ
row idd, met on the schematic: 1.87072 mA (at most 4) at ss_cold_rc_typ
row gm_cell_gm, missed: 0.5387596 mS (at least 0.485, at most 0.515) at ss_cold_rc_typ
row gm_cell_phase, met: 0.01081367 deg (at least -0.5, at most 0.5) at ss_cold_rc_typ
row gm_cell_tail, met: 169.785 mV (at least 0) at ss_cold_rc_typ
row vcm_loaded, met on the schematic: -5.6712 mV (at least -10, at most 10) at ss_cold_rc_typ
row follower_gain, met on the schematic: 0.979063 (at least 0.95) at ss_cold_rc_typ
row switch_ron, met on the schematic: 7.53585 Ohm (at most 10) at ss_cold_rc_typ
row cmfb_node_pm, met: 87.6187 deg (at least 60) at ss_cold_rc_typ
row cm_mismatch, met on the schematic: 31.12956 mV (at most 50) at ss_cold_rc_typ sample 1; 30 values from 4.0358 to 31.13
row cm_static, met on the schematic: 8.716881 mV (at most 20) at ss_cold_rc_typ
row out_offset, met on the schematic: 8.515313 mV (at least -10, at most 10) at ss_cold_rc_typ sample 19; 30 values from -6.7028 to 8.5153
Not a sign-off. Schematic of range_drv, cap_bank, bias_tree, sf_buf; runs in build/signoff/crossings.sim.gm_cell+cmfb_node+cap_bank+bias_tree+sf_buf+cm_offset+ac+cmfb+tran+hd3+noise/spec
```

### ff_hot_low_vdd

fast and hot at low supply: ff, 1.62 V, 85 C, res and cap low. `signoff sim benches/crossings/crossings.toml gm_cell cmfb_node cap_bank bias_tree sf_buf cm_offset ac cmfb tran hd3 noise --corner ff_hot_low_vdd` (exit 1):

```
ac ff_hot_low_vdd mismatch: fc_low_mhz=10.994..11.163(sigma 0.0597), fc_high_mhz=21.862..22.192(sigma 0.116), ratio=1.9879..1.9886(sigma 0.000222), att3_low_db=29.188..29.411(sigma 0.0967), att3_high_db=29.581..29.82(sigma 0.106), dc_gain_low_db=-7.2728..-7.1327(sigma 0.0649), dc_gain_high_db=-7.273..-7.1328(sigma 0.0649)
ac ff_hot_low_vdd: fc_low_mhz=11.095, fc_high_mhz=22.058, ratio=1.9882, att3_low_db=29.299, att3_high_db=29.691, dc_gain_low_db=-7.1681, dc_gain_high_db=-7.1683
hd3 ff_hot_low_vdd: hd3_dbc=-51.641, hd2_dbc=-116.37, fund_mv=65.128
noise ff_hot_low_vdd: vn_low_uv=241.86, vn_high_uv=325.79, fc_low_mhz_noise=11.095, fc_high_mhz_noise=22.065
cmfb ff_hot_low_vdd: pm_v1_low_deg=86.556, fu_v1_low_mhz=4.4925, pm_vl_low_deg=87.01, fu_vl_low_mhz=2.2284, pm_v3_low_deg=92.767, fu_v3_low_mhz=2.9992, pm_low_deg=86.556, pm_v1_high_deg=79.446, fu_v1_high_mhz=8.4331, pm_vl_high_deg=87.151, fu_vl_high_mhz=4.3411, pm_v3_high_deg=92.607, fu_v3_high_mhz=5.8273, pm_high_deg=79.446
tran ff_hot_low_vdd: gain_low_db=-7.2677, gain_high_db=-7.2651, cm_err_low_mv=2.86, cm_err_high_mv=2.8663, idd_low_ma=1.9236, idd_high_ma=1.9237, gain_db=-7.2677, cm_err_mv=2.8663, idd_ma=1.9237
gm_cell ff_hot_low_vdd: tail_margin_mv=215.64, idd_ua=211.7, icm_ua=-1.0762, gm_ms=0.522, phase_err_deg=-0.34672, cin_ff=131.6, gout_us=16.761, cout_ff=56.774, node_gain=10.178
bias_tree ff_hot_low_vdd: vref_err0_mv=-1.7764e-11, vref_err_mv=-5.1961, vref_rout_kohm=10.392, ibias_total_ua=88.409, idd_ua=78.409, vbn=0.62255, vbp=0.83495, iunit_n_ua=9.8356, iunit_p_ua=10.023, vref_zout_kohm=6.7217, vbn_noise_1mhz_nv=21.574, vbn_noise_10mhz_nv=3.2415, vbp_noise_1mhz_nv=81.497, vbp_noise_10mhz_nv=10.489
sf_buf ff_hot_low_vdd: vout_dc=0.39134, sink_margin_mv=272.73, gm_ms=1.1815, gain=0.98014, cin_ff=6.6546, bw3=1.7071e+08, bw_mhz=170.71, tone_points=4000, vout_pk_mv=73.449, hd2_dbc=-67.135, hd3_dbc=-83.966
cap_bank ff_hot_low_vdd: rlo_low_v=1.62, c_low_pf=8.8239, rlo_high_v=4.3242e-05, c_high_pf=4.5303, c_sw_pf=4.4119, c_add_high_pf=0.11832, c_off_pf=0.12159, ron_ohm=10.623, rlo_fall_s=3.0003e-09, rlo_rise_s=4.992e-09, rlo_fall_ns=3.0003, rlo_rise_ns=4.992
cmfb_node ff_hot_low_vdd: cm_err_mv=-13.505, vctl_kohm=8.8633, fu_high_hz=7.2283e+06, ph_high_deg=-92.725, pm_high_deg=87.275, fu_mhz=7.2283, t_dc_db=18.271, fu_low_hz=4.1284e+06, ph_low_deg=-91.721, pm_low_deg=88.279, fu_low_mhz=4.1284, pm_deg=87.275
cm_offset ff_hot_low_vdd mismatch: cm1_mv=-15.745..18.275(sigma 7.86), cml_mv=-21.707..12.009(sigma 6.97), cm3_mv=-14.501..13.649(sigma 6.81), cm_err_mv=1.4854..21.707(sigma 5.25), out_offset_mv=-7.4914..6.7849(sigma 3.49)
cm_offset ff_hot_low_vdd: cm1_mv=-2.86, cml_mv=-2.7712, cm3_mv=-2.7754, cm_err_mv=2.86, out_offset_mv=1.2104e-09
row corner_low, missed on the schematic: 11.1634 MHz (at least 8.64, at most 10.56) at ff_hot_low_vdd sample 7; 8 values from 10.994 to 11.163, 8 outside
row corner_high, missed on the schematic: 22.1922 MHz (at least 17.28, at most 21.12) at ff_hot_low_vdd sample 7; 8 values from 21.862 to 22.192, 8 outside
row ratio, met on the schematic: 1.98817 (at least 1.92, at most 2.08) at ff_hot_low_vdd
row ratio_mismatch, met on the schematic: 1.98794 (at least 1.92, at most 2.08) at ff_hot_low_vdd sample 7; 8 values from 1.9879 to 1.9886
row atten_low, met on the schematic: 29.2989 dB (at least 26) at ff_hot_low_vdd
row atten_high, met on the schematic: 29.6908 dB (at least 26) at ff_hot_low_vdd
row hd3, met on the schematic: -51.6408 dBc (at most -36) at ff_hot_low_vdd
row hd3_stretch, met on the schematic: -51.6408 dBc (at most -44) at ff_hot_low_vdd
row noise_low, met on the schematic: 241.86 uVrms (at most 400) at ff_hot_low_vdd
row noise_high, met on the schematic: 325.794 uVrms (at most 400) at ff_hot_low_vdd
row cmfb_pm_low, met on the schematic: 86.5561 deg (at least 55) at ff_hot_low_vdd
row cmfb_pm_high, met on the schematic: 79.4457 deg (at least 55) at ff_hot_low_vdd
row func_tt, met on the schematic: -7.26773 dB (at least -9, at most -3) at ff_hot_low_vdd
row func, met on the schematic: -7.26773 dB (at least -9, at most -3) at ff_hot_low_vdd
row startup, met on the schematic: 2.86633 mV (at most 50) at ff_hot_low_vdd
row idd, met on the schematic: 1.92367 mA (at most 4) at ff_hot_low_vdd
row gm_cell_gm, missed: 0.5219973 mS (at least 0.485, at most 0.515) at ff_hot_low_vdd
row gm_cell_phase, met: -0.3467155 deg (at least -0.5, at most 0.5) at ff_hot_low_vdd
row gm_cell_tail, met: 215.637 mV (at least 0) at ff_hot_low_vdd
row vcm_loaded, met on the schematic: -5.19614 mV (at least -10, at most 10) at ff_hot_low_vdd
row follower_gain, met on the schematic: 0.980137 (at least 0.95) at ff_hot_low_vdd
row switch_ron, missed on the schematic: 10.6229 Ohm (at most 10) at ff_hot_low_vdd
row cmfb_node_pm, met: 87.2753 deg (at least 60) at ff_hot_low_vdd
row cm_mismatch, met on the schematic: 21.70703 mV (at most 50) at ff_hot_low_vdd sample 1; 30 values from 1.4854 to 21.707
row cm_static, met on the schematic: 2.860045 mV (at most 20) at ff_hot_low_vdd
row out_offset, met on the schematic: -7.491432 mV (at least -10, at most 10) at ff_hot_low_vdd sample 20; 30 values from -7.4914 to 6.7849
Not a sign-off. Schematic of range_drv, cap_bank, bias_tree, sf_buf; runs in build/signoff/crossings.sim.gm_cell+cmfb_node+cap_bank+bias_tree+sf_buf+cm_offset+ac+cmfb+tran+hd3+noise/spec
```

### ss_cold_rc_low

passives against transistors: ss, 1.62 V, -40 C, res and cap low. `signoff sim benches/crossings/crossings.toml gm_cell cmfb_node cap_bank bias_tree sf_buf cm_offset ac cmfb tran hd3 noise --corner ss_cold_rc_low` (exit 1):

```
ac ss_cold_rc_low mismatch: fc_low_mhz=12.532..12.787(sigma 0.0902), fc_high_mhz=24.85..25.342(sigma 0.174), ratio=1.9818..1.9832(sigma 0.000447), att3_low_db=29.615..29.773(sigma 0.0562), att3_high_db=29.888..30.071(sigma 0.0684), dc_gain_low_db=-6.9585..-6.8516(sigma 0.0434), dc_gain_high_db=-6.9585..-6.8515(sigma 0.0434)
ac ss_cold_rc_low: fc_low_mhz=12.682, fc_high_mhz=25.14, ratio=1.9824, att3_low_db=29.686, att3_high_db=29.971, dc_gain_low_db=-6.8693, dc_gain_high_db=-6.8693
hd3 ss_cold_rc_low: hd3_dbc=-50.044, hd2_dbc=-122.74, fund_mv=67.341
noise ss_cold_rc_low: vn_low_uv=206.29, vn_high_uv=270.89, fc_low_mhz_noise=12.686, fc_high_mhz_noise=25.158
cmfb ss_cold_rc_low: pm_v1_low_deg=85.185, fu_v1_low_mhz=5.4053, pm_vl_low_deg=84.238, fu_vl_low_mhz=2.6662, pm_v3_low_deg=90.614, fu_v3_low_mhz=3.5881, pm_low_deg=84.238, pm_v1_high_deg=78.78, fu_v1_high_mhz=10.296, pm_vl_high_deg=84.837, fu_vl_high_mhz=5.2134, pm_v3_high_deg=91.294, fu_v3_high_mhz=6.9847, pm_high_deg=78.78
tran ss_cold_rc_low: gain_low_db=-6.9934, gain_high_db=-6.9914, cm_err_low_mv=8.2894, cm_err_high_mv=8.2894, idd_low_ma=1.8771, idd_high_ma=1.8771, gain_db=-6.9934, cm_err_mv=8.2894, idd_ma=1.8771
gm_cell ss_cold_rc_low: tail_margin_mv=171.06, idd_ua=209.85, icm_ua=0.86288, gm_ms=0.59415, phase_err_deg=-0.13539, cin_ff=128.79, gout_us=12.941, cout_ff=58.768, node_gain=14.92
bias_tree ss_cold_rc_low: vref_err0_mv=-2.2426e-11, vref_err_mv=-4.8358, vref_rout_kohm=9.6716, ibias_total_ua=89.964, idd_ua=79.964, vbn=0.71811, vbp=0.58836, iunit_n_ua=9.8728, iunit_p_ua=9.7677, vref_zout_kohm=6.5143, vbn_noise_1mhz_nv=18.554, vbn_noise_10mhz_nv=2.8004, vbp_noise_1mhz_nv=65.729, vbp_noise_10mhz_nv=9.3603
sf_buf ss_cold_rc_low: vout_dc=0.29181, sink_margin_mv=209.06, gm_ms=1.4743, gain=0.97909, cin_ff=6.3321, bw3=2.1057e+08, bw_mhz=210.57, tone_points=4000, vout_pk_mv=73.369, hd2_dbc=-61.352, hd3_dbc=-75.977
cap_bank ss_cold_rc_low: rlo_low_v=1.62, c_low_pf=8.8239, rlo_high_v=1.592e-09, c_high_pf=4.5415, c_sw_pf=4.412, c_add_high_pf=0.12949, c_off_pf=0.13341, ron_ohm=7.5358, rlo_fall_s=3.0883e-09, rlo_rise_s=6.7551e-09, rlo_fall_ns=3.0883, rlo_rise_ns=6.7552
cmfb_node ss_cold_rc_low: cm_err_mv=-2.6178, vctl_kohm=6.789, fu_high_hz=8.9009e+06, ph_high_deg=-94.264, pm_high_deg=85.736, fu_mhz=8.9009, t_dc_db=21.441, fu_low_hz=5.0076e+06, ph_low_deg=-93.447, pm_low_deg=86.553, fu_low_mhz=5.0076, pm_deg=85.736
cm_offset ss_cold_rc_low mismatch: cm1_mv=-23.322..17.02(sigma 8.87), cml_mv=-29.847..8.7854(sigma 7.88), cm3_mv=-20.869..11.178(sigma 7.58), cm_err_mv=3.8802..29.847(sigma 6), out_offset_mv=-7.0999..7.884(sigma 3.78)
cm_offset ss_cold_rc_low: cm1_mv=-8.2894, cml_mv=-7.9892, cm3_mv=-8.006, cm_err_mv=8.2894, out_offset_mv=-1.8718e-10
row corner_low, missed on the schematic: 12.7871 MHz (at least 8.64, at most 10.56) at ss_cold_rc_low sample 7; 8 values from 12.532 to 12.787, 8 outside
row corner_high, missed on the schematic: 25.3419 MHz (at least 17.28, at most 21.12) at ss_cold_rc_low sample 7; 8 values from 24.85 to 25.342, 8 outside
row ratio, met on the schematic: 1.98236 (at least 1.92, at most 2.08) at ss_cold_rc_low
row ratio_mismatch, met on the schematic: 1.98183 (at least 1.92, at most 2.08) at ss_cold_rc_low sample 7; 8 values from 1.9818 to 1.9832
row atten_low, met on the schematic: 29.686 dB (at least 26) at ss_cold_rc_low
row atten_high, met on the schematic: 29.971 dB (at least 26) at ss_cold_rc_low
row hd3, met on the schematic: -50.0438 dBc (at most -36) at ss_cold_rc_low
row hd3_stretch, met on the schematic: -50.0438 dBc (at most -44) at ss_cold_rc_low
row noise_low, met on the schematic: 206.286 uVrms (at most 400) at ss_cold_rc_low
row noise_high, met on the schematic: 270.888 uVrms (at most 400) at ss_cold_rc_low
row cmfb_pm_low, met on the schematic: 84.2382 deg (at least 55) at ss_cold_rc_low
row cmfb_pm_high, met on the schematic: 78.7801 deg (at least 55) at ss_cold_rc_low
row func_tt, met on the schematic: -6.99336 dB (at least -9, at most -3) at ss_cold_rc_low
row func, met on the schematic: -6.99336 dB (at least -9, at most -3) at ss_cold_rc_low
row startup, met on the schematic: 8.28937 mV (at most 50) at ss_cold_rc_low
row idd, met on the schematic: 1.8771 mA (at most 4) at ss_cold_rc_low
row gm_cell_gm, missed: 0.594148 mS (at least 0.485, at most 0.515) at ss_cold_rc_low
row gm_cell_phase, met: -0.1353933 deg (at least -0.5, at most 0.5) at ss_cold_rc_low
row gm_cell_tail, met: 171.059 mV (at least 0) at ss_cold_rc_low
row vcm_loaded, met on the schematic: -4.83578 mV (at least -10, at most 10) at ss_cold_rc_low
row follower_gain, met on the schematic: 0.979087 (at least 0.95) at ss_cold_rc_low
row switch_ron, met on the schematic: 7.53585 Ohm (at most 10) at ss_cold_rc_low
row cmfb_node_pm, met: 85.7362 deg (at least 60) at ss_cold_rc_low
row cm_mismatch, met on the schematic: 29.84729 mV (at most 50) at ss_cold_rc_low sample 1; 30 values from 3.8802 to 29.847
row cm_static, met on the schematic: 8.289369 mV (at most 20) at ss_cold_rc_low
row out_offset, met on the schematic: 7.88404 mV (at least -10, at most 10) at ss_cold_rc_low sample 19; 30 values from -7.0999 to 7.884
Not a sign-off. Schematic of range_drv, cap_bank, bias_tree, sf_buf; runs in build/signoff/crossings.sim.gm_cell+cmfb_node+cap_bank+bias_tree+sf_buf+cm_offset+ac+cmfb+tran+hd3+noise/spec
```

### ff_cold_rc_high

passives against transistors: ff, 1.98 V, -40 C, res and cap high. `signoff sim benches/crossings/crossings.toml gm_cell cmfb_node cap_bank bias_tree sf_buf cm_offset ac cmfb tran hd3 noise --corner ff_cold_rc_high` (exit 1):

```
ac ff_cold_rc_high mismatch: fc_low_mhz=8.4598..8.6014(sigma 0.0495), fc_high_mhz=17.039..17.315(sigma 0.0967), ratio=2.0129..2.0141(sigma 0.000482), att3_low_db=29.573..29.73(sigma 0.0536), att3_high_db=29.572..29.746(sigma 0.0617), dc_gain_low_db=-6.8928..-6.7905(sigma 0.0411), dc_gain_high_db=-6.8927..-6.7905(sigma 0.0411)
ac ff_cold_rc_high: fc_low_mhz=8.5461, fc_high_mhz=17.203, ratio=2.013, att3_low_db=29.644, att3_high_db=29.65, dc_gain_low_db=-6.8045, dc_gain_high_db=-6.8044
hd3 ff_cold_rc_high: hd3_dbc=-55.517, hd2_dbc=-123.98, fund_mv=68.045
noise ff_cold_rc_high: vn_low_uv=224.96, vn_high_uv=288.8, fc_low_mhz_noise=8.5419, fc_high_mhz_noise=17.203
cmfb ff_cold_rc_high: pm_v1_low_deg=85.052, fu_v1_low_mhz=4.361, pm_vl_low_deg=85.734, fu_vl_low_mhz=2.0811, pm_v3_low_deg=89.759, fu_v3_low_mhz=2.8924, pm_low_deg=85.052, pm_v1_high_deg=78.488, fu_v1_high_mhz=8.6027, pm_vl_high_deg=86.088, fu_vl_high_mhz=4.14, pm_v3_high_deg=89.979, fu_v3_high_mhz=5.794, pm_high_deg=78.488
tran ff_cold_rc_high: gain_low_db=-6.8746, gain_high_db=-6.8705, cm_err_low_mv=7.8193, cm_err_high_mv=7.8193, idd_low_ma=1.9385, idd_high_ma=1.9385, gain_db=-6.8746, cm_err_mv=7.8193, idd_ma=1.9385
gm_cell ff_cold_rc_high: tail_margin_mv=394.69, idd_ua=213, icm_ua=-1.2304, gm_ms=0.50338, phase_err_deg=0.076797, cin_ff=112.85, gout_us=10.115, cout_ff=54.206, node_gain=16.059
bias_tree ff_cold_rc_high: vref_err0_mv=1.4433e-11, vref_err_mv=-6.5265, vref_rout_kohm=13.053, ibias_total_ua=88.235, idd_ua=78.235, vbn=0.68593, vbp=1.0748, iunit_n_ua=9.693, iunit_p_ua=10.269, vref_zout_kohm=6.7387, vbn_noise_1mhz_nv=18.22, vbn_noise_10mhz_nv=2.5308, vbp_noise_1mhz_nv=69.001, vbp_noise_10mhz_nv=8.7022
sf_buf ff_cold_rc_high: vout_dc=0.55763, sink_margin_mv=476.22, gm_ms=1.5292, gain=0.98313, cin_ff=6.3817, bw3=2.211e+08, bw_mhz=221.1, tone_points=4000, vout_pk_mv=73.695, hd2_dbc=-83.911, hd3_dbc=-103.21
cap_bank ff_cold_rc_high: rlo_low_v=1.98, c_low_pf=11.244, rlo_high_v=6.004e-08, c_high_pf=5.7422, c_sw_pf=5.6221, c_add_high_pf=0.12009, c_off_pf=0.12271, ron_ohm=4.9119, rlo_fall_s=2.0531e-09, rlo_rise_s=4.216e-09, rlo_fall_ns=2.0531, rlo_rise_ns=4.216
cmfb_node ff_cold_rc_high: cm_err_mv=-12.919, vctl_kohm=6.8578, fu_high_hz=7.5918e+06, ph_high_deg=-95.416, pm_high_deg=84.584, fu_mhz=7.5918, t_dc_db=24.041, fu_low_hz=4.1377e+06, ph_low_deg=-93.722, pm_low_deg=86.278, fu_low_mhz=4.1377, pm_deg=84.584
cm_offset ff_cold_rc_high mismatch: cm1_mv=-8.2934..33.796(sigma 9.43), cml_mv=-15.307..25.931(sigma 8.46), cm3_mv=-6.5648..28.459(sigma 8.29), cm_err_mv=1.9224..33.796(sigma 6.47), out_offset_mv=-6.351..8.689(sigma 4.06)
cm_offset ff_cold_rc_high: cm1_mv=7.8193, cml_mv=7.6203, cm3_mv=7.628, cm_err_mv=7.8193, out_offset_mv=1.5326e-09
row corner_low, missed on the schematic: 8.4598 MHz (at least 8.64, at most 10.56) at ff_cold_rc_high sample 1; 8 values from 8.4598 to 8.6014, 8 outside
row corner_high, missed on the schematic: 17.0393 MHz (at least 17.28, at most 21.12) at ff_cold_rc_high sample 1; 8 values from 17.039 to 17.315, 7 outside
row ratio, met on the schematic: 2.01296 (at least 1.92, at most 2.08) at ff_cold_rc_high
row ratio_mismatch, met on the schematic: 2.01415 (at least 1.92, at most 2.08) at ff_cold_rc_high sample 1; 8 values from 2.0129 to 2.0141
row atten_low, met on the schematic: 29.6436 dB (at least 26) at ff_cold_rc_high
row atten_high, met on the schematic: 29.6498 dB (at least 26) at ff_cold_rc_high
row hd3, met on the schematic: -55.5168 dBc (at most -36) at ff_cold_rc_high
row hd3_stretch, met on the schematic: -55.5168 dBc (at most -44) at ff_cold_rc_high
row noise_low, met on the schematic: 224.958 uVrms (at most 400) at ff_cold_rc_high
row noise_high, met on the schematic: 288.8 uVrms (at most 400) at ff_cold_rc_high
row cmfb_pm_low, met on the schematic: 85.0521 deg (at least 55) at ff_cold_rc_high
row cmfb_pm_high, met on the schematic: 78.4878 deg (at least 55) at ff_cold_rc_high
row func_tt, met on the schematic: -6.87458 dB (at least -9, at most -3) at ff_cold_rc_high
row func, met on the schematic: -6.87458 dB (at least -9, at most -3) at ff_cold_rc_high
row startup, met on the schematic: 7.81931 mV (at most 50) at ff_cold_rc_high
row idd, met on the schematic: 1.93855 mA (at most 4) at ff_cold_rc_high
row gm_cell_gm, met: 0.5033791 mS (at least 0.485, at most 0.515) at ff_cold_rc_high
row gm_cell_phase, met: 0.07679675 deg (at least -0.5, at most 0.5) at ff_cold_rc_high
row gm_cell_tail, met: 394.693 mV (at least 0) at ff_cold_rc_high
row vcm_loaded, met on the schematic: -6.52651 mV (at least -10, at most 10) at ff_cold_rc_high
row follower_gain, met on the schematic: 0.983135 (at least 0.95) at ff_cold_rc_high
row switch_ron, met on the schematic: 4.91191 Ohm (at most 10) at ff_cold_rc_high
row cmfb_node_pm, met: 84.5838 deg (at least 60) at ff_cold_rc_high
row cm_mismatch, met on the schematic: 33.79638 mV (at most 50) at ff_cold_rc_high sample 8; 30 values from 1.9224 to 33.796
row cm_static, met on the schematic: 7.819313 mV (at most 20) at ff_cold_rc_high
row out_offset, met on the schematic: 8.689016 mV (at least -10, at most 10) at ff_cold_rc_high sample 19; 30 values from -6.351 to 8.689
Not a sign-off. Schematic of range_drv, cap_bank, bias_tree, sf_buf; runs in build/signoff/crossings.sim.gm_cell+cmfb_node+cap_bank+bias_tree+sf_buf+cm_offset+ac+cmfb+tran+hd3+noise/spec
```
