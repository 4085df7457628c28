* dig_out: CMOS output driver of a logic pin

.subckt dig_out A Y VDD VSS

* predriver
xp1 AB A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 AB A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver
* Four fingers of 2 um each side give edges of about 2 ns into the 1 pF that a receiver's
* logic input and its routing can present.
xp2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
xn2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74

.ends dig_out
