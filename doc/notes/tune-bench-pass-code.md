# Bench tune: its own check hid the planted SAR-polarity fault

**Symptom.** In the CI run of commit 8360a5a, planted fault sar_polarity_tune (the SAR keeps a
trial bit when CMP is low) was not caught. Bench tune stopped with "the first pass kept 62 but
DONE wrote 63" before it printed any row, so row tune_lock, which the fault must fail, gave no
value.

**Cause.** The bench read each pass's code from the last trial code and CMP late in DECIDE, as
the right polarity keeps them (trial - 1 + CMP), and checked the first pass's against DONE's
code. With the polarity reversed that reading is wrong by construction, so the bench's
consistency check, not a row, caught the fault.

**Fix.** The bench now takes the first pass's code from DONE's write on the CODE pins, and the
second pass's from the trial lines just after EN_M falls, where the controller leaves the kept
code (TRACK is low by the second pass's end). Neither reading assumes the SAR's polarity
(commit a9c0919). With the planted bug applied to a copy, `signoff sim
signoff/vireo_ladder.toml tune --corner tt --samples 0` printed code 63 and row tune_lock missed
at 32.1% (gm_cell and cmfb_amp extracted, the rest schematic); without it, codes 24 and 24 and
every row as before. The CI runs of commits a9c0919, a278b7b and bf73348 caught all six planted
faults.
