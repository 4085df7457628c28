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
52.6 CPU-s. It is not applied yet: every corner must be checked first.

**Status.** A clean clone of commit a9c0919, run alone as `taskset -c 0,1 bash .ci/run` with an
empty HOME, printed 114.7 CPU-minutes in 57 min 51 s (core PASS, vireo_ladder OPEN): the cap
holds with 5 CPU-minutes to spare, and the aim of 60 is missed. Bench tran's eight ngspice runs
took 47.8 CPU-minutes in it by ngspice's own analysis times, so even two busy cores slow a run
against one on an idle machine. The tolerance lever above is the next step.
