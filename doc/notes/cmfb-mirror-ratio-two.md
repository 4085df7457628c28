# CMFB: steered loads as two copies of the diode made the common-mode error worse

**Symptom.** Whole filter, bench tran, idle window, node common mode less VCM (the same on all
three nodes and in both ranges): +12 mV (tt), +7 (ss_cold), -4.4 (ss_hot), +28 (ff_cold) with
the steered load halves as one pfet_01v8_lvt W=12 L=2 against the CMFB diode W=6.3 L=2
(N = 1.9). A review of the plan's changes (case R3-2) pointed out that W=12 and W=6.3 fall in
different model bins and that 80 + 1.9 x 15 uA is 1.5 uA short of the 110 uA tail.

**Attempt.** Each steered half as two W=6.3 L=2 devices, exact copies of the diode (N = 2, 80 +
30 = 110 uA). Result: +21.5 mV (tt) and +31.8 mV (ff_cold), worse at both.

**Cause.** The balance is not set by geometry alone: the fixed loads sit at Vsd = VDD - VREF
(0.65-0.79 V) near their knee while their reference diode sits at its own Vsg, and the loop's
low gain (amplifier gm about 44 uS, about 10 mV per uA of imbalance) turns every uA into
10 mV. N = 1.9 was chosen in the core's block bench to centre that error.

**Fix.** The attempt was withdrawn (N = 1.9 kept). The error stays within the row startup (50 mV)
at every corner; the plan's 20 mV target is on signoff/pending (cmfb_static_error) for the corner
work, where the amplifier's gm is the lever.
