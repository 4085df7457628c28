* tune_logic's stand-in for static analyses: its outputs held at the loop's result
* A bench fixture, not the product: ideal sources at the code that bench tune read from
* the loop (.param code), with the master powered down and DONE high, as after a one-shot
* pass. The ports are tune_logic's.

.subckt tune_logic CLK RSTN TRACK OVR CI5 CI4 CI3 CI2 CI1 CI0 CMP T5 T4 T3
+ T2 T1 T0 M5 M4 M3 M2 M1 M0 PREN RESET_M PHA PHB STROBE
+ EN_M PREN_M CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS

* the code's bits, MSB first
vt5 T5 VSS {supply*(floor(code/32)-2*floor(code/64))}
vt4 T4 VSS {supply*(floor(code/16)-2*floor(code/32))}
vt3 T3 VSS {supply*(floor(code/8)-2*floor(code/16))}
vt2 T2 VSS {supply*(floor(code/4)-2*floor(code/8))}
vt1 T1 VSS {supply*(floor(code/2)-2*floor(code/4))}
vt0 T0 VSS {supply*(floor(code/1)-2*floor(code/2))}

* master idle and off
vm5 M5 VSS 0
vm4 M4 VSS 0
vm3 M3 VSS 0
vm2 M2 VSS 0
vm1 M1 VSS 0
vm0 M0 VSS 0
vpren PREN VSS {supply}
vreset_m RESET_M VSS 0
vpha PHA VSS 0
vphb PHB VSS 0
vstrobe STROBE VSS 0
ven_m EN_M VSS 0
vpren_m PREN_M VSS 0

* readback pins
rc5 CODE5 T5 1k
rc4 CODE4 T4 1k
rc3 CODE3 T3 1k
rc2 CODE2 T2 1k
rc1 CODE1 T1 1k
rc0 CODE0 T0 1k
rdone DONE VDD 1k

.ends tune_logic
