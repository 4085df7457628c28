# CI's CPU time grows with the load on the machine

**Symptom.** A clean clone of commit 8360a5a, run as `taskset -c 2-6 bash .ci/run` while a second
clone ran pinned to cores 0 and 1, printed 161.9 CPU-minutes (39 min wall), against the cap of
120. The same two side-by-side runs had printed 101.2 and 105.4 CPU-minutes on commit ba67187.

**Cause.** Part of it is the work added since: 15 more CPU-s a mismatch sample of bench tune
(about 60 CPU-s now, over 60 samples), the tuned corners and the supply decks of bench tune, and
a sixth planted fault (settle_quarter), which reruns bench tune at the four corners. The larger
part is the load. Bench tran's deck at tt, low range, took 165 CPU-s alone on one core (plain
ngspice on the deck that the CI run wrote), and 437 to 505 CPU-s a range in the CI run with
seven of the eight cores busy. The cores are not shared threads (one thread a core), so the
slowdown is the memory system's, and CPU time is not a fixed property of a bench on this machine.

**What was tried.** On bench tune's loop deck of one mismatch sample (tt, plain ngspice on one
core), vntol 1e-5 and abstol 1e-10 beside the present reltol 2e-3 took 35.8 against 44.0 CPU-s,
with the node within 0.034 mV of the default at every strobe and the same code; method=gear took
52.6 CPU-s.

**Two runs of the same work.** A clean clone of commit a9c0919, run alone as `taskset -c 0,1
bash .ci/run` with an empty HOME, printed 114.7 CPU-minutes in 57 min 51 s. A clean clone of
commit a278b7b, which changes only documents and signoff/pending against a9c0919, run the same
way and also alone, printed 125.9 CPU-minutes in 63 min 24 s, over the cap. Both ended core
PASS and vireo_ladder OPEN. Bench tran's eight ngspice runs took 47.8 and 47.5 CPU-minutes by
ngspice's own analysis times, so the spread lies in the other benches. With two runs a tenth
apart on the same work, 115 CPU-minutes is no margin.

**Lever applied.** The tolerance lever, applied to bench tune's loop deck and to bench tran's deck in commit
bf73348 after `signoff sim signoff/vireo_ladder.toml tune tran --corner
tt,ss_cold,ss_hot,ff_cold --samples 0` and `signoff sim ... tune --corner tt,ss_hot --samples
30` on eight cores, compared row by row with the CI run of a278b7b. The codes at the four corners
are the same in both benches. Every row moved by less than its printed digits matter: the
settling rows by at most 0.004 mV and 0.0004% of 2 Vs, tune_first_pass by at most 0.007%,
tune_cm_step by 0.11 mV, the gain by 0.00001 dB. One of the 60 mismatch samples (ss_hot sample
6) moved by a code, 0.61 to 1.14%, and the row's range stayed 0.28 to 1.23% (tt) and 0.10 to
1.65% (ss_hot). Bench tran's eight decks took 1931 CPU-s on eight cores with the lever; the 2105 CPU-s beside it
came from a run whose controller differed (the reverted attempt of the first-pass note), so the
lever's saving on bench tran is not shown, and in the two-core CI it took 48.5 against 47.5
CPU-minutes.

**Status.** A clean clone of commit bf73348, run the same way and alone, printed 119.1
CPU-minutes in 60 min 4 s (core PASS, vireo_ladder OPEN, faults 6 of 6). Bench tran's decks took
48.5 CPU-minutes there by ngspice's analysis times against 47.5 before, so the lever's share is
smaller than the run-to-run spread on two busy cores. The cap holds in that run by 0.9
CPU-minutes, which is less than the spread, and the aim of 60 is missed: the budget stands on
signoff/pending (ci_budget). A clean clone of commit 3bb7fe2 (documents only after bf73348), run
the same way and alone on 2026-12-26, printed 156.8 CPU-minutes in 79 min 10 s (core PASS,
vireo_ladder OPEN, faults 6 of 6), over the cap; bench tran's decks took 59.4 CPU-minutes there
against 47.5 to 48.5. The cause of that rise was not found and nothing was changed for it. Further levers not yet tried: bench tune's ac deck at the code (run
twice, in both ranges, for every sample), and the supply decks of the nominal runs.
