# Tuned corner spread over the corners

The loop locks and the whole circuit tunes itself in bench tran at every corner, but the tuned
corner of bench tune misses its +-3% rows at the two 1.62 V corners. Three attempts, each a
`signoff sim signoff/vireo_ladder.toml tune --corner tt,ss_cold,ss_hot,ff_cold --samples 0` run
on 2026-12-24 (errors low range / high range):

| attempt | master | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | first cut | code 22, +3.0 / +2.5% | code 7, +10.3 / +10.5% | code 0, +9.0 / +8.9% | code 55, +0.5 / -0.2% |
| 2 | comparator latch clocked on the held node, banks at V1's final sizes | code 27, -3.0 / -3.5% | code 13, +0.7 / +0.8% | code 3, +3.6 / +3.5% | code 61, -4.5 / -5.2% |
| 3 | second bank re-trimmed, dV divider 50/122 (lock aimed at R0 + 0.5 at tt) | code 24, +0.4 / -0.1% | code 10, +5.3 / +5.4% | code 2, +5.4 / +5.2% | code 57, -1.3 / -2.0% |

Cause. In attempt 1 the comparator decided 2 to 3 ns before the strobe on a lagging preamp, so
it judged the node about 10 mV early (review case TL-2). In attempts 2 and 3 the comparator is
right at every corner (block bench tune_trial, cmp_ok), and what is left is the master itself.
Its lock code moves with the supply where the filter's right code does not: tune_trial's
crossing code is 24.6 at tt, 10.8 at ss_cold, 2.8 at ss_hot and 58.1 at ff_cold, against the
filter's right codes of about 24.2, 13.3, 4.9 and 54.6 (from the ac and node_cap runs at R0).
The filter's own corner against gm/C1 holds within +-0.7% over the four corners (fc C1 / gm from
benches ac, node_cap and gm_cell), so the error is in the master's integration. The review
measured 3.3% (1.8 V) and 3.9% (1.62 V) of the ideal 2T dV lost in the input switches and taps,
and found the rest of the supply dependence not located (TL-3).

Fix. Not found in this round. The next step is to take the master's non-replica parts out one
at a time in tune_trial at 1.62 V and 1.8 V, as TL-3 proposes, and then make the lost part
ratiometric or copy it into V1. The rows stay on signoff/pending with these figures; the coarse
row tune_lock (within 10%) holds at every corner.

## From the product's start

The three attempts above ran from a warm start: bench tune's operating point had the tuning
blocks powered up and settled, a state the product never has (review case TM-2). With every
controller line at 0 in reset, the same master started after a long power-down sets codes 25,
7, 3 and 58 (-0.75 / -1.24%, +10.3 / +10.5%, +3.6 / +3.5%, -2.1 / -2.7%), and bench tran,
started from its supply ramp, sets 23, 7, 1 and 58 (CI run of commit ba67187). At ss_cold the
pass now misses tune_lock's 10% as well. The cause is TM-1: in power-down tune_ref's VCM_M
divider is open, VCM_M rises to VDD, and it has not settled when the first trials are judged 13
periods after the enable. How long the master was off before the pass decides how far off it
is, so tune and tran differ by up to two codes. The fix (references kept at their working levels
in power-down, the settling count sized from their time constants) and the chopper of TL-3 are
the next issue's work.
