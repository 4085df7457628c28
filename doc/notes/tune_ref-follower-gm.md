# tune_ref: reset lines recovered too slowly

**Symptom.** With the followers at W=60 L=0.5, the reset lines were still 3 mV from their
settled level at the end of RESET at tt (waveforms from the scratch copy) and recovered with a time constant of about 15 ns.

**Cause.** The node (about 10 pF a side) hangs on the line through the reset switch, so the
line settles with C/gm of the follower; at about 100 uA the narrow device is far from weak
inversion and gives about 0.7 mS.

**Fix.** Followers of W=240 L=0.35, near weak inversion. The lines then settled in about 3 ns
at code 24. The gate string was re-sized for the lower Vsg (about 0.32 V) and the CMFB
reference of the master moved to VMID, the lines' own middle.

**Second round.** At code 63 the node is 15-17 pF a side, and bench tune_start (start error,
codes 0, 24, 63) still gave 0.67% at tt and 1.77% at ss_hot at code 63. The followers went to
W=400 and 250 / 150 uA (VH, VL), against the plan's 2 x 100 uA: ss_hot code 63 then read
0.37% (with the reset input fix of tune_master-reset-line-load.md). What remains is on the
pending list (signoff/pending, tune_start).

**Tried and withdrawn.** A super-source-follower helper on each line (a small PMOS sensing
Vsg into a 2.9 pF node driving an NMOS shunt) was meant to lower the lines' DC output
resistance. Its slow internal node wandered by 7 mV over a trial, so Vs moved between RESET and
the strobe. It was taken out.
