* Test input for benches/endtap.py: dhs_endtap stood in by 1.2 GOhm from VDD to VSS,
* so the bench must read 1.0 nA at 1.20 V and 0.9 nA at 1.08 V.
.subckt dhs_endtap VDD VSS
R1 VDD VSS 1.2g
.ends dhs_endtap
