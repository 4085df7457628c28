# tune_master: the output chopper's on-resistance took gm from the node

**Symptom.** The lock moved 3.4 codes between 1.62 and 1.8 V at tt (review case TL-3), and
bench tune_trial's crossing code sat -2.5 to +3.5 codes off the filter's right code over the
four corners.

**Cause.** The chopper's transmission gates (nfet_01v8_lvt W=1, pfet_01v8_lvt W=2) stand in
series between the cell's output conductance go and the node, so the node gets gm/(1 + go R) in
phase A and in phase B alike, and chopping does not cancel it. From the devices' gds in bench
tune_trial's deck, R reached 4.7 kOhm over phase A at tt and 6.6 to 11.7 kOhm at ss_cold and
ss_hot. The dV divider's 50/122 had been trimmed to absorb the loss at tt only.

**Fix.** The chopper is now nfet_01v8_lvt W=16 nf=4 and pfet_01v8_lvt W=64 nf=8. At 1.62 V the
node's common mode (about 1.0 to 1.1 V) leaves the nfet little overdrive, so the pfet carries
most of the current. Its gates are driven by the NOR of R and PHA and three inverters, the last
two pfet W=16 and nfet W=8, so SE and XE switch in 0.1 to 0.2 ns (10-90%) at ss_cold and
ss_hot. The largest R over phases A and B, read from the devices' gds (bench tune_trial's
chop_r_ohm and chop_r_162_ohm), and go R at the end of DECIDE (chop_gor_pct) are below.

| corner | R at the corner's supply | R at 1.62 V | go R |
|---|---|---|---|
| tt | 124 Ohm | 182 Ohm | 0.14% |
| ss_cold | 209 Ohm | 224 Ohm | 0.23% |
| ss_hot | 230 Ohm | 230 Ohm | 0.27% |
| ff_cold | 70 Ohm | 143 Ohm | 0.07% |

**Second bank.** The new chopper adds 308 to 322 fF a side to the master's node (tune_cap_ratio,
code 0, the four corners), and unlike a MIM capacitor it hardly moves over the corners. Before
the change tune_cap_ratio read -0.44% (tt), +0.04% (ss_cold), -0.47% (ss_hot) and -0.49%
(ff_cold), worst of codes 0, 24 and 63. We tried three ways of taking the chopper's share back:

1. wfb from 14.95 to 14.00, MIM out for the chopper's capacitance: +0.12, +0.07, -0.31 and
   +0.50%. The MIM taken out moves 11% with the cap corner and the chopper does not.
2. The five cells' drain devices of the replica taken out altogether (a test, not kept), to
   learn their share: 143 to 169 fF a side, which moves with the cap corner much as MIM does.
3. The replica's ESTIMATE of the five cells' output wiring to ac ground (104 fF a side, a plain
   capacitor like the chopper's nearly constant one) taken out, and wfb at 14.35: +0.06, +0.19,
   -0.20 and +0.25%. A linear fit of the three runs put the best wfb at 14.345, which gives
   +0.04, +0.17, -0.22 and +0.23% (kept). 0.01 um of wfb moves every corner by 0.04%.

The spread between ss_cold and ss_hot (0.39%) was there before the chopper changed.

**dV divider.** dV/Vs goes from 50/122 to 46/118 (OUTER 36, INNER 46), aimed so that tt's
crossing code sits about 0.5 above the filter's right code, because the SAR keeps the largest
code with V_d above Vs and so locks at floor(code_cross). The right code was taken fresh from
bench tune's ac deck at the two codes either side of it, at the corner's supply, as the code at
which each range's corner reaches 9.6 or 19.2 MHz (linear between the two codes), low / high:
24.37 / 23.93 at tt, 13.51 / 13.55 at ss_cold, 5.14 / 5.05 at ss_hot, 55.57 / 54.71 at
ff_cold. The table gives their mean.

| corner | right code | code_cross before | with the chopper, 50/122 | with 46/118 |
|---|---|---|---|---|
| tt | 24.15 | 24.62 | 28.96 | 24.74 |
| ss_cold | 13.53 | 10.84 | 18.12 | 14.55 |
| ss_hot | 5.10 | 2.83 | 9.22 | 6.08 |
| ff_cold | 55.14 | 58.23 | 61.37 | 55.37 |

floor(code_cross) is the nearest code at tt, ss_cold and ff_cold (24, 14, 55) and one above it
at ss_hot (6 against 5). At those codes the filter's corners are +0.43 / -0.09% (tt), -0.72 /
-0.66% (ss_cold), -1.38 / -1.52% (ss_hot) and +0.51 / -0.25% (ff_cold). The next step of the
divider (56/144, 0.24% lower) would move every crossing down by 0.2 to 0.3 code and leave
ss_hot and ff_cold within 0.1 code of a step, so 46/118 stays.

**The lock over the supply.** Bench tune_trial now also runs codes 16 and 32 at 1.62 and
1.98 V (every block's supply and the logic's levels moved; a supply the corner already has is
not run again) and prints the lock's move in % of C with its located terms (run at the four
corners):

