# tune_master: the capacitance ratio fell at the slow corners after the references' power-down

**Symptom.** After the merge of the tuning blocks' power-down, row tune_cap_ratio read -0.30%
(tt), -0.79% (ss_cold), -0.67% (ss_hot) and +0.04% (ff_cold), against -0.29, -0.12, -0.57 and
-0.05% on the tree before it. The row is the worst of codes 0, 24 and 63, and code 0 is the
worst at every corner.

**How it was found.** We used scratch copies of the deck that signoff wrote for
tune_cap_ratio at each corner, with the cells swapped or edited as the table says, and read the
operating point of the same deck. The comparator's share is the master's capacitance with and
without the comparator on the node (code 0). V1's gate loads are V1's capacitance less the same
with the inputs of its two loading cells moved off V1 onto 1 H chokes (their DC level kept).

| tt / ss_cold / ss_hot / ff_cold | row |
|---|---|
| tree before the power-down (both blocks) | -0.29 / -0.12 / -0.57 / -0.05% |
| new tune_master, tune_ref from before | -0.31 / -0.14% (tt, ss_cold only) |
| tune_master from before, new tune_ref | -0.29 / -0.78% (tt, ss_cold only) |
| as merged | -0.30 / -0.79 / -0.67 / +0.04% |
| as merged, VMID, VH and VL all moved down to VCM_M | -0.35 / -1.11 / -0.79 / +0.03% |

So the change came with tune_ref, and tune_master's power-down (tail switch, hold switches,
HE's gating, the cell's body on TS) moves the row by about 0.02%. TS sits at 0.13 mV.

**Cause.** The bench holds the node at V_d = 0 with VH and VL on the comparator's reference
gates, so each preamp pair sits half of VH - VL from balance and the comparator's input load
depends on VH - VL. Before the change, the old corrector was out of range in this operating
point at the slow corners (VMID 119 mV above VCM_M at ss_cold) and VH - VL was only 155 mV at
ss_cold and 184 mV at ss_hot (222 and 242 mV now, as tune_trial reads them). The squeezed pairs loaded the node more, which flattered the
row at those corners:

| per side, code 0 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| VH - VL before / now | 207 / 219 mV | 155 / 222 mV | 184 / 242 mV | 226 / 191 mV |
| comparator's load before | 449 fF | 521 fF | 471 fF | 436 fF |
| comparator's load now | 446 fF | 474 fF | 457 fF | 441 fF |
| twice V1's gate loads now | 446 fF | 474 fF | 465 fF | 434 fF |
| output chopper | 323 fF | 310 fF | 328 fF | 316 fF |
| master short of 2 C1 - u | 21 fF | 59 fF | 51 fF | -3 fF |

With VH and VL where they belong, the comparator stands in for V1's gate loads within 8 fF at
every corner. The rest of the row is the chopper's share. Its 0.31 to 0.33 pF a side is nearly
constant over the corners, but wfb took it back out of the second bank's MIM, which moves
with the cap corner. The master is then short by about 30 fF more at cap high than at tt, and
about 20 fF less at cap low.

The node's common mode is not the cause. Powered up, VMID sits 33, 85, 62 and 8 mV above
VCM_M (tt, ss_cold, ss_hot, ff_cold) and the node 38 to 75 mV above V1's common mode. Moving
VMID, VH and VL down together by those amounts makes the row worse, not better (table above),
mostly because the master's own parasitics lose capacitance at the lower common mode (22 fF a
side at ss_cold without the comparator, against 3 fF for the comparator).

**Fix, partial.** wfb goes from 14.345 to 14.435, which centres the row: +0.08% (tt), -0.40%
(ss_cold), -0.29% (ss_hot) and +0.42% (ff_cold), and +0.07, -0.41, -0.29 and +0.41% with the
divider below. The spread of 0.82% can't be taken out with
wfb and the replica alone, because only about 34 fF a side of the replica is plain
capacitance (the ESTIMATE wiring). Taking the chopper's share from a capacitance that does not
follow the cap corner needs about 0.25 pF of it, which the master does not have outside its
MIM. The row stays open with these records.

**The lock's aim.** Bench tune_trial's crossing code and bench tune's code (from the long
power-down) and tuned corner, low / high, at the four corners without samples:

| corner | right code | wfb 14.345, 46/118 | wfb 14.435, 46/118 | wfb 14.435, 56/144 |
|---|---|---|---|---|
| tt | 24.15 | 25.09, 25: -0.75 / -1.24% | 24.87, 25: -0.75 / -1.24% | 24.54, 24: +0.43 / -0.09% |
| ss_cold | 13.53 | 14.95, 15: -2.03 / -1.99% | 14.74, 14: -0.72 / -0.66% | 14.46, 14: -0.72 / -0.66% |
| ss_hot | 5.10 | 6.51, 6: -1.38 / -1.52% | 6.30, 6: -1.38 / -1.52% | 6.04, 6: -1.38 / -1.52% |
| ff_cold | 55.14 | 55.61, 55: +0.51 / -0.25% | 55.38, 55: +0.51 / -0.25% | 54.94, 55: +0.51 / -0.25% |

The right codes are those of the note on the chopper's resistance. The new wfb moves every
crossing down by 0.21 to 0.23 code, and the divider's step to 56/144 (OUTER 44, INNER 56, 0.24%
lower) by another 0.26 (ss_hot) to 0.44 code (ff_cold). The loop sets a code at or above
floor(code_cross): 25 at tt from 24.87 and 55 at ff_cold from 54.94.

The divider can't centre every corner, because with the new wfb the crossing stands 1.20
code above the right code at ss_hot and only 0.24 above it at ff_cold, much as the capacitance
ratio's spread says. The loop reads at least 0.06 code (ff_cold) and up to about 0.4 code (tt)
above tune_trial's crossing, so taking ss_hot to code 5 (about -0.2 / -0.4%) needs its crossing
near 5.7, about 0.3% more off the divider, and ff_cold's crossing then falls to about 54.5, which
sets 54 (about +1.7 / +0.9%). So 56/144 puts tt on its right code and leaves ss_hot's -1.52%
the worst. Note that ff_cold then sits within 0.1 code of a step and ss_hot 0.04 above one, so
a mismatch sample can move either by one code (to about +1.7% or -0.4%).
