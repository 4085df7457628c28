# tune_ref and tune_master: the regular pfet is nearly off at 1 V

**Symptom.** In the first one-trial run at tt (bench tune_trial, schematic) the reset levels
came out at 1.53 and 1.38 V (aim 1.18 and 0.98 V), with the followers' gates at 0.45 and
0.30 V. After that was fixed, the master's start level was 1.9% of 2 Vs short of -Vs, with
2.4 mV across the reset switch at the end of RESET (waveforms from the scratch copy).

**Cause.** pfet_01v8 has a threshold near 1.0 V here (1.01 V on the W=4 L=1 bias diode, 0.99 V
on the followers in the operating point), so the followers needed a Vsg of 1.09 V, and the
PMOS halves of the master's transmission gates were off at node levels near 1 V, leaving an
NMOS at Vgs about 0.8 V (about 660 Ohm effective).

**Fix.** pfet_01v8_lvt (threshold about 0.43 V) for the followers, their mirror and every PMOS
of the master's transmission gates (L = 0.35, its shortest), and nfet_01v8_lvt for the gates'
NMOS. The node now follows the lines to 0.3 mV.
