# tune_start: the reset lines are still settling at ss_hot, code 63

**Symptom.** Bench tune_start (V_d at the end of RESET against -Vs, limit +-0.1% of 2 Vs, worst
of codes 0, 24 and 63) reads -0.07% at tt, -0.18% at ss_cold, +0.40% at ss_hot and -0.11% at
ff_cold with the new output chopper and the 46/118 divider (before them: -0.07, -0.19, +0.37
and -0.12%).

| corner | code 0 | code 24 | code 63 |
|---|---|---|---|
| tt | -0.064% | -0.067% | -0.025% |
| ss_cold | -0.185% | -0.161% | -0.001% |
| ss_hot | +0.020% | +0.077% | +0.401% |
| ff_cold | -0.076% | -0.094% | -0.109% |

**Cause.** Two parts. At code 0 the node has settled, and what is left is static (-0.19 to
+0.02%): the reset input (VRN, VRP one divider unit either side of VMID) matches the cell's
output conductance at one node gain only. At ss_hot, code 63 (node about 16 pF a side), the
lines themselves have not settled: from a plain ngspice run of the deck that signoff wrote,
VH - VL drops from 184.7 to 126 mV as RESET dumps the node's charge into them and comes back
with about 10 ns, since VH can only rise through its 250 uA source. At the end of RESET the
lines are still 1.09 mV short, and the node lags them by another 0.39 mV (the reset switches'
time constant times the lines' slope): +1.48 mV in all, +0.40% of 2 Vs.

**Attempts.** Three, each at the corners named, none kept:

1. Finer reset taps: the divider in units of half the length (res_high_po w=10 l=1, 72 + 92 +
   72 units, the same ratio), so VRP and VRN sit half as far from VMID. Every corner moved by
   about +0.1%: +0.079% (tt), +0.106% (ss_cold), +0.528% (ss_hot) and +0.023% (ff_cold). The
   tap only shifts the static part, and the spread between ss_cold, code 0, and ss_hot, code 63
   (0.59%) stays.
2. Both followers' sources 1.5 times larger (VH 375 uA, VL 225 uA): ss_hot +0.172% (code 63),
   ss_cold -0.131% (code 0). The spread falls to 0.30%, for about 200 uA more while tuning.
3. VH's source alone twice as large (500 uA, VL 150 uA): ss_hot +0.262% (code 63), ss_cold
   -0.247% (code 0). The static levels move with the unequal currents.

The best is attempt 2, still outside +-0.1% at both corners it ran, and over the plan's current
for the followers. Closing it needs the VH line to source the node's charge faster than its
current source can (a follower that drives both ways), which is a change to the followers, not
to the taps.