| corner | supply_move | references | switches and taps | chopper | comparator | rest |
|---|---|---|---|---|---|---|
| tt | +2.00% | -0.04% | +0.58% | +0.13% | +0.37% | +0.97% |
| ss_cold | +2.36% | -0.07% | +0.80% | +0.11% | +0.44% | +1.07% |
| ss_hot | +2.01% | -0.06% | +0.64% | +0.15% | +0.43% | +0.84% |
| ff_cold | +1.97% | -0.10% | +0.59% | +0.10% | +0.46% | +0.92% |

The chopper's term is now 0.1 to 0.15%. The switches' term includes the chopper's timing
against the input's edge: at tt the chopper flips 0.21 ns before the input crosses zero at
1.62 V and 0.15 ns before at 1.98 V, about 0.13% of the term. The comparator's term is the
charge that its input pairs draw from the node, 3.7 to 5.6% of the node's charge, which falls
as the supply rises. A first cut held the comparator's supply at 1.62 V in a 1.98 V trial
instead and read +0.46% at tt, but that puts the comparator's pairs under a node common mode
of 0.6 x 1.98 V on a 1.62 V supply, a state the product never has, so the bench reads the
charge.

Most of this move is not an error, because the filter moves with it. Bench tune's ac deck (the
whole of vireo_ladder, the code held static) at each corner's lock code, with only the supply
changed, gives the filter's own move from 1.62 to 1.98 V at a fixed code. The tuned corner moves
by the filter's move less the lock's:

| corner (code) | filter, low range | filter, high range | lock | tuned corner, low / high |
|---|---|---|---|---|
| tt (24) | +2.04% | +2.14% | +2.00% | +0.04% / +0.14% |
| ss_cold (14) | +1.81% | +1.98% | +2.36% | -0.55% / -0.38% |
| ss_hot (6) | +1.89% | +2.05% | +2.01% | -0.12% / +0.04% |
| ff_cold (55) | +2.14% | +2.17% | +1.97% | +0.17% / +0.20% |

At tt the filter's corners at code 24 are 9.542 / 18.975 MHz at 1.62 V and 9.737 / 19.381 MHz
at 1.98 V. The rest, about 0.9%, is what the replica shares with the filter: the cell's gm and
the node's own capacitance over the supply. Bench tune at tt (the loop and the ac deck) gives
codes 24, 25 and 25 at 1.62, 1.8 and 1.98 V, and tuned corners of -0.60 / -1.17%, -0.75 /
-1.24% and +0.20 / -0.26% (low / high), within one LSB of each other.

