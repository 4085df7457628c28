* range_drv: bank switch driver

.subckt range_drv RANGE RLO VDD VSS

* RLO = NOT RANGE
* One inverter, because two would give RLO = RANGE and swap the ranges. RANGE is static, so the
* sizes only aim at edges of a few ns into the six switch gates (about 0.7 pF with wire).
xmp RLO RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn RLO RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends range_drv
