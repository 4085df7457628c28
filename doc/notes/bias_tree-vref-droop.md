# bias_tree: VREF moves 4.9-6.9 mV under the 0.5 uA datasheet load

**Symptom.** Bench bias_tree, 0.5 uA drawn from VREF: `vref_err_mv` = -5.87 (tt), -6.46
(ss_cold), -6.86 (ss_hot), -4.89 (ff_cold). With no load the error is below 1e-10 mV at every
corner (the divider's ratio is exact: five identical res_high_po units, 3 below VREF and 2 above).

**Cause.** A passive divider's source resistance is 0.24 R_total, and the current budget fixes
R_total: bias tree and VREF together may take 60 uA at 1.8 V, of which the NMOS and PMOS unit
branches take 20 uA, leaving about 40 uA (R_total >= 45 kOhm, source resistance >= 10.8 kOhm).
The divider as built takes 37 uA (R_total 49 kOhm, `vref_rout_kohm` 11.7 at tt, 13.7 at ss_hot,
where res_high_po is high and hot). 0.5 uA x 11.7 kOhm = 5.9 mV. Mismatch of the five units adds
a sigma of 0.48 mV at tt (8 samples). A 3 mV error would need
R_total of about 24 kOhm, 75 uA in the divider alone.

**Fix.** Not fixed in the block: it stays within the current budget (57 uA at tt). Either the
datasheet states a DC load limit of 0.25 uA on VCM (3.4 mV at ss_hot), or the budget gives the
divider about 75 uA. VREF's only users in the filter are gates (the CMFB references and the
driving stage's input common mode), so the filter itself loads it with no DC current.
