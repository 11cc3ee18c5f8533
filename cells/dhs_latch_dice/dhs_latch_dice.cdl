************************************************************************
* Library Name: dataholdslice
* Cell Name:    dhs_latch_dice
* View Name:    schematic
************************************************************************

.SUBCKT dhs_latch_dice D G0 G0_N G1 G1_N Q0 Q1 VDD VSS
*.PININFO D:I G0:I G0_N:I G1:I G1_N:I Q0:O Q1:O VDD:B VSS:B
* DICE ring: node i's PMOS gate is X(i-1), its NMOS gate X(i+1). X0's and X2's pull-downs are cut
* from VSS while their copy writes them (MN0C, MN2C on the rail side)
MN0 X0 X1 N0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN0C N0 G0_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 X0 X3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 X1 X2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 X1 X0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 X2 X3 N2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2C N2 G1_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 X2 X1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 X3 X0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 X3 X2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* access: copy 0 reaches X0, copy 1 reaches X2
MT0N X0 G0 D VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MT0P X0 G0_N D VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MT1N X2 G1 D VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MT1P X2 G1_N D VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* outputs, one inverter each
MQ0N Q0 X1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MQ0P Q0 X1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MQ1N Q1 X3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MQ1P Q1 X3 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
.ENDS
