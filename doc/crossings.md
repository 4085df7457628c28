# Crossings run

Written by `make crossings` (scripts/crossings.py) on 2026-12-25; rerun it to renew this file. Each block's bench ran once at each crossing of the specification's ranges, without mismatch samples, on the netlists that signoff/vireo_ladder.toml simulates (the drawn cells as extracted, the rest as schematic). These corners are not in the lock and gate nothing in CI. A row that the configuration binds at fewer corners is printed here too, with its corners and reason; `signoff sim` exits 1 when any printed row is missed.

| block | benches |
|---|---|
| gm_cell | gm_cell |
| cmfb_amp | cmfb_node |
| cap_bank, trim_drv | cap_bank trim_drv |
| bias_tree | bias_tree |
| sf_buf | sf_buf |
| vireo_filter | cm_offset ac cmfb hd3 noise |
| tune_master, tune_ref, tune_cmp | tune_start tune_cmp tune_trial tune_cap_ratio tune_master_pm |
| vireo_ladder with the loop | tran tune |

## Rows as signoff printed them

- row ratio, met on the schematic: 1.96444 (at least 1.92, at most 2.08) at ss_cold_rc_low; 4 values from 1.9644 to 2.0129
- row atten_low, met on the schematic: 29.3207 dB (at least 26) at ff_hot_low_vdd; 4 values from 29.321 to 29.699
- row atten_high, met on the schematic: 29.6387 dB (at least 26) at ff_cold_rc_high; 4 values from 29.639 to 29.931
- row hd3, met on the schematic: -50.0518 dBc (at most -36) at ss_cold_rc_low; 4 values from -55.522 to -50.052
- row hd3_stretch, met on the schematic: -50.0518 dBc (at most -44) at ss_cold_rc_low; 4 values from -55.522 to -50.052
- row noise_low, met on the schematic: 242.967 uVrms (at most 400) at ff_hot_low_vdd; 4 values from 207.07 to 242.97
- row noise_high, met on the schematic: 326.089 uVrms (at most 400) at ff_hot_low_vdd; 4 values from 271.05 to 326.09
- row cmfb_pm_low, met on the schematic: 84.2622 deg (at least 55) at ss_cold_rc_low; 4 values from 84.262 to 86.492
- row cmfb_pm_high, met on the schematic: 78.5038 deg (at least 55) at ff_cold_rc_high; 4 values from 78.504 to 81.925
- row func_tt, met on the schematic: -7.26886 dB (at least -9, at most -3) at ff_hot_low_vdd; 4 values from -7.2689 to -6.8738 [the row binds at tt only: the typical-corner function row; the row func holds the same at every corner]
- row func, met on the schematic: -7.26886 dB (at least -9, at most -3) at ff_hot_low_vdd; 4 values from -7.2689 to -6.8738
- row startup, met on the schematic: 9.17285 mV (at most 50) at ss_cold_rc_typ; 4 values from 3.0804 to 9.1729
- row idd, met on the schematic: 1.96725 mA (at most 4) at ff_cold_rc_high; 4 values from 1.9006 to 1.9672 [the row binds at tt only: the specification bounds the supply current at the typical corner only]
- row gm_cell_gm, missed: 0.594148 mS (at least 0.485, at most 0.515) at ss_cold_rc_low; 4 values from 0.50338 to 0.59415, 3 outside [the row binds at tt only: gm follows res_high_po over process by design (+-14%); the plan binds 0.50 mS at typical]
- row gm_cell_phase, met: -0.3467155 deg (at least -0.5, at most 0.5) at ff_hot_low_vdd; 4 values from -0.34672 to 0.076797
- row gm_cell_tail, met: 151.055 mV (at least 0) at ss_cold_rc_typ; 4 values from 151.06 to 373.83
- row vcm_loaded, met on the schematic: -6.52651 mV (at least -10, at most 10) at ff_cold_rc_high; 4 values from -6.5265 to -4.8358
- row follower_gain, met on the schematic: 0.979063 (at least 0.95) at ss_cold_rc_typ; 4 values from 0.97906 to 0.98313
- row switch_ron, missed on the schematic: 11.7673 Ohm (at most 10) at ff_hot_low_vdd; 4 values from 5.3978 to 11.767, 1 outside [the row binds at ss_cold only: the plan bounds Ron at ss_cold (omega_c Ron Csw <= 0.005 there); the ratio row holds it at every corner]
- row trim_decode, met on the schematic: 0 states (at most 0) at ss_cold_rc_typ; 4 values from 0 to 0
- row cmfb_node_pm, met: 84.5838 deg (at least 60) at ff_cold_rc_high; 4 values from 84.584 to 87.619
- row cm_static, met on the schematic: 8.716881 mV (at most 20) at ss_cold_rc_typ; 4 values from 2.86 to 8.7169
- row tune_done, met on the schematic: 2.04229 us (at least 2.03, at most 2.085) at ff_cold_rc_high; 4 values from 2.0423 to 2.0435
- row tune_cm_step, met on the schematic: 30.1569 mV (at most 50) at ff_cold_rc_high; 4 values from 10.92 to 30.157
- row tran_settle_vs, met on the schematic: -0.0249887 % (at least -0.05, at most 0.05) at ss_cold_rc_low; 4 values from -0.024989 to 0.0068278
- row tran_settle_vcm, met on the schematic: -0.00361351 mV (at least -5, at most 5) at ff_cold_rc_high; 4 values from -0.0036135 to 0.00032435
- row tran_settle_vmid, met on the schematic: -0.115074 mV (at least -5, at most 5) at ss_cold_rc_typ; 4 values from -0.11507 to 0.022435
- row tune_low, met on the schematic: -2.37244 % (at least -3, at most 3) at ff_cold_rc_high; 4 values from -2.3724 to 2.2015
- row tune_high, met on the schematic: -1.65576 % (at least -3, at most 3) at ff_cold_rc_high; 4 values from -1.6558 to 0.74781
- row tune_lock, met on the schematic: 2.37244 % (at most 10) at ff_cold_rc_high; 4 values from 0.58943 to 2.3724
- row tune_settle_vs, met on the schematic: -0.0201853 % (at least -0.05, at most 0.05) at ss_cold_rc_typ; 4 values from -0.020185 to -0.0071903
- row tune_settle_vcm, met on the schematic: -0.00322311 mV (at least -5, at most 5) at ss_cold_rc_typ; 4 values from -0.0032231 to 0.00066122
- row tune_settle_vmid, met on the schematic: -0.239924 mV (at least -5, at most 5) at ss_cold_rc_typ; 4 values from -0.23992 to -0.07575
- row tune_first_pass, missed on the schematic: -0.0903906 % (at least -0.05, at most 0.05) at ss_cold_rc_low; 4 values from -0.090391 to 0.025604, 3 outside
- row tune_pd_current, met on the schematic: 35.2518 uA (at most 40) at ff_hot_low_vdd; 4 values from 29.955 to 35.252
- row tune_supply, met on the schematic: 0.437461 % (at least -1, at most 1) at ss_cold_rc_typ; 4 values from -0.23467 to 0.43746
- row tune_cmp_answer, met on the schematic: 1 (at least 1) at ss_cold_rc_typ; 4 values from 1 to 1
- row tune_lock_supply, missed on the schematic: 2.21345 % (at least -1, at most 1) at ss_cold_rc_low; 4 values from 1.8475 to 2.2134, 4 outside
- row tune_cmp_time, met on the schematic: 8.19268 ns (at most 10) at ss_cold_rc_typ; 4 values from 5.8628 to 8.1927 [the row binds at ss_cold only: the slowest corner; the strobe's high time is at least 20.8 ns at 40% duty]
- row tune_cap_ratio, missed on the schematic: 0.5459538 % (at least -0.3, at most 0.3) at ss_cold_rc_low; 4 values from -0.44811 to 0.54595, 3 outside
- row tune_start, missed on the schematic: -0.311004 % (at least -0.1, at most 0.1) at ss_cold_rc_low; 4 values from -0.311 to 0.20754, 3 outside
- row tune_master_pm, met on the schematic: 85.35712 deg (at least 55) at ss_cold_rc_low; 4 values from 85.357 to 87.736

## Output

- ss_cold_rc_typ: slow and cold: ss, 1.62 V, -40 C, typical res and cap
- ff_hot_low_vdd: fast and hot at low supply: ff, 1.62 V, 85 C, res and cap low
- ss_cold_rc_low: passives against transistors: ss, 1.62 V, -40 C, res and cap low
- ff_cold_rc_high: passives against transistors: ff, 1.98 V, -40 C, res and cap high

`signoff sim benches/crossings/crossings.toml gm_cell cmfb_node cap_bank trim_drv bias_tree sf_buf cm_offset ac cmfb hd3 noise tune_start tune_cmp tune_trial tune_cap_ratio tune_master_pm tran tune --corner ss_cold_rc_typ,ff_hot_low_vdd,ss_cold_rc_low,ff_cold_rc_high --samples 0 -j 8` (exit 1):

```
ac ss_cold_rc_typ: fc_low_mhz=10.242, fc_high_mhz=20.316, ratio=1.9835, att3_low_db=29.59, att3_high_db=29.661, dc_gain_low_db=-6.9016, dc_gain_high_db=-6.9016
ac ff_hot_low_vdd: fc_low_mhz=11.225, fc_high_mhz=22.112, ratio=1.9698, att3_low_db=29.321, att3_high_db=29.646, dc_gain_low_db=-7.1684, dc_gain_high_db=-7.1687
ac ss_cold_rc_low: fc_low_mhz=12.822, fc_high_mhz=25.188, ratio=1.9644, att3_low_db=29.699, att3_high_db=29.931, dc_gain_low_db=-6.8693, dc_gain_high_db=-6.8693
ac ff_cold_rc_high: fc_low_mhz=8.5473, fc_high_mhz=17.204, ratio=2.0129, att3_low_db=29.659, att3_high_db=29.639, dc_gain_low_db=-6.8045, dc_gain_high_db=-6.8044
hd3 ss_cold_rc_typ: hd3_dbc=-52.507, hd2_dbc=-123.14, fund_mv=67.192
hd3 ff_hot_low_vdd: hd3_dbc=-51.659, hd2_dbc=-116.47, fund_mv=65.125
hd3 ss_cold_rc_low: hd3_dbc=-50.052, hd2_dbc=-123.08, fund_mv=67.339
hd3 ff_cold_rc_high: hd3_dbc=-55.522, hd2_dbc=-124.49, fund_mv=68.041
noise ss_cold_rc_typ: vn_low_uv=211.96, vn_high_uv=275.18, fc_low_mhz_noise=10.235, fc_high_mhz_noise=20.31
noise ff_hot_low_vdd: vn_low_uv=242.97, vn_high_uv=326.09, fc_low_mhz_noise=11.216, fc_high_mhz_noise=22.115
noise ss_cold_rc_low: vn_low_uv=207.07, vn_high_uv=271.05, fc_low_mhz_noise=12.816, fc_high_mhz_noise=25.204
noise ff_cold_rc_high: vn_low_uv=224.97, vn_high_uv=288.77, fc_low_mhz_noise=8.5432, fc_high_mhz_noise=17.205
cmfb ss_cold_rc_typ: pm_v1_low_deg=87.272, fu_v1_low_mhz=4.6505, pm_vl_low_deg=85.388, fu_vl_low_mhz=2.2791, pm_v3_low_deg=91.819, fu_v3_low_mhz=3.077, pm_low_deg=85.388, pm_v1_high_deg=81.925, fu_v1_high_mhz=9.0156, pm_vl_high_deg=86.37, fu_vl_high_mhz=4.4658, pm_v3_high_deg=93.276, fu_v3_high_mhz=6.0044, pm_high_deg=81.925
cmfb ff_hot_low_vdd: pm_v1_low_deg=86.492, fu_v1_low_mhz=4.5391, pm_vl_low_deg=87.036, fu_vl_low_mhz=2.2498, pm_v3_low_deg=92.809, fu_v3_low_mhz=3.0303, pm_low_deg=86.492, pm_v1_high_deg=79.404, fu_v1_high_mhz=8.4712, pm_vl_high_deg=87.159, fu_vl_high_mhz=4.3589, pm_v3_high_deg=92.601, fu_v3_high_mhz=5.8599, pm_high_deg=79.404
cmfb ss_cold_rc_low: pm_v1_low_deg=85.138, fu_v1_low_mhz=5.4605, pm_vl_low_deg=84.262, fu_vl_low_mhz=2.6915, pm_v3_low_deg=90.661, fu_v3_low_mhz=3.6243, pm_low_deg=84.262, pm_v1_high_deg=78.748, fu_v1_high_mhz=10.337, pm_vl_high_deg=84.844, fu_vl_high_mhz=5.2325, pm_v3_high_deg=91.295, fu_v3_high_mhz=7.0184, pm_high_deg=78.748
cmfb ff_cold_rc_high: pm_v1_low_deg=85.057, fu_v1_low_mhz=4.356, pm_vl_low_deg=85.732, fu_vl_low_mhz=2.0825, pm_v3_low_deg=89.756, fu_v3_low_mhz=2.8896, pm_low_deg=85.057, pm_v1_high_deg=78.504, fu_v1_high_mhz=8.6053, pm_vl_high_deg=86.093, fu_vl_high_mhz=4.1475, pm_v3_high_deg=89.99, fu_v3_high_mhz=5.798, pm_high_deg=78.504
tran ss_cold_rc_typ: gain_low_db=-6.9963, gain_high_db=-6.9946, cm_err_low_mv=9.1729, cm_err_high_mv=9.138, idd_low_ma=1.9006, idd_high_ma=1.9006, gain_db=-6.9963, cm_err_mv=9.1729, idd_ma=1.9006, done_low_us=2.0435, code_low=29, cm_step_low_mv=10.674, done_high_us=2.0434, code_high=29, cm_step_high_mv=11.65, done_us=2.0435, cm_step_mv=11.65, settle_low_vs_pct=-0.022648, settle_high_vs_pct=-0.022428, settle_vs_pct=-0.022648, settle_low_vcm_mv=-0.0033609, settle_high_vcm_mv=-0.0033479, settle_vcm_mv=-0.0033609, settle_low_vmid_mv=-0.11507, settle_high_vmid_mv=-0.11432, settle_vmid_mv=-0.11507, tuned_err_low_pct=0.58943, tuned_err_high_pct=-0.19517
tran ff_hot_low_vdd: gain_low_db=-7.2689, gain_high_db=-7.2675, cm_err_low_mv=3.0804, cm_err_high_mv=2.9957, idd_low_ma=1.9626, idd_high_ma=1.9628, gain_db=-7.2689, cm_err_mv=3.0804, idd_ma=1.9628, done_low_us=2.0426, code_low=37, cm_step_low_mv=14.771, done_high_us=2.0426, code_high=37, cm_step_high_mv=16.033, done_us=2.0426, cm_step_mv=16.033, settle_low_vs_pct=-0.00082181, settle_high_vs_pct=-0.00066419, settle_vs_pct=-0.00082181, settle_low_vcm_mv=-0.0019938, settle_high_vcm_mv=-0.001962, settle_vcm_mv=-0.0019938, settle_low_vmid_mv=0.020026, settle_high_vmid_mv=0.022435, settle_vmid_mv=0.022435, tuned_err_low_pct=1.3462, tuned_err_high_pct=-0.0089762
tran ss_cold_rc_low: gain_low_db=-6.995, gain_high_db=-6.9936, cm_err_low_mv=8.4393, cm_err_high_mv=8.4018, idd_low_ma=1.91, idd_high_ma=1.9099, gain_db=-6.995, cm_err_mv=8.4393, idd_ma=1.91, done_low_us=2.0434, code_low=50, cm_step_low_mv=9.8255, done_high_us=2.0434, code_high=50, cm_step_high_mv=10.92, done_us=2.0434, cm_step_mv=10.92, settle_low_vs_pct=-0.024989, settle_high_vs_pct=-0.024568, settle_vs_pct=-0.024989, settle_low_vcm_mv=0.00031411, settle_high_vcm_mv=0.00032435, settle_vcm_mv=0.00032435, settle_low_vmid_mv=0.010775, settle_high_vmid_mv=0.011774, settle_vmid_mv=0.011774, tuned_err_low_pct=2.2015, tuned_err_high_pct=0.74781
tran ff_cold_rc_high: gain_low_db=-6.8738, gain_high_db=-6.8718, cm_err_low_mv=6.9124, cm_err_high_mv=6.9156, idd_low_ma=1.9672, idd_high_ma=1.9672, gain_db=-6.8738, cm_err_mv=6.9156, idd_ma=1.9672, done_low_us=2.0423, code_low=17, cm_step_low_mv=26.07, done_high_us=2.0423, code_high=17, cm_step_high_mv=30.157, done_us=2.0423, cm_step_mv=30.157, settle_low_vs_pct=0.0067177, settle_high_vs_pct=0.0068278, settle_vs_pct=0.0068278, settle_low_vcm_mv=-0.0035887, settle_high_vcm_mv=-0.0036135, settle_vcm_mv=-0.0036135, settle_low_vmid_mv=0.016306, settle_high_vmid_mv=0.014523, settle_vmid_mv=0.016306, tuned_err_low_pct=-2.3724, tuned_err_high_pct=-1.6558
gm_cell ss_cold_rc_typ: tail_margin_mv=151.06, idd_ua=209.85, icm_ua=0.86288, gm_ms=0.53876, phase_err_deg=0.010814, cin_ff=122.74, gout_us=12.38, cout_ff=58.815, node_gain=14.126
gm_cell ff_hot_low_vdd: tail_margin_mv=199.52, idd_ua=211.7, icm_ua=-1.0762, gm_ms=0.522, phase_err_deg=-0.34672, cin_ff=131.6, gout_us=16.761, cout_ff=56.774, node_gain=10.178
gm_cell ss_cold_rc_low: tail_margin_mv=154.03, idd_ua=209.85, icm_ua=0.86288, gm_ms=0.59415, phase_err_deg=-0.13539, cin_ff=128.79, gout_us=12.941, cout_ff=58.768, node_gain=14.92
gm_cell ff_cold_rc_high: tail_margin_mv=373.83, idd_ua=213, icm_ua=-1.2304, gm_ms=0.50338, phase_err_deg=0.076797, cin_ff=112.85, gout_us=10.115, cout_ff=54.206, node_gain=16.059
bias_tree ss_cold_rc_typ: vref_err0_mv=-1.1213e-11, vref_err_mv=-5.6712, vref_rout_kohm=11.342, ibias_total_ua=84.042, idd_ua=74.042, vbn=0.71811, vbp=0.58836, iunit_n_ua=9.8728, iunit_p_ua=9.7677, vref_zout_kohm=6.7122, vbn_noise_1mhz_nv=18.394, vbn_noise_10mhz_nv=2.666, vbp_noise_1mhz_nv=65.13, vbp_noise_10mhz_nv=8.9296
bias_tree ff_hot_low_vdd: vref_err0_mv=-1.7764e-11, vref_err_mv=-5.1961, vref_rout_kohm=10.392, ibias_total_ua=88.409, idd_ua=78.409, vbn=0.62255, vbp=0.83495, iunit_n_ua=9.8356, iunit_p_ua=10.023, vref_zout_kohm=6.7217, vbn_noise_1mhz_nv=21.574, vbn_noise_10mhz_nv=3.2415, vbp_noise_1mhz_nv=81.497, vbp_noise_10mhz_nv=10.489
bias_tree ss_cold_rc_low: vref_err0_mv=-2.2426e-11, vref_err_mv=-4.8358, vref_rout_kohm=9.6716, ibias_total_ua=89.964, idd_ua=79.964, vbn=0.71811, vbp=0.58836, iunit_n_ua=9.8728, iunit_p_ua=9.7677, vref_zout_kohm=6.5143, vbn_noise_1mhz_nv=18.554, vbn_noise_10mhz_nv=2.8004, vbp_noise_1mhz_nv=65.729, vbp_noise_10mhz_nv=9.3603
bias_tree ff_cold_rc_high: vref_err0_mv=1.4433e-11, vref_err_mv=-6.5265, vref_rout_kohm=13.053, ibias_total_ua=88.235, idd_ua=78.235, vbn=0.68593, vbp=1.0748, iunit_n_ua=9.693, iunit_p_ua=10.269, vref_zout_kohm=6.7387, vbn_noise_1mhz_nv=18.22, vbn_noise_10mhz_nv=2.5308, vbp_noise_1mhz_nv=69.001, vbp_noise_10mhz_nv=8.7022
sf_buf ss_cold_rc_typ: vout_dc=0.29181, sink_margin_mv=209.06, gm_ms=1.4743, gain=0.97906, cin_ff=6.3208, bw3=2.1072e+08, bw_mhz=210.72, tone_points=4000, vout_pk_mv=73.363, hd2_dbc=-61.302, hd3_dbc=-75.989
sf_buf ff_hot_low_vdd: vout_dc=0.39134, sink_margin_mv=272.73, gm_ms=1.1815, gain=0.98014, cin_ff=6.6546, bw3=1.7071e+08, bw_mhz=170.71, tone_points=4000, vout_pk_mv=73.449, hd2_dbc=-67.135, hd3_dbc=-83.966
sf_buf ss_cold_rc_low: vout_dc=0.29181, sink_margin_mv=209.06, gm_ms=1.4743, gain=0.97909, cin_ff=6.3321, bw3=2.1057e+08, bw_mhz=210.57, tone_points=4000, vout_pk_mv=73.369, hd2_dbc=-61.352, hd3_dbc=-75.977
sf_buf ff_cold_rc_high: vout_dc=0.55763, sink_margin_mv=476.22, gm_ms=1.5292, gain=0.98313, cin_ff=6.3817, bw3=2.211e+08, bw_mhz=221.1, tone_points=4000, vout_pk_mv=73.695, hd2_dbc=-83.911, hd3_dbc=-103.21
cap_bank ss_cold_rc_typ: rlo_low_v=1.62, c_low_pf=9.1659, rlo_high_v=7.2472e-10, c_high_pf=4.2663, c_low0_pf=6.2864, c_high0_pf=2.8267, c_sw_pf=3.5626, c_add_high_pf=0.10288, c_off_pf=0.10594, ron_ohm=8.4645, c_high63_pf=6.5999, wrc_th_max=0.0038136, c_low63_pf=13.833, wrc_ts_max=0.0019068, rlo_fall_s=1.5663e-09, rlo_rise_s=3.4607e-09, rlo_fall_ns=1.5663, rlo_rise_ns=3.4607, ts_fall_s=5.9663e-10, ts_rise_s=1.0718e-09, th_fall_s=4.7371e-10, th_rise_s=9.9766e-10, ts_fall_ns=0.59663, ts_rise_ns=1.0718, th_fall_ns=0.47371, th_rise_ns=0.99766
cap_bank ff_hot_low_vdd: rlo_low_v=1.62, c_low_pf=8.0226, rlo_high_v=3.2112e-05, c_high_pf=3.7437, c_low0_pf=5.55, c_high0_pf=2.508, c_sw_pf=3.134, c_add_high_pf=0.091989, c_off_pf=0.09477, ron_ohm=11.767, c_high63_pf=5.7395, wrc_th_max=0.0037904, c_low63_pf=12.018, wrc_ts_max=0.0018952, rlo_fall_s=1.5902e-09, rlo_rise_s=2.5115e-09, rlo_fall_ns=1.5902, rlo_rise_ns=2.5115, ts_fall_s=5.4988e-10, ts_rise_s=7.8551e-10, th_fall_s=4.559e-10, th_rise_s=7.4042e-10, ts_fall_ns=0.54988, ts_rise_ns=0.78551, th_fall_ns=0.45589, th_rise_ns=0.74042
cap_bank ss_cold_rc_low: rlo_low_v=1.62, c_low_pf=8.0294, rlo_high_v=7.2472e-10, c_high_pf=3.7622, c_low0_pf=5.5679, c_high0_pf=2.5315, c_sw_pf=3.1389, c_add_high_pf=0.10248, c_off_pf=0.10594, ron_ohm=8.4644, c_high63_pf=5.7563, wrc_th_max=0.0032795, c_low63_pf=12.018, wrc_ts_max=0.0016398, rlo_fall_s=1.566e-09, rlo_rise_s=3.4603e-09, rlo_fall_ns=1.566, rlo_rise_ns=3.4603, ts_fall_s=5.9653e-10, ts_rise_s=1.0716e-09, th_fall_s=4.7364e-10, th_rise_s=9.9752e-10, ts_fall_ns=0.59653, ts_rise_ns=1.0716, th_fall_ns=0.47364, th_rise_ns=0.99752
cap_bank ff_cold_rc_high: rlo_low_v=1.98, c_low_pf=10.371, rlo_high_v=3.4057e-08, c_high_pf=4.7793, c_low0_pf=7.0247, c_high0_pf=3.106, c_sw_pf=4.0124, c_add_high_pf=0.093684, c_off_pf=0.095924, ron_ohm=5.3978, c_high63_pf=7.4924, wrc_th_max=0.0029349, c_low63_pf=15.798, wrc_ts_max=0.0014674, rlo_fall_s=1.1077e-09, rlo_rise_s=2.0623e-09, rlo_fall_ns=1.1077, rlo_rise_ns=2.0623, ts_fall_s=3.9061e-10, ts_rise_s=6.1028e-10, th_fall_s=3.1356e-10, th_rise_s=6.212e-10, ts_fall_ns=0.39061, ts_rise_ns=0.61028, th_fall_ns=0.31356, th_rise_ns=0.6212
trim_drv ss_cold_rc_typ: states=256, decode_errors=0, level_err_mv=6.8735e-06, idd_na=0.11875
trim_drv ff_hot_low_vdd: states=256, decode_errors=0, level_err_mv=0.066008, idd_na=1145.4
trim_drv ss_cold_rc_low: states=256, decode_errors=0, level_err_mv=6.8735e-06, idd_na=0.11875
trim_drv ff_cold_rc_high: states=256, decode_errors=0, level_err_mv=6.9695e-05, idd_na=2.2569
cmfb_node ss_cold_rc_typ: cm_err_mv=-2.8721, vctl_kohm=6.7941, fu_high_hz=7.7896e+06, ph_high_deg=-92.381, pm_high_deg=87.619, fu_mhz=7.7896, t_dc_db=20.966, fu_low_hz=4.3512e+06, ph_low_deg=-91.924, pm_low_deg=88.076, fu_low_mhz=4.3512, pm_deg=87.619
cmfb_node ff_hot_low_vdd: cm_err_mv=-13.505, vctl_kohm=8.8633, fu_high_hz=7.2283e+06, ph_high_deg=-92.725, pm_high_deg=87.275, fu_mhz=7.2283, t_dc_db=18.271, fu_low_hz=4.1284e+06, ph_low_deg=-91.721, pm_low_deg=88.279, fu_low_mhz=4.1284, pm_deg=87.275
cmfb_node ss_cold_rc_low: cm_err_mv=-2.6178, vctl_kohm=6.789, fu_high_hz=8.9009e+06, ph_high_deg=-94.264, pm_high_deg=85.736, fu_mhz=8.9009, t_dc_db=21.441, fu_low_hz=5.0076e+06, ph_low_deg=-93.447, pm_low_deg=86.553, fu_low_mhz=5.0076, pm_deg=85.736
cmfb_node ff_cold_rc_high: cm_err_mv=-12.919, vctl_kohm=6.8578, fu_high_hz=7.5918e+06, ph_high_deg=-95.416, pm_high_deg=84.584, fu_mhz=7.5918, t_dc_db=24.041, fu_low_hz=4.1377e+06, ph_low_deg=-93.722, pm_low_deg=86.278, fu_low_mhz=4.1377, pm_deg=84.584
cm_offset ss_cold_rc_typ: cm1_mv=-8.7169, cml_mv=-8.3832, cm3_mv=-8.403, cm_err_mv=8.7169, out_offset_mv=4.7123e-10
cm_offset ff_hot_low_vdd: cm1_mv=-2.86, cml_mv=-2.7712, cm3_mv=-2.7754, cm_err_mv=2.86, out_offset_mv=6.0524e-10
cm_offset ss_cold_rc_low: cm1_mv=-8.2894, cml_mv=-7.9892, cm3_mv=-8.006, cm_err_mv=8.2894, out_offset_mv=6.2172e-10
cm_offset ff_cold_rc_high: cm1_mv=7.8193, cml_mv=7.6203, cm3_mv=7.628, cm_err_mv=7.8193, out_offset_mv=4.3998e-10
tune ss_cold_rc_typ: code=29, done_us=2.0356, vcm_pd_mv=0, vmid_pd_mv=68.71, vs_pd_mv=0, idd_pd_ua=29.955, settle_vs_pct=-0.020185, settle_vcm_mv=-0.0032231, settle_vmid_mv=-0.23992, pass_diff_pct=-0.06053, code_pass1=29, code_pass2=29, vbn_step_en_mv=-7.8855, vbn_step_done_mv=3.3969, fc_low_mhz=9.6566, fc_high_mhz=19.163, err_low_pct=0.58943, err_high_pct=-0.19517, err_pct=0.58943, lock_code_162=29.301, lock_code_198=31.375, lock_move_pct=2.1226, filter_rise_low_pct=1.9214, filter_rise_high_pct=2.1321, filter_move_low_pct=1.6851, filter_move_high_pct=1.9288, filter_move_pct=1.6851, supply_err_low_pct=0.43746, supply_err_high_pct=0.19379, supply_err_pct=0.43746
tune ff_hot_low_vdd: code=37, done_us=2.0351, vcm_pd_mv=0, vmid_pd_mv=0.13615, vs_pd_mv=0.00035658, idd_pd_ua=35.252, settle_vs_pct=-0.0071903, settle_vcm_mv=-0.0011727, settle_vmid_mv=-0.07575, pass_diff_pct=-0.069764, code_pass1=37, code_pass2=37, vbn_step_en_mv=7.4648, vbn_step_done_mv=5.0343, fc_low_mhz=9.7292, fc_high_mhz=19.198, err_low_pct=1.3462, err_high_pct=-0.0089762, err_pct=1.3462, lock_code_162=37.455, lock_code_198=39.576, lock_move_pct=1.8486, filter_rise_low_pct=2.209, filter_rise_high_pct=2.439, filter_move_low_pct=1.7855, filter_move_high_pct=2.0833, filter_move_pct=2.0833, supply_err_low_pct=0.063082, supply_err_high_pct=-0.23467, supply_err_pct=-0.23467
tune ss_cold_rc_low: code=50, done_us=2.0356, vcm_pd_mv=0, vmid_pd_mv=54.989, vs_pd_mv=0, idd_pd_ua=31.029, settle_vs_pct=-0.013272, settle_vcm_mv=0.00066122, settle_vmid_mv=-0.10655, pass_diff_pct=-0.090391, code_pass1=50, code_pass2=50, vbn_step_en_mv=-7.2615, vbn_step_done_mv=3.1963, fc_low_mhz=9.8113, fc_high_mhz=19.344, err_low_pct=2.2015, err_high_pct=0.74781, err_pct=2.2015, lock_code_162=50.843, lock_code_198=53.613, lock_move_pct=2.2135, filter_rise_low_pct=1.9974, filter_rise_high_pct=2.1905, filter_move_low_pct=1.8304, filter_move_high_pct=1.9751, filter_move_pct=1.8304, supply_err_low_pct=0.38314, supply_err_high_pct=0.23845, supply_err_pct=0.38314
tune ff_cold_rc_high: code=17, done_us=2.0349, vcm_pd_mv=0, vmid_pd_mv=33.039, vs_pd_mv=0, idd_pd_ua=33.134, settle_vs_pct=-0.012218, settle_vcm_mv=-0.0027593, settle_vmid_mv=-0.16905, pass_diff_pct=0.025604, code_pass1=17, code_pass2=17, vbn_step_en_mv=-8.026, vbn_step_done_mv=8.058, fc_low_mhz=9.3722, fc_high_mhz=18.882, err_low_pct=-2.3724, err_high_pct=-1.6558, err_pct=2.3724, lock_code_162=15.444, lock_code_198=17.039, lock_move_pct=2.0398, filter_rise_low_pct=1.9629, filter_rise_high_pct=2.0204, filter_move_low_pct=1.8001, filter_move_high_pct=1.9277, filter_move_pct=1.8001, supply_err_low_pct=0.23967, supply_err_high_pct=0.1121, supply_err_pct=0.23967
tune_trial ss_cold_rc_typ: vd_at=0.1888..0.286, vs_at=0.19948..0.20838, cmp_at=-1.3136e-08..1.98, dv_at=0.077741..0.081136, qg=7.8376e-09..8.2389e-09, vcd_at=-0.26734..-0.17634, vpd_at=0.17683..0.26765, rsp_max=122.96..299.52, rsn_max=112.26..212.68, rxp_max=122.96..419.94, rxn_max=106.9..192.83, qp=1.8935e-12..2.2762e-12, qn=-2.3458e-12..-2.2416e-12, vp0=0.93368..1.1188, vp1=1.1084..1.3642, vn0=1.1333..1.3271, vn1=0.88089..1.1182, qcp0=5.6422e-13..5.9893e-13, qcp1=6.6461e-13..7.3123e-13, qcn0=6.9718e-13..7.36e-13, qcn1=6.0924e-13..6.7608e-13, cmp_v=1.62, vstart=-0.19963, im=-0.00038013, ir=-0.00038753, ic=-5.5804e-05, cmp_ok=1, cmp_code=29, vd_mv=222.43, vs_mv=199.51 and 17 more
tune_trial ff_hot_low_vdd: vd_at=0.19912..0.31904, vs_at=0.20095..0.20999, cmp_at=4.3312e-05..1.98, dv_at=0.078371..0.081864, qg=7.911e-09..8.3123e-09, vcd_at=-0.2885..-0.20097, vpd_at=0.2014..0.28877, rsp_max=76.704..129.96, rsn_max=81.01..129.97, rxp_max=73.826..129.97, rxn_max=81.175..129.11, qp=1.9093e-12..2.2816e-12, qn=-2.1775e-12..-2.0922e-12, vp0=0.86934..1.0535, vp1=1.0762..1.3334, vn0=1.0698..1.2636, vn1=0.81746..1.0523, qcp0=6.1425e-13..6.47e-13, qcp1=7.2584e-13..7.891e-13, qcn0=7.4557e-13..7.8296e-13, qcn1=6.592e-13..7.2127e-13, cmp_v=1.62, vstart=-0.20051, im=-0.00039733, ir=-0.00044492, ic=-5.9422e-05, cmp_ok=1, cmp_code=37, vd_mv=254.67, vs_mv=201.2 and 17 more
tune_trial ss_cold_rc_low: vd_at=0.17287..0.33454, vs_at=0.17306..0.1806, cmp_at=1.62..1.98, dv_at=0.067507..0.070408, qg=6.81e-09..7.1539e-09, vcd_at=-0.30864..-0.21639, vpd_at=0.21713..0.309, rsp_max=122.94..299.73, rsn_max=118.89..248.79, rxp_max=122.93..502.84, rxn_max=105.96..188.96, qp=1.7918e-12..2.1529e-12, qn=-2.1878e-12..-2.0691e-12, vp0=0.93331..1.1177, vp1=1.1189..1.3742, vn0=1.1067..1.2985, vn1=0.84684..1.079, qcp0=5.728e-13..6.0777e-13, qcp1=6.7713e-13..7.4022e-13, qcn0=6.914e-13..7.302e-13, qcn1=5.8932e-13..6.5759e-13, cmp_v=1.62, vstart=-0.17345, im=-0.00038056, ir=-0.00038882, ic=-5.5682e-05, cmp_ok=1, cmp_code=50, vd_mv=267.68, vs_mv=173.1 and 17 more
tune_trial ff_cold_rc_high: vd_at=0.15633..0.25779, vs_at=0.2402..0.25117, cmp_at=2.3691e-08..1.98, dv_at=0.093488..0.09772, qg=9.442e-09..9.9207e-09, vcd_at=-0.24308..-0.14712, vpd_at=0.14737..0.24326, rsp_max=69.177..142.82, rsn_max=69.957..116.25, rxp_max=69.727..143.07, rxn_max=70.042..120.63, qp=2.2767e-12..2.7032e-12, qn=-2.6192e-12..-2.5224e-12, vp0=0.9022..1.0932, vp1=1.091..1.3557, vn0=1.1419..1.3441, vn1=0.89302..1.1409, qcp0=5.5261e-13..5.8787e-13, qcp1=6.5883e-13..7.2973e-13, qcn0=7.0542e-13..7.4499e-13, qcn1=6.328e-13..6.9723e-13, cmp_v=5.46e-08, vstart=-0.25087, im=-0.00040773, ir=-0.00043022, ic=-6.432e-05, cmp_ok=1, cmp_code=17, vd_mv=210.11, vs_mv=251.09 and 17 more
tune_cmp ss_cold_rc_typ: vo=-6.7631e-07..1.6223, offset_mv=0.0012207, tc2=6.2163e-08, tc3=1.1424e-07, tup=7.0356e-08, tdn=1.2235e-07, iavg=-7.0425e-05, time_ns=8.1927, idd_ua=70.425
tune_cmp ff_hot_low_vdd: vo=4.3205e-05..1.62, offset_mv=0.0012207, tc2=6.2163e-08, tc3=1.1424e-07, tup=6.8026e-08, tdn=1.1945e-07, iavg=-7.48e-05, time_ns=5.8628, idd_ua=74.8
tune_cmp ss_cold_rc_low: vo=-1.0371e-07..1.6203, offset_mv=0.00073242, tc2=6.2163e-08, tc3=1.1424e-07, tup=6.8991e-08, tdn=1.2098e-07, iavg=-7.0329e-05, time_ns=6.8278, idd_ua=70.329
tune_cmp ff_cold_rc_high: vo=6.0593e-08..1.98, offset_mv=0.00024414, tc2=6.2148e-08, tc3=1.1423e-07, tup=6.9091e-08, tdn=1.2091e-07, iavg=-8.3861e-05, time_ns=6.9425, idd_ua=83.861
tune_cap_ratio ss_cold_rc_typ: c1_0_pf=3.4988, c1_24_pf=4.9386, c1_63_pf=7.2722, cm_0_pf=6.9419, cm_24_pf=9.8224, cm_63_pf=14.49, ratio_0=1.9841, ratio_24=1.9889, ratio_63=1.9926, err_0_pct=0.059596, err_24_pct=0.052608, err_63_pct=0.040834, cap_ratio_err_pct=0.059596
tune_cap_ratio ff_hot_low_vdd: c1_0_pf=3.1547, c1_24_pf=4.3864, c1_63_pf=6.3821, cm_0_pf=6.2833, cm_24_pf=8.7475, cm_63_pf=12.739, ratio_0=1.9917, ratio_24=1.9942, ratio_63=1.9961, err_0_pct=0.3999, err_24_pct=0.2967, err_63_pct=0.20851, cap_ratio_err_pct=0.3999
tune_cap_ratio ss_cold_rc_low: c1_0_pf=3.1787, c1_24_pf=4.4094, c1_63_pf=6.4036, cm_0_pf=6.3406, cm_24_pf=8.8031, cm_63_pf=12.792, ratio_0=1.9947, ratio_24=1.9964, ratio_63=1.9977, err_0_pct=0.54595, err_24_pct=0.40431, err_63_pct=0.28386, cap_ratio_err_pct=0.54595
tune_cap_ratio ff_cold_rc_high: c1_0_pf=3.7731, c1_24_pf=5.4464, c1_63_pf=8.1596, cm_0_pf=7.4432, cm_24_pf=10.792, cm_63_pf=16.219, ratio_0=1.9727, ratio_24=1.9814, ratio_63=1.9877, err_0_pct=-0.44811, err_24_pct=-0.29246, err_63_pct=-0.18741, cap_ratio_err_pct=-0.44811
tune_start ss_cold_rc_typ: vst=-0.20062..-0.19963, vsq=0.1997..0.19974, start_0_pct=-0.21968, start_24_pct=-0.15782, start_63_pct=0.019379, start_err_pct=-0.21968
tune_start ff_hot_low_vdd: vst=-0.20064..-0.20048, vsq=0.20131..0.20132, start_0_pct=0.17257, start_24_pct=0.17013, start_63_pct=0.20754, start_err_pct=0.20754
tune_start ss_cold_rc_low: vst=-0.1744..-0.17374, vsq=0.17331..0.17333, start_0_pct=-0.311, start_24_pct=-0.25288, start_63_pct=-0.12336, start_err_pct=-0.311
tune_start ff_cold_rc_high: vst=-0.25104..-0.25077, vsq=0.2512..0.25132, start_0_pct=0.054731, start_24_pct=0.062047, start_63_pct=0.08539, start_err_pct=0.08539
tune_master_pm ss_cold_rc_typ: fu0=2.6461e+06, ph0=-92.239, fu63=1.2848e+06, ph63=-93.251, pm_0_deg=87.761, pm_63_deg=86.749, fu_0_mhz=2.6461, fu_63_mhz=1.2848, cm_err_mv=-23.435, pm_deg=86.749
tune_master_pm ff_hot_low_vdd: fu0=2.6276e+06, ph0=-91.777, fu63=1.3246e+06, ph63=-92.264, pm_0_deg=88.223, pm_63_deg=87.736, fu_0_mhz=2.6276, fu_63_mhz=1.3246, cm_err_mv=-2.6791, pm_deg=87.736
tune_master_pm ss_cold_rc_low: fu0=3.0302e+06, ph0=-93.836, fu63=1.5355e+06, ph63=-94.643, pm_0_deg=86.164, pm_63_deg=85.357, fu_0_mhz=3.0302, fu_63_mhz=1.5355, cm_err_mv=-20.491, pm_deg=85.357
tune_master_pm ff_cold_rc_high: fu0=2.6311e+06, ph0=-92.801, fu63=1.2026e+06, ph63=-93.24, pm_0_deg=87.199, pm_63_deg=86.76, fu_0_mhz=2.6311, fu_63_mhz=1.2026, cm_err_mv=10.994, pm_deg=86.76
row ratio, met on the schematic: 1.96444 (at least 1.92, at most 2.08) at ss_cold_rc_low; 4 values from 1.9644 to 2.0129
row atten_low, met on the schematic: 29.3207 dB (at least 26) at ff_hot_low_vdd; 4 values from 29.321 to 29.699
row atten_high, met on the schematic: 29.6387 dB (at least 26) at ff_cold_rc_high; 4 values from 29.639 to 29.931
row hd3, met on the schematic: -50.0518 dBc (at most -36) at ss_cold_rc_low; 4 values from -55.522 to -50.052
row hd3_stretch, met on the schematic: -50.0518 dBc (at most -44) at ss_cold_rc_low; 4 values from -55.522 to -50.052
row noise_low, met on the schematic: 242.967 uVrms (at most 400) at ff_hot_low_vdd; 4 values from 207.07 to 242.97
row noise_high, met on the schematic: 326.089 uVrms (at most 400) at ff_hot_low_vdd; 4 values from 271.05 to 326.09
row cmfb_pm_low, met on the schematic: 84.2622 deg (at least 55) at ss_cold_rc_low; 4 values from 84.262 to 86.492
row cmfb_pm_high, met on the schematic: 78.5038 deg (at least 55) at ff_cold_rc_high; 4 values from 78.504 to 81.925
row func_tt, met on the schematic: -7.26886 dB (at least -9, at most -3) at ff_hot_low_vdd; 4 values from -7.2689 to -6.8738
row func, met on the schematic: -7.26886 dB (at least -9, at most -3) at ff_hot_low_vdd; 4 values from -7.2689 to -6.8738
row startup, met on the schematic: 9.17285 mV (at most 50) at ss_cold_rc_typ; 4 values from 3.0804 to 9.1729
row idd, met on the schematic: 1.96725 mA (at most 4) at ff_cold_rc_high; 4 values from 1.9006 to 1.9672
row gm_cell_gm, missed: 0.594148 mS (at least 0.485, at most 0.515) at ss_cold_rc_low; 4 values from 0.50338 to 0.59415, 3 outside
row gm_cell_phase, met: -0.3467155 deg (at least -0.5, at most 0.5) at ff_hot_low_vdd; 4 values from -0.34672 to 0.076797
row gm_cell_tail, met: 151.055 mV (at least 0) at ss_cold_rc_typ; 4 values from 151.06 to 373.83
row vcm_loaded, met on the schematic: -6.52651 mV (at least -10, at most 10) at ff_cold_rc_high; 4 values from -6.5265 to -4.8358
row follower_gain, met on the schematic: 0.979063 (at least 0.95) at ss_cold_rc_typ; 4 values from 0.97906 to 0.98313
row switch_ron, missed on the schematic: 11.7673 Ohm (at most 10) at ff_hot_low_vdd; 4 values from 5.3978 to 11.767, 1 outside
row trim_decode, met on the schematic: 0 states (at most 0) at ss_cold_rc_typ; 4 values from 0 to 0
row cmfb_node_pm, met: 84.5838 deg (at least 60) at ff_cold_rc_high; 4 values from 84.584 to 87.619
row cm_static, met on the schematic: 8.716881 mV (at most 20) at ss_cold_rc_typ; 4 values from 2.86 to 8.7169
row tune_done, met on the schematic: 2.04229 us (at least 2.03, at most 2.085) at ff_cold_rc_high; 4 values from 2.0423 to 2.0435
row tune_cm_step, met on the schematic: 30.1569 mV (at most 50) at ff_cold_rc_high; 4 values from 10.92 to 30.157
row tran_settle_vs, met on the schematic: -0.0249887 % (at least -0.05, at most 0.05) at ss_cold_rc_low; 4 values from -0.024989 to 0.0068278
row tran_settle_vcm, met on the schematic: -0.00361351 mV (at least -5, at most 5) at ff_cold_rc_high; 4 values from -0.0036135 to 0.00032435
row tran_settle_vmid, met on the schematic: -0.115074 mV (at least -5, at most 5) at ss_cold_rc_typ; 4 values from -0.11507 to 0.022435
row tune_low, met on the schematic: -2.37244 % (at least -3, at most 3) at ff_cold_rc_high; 4 values from -2.3724 to 2.2015
row tune_high, met on the schematic: -1.65576 % (at least -3, at most 3) at ff_cold_rc_high; 4 values from -1.6558 to 0.74781
row tune_lock, met on the schematic: 2.37244 % (at most 10) at ff_cold_rc_high; 4 values from 0.58943 to 2.3724
row tune_settle_vs, met on the schematic: -0.0201853 % (at least -0.05, at most 0.05) at ss_cold_rc_typ; 4 values from -0.020185 to -0.0071903
row tune_settle_vcm, met on the schematic: -0.00322311 mV (at least -5, at most 5) at ss_cold_rc_typ; 4 values from -0.0032231 to 0.00066122
row tune_settle_vmid, met on the schematic: -0.239924 mV (at least -5, at most 5) at ss_cold_rc_typ; 4 values from -0.23992 to -0.07575
row tune_first_pass, missed on the schematic: -0.0903906 % (at least -0.05, at most 0.05) at ss_cold_rc_low; 4 values from -0.090391 to 0.025604, 3 outside
row tune_pd_current, met on the schematic: 35.2518 uA (at most 40) at ff_hot_low_vdd; 4 values from 29.955 to 35.252
row tune_supply, met on the schematic: 0.437461 % (at least -1, at most 1) at ss_cold_rc_typ; 4 values from -0.23467 to 0.43746
row tune_cmp_answer, met on the schematic: 1 (at least 1) at ss_cold_rc_typ; 4 values from 1 to 1
row tune_lock_supply, missed on the schematic: 2.21345 % (at least -1, at most 1) at ss_cold_rc_low; 4 values from 1.8475 to 2.2134, 4 outside
row tune_cmp_time, met on the schematic: 8.19268 ns (at most 10) at ss_cold_rc_typ; 4 values from 5.8628 to 8.1927
row tune_cap_ratio, missed on the schematic: 0.5459538 % (at least -0.3, at most 0.3) at ss_cold_rc_low; 4 values from -0.44811 to 0.54595, 3 outside
row tune_start, missed on the schematic: -0.311004 % (at least -0.1, at most 0.1) at ss_cold_rc_low; 4 values from -0.311 to 0.20754, 3 outside
row tune_master_pm, met on the schematic: 85.35712 deg (at least 55) at ss_cold_rc_low; 4 values from 85.357 to 87.736
Not a sign-off. Schematic of trim_drv, cap_bank, bias_tree, sf_buf, tune_ref and 3 more; runs in build/signoff/crossings.sim.gm_cell+cmfb_node+cap_bank+trim_drv+bias_tree+sf_buf+cm_offset+ac+cmfb+hd3+noise/spec
```
