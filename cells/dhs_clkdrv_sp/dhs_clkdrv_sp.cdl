************************************************************************
* Library Name: dataholdslice
* Cell Name:    dhs_clkdrv_sp
* View Name:    schematic
************************************************************************

.SUBCKT dhs_clkdrv_sp CLK EN0 EN1 CK0 CK0_N CK1 CK1_N G0 G0_N G1 G1_N VDD VSS
*.PININFO CLK:I EN0:I EN1:I CK0:O CK0_N:O CK1:O CK1_N:O G0:O G0_N:O G1:O G1_N:O VDD:B VSS:B
* copy 0: CLK input stage, G0 = !CLK and G0_N = CLK
MG0N G0 CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MG0P G0 CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MGN0N G0_N G0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MGN0P G0_N G0 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* E0 = C(EN0, EN1): EB0 is the inverted majority of EN0, EN1 and E0
MCN10 EB0 EN0 CA0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN20 CA0 EN1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN30 EB0 E0 CB0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN40 CB0 EN0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN50 CB0 EN1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCP10 EB0 EN0 CC0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP20 CC0 EN1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP30 EB0 E0 CD0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP40 CD0 EN0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP50 CD0 EN1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
ME0N E0 EB0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
ME0P E0 EB0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* N0 = !(CLK & E0), A0 its complement
MNNA0 N0 G0_N NA0 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNNB0 NA0 E0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNPA0 N0 G0_N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MNPB0 N0 E0 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MA0N A0 N0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA0P A0 N0 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* delay: X0 follows N0 three stages after A0, AD0 follows A0, ADN0 is its complement
MD00N D00 A0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MD00P D00 A0 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MD10N D10 D00 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MD10P D10 D00 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MX0N X0 D10 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MX0P X0 D10 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MAD0N AD0 X0 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MAD0P AD0 X0 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MADN0N ADN0 AD0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MADN0P ADN0 AD0 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* window: SB0 = !(A0.ADN0 + N0.AD0) is low from an edge of A0 until AD0 has followed; S0 = !SB0
MWNA0 SB0 A0 WA0 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWNB0 WA0 ADN0 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWNC0 SB0 N0 WB0 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWND0 WB0 AD0 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWPA0 SB0 A0 WC0 VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MWPB0 SB0 ADN0 WC0 VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MWPC0 WC0 N0 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MWPD0 WC0 AD0 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MS0N S0 SB0 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MS0P S0 SB0 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
* phase drivers, off while the window is open: CK0 = !X0, CK0_N = !AD0
MKPD0 KP0 X0 VDD VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MKPE0 CK0 S0 KP0 VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MKND0 KN0 X0 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MKNE0 CK0 SB0 KN0 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MLPD0 LP0 AD0 VDD VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MLPE0 CK0_N S0 LP0 VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MLND0 LN0 AD0 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MLNE0 CK0_N SB0 LN0 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
* recycling switch: joins CK0 and CK0_N while the window is open
MSWN0 CK0 S0 CK0_N VSS sg13_lv_nmos m=1 w=2.10u l=130.00n ng=3
MSWP0 CK0 SB0 CK0_N VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
* copy 1: CLK input stage, G1 = !CLK and G1_N = CLK
MG1N G1 CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MG1P G1 CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MGN1N G1_N G1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MGN1P G1_N G1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* E1 = C(EN0, EN1): EB1 is the inverted majority of EN0, EN1 and E1
MCN11 EB1 EN0 CA1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN21 CA1 EN1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN31 EB1 E1 CB1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN41 CB1 EN0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCN51 CB1 EN1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCP11 EB1 EN0 CC1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP21 CC1 EN1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP31 EB1 E1 CD1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP41 CD1 EN0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCP51 CD1 EN1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
ME1N E1 EB1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
ME1P E1 EB1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* N1 = !(CLK & E1), A1 its complement
MNNA1 N1 G1_N NA1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNNB1 NA1 E1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNPA1 N1 G1_N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MNPB1 N1 E1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MA1N A1 N1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA1P A1 N1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* delay: X1 follows N1 three stages after A1, AD1 follows A1, ADN1 is its complement
MD01N D01 A1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MD01P D01 A1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MD11N D11 D01 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MD11P D11 D01 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MX1N X1 D11 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MX1P X1 D11 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MAD1N AD1 X1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MAD1P AD1 X1 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MADN1N ADN1 AD1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MADN1P ADN1 AD1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* window: SB1 = !(A1.ADN1 + N1.AD1) is low from an edge of A1 until AD1 has followed; S1 = !SB1
MWNA1 SB1 A1 WA1 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWNB1 WA1 ADN1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWNC1 SB1 N1 WB1 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWND1 WB1 AD1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MWPA1 SB1 A1 WC1 VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MWPB1 SB1 ADN1 WC1 VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MWPC1 WC1 N1 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MWPD1 WC1 AD1 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
MS1N S1 SB1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MS1P S1 SB1 VDD VDD sg13_lv_pmos m=1 w=1.48u l=130.00n ng=2
* phase drivers, off while the window is open: CK1 = !X1, CK1_N = !AD1
MKPD1 KP1 X1 VDD VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MKPE1 CK1 S1 KP1 VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MKND1 KN1 X1 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MKNE1 CK1 SB1 KN1 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MLPD1 LP1 AD1 VDD VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MLPE1 CK1_N S1 LP1 VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
MLND1 LN1 AD1 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MLNE1 CK1_N SB1 LN1 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
* recycling switch: joins CK1 and CK1_N while the window is open
MSWN1 CK1 S1 CK1_N VSS sg13_lv_nmos m=1 w=2.10u l=130.00n ng=3
MSWP1 CK1 SB1 CK1_N VDD sg13_lv_pmos m=1 w=2.91u l=130.00n ng=3
.ENDS
