* vireo_ladder: the tuned gm-C ladder low-pass filter, with its master-slave tuning loop

.subckt vireo_ladder INP INN OUTP OUTN VCM RANGE IBIAS CLK RSTN TRACK OVR
+ CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS

* The tuning blocks come first and the controller last, so that bench tune's two decks draw
* the same mismatch for every device they share (benches/tune/run.py).

* tuning master: a replica of node V1 at twice its capacitance, on the trial code M5..M0
xm VDP VDN VMID VRP VRN VH VL VCM_M VBN RESET_M PHA PHB EN_M PREN_M M5 M4 M3 M2 M1 M0 MP MN
+ VBNM KM KM VDD VSS tune_master
* reset levels, dV and the threshold
xr EN_M VBN VCM_M VH VL VDP VDN VMID VRP VRN VDD VSS tune_ref
* comparator: V_d against Vs, clocked by STROBE
xc MP MN VH VL STROBE EN_M VBNM CMP VDD VSS tune_cmp

* the filter, its CMFB loops closed, its banks on the code T5..T0
xf INP INN OUTP OUTN VCM RANGE IBIAS VDD VSS K1 K1 KL KL K3 K3 PREN T5 T4 T3 T2 T1 T0 VBN
+ vireo_filter

* the controller, its pin buffers and bridges
xl CLK RSTN TRACK OVR CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CMP
+ T5 T4 T3 T2 T1 T0 M5 M4 M3 M2 M1 M0 PREN RESET_M PHA PHB STROBE EN_M PREN_M
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS tune_logic

.ends vireo_ladder
