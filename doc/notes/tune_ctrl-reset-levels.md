# tune_ctrl: two controller lines were high in reset

**Symptom.** Bench tune and the master's block benches started with the master, tune_ref and
tune_cmp powered up and settled, and in bench tran the filter's bank units floated through the
supply ramp, although RSTN was low from time 0 (review case TM-2).

**Cause.** ngspice starts a transient from an operating point in which d_cosim's outputs read 0,
because the RTL has not driven them yet. The master's power-down PD_M reset to 1 and the banks'
preset PRE was NOT RSTN, so both read 0 at the operating point: the tuning blocks on, and every
unit of the filter's banks open. Neither is a state the product has in reset.

**Fix.** Every line out of the controller is low in reset. PD_M became the enable EN_M (1 powers
up the master, tune_ref and tune_cmp), and PRE became PRE_N, which is RSTN itself (0 holds every
unit and the range switch on). trim_drv takes PREN through an input inverter, and tune_master,
tune_ref and tune_cmp take EN_M through two inverters of their own, so that their internal PD
and PDB lines keep their old meaning. Code and trial keep R0 as their reset value: while RSTN is
low the preset overrides the filter's code and the master is off, so the 0 that the operating
point reads on those lines does not matter. The operating point is now the product's reset state
at no simulated time, with one exception: the master's trial lines read 0 there, not R0, so R0's
units in the master's banks are open until the first CLK edge, where the product's asynchronous
reset would hold them closed. The master is off then, and its node is reset at every trial, but
the effect on the first RESET has not been measured.
