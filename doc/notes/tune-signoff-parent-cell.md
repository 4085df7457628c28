# signoff: tune_master listed as a leaf duplicated its children

**Symptom.** Bench tune_cap_ratio stopped in ngspice with "Mismatch: 18 formal but 6 actual
params" on every cap_bank instance.

**Cause.** tune_master was in the configuration's [library] cells list, but it instantiates
gm_cell, cmfb_amp, cap_bank and trim_drv, which are listed too. signoff wrote each child twice
into the run's cells file. Listed, a parent also hides its children's layout, so the master
would have simulated gm_cell and cmfb_amp as schematics.

**Fix.** Only the leaves tune_ref and tune_cmp are listed. Each bench includes
cells/tune_master.sp, as the filter's benches include cells/vireo_filter.sp, and the master's
gm_cell and cmfb_amp now simulate their extraction.
