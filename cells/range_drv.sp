* range_drv: RLO = NOT RANGE at full VDD swing, for the gates of the six bank switches
*
* RANGE = 0: low range (9.6 MHz), RLO = VDD, bank switches on.
* RANGE = 1: high range (19.2 MHz), RLO = VSS, bank switches off.
* One inverter only (two would give RLO = RANGE and swap the ranges). RANGE is static, so the
* sizes aim at modest edges: six switch gates of about 0.1 pF each plus wire (about 0.7 pF) give
* edges of a few ns; P twice N for a mid-rail threshold.

.subckt range_drv RANGE RLO VDD VSS
xmp RLO RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn RLO RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends range_drv
