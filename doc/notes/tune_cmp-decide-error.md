# tune_cmp: the comparator sees less than tune_trial reads in DECIDE

**Symptom.** The review found the master's node moving in DECIDE: V_d rises about 3 mV in the
2 ns after STROBE, then falls while the comparator's delayed latch fires. Bench tune_trial reads
V_d - Vs 5 ns after STROBE and computes its crossing code from that reading, so we measured what
the comparator itself sees against it.

**How it was measured.** We used a scratch copy of the deck that signoff wrote for tune_trial at
each corner, with the code fixed at the lock code. A DC source in series with each comparator
input makes the comparator see V_d + vx, and the master's node is not touched. Twelve halvings of
vx over 6 mV either side of the 5 ns reading, one trial each, find the flip, and the comparator
sees V_d - Vs = -vx there. One corner takes 60 to 90 CPU-s.

| corner, code | latch clock after STROBE | V_d - Vs at STROBE | peak | at 5 ns (bench) | at latch clock | seen by the comparator | seen against the bench |
|---|---|---|---|---|---|---|---|
| tt, 24 | 5.45 ns | 0.75 mV | 4.07 mV | 2.96 mV | 2.83 mV | 0.75 mV | -2.21 mV, -0.53% of 2 Vs |
| ss_cold, 10 | 8.52 ns | 1.02 mV | 4.39 mV | 3.59 mV | 2.59 mV | 1.75 mV | -1.85 mV, -0.59% |
| ss_hot, 2 | 7.82 ns | 1.88 mV | 6.07 mV | 5.03 mV | 4.05 mV | 2.34 mV | -2.69 mV, -0.73% |
| ff_cold, 57 | 3.86 ns | 2.05 mV | 4.63 mV | 3.49 mV | 3.84 mV | 1.90 mV | -1.60 mV, -0.35% |

**Cause.** Three parts add up to the last column:

| corner | node's droop from 5 ns to the latch clock | common mode | preamp lag |
|---|---|---|---|
| tt | -0.13 mV | -0.03 mV | -2.05 mV |
| ss_cold | -1.00 mV | -1.08 mV | +0.23 mV |
| ss_hot | -0.98 mV | -0.37 mV | -1.34 mV |
| ff_cold | +0.35 mV | +0.16 mV | -2.11 mV |

The droop is the drift the review saw. It matters only where the RC clock delay is long
(ss_cold and ss_hot). The delay spreads from 3.9 to 8.5 ns over the corners.

The common-mode part is the comparator's own. Five ns after STROBE the master's node sits
-1.3, -30.3, -14.5 and +8.8 mV from the centre of VH and VL (tt, ss_cold, ss_hot, ff_cold). With
the inputs' common mode moved by those amounts, bench tune_cmp's offset search gives +0.03,
+1.08, +0.37 and -0.16 mV. The two pairs sit 200 mV apart, so pair 2's tail has 165 mV less
drain voltage (0.17 V at ss_cold). At ss_cold its current and gm are 3.4% and 3.1% below pair
1's (operating point of the block bench), and a common-mode input reaches the output as
(gm1 - gm2)/(gm1 + gm2) of twice itself. The block bench centres the inputs exactly, so it
never shows this.

The lag is the largest part. At tt the preamp's output is -78 mV at STROBE while V_d - Vs is
-2 mV: it trails the 4 mV/ns ramp by about 4 ns, against the 2.6 ns of its small-signal pole.
After STROBE it recovers by only about a factor 0.6 per ns, so at the latch clock it still
stands for a node about 2 mV lower. The comparator thus misses most of the node's last rise.
At ss_cold the late clock leaves the preamp time to catch up.

**What it does to the lock.** At every corner the comparator sees 0.42 to 0.49 code less than
the bench reads (the LSB is larger where the error is larger), so the loop settles about 0.45
code below tune_trial's code_cross (24.6 - 0.45 = 24.2 at tt). Bench tune runs
the comparator itself, so its rows include this. Only tune_trial's crossing code leaves it out,
and any aim of the dV divider taken from that code is off by about half an LSB. The spread over
the corners is 0.38% of 2 Vs, which is about 0.4% of the tuned corner.

**Tried.** Every figure is the comparator's view against the 5 ns reading, in % of 2 Vs. Sigma
is tune_cmp_offset over the row's 30 draws.

