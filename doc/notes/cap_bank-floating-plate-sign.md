# cap_bank bench: high-range figures follow the sign of a floating plate's 1e-18 V

**Symptom.** After the reset-level change (tune_ctrl-reset-levels.md) bench cap_bank at tt moved
in the high range although trim_drv's logic was the same: c_high_pf 4.2545 to 4.2581 pF,
c_high0_pf 2.8131 to 2.8184 pF, c_add_high_pf 0.0982 to 0.1015 pF and c_off_pf 0.1010 to
0.1045 pF. The low-range figures, ron_ohm (8.513 to 8.515 Ohm) and every edge time held.

**Cause.** In the high range the switched base's bottom plate floats behind its open switch,
and the operating point leaves it at about 1e-18 V, with a sign that depends on nothing but
rounding. The switch then sits at Vds = 0, where the transistor model swaps source and drain,
and its capacitances are split differently in each case. With the plate held a little above or
below 0 V (1 nV through 1 TOhm, plain ngspice runs of the deck that signoff wrote) the plate's
ac ratio to P was 0.97149 or 0.97243, the two values seen after and before. The new inverter in
trim_drv only changed the rounding: with its output forced to 0 V by an ideal source the old
figure came back.

**Status.** Open. The figures that rest on the high range's floating plate carry about 3.5% of
c_off_pf and 0.1% of c_high_pf as noise from this. Row switch_ron reads ron_ohm, which takes the
switched base's capacitance from the high range's plate ratio, and it moved 0.03%, far inside
its limit. A fix would give the plate a defined level in the bench, which changes what the
bench measures, so it is left to the bank's owner.
