* A small stand-in for the template array: a chain of two NMOS, a PMOS and a lone NMOS
.SUBCKT dhs_mos_pairs VDD VSS
*.PININFO VDD:B VSS:B
Mn1 A G1 B VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Mn2 B G2 C VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Mp1 P1 G3 P2 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
Mn3 D G4 E VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
.ENDS
