# tune_master: the node fell to 0 V in power-down, and the enable stepped VBN

**Symptom.** With EN_M low the master's node sat at 0 V and its tails' sources floated. After
the source switch was added, VBN stepped by -52 to -86 mV at the enable (bench tune, tt and
ff_cold), and at ss_cold the node fell to 0.31 V after the enable and was still climbing at the
first RESET (pass_diff_pct -0.47%).

**Cause.** The tails stay on VBN, and the source node TS is the cell's body too, so with the
switch open the junctions' leakage lifted TS to 0.4 to 1.1 V and the tails lost their channels.
The channels' charge then came from VBN as they turned on. After the enable the tails carried
220 uA at once, while the master's own bias branch (VBPM, then VBNM for the CMFB) took about
0.3 us to come up, so the node was pulled down until the CMFB could act.

**Fix.** EN_M low now cuts the tails at their sources (1200 um switch, 0.4 mV at 220 uA), pulls
the pair's gates to VSS (HE is forced low) and holds TS at VSS through a weak device, so the
tails keep their channels with no current. P is joined to N and held at 0.6 VDD by a divider of
the master's own (2.5 uA), never from VCM_M. The bias branch runs at twice bias_tree's units with
one decoupler on VBNM, and is up about 0.1 us after the enable.

| bench tune | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| vbn_step_en_mv | 39.3 | 37.5 | 35.4 | 21.2 |
| vbn_step_done_mv (power-down at a pass end) | -13.7 | -11.0 | -11.1 | -16.6 |

The loop deck's VBN carries only bias_tree's 2 x 1.82 pF and the tuning blocks' gates, not the
filter's tail gates, so these steps are larger than the product's. The power-down step comes
from the tails' channels, which gain charge from VBN as their drains fall to TS. With the
switch's gate and the pair's gates pulled down at once it was -41 mV at tt, and bench tran's
tune_cm_step read 99 mV (row at most 50, 17.7 mV before these changes). Weak pull-downs
(two L=8 devices in series) brought it to -11 to -17 mV (table) and tune_cm_step to 48.8 mV at tt and
40.4 mV at ss_cold; a single L=20 device gave singular-matrix warnings at the operating point
at ss_cold and ss_hot.

The tail switch's drop costs 0.05 code: tune_trial at tt gave code_cross 24.438 with the tails'
sources on VSS, 24.344 with a 600 um switch and 24.391 with 1200 um. The larger switch raised
the enable's step on VBN from about 20 mV to 35-39 mV at tt, ss_cold and ss_hot.

## The power-down at DONE kicked the filter's nodes

**Symptom.** After the tail source switch went (review RF-1), bench tran gave tune_cm_step
48.9 mV at tt and 54.1 mV at ff_cold (high range), against at most 50. The filter's V1 common
mode rose within 28 ns of DONE while VBN fell by about 6 mV (scratch copy of bench tran at
ff_cold, high range, cut at 6.1 us, on commit 8b47e0f).

**Cause.** Two fast charge moves on VBN at EN_M's fall. The gated pull-downs (two W=0.42 L=8
devices with VDD on their gates) took the pair's gates down in about 20 ns at ff_cold, not in
the few tenths of a us that had been assumed, so the replica's tails dropped into triode at
once. The own bias branch's switch xmbs did the same to its eight VBN units. The filter's CMFB
cannot follow a 6 mV step on its tails' gates within tens of ns.

**Fix.** Both now go slowly, from sinks biased by VBN, so their speed tracks the bias rather
than the supply. The pair's inputs fall through a W=0.42 L=2 sink (about 1 uA, 0.5 us), and
xmbs's gate through a W=0.42 L=8 sink with a 5 x 5 um MIM (about 1 us). In the same scratch
deck, slowing xmbs alone gave 39.3 mV, slowing the inputs with an L=1 sink 18.0 mV, and the
L=2 sink 14.7 mV. Bench tran, all four corners (signoff sim tran, commit after 8b47e0f):

| tune_cm_step (mV) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| before | 48.9 | 39.9 | 39.3 | 54.1 |
| after | 20.8 | 12.9 | 19.3 | 14.9 |

The slow fall ends about 1 us after DONE, inside the idle window, and the startup row's
common-mode error at tt rose from 1.56 to 2.43 mV (at most 50).
