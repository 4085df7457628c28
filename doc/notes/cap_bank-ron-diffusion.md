# cap_bank: switch on-resistance read from gds was 17% low

**Symptom.** Sizing the bank switch (nfet_01v8, L = 0.15, W = 100 um in 20 fingers) from the
operating point's `1/gds` gave 6.3 Ohm at tt, 6.2 at ss_cold and 9.3 at ss_hot. The cap_bank
bench, which reads Ron from the ac voltages at the terminals, gave 7.58 Ohm at tt. A stand-alone
switch driven by an ac current read the same 7.58 Ohm at 1 kHz and 15 MHz.

**Cause.** The kit's nfet_01v8 puts its source and drain diffusion resistance outside the
intrinsic device: rsh = 89.1 nf/W + 443.5 Ohm/sq times nrd = nrs = 0.14/W, 0.65 Ohm on each
side for this switch (1.29 Ohm in all). `gds` is the intrinsic conductance only.

**Fix.** Ron is read at the terminals (bench cap_bank, `ron_ohm`): 7.58 Ohm at tt, 7.54 at
ss_cold, 10.61 at ss_hot, 4.91 at ff_cold. That meets Ron <= 10 Ohm at ss_cold; ss_hot is
10.6 Ohm, omega_c Ron Cs = 0.0036 for the 5.6 pF half there (within 0.005). For the 7.5 pF
halves of node VL, nsw = 24 gives 8.8 Ohm at ss_hot (omega_c Ron Cs = 0.0045).