| variant | tt | ss_cold | ss_hot | ff_cold | sigma |
|---|---|---|---|---|---|
| as built | -0.53 | -0.59 | -0.73 | -0.35 | 0.813 mV |
| faster preamp, loads w=2 l=115 (pole 62 to 88 MHz at tt) | -0.19 | -0.34 | -0.33 | -0.10 | 0.828 mV |
| preamp outputs joined by a pfet (W=2) while CLK is low | +0.06 | -0.29 | -0.14 | +0.17 | 0.836 mV |
| pair 2's tail W=25 (see below) | -0.52 | -0.29 | -0.61 | -0.41 | 0.809 mV |
| outputs joined and pair 2's tail W=25, as now in the cell | +0.07 | +0.02 | -0.02 | +0.11 | 0.836 mV |
| master's node held in DECIDE, comparator as built | -0.56 | -0.49 | | | 0.813 mV |
| node held, outputs joined | -0.01 | -0.21 | | | 0.836 mV |
| node held, outputs joined, faster loads | +0.01 | -0.15 | | | |

The node was held in a scratch copy of the master whose chopper turns its crossed switches on
in B alone (gates on BE and BEN in place of XE and SE), so that the cell leaves the node in
DECIDE. That node holds within 0.1 mV over the 3.5 ns to the latch clock at ss_cold, but its
V_d at 5 ns is 1.3 mV lower at tt (the cell's tail of integration goes too), so the codes move. It was not run through
RESET into tune_start. Joining the preamp's outputs removes the lag, because the preamp then
starts from zero at STROBE and settles onto the node as it is. Its settled gain at the latch
clock drops, though (sigma 0.836 mV), and while STROBE is low it takes the Miller part off the
pairs' gates (511 to 471 fF a side at tt, ac deck of the comparator alone), which moves row
tune_cap_ratio. In the scratch runs its two devices sat before the loads, which reshuffles the
later devices' draws. In the cell they sit last, with the wider tail, and the row reads 0.836 mV
there too.

**Fix.** The preamp's outputs are joined by a pfet (W=2) while CLK is low. The preamp then
starts from zero at STROBE and settles onto the node as it is, so a short delay costs gain but
never shifts the threshold. Pair 2's tail is also 4% wider (W=25), so that the pairs' gm
match at their own drain voltages. The common-mode conversion then falls from 36 to at most
12 uV/mV over the corners (block bench with the inputs' common mode moved by 30 mV). Against the
5 ns reading the comparator now sees +0.07% of 2 Vs at tt, +0.02% at ss_cold, -0.02% at ss_hot
and +0.11% at ff_cold, a spread of 0.13% against 0.38%.

The costs, from signoff sim runs of the block benches with the fix in the cell:

| figure | before | after |
|---|---|---|
| tune_cmp_offset, row's draws, tt | 0.813 mV | 0.836 mV |
| tune_cmp time_ns, ss_cold | 9.73 ns | 9.77 ns |
| tune_cmp idd_ua, tt | 76.4 uA | 77.4 uA |
| tune_trial idd_cmp_ua, tt | 59.9 uA | 60.6 uA |
| comparator's load on the node, tt / ss_cold | 472 / 542 fF | 449 / 520 fF |
| tune_cap_ratio, tt / ss_cold | -0.44 / +0.04% | -0.77 / -0.25% |
| tune_trial code_cross, tt / ss_cold / ss_hot / ff_cold | 24.62 / 10.84 / 2.83 / 58.23 | 24.84 / 11.12 / 3.23 / 58.38 |

The load falls because the joined outputs take the pairs' Miller part off the node during A and
B, the state that tune_cap_ratio measures. It falls by the same 22 to 23 fF at both corners, so
the master's second bank can take it back without widening that row. The crossing codes move
with the load, and tune_trial's comparator check holds at all four corners.

Bench tune from the product's start (one pass, no samples) gives the same codes with the old and
the new cell at tt (25, -0.75 / -1.24%), ss_hot (3, +3.61 / +3.50%) and ff_cold (58, -2.08 /
-2.74%). At ss_cold the code goes from 7 (+10.33 / +10.46%, over tune_lock's 10%) to 11 (+3.73 /
+3.81%). Either change alone still gives 7 there, so one of the pass's early decisions at
ss_cold was wrong by both the lag and the common mode. Which trial it was has not been traced.

**Open.** The node still droops after the 5 ns reading, by up to 1 mV where the RC delay is
long. Holding it in DECIDE (tune_master) is the step left, and it was run only without the
tail change (table above). The node's
common-mode error against VH and VL (-30 mV at ss_cold) belongs to the master and tune_ref,
and the comparator now takes it at 4 uV/mV there.
