# tune_cmp: the latch fired before the preamp had caught up with the node

**Symptom.** In bench tune_trial at tt (code 24) the comparator answered 0 with V_d 2.0 mV
above Vs, although the comparator alone has no offset without mismatch (bench tune_cmp).

**Cause.** The master's node ramps at about 4 mV/ns up to the strobe edge, and the preamp
(28 kOhm loads into the latch's W=32 input pair, about 5.6 ns) lags a ramp by its time
constant. Fired at the edge, the latch judged the node as it was about 20 mV earlier, so the
loop would have locked several per cent off.

**Fix.** The latch clock is delayed by two RC sections (about 4.5 ns at tt) so that it fires on
the held node, and the preamp runs at 2 x 30 uA into 19 kOhm loads (the same gain, faster).
The latch's input pair was tried at W=8 and W=16 for a faster preamp: the comparator's sigma
rose to 0.87 and 0.80 mV (30 samples at tt), so it stays at W=32. The comparator now takes
about 60 uA at tt, against the plan's 50 uA. Bench tune_trial answers as V_d - Vs at every
corner (cmp_ok = 1), at tt with V_d 2.9 mV above Vs. The delay did not let the preamp catch up, though:
the latch still saw 1.6 to 2.7 mV less than the node 5 ns after STROBE, which the output
equalizer now removes (see the note on the comparator in DECIDE).

**Tried and withdrawn.** The master's inputs were also put at VRN, VRP in DECIDE, so that the
node would hold against its own output conductance during the delay (it falls about
0.2 mV/ns at VMID). The node held, but the next RESET then started from a higher V_d, and the
start error at tt went to -0.55% at code 0 and +0.48% at code 63 (bench tune_start). DECIDE is
back at VMID; the droop during the delay is a fixed part of the lock, taken up by the dV
divider's ratio.