**Comparator answers.** At the new lock codes the check cmp_ok fails at ss_hot and ff_cold: the
comparator answers 0 with V_d 0.73 mV (ss_hot, code 6) and 0.99 mV (ff_cold, code 55) above Vs
at the bench's reading, 5 ns after the strobe edge. The latch's delayed clock (CKL) rises 7.8 ns
after the edge at ss_hot and 3.9 ns after it at ff_cold, because its RC delay follows the
res and cap corner. At ss_hot the node has fallen by then (0.2 to 0.3 mV/ns in DECIDE, the
cell's go with the inputs at VMID) to 0.24 mV below Vs, so the answer is right for the node the
latch sees. At ff_cold the node is still 1.52 mV above Vs when CKL rises, so there the preamp
has not yet caught up with the end of the ramp. Either way the comparator's threshold moves by
about 1 mV (a quarter of an LSB) against the bench's reading over the corners. This is open: it
is the comparator's timing, and the check's reading instant and 0.5 mV band do not follow it.
Before the chopper changed the check passed at every corner, with other lock codes.

**Bench cost.** Bench tune_trial took 29 CPU-s at tt and 133 CPU-s over the four corners
before, and 50 to 57 CPU-s at tt and 182 CPU-s over the four corners now (four more trials at
tt, two at the other corners). At half the largest step (0.25 ns) at tt the figures are
unchanged within 0.015%: code_cross 24.741 against 24.742, supply_move_pct 2.001 against 2.002,
move_switch_pct 0.596 against 0.581, move_ref_pct -0.054 against -0.044, chop_r_ohm 124.2 both.

**Bench tune from the product's start.** With these changes bench tune sets code 32 at ss_cold
(-21.0 / -21.0%), where the same tree without them set 7 (+10.3 / +10.5%, review case TM-1); at
ss_hot and ff_cold it sets 6 and 55, as floor(code_cross) says. At ss_cold the first trial
(code 32) comes while VCM_M is still at 1.205 V and the node's common mode at 1.31 V, against
about 1.0 V settled. V_d is 35 mV below Vs there (79 mV below before the change). The
preamp, whose pairs sit far from balance at that common mode, gives only -17 mV (OP - OM)
until the latch clock rises, and +11 mV 0.2 ns later, when LX1 - LX2 is -62 mV: the latch's
kickback turns the preamp's output over, the latch answers "above" and the SAR keeps bit 5
(plain ngspice runs of the loop deck that signoff wrote, ended at 1.1 us). This is open: it
needs the references settled before the first trial (TM-1), and the comparator's kickback
against a small preamp output is worth a look of its own.

**The tuned corner over the supply (TL-3's row).** The error budget's TL-3 line is a line of
the tuned corner's error, and the lock is right to move with the supply as long as it follows
the filter's own right code. So bench tune judges the lock's move against the filter's. Its
supply deck (tune_master, tune_ref, tune_cmp and the filter's bias tree as in the loop deck,
the logic's lines from pulse sources, powered up and settled as during a pass) runs trials at
codes 16 and 32 at 1.62 and 1.98 V and finds the crossing at each supply, as bench tune_trial
does. The ac deck gives the filter's corners at the loop's code at both supplies and at the
next code. The filter's right code moves by the corner's rise over its step per code. Both
moves are taken in codes over C/u at the 1.62 V crossing, so both are in % of C:

| figure | meaning |
|---|---|
| lock_move_pct | the lock's move from 1.62 to 1.98 V |
| filter_rise_low_pct, filter_rise_high_pct | the filter's corner's rise at the loop's code |
| filter_move_low_pct, filter_move_high_pct | the filter's right code's move |
| supply_err_low_pct, supply_err_high_pct | lock_move_pct less filter_move_pct |
| supply_err_pct | the larger of the two by magnitude, the row's figure (within +-1%) |

A positive supply_err means the lock adds more C than the filter needs, so the tuned corner
falls as the supply rises, by about supply_err times C/u times the step per code (0.19% of fc
at tt, low range). Bench tune at the four corners, without samples:

| corner (code) | lock | filter rise, low / high | filter move, low / high | supply_err, low / high |
|---|---|---|---|---|
| tt (25) | +2.00% | +1.96 / +2.06% | +1.82 / +1.95% | +0.18 / +0.05% |
| ss_cold (32) | +2.36% | +1.80 / +1.93% | +2.10 / +2.26% | +0.26 / +0.10% |
| ss_hot (6) | +2.01% | +1.89 / +2.05% | +1.83 / +1.94% | +0.18 / +0.07% |
| ff_cold (55) | +1.97% | +2.14 / +2.17% | +1.71 / +1.80% | +0.26 / +0.17% |

The lock moves from code 23.78 to 25.61 at tt, 14.55 to 16.41 at ss_cold, 6.08 to 7.48 at
ss_hot and 52.88 to 55.39 at ff_cold. These agree with bench tune_trial's supply_move within
0.01%.

We first took the corner's rise as the right code's move, since the corner goes as 1/C at
fixed gm. That is not close enough here, because the corner's step per code is 5 to 25%
larger than 1/(C/u) of the master (1.16% against 1.08% a code at tt, low range). The rise
then overstates the filter's move by 0.1 to 0.4% of C, most at ff_cold, and gives supply_err
of +0.04 / -0.05% at tt where the step gives +0.18 / +0.05%.

Note that at ss_cold the loop sets code 32 from the product's start (TM-1, above), so the
bench reads the filter 18 codes away from its right code. At code 14, run by hand with the
same method, the filter moves +1.71 / +1.86% and supply_err is +0.64 / +0.50%. That is the
figure ss_cold will give once the loop locks there.

Run by hand at tt, the supply deck takes 21.3 CPU-s, each ac run 8.9 CPU-s and the loop deck
24.6 CPU-s, so a nominal run of bench tune takes about 48 CPU-s more (three ac runs at tt, two
at corners whose own supply is 1.62 or 1.98 V). The whole bench took 85 CPU-s at tt. At half the supply deck's largest step
(0.25 ns) at tt the lock's move is 2.004% against 2.003%, and the crossings move by under
0.002 code (27.8 CPU-s).
