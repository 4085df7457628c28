# Model filter latched at its operating point

## Symptom

The first model bench met model_corner at tt, ss_hot and ff_cold (0.24-0.37%), but at ss_cold
the model filter's corners came out at 82.9 and 206.7 MHz against 8.35 and 16.75 MHz on the
transistors. Its operating point had V1 at -20.8 V, VL at +53.8 V and V3 at -26.4 V, with all
three CMFB outputs at their low rail (0.49 V). The fitted cell itself was sound (gm 0.495 mS,
vctl0 0.604 V).

## Cause

vireo_gm's common-mode current is linear in VCTL, the output common mode and the input common
mode, with no limit. The input term (gicm, 11-17 uS, the tails' output conductance) couples each
node to the nodes that feed it. With the CMFB amplifiers railed, the nodes' common-mode
conductance matrix at ss_cold is [[3 gocm + gicm, gicm, 0], [gicm, 2 gocm, gicm], [0, gicm,
2 gocm + gicm]] with gocm = 7.1 uS and gicm = 16.7 uS, and its determinant is negative. One mode
is unstable, so a second DC solution exists, and ngspice converged to it from its zero start.
The transistor cells have no such solution because their currents are bounded by the tails and
loads.

## Attempts

1. Bound the common-mode current with tanh to what the loads can source and the tails can sink,
   read from the cell's VCTL sweep. The operating point then never converged: a saturated cell
   leaves its node with no conductance, and ngspice iterated for over 11 minutes until the run
   was stopped.
2. Keep the linear model and give the model filter's decks a `.nodeset` of 0.6 VDD on the six
   node nets. Every corner converges to the intended state (ss_cold: nodes 9 mV below VCM,
   CMFB outputs at 0.606 V, as the transistors).

## Fix

Attempt 2. filter_ac.sp carries the `.nodeset` for both filters, where it is harmless to the
transistors, and model/vireo_gm.va states the need beside the common-mode equation. The model
bench then gives err_pct 0.24-0.37% at every corner (`signoff sim signoff/vireo_ladder.toml
model --corner tt,ss_cold,ss_hot,ff_cold`).
