* dig_buf: CMOS buffer between the logic and the analog blocks

.subckt dig_buf A Y VDD VSS

* first stage, minimum input load
xp1 AB A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 AB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage
* Sized for edges of about 0.3 ns into a few gates and 20 fF of wire.
xp2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATE (until drawn): wire
cw Y VSS 20f

.ends dig_buf
