# tune_cmp: offset sigma 1.03 mV from the latch's small devices

**Symptom.** With the preamp pairs at 144 um2 each (about 0.56 mV of sigma from both pairs),
30 mismatch samples of bench tune_cmp at tt gave a sigma of 1.03 mV (limit 0.7).

**Cause.** The StrongARM's cross-coupled devices were W=2 L=0.15 (6 mV of threshold sigma for
the NMOS, 10 mV for the PMOS), its input pair W=16 L=1, and the preamp's gain is only about 4,
so the latch added about as much as the preamp.

**Fix.** Cross-coupled devices W=4 L=0.5, latch input pair W=32 L=1, latch tail doubled. Sigma
0.64 mV over the same 30 samples, at about 50 uA. The later change for speed
(tune_cmp-preamp-lag.md: preamp at 2 x 30 uA into 19 kOhm loads 4 um wide, cross-coupled devices
W=8) left 0.72 mV, just over the limit; the row is on the pending list.
