# tune_cmp: the offset row is held by the preamp pairs' area

**Symptom.** Row tune_cmp_offset reads 0.813 mV against its limit of 0.7 mV (bench tune_cmp,
30 mismatch samples at tt, the row's own seed). It read 0.72 mV before the enable inverters
changed the order in which the devices draw their mismatch.

**Cause.** The kit's MOSFETs draw a threshold shift of A/sqrt(w l mult) and its resistors a sheet
resistance of the same form, so in a scratch copy of the cell we put mult=1e12 on every instance
but one group. Each group then keeps exactly the draws it has in the row's 30 samples:

| group (mismatch on, the rest off) | sigma over the row's 30 samples |
|---|---|
| preamp pairs xm1a, xm1b, xm2a, xm2b | 0.702 mV |
| latch input pair | 0.225 mV |
| latch cross-coupled nfets | 0.160 mV |
| preamp loads | 0.117 mV |
| latch tail and reset devices | 0.039 mV |
| latch cross-coupled pfets | 0.008 mV |
| preamp tails | 0.001 mV |

The pairs' part is (Vt1a - Vt1b) - (Vt2a - Vt2b) to within 7 uV in every sample (the four
thresholds printed at each sample's operating point), so the two pairs add. At 3.36 mV um over
12 um each device has 0.28 mV and the pairs should give 0.56 mV, but the row's draws put 0.29 to
0.39 mV on single devices, so they alone read 0.70 mV. The same design with other seeds
(`signoff sim ... tune_cmp --corner tt --samples 30 --seed 2`, then `--seed 3`) reads 0.576
and 0.538 mV. The 90 samples of the three seeds give 0.654 mV, and the groups above add up to
an expected 0.64 mV.

The pairs' area can't grow, because their gates stand in for V1's gate loads in the master's
replica (review case RX-1). They load the master's node with 472 fF a side at tt and 542 fF at
ss_cold, measured in bench tune_cap_ratio's deck as the master's capacitance at code 0 with and
without the comparator on it. V1's own gate loads are 431 to 473 fF. Over geometries the load is
about 3.5 fF per um2 of pair gate area whatever the inversion level (scratch ac deck of the
comparator alone at 19.2 MHz, tt: W/L 48/3 gives 511 fF, 24/6 499 fF, 32/6 658 fF, 24/9 744 fF,
96/3 990 fF). So sigma times sqrt(C) is fixed for the pairs, and at 472 fF they give 0.56 mV.
A comparator at 0.6 mV would need the rest under 0.2 mV.

**Attempts.** Each on the row's 30 draws at tt. The time is bench tune_cmp's time_ns at
ss_cold, idd the block bench's idd_ua at tt, and the load is measured as above.

| attempt | sigma | offset without mismatch | time_ns, ss_cold | idd_ua, tt | load tt / ss_cold |
|---|---|---|---|---|---|
| as built | 0.813 mV | -0.001 mV | 9.73 ns | 76.4 uA | 472 / 542 fF |
| 1. reference-side devices (xm1b, xm2b) W=96 L=6, four times the area at the same W/L | 0.704 mV (pairs alone 0.545) | -0.620 mV (-0.289 at ss_cold) | 9.69 ns | 76.4 uA | 509 / 565 fF |
| 1b. as 1, input devices W=44 | 0.751 mV | -0.557 mV (-0.162 at ss_cold) | 9.70 ns | 76.4 uA | 474 / 524 fF |
| 2. preamp at 2 x 20 uA into 28.5 kOhm loads (w=2 l=172), gain 4.4 to 4.9 | 0.802 mV | -0.001 mV | 9.92 ns | 59.8 uA | 461 / 529 fF |
| 3. latch cross-coupled devices W=16 L=0.5 | 0.801 mV | -0.001 mV | 10.06 ns | 79.0 uA | |
| 4. each pair in its own p-well (deep n-well) with its body on its source, 150 fF well junction ESTIMATE, pairs W=56 | 0.765 mV | -0.001 mV | 9.69 ns | 76.9 uA | 454 / 549 fF |

In attempt 1 the currents still split evenly at balance, so the tails' mismatch still cancels,
but the two pairs sit 200 mV apart in common mode and the difference between the L=3 and L=6
devices no longer cancels between them. Attempts 2 and 3 only trim the rest, and each costs
decision time at ss_cold, where 0.27 ns is left. Attempt 4 ties each pair's body to its source, so
that the gates' capacitance to the body follows the input as the gate-source part does (393 /
476 fF a side at W=48), and the area that this frees buys 6% of sigma. It is also
the best figure, but its load spreads further over the corners than V1's (18 fF lower at tt,
6 fF higher at ss_cold), which widens row tune_cap_ratio.

The preamp takes 52.5 uA of the block bench's 76.4 uA at tt, the latch 12.4 uA, the clock and
enable gates 5.8 uA and the delay inverters 4.7 uA (the same run with each group's pfets on a
supply of their own). The current can't drop to 50 uA without a slower preamp, and a slower
preamp costs decision time and lags the node further (see the note on the comparator in
DECIDE).

**Status.** Apart from the output equalizer and the wider tail of pair 2 (see the note on the
comparator in DECIDE), the cell stays as built. With them, the row reads 0.836 mV on
its own draws, because the equalizer costs some settled gain when the latch fires. Seeds 2 and 3
read 0.599 and 0.559 mV, and the 90 samples give 0.676 mV against 0.654 before. The new devices
are placed last in the cell so that every other device keeps its draw. Placed with the clock
gates, the same netlist read 0.590 mV with a mean of -0.244 mV, from the reshuffled draws alone.
On its own draws the row can't go under 0.7 mV while the pairs' load stays at V1's, so it
stays open with these records. Lowering it for real takes an offset-cancelled front end or a
stand-in for V1's gates other than the comparator's pairs.
