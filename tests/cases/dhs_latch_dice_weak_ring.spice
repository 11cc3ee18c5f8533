* dhs_latch_dice with a weak ring: test input for benches/latch_a1.py
* The schematic of cells/dhs_latch_dice/dhs_latch_dice.cdl for ngspice, its eight ring devices at
* l=10.00u. The ring then cannot undo one transmission gate's write within the bench's 2.5 ns, so
* the bench must count a change in every single-copy case, both stored values.
.SUBCKT dhs_latch_dice D G0 G0_N G1 G1_N Q0 Q1 VDD VSS
*.PININFO D:I G0:I G0_N:I G1:I G1_N:I Q0:O Q1:O VDD:B VSS:B
* DICE ring: node i's PMOS gate is X(i-1), its NMOS gate X(i+1). X0's and X2's pull-downs are cut
* from VSS while their copy writes them (MN0C, MN2C on the rail side)
XMN0 X0 X1 N0 VSS sg13_lv_nmos m=1 w=300.00n l=10.00u ng=1
XMN0C N0 G0_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMP0 X0 X3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=10.00u ng=1
XMN1 X1 X2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=10.00u ng=1
XMP1 X1 X0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=10.00u ng=1
XMN2 X2 X3 N2 VSS sg13_lv_nmos m=1 w=300.00n l=10.00u ng=1
XMN2C N2 G1_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMP2 X2 X1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=10.00u ng=1
XMN3 X3 X0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=10.00u ng=1
XMP3 X3 X2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=10.00u ng=1
* access: copy 0 reaches X0, copy 1 reaches X2
XMT0N X0 G0 D VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
XMT0P X0 G0_N D VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMT1N X2 G1 D VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
XMT1P X2 G1_N D VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* outputs, one inverter each
XMQ0N Q0 X1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
XMQ0P Q0 X1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
XMQ1N Q1 X3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
XMQ1P Q1 X3 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
.ENDS
