# tune_cmp: the SR latch's state leaked into the decision

**Symptom.** The first comparator, without mismatch, read an offset of -1.92 mV at tt (bench
tune_cmp, schematic), and in the one-trial bench it answered 0 with V_d 2.8 mV above Vs. A
waveform at vin = -1 mV showed LA falling although OM was above OP before the clock edge.

**Cause.** The NAND SR latch hung directly on the StrongARM outputs LA and LB. Its gate loads
depend on its state: with Q high, the device under LB had its channel on and loaded LB with
its whole gate capacitance, while the one under LA sat in a floating stack. The heavier LB fell
later, so the latch kept deciding for Q = 1.

**Fix.** One inverter on each of LA and LB (state-independent loads) and a NOR latch behind
them. The offset without mismatch is now 0.2 uV at tt.
