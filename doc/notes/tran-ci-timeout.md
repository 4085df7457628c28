# Bench tran timed out in CI

Symptom: in the clean-clone `.ci/run` of commit 6775e83, bench tran had not finished after its
30 minutes at any corner, so rows func_tt, func, startup, idd, tune_done and tune_cm_step gave no
value and the run ended SIGNOFF FAIL.

Cause: the whole circuit with the loop is about twice the filter's size (trim arrays, trim_drv,
the master with its dummy cells, the logic's buffers), and d_cosim's clock edges add timepoints:
one range takes about 12.5 min at tt on a lightly loaded machine. In that CI run the eight tran
processes shared the 8 cores with bench tune's 64 runs and, for 20 minutes, with a crossings
run, which pushed every corner past 30 minutes.

Fix: CLK stops in a low phase 0.9 us after DONE in the tran deck (nothing in the logic moves
after DONE with TRACK low), and the time-out of benches tran and tune is 100 minutes. Bench tran
then ran alone at the four corners in 19 minutes (`signoff sim signoff/vireo_ladder.toml tran
--corner tt,ss_cold,ss_hot,ff_cold --samples 0`, 2026-12-24) and met its rows. The CPU time
itself is review case TL-8 and stays open.
