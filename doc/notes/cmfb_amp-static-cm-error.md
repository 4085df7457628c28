# cmfb_amp: static common-mode error at ss_cold

**Symptom.** First cut (diode W=6 L=2, steered W=12 L=2, 6 kOhm degeneration per side):
benches/blocks/cmfb_node.sp printed cm_err_mv = 11 (tt), 29 (ss_cold), 0.4 (ss_hot),
18.7 (ff_cold); the limit is 20 mV.

**Cause.** The node's common-mode conductance is high (loads at the knee, and G2's
crossed inputs move its tails' Vds), about 70 uS, so the loop gain at DC is only 5-10.
The loads' excess over the tails with VCTL at its nominal 15 uA is 2-5 uA per side over
the corners (gm_cell bench, icm_ua), and each 1 uA per output moves the node about
10 mV. The nominal was also off-centre (all errors positive).

**Fix.** Mirror ratio N = 12/6.3 = 1.9 (diode W=6.3) to centre the error, and source
degeneration 2.5 kOhm per side for more amplifier gm (loop gain 15-23 dB, crossover
3.7-6.8 MHz in the high range, PM still >= 73 deg). Now -2.5 (tt), 15.3 (ss_cold),
-9.0 (ss_hot), 5.2 (ff_cold) mV.
