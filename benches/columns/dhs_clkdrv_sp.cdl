************************************************************************
* Library Name: dataholdslice
* Cell Name:    dhs_clkdrv_sp
* View Name:    schematic
************************************************************************
* Draft device list for the column count of benches/columns.py. The cell's
* own CDL comes with its issue and is written there; this list is no source.
* Sizes follow the kit's sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1 (and
* their stacks for the C-element), sg13g2_einvn_2 for the phase drivers and
* sg13g2_inv_2 for the last G stages. A width above the row's widest finger
* (NMOS 0.70 um, PMOS 0.97 um) is split into equal fingers, rounded up to the
* 10 nm grid: 1.48 um NMOS becomes 3 x 0.50 um and 2.24 um PMOS 3 x 0.75 um.
* The keeper takes the rows' least finger and the recycling switch the widest,
* because the kit has no cell with either.

.SUBCKT dhs_clkdrv_sp CLK EN0 EN1 CK0 CK0_N CK1 CK1_N G0 G0_N G1 G1_N VDD VSS
*.PININFO CLK:I EN0:I EN1:I CK0:O CK0_N:O CK1:O CK1_N:O G0:O G0_N:O G1:O G1_N:O VDD:B VSS:B
* copy 0: CLK input stage
MCLK0N CLKB0 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCLK0P CLKB0 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* EB0 = !C(EN0, EN1), output inverter E0 and a weak keeper back onto EB0
MCE0PA CEP0 EN0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MCE0PB EB0 EN1 CEP0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MCE0NA CEN0 EN0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCE0NB EB0 EN1 CEN0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
ME0N E0 EB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
ME0P E0 EB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MKE0N EB0 E0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MKE0P EB0 E0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* CKI0 = NOR(CLKB0, EB0) = CLK & E0
MCKI0NA CKI0 CLKB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCKI0NB CKI0 EB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCKI0PA CKIP0 CLKB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MCKI0PB CKI0 EB0 CKIP0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* CKB0 = !CKI0, input of the CK0 driver
MCKB0N CKB0 CKI0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCKB0P CKB0 CKI0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* let-go window: WR0_B low from a rising CKI0 until DLY3_0 falls, WF0 high from a falling
* CKI0 until DLY3_0 rises
MDLY1_0N DLY1_0 CKI0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MDLY1_0P DLY1_0 CKI0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MDLY2_0N DLY2_0 DLY1_0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MDLY2_0P DLY2_0 DLY1_0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MDLY3_0N DLY3_0 DLY2_0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MDLY3_0P DLY3_0 DLY2_0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWR0PA WR0_B CKI0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWR0PB WR0_B DLY3_0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWR0NA WR0_B CKI0 WRN0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWR0NB WRN0 DLY3_0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWF0NA WF0 CKI0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWF0NB WF0 DLY3_0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWF0PA WFP0 DLY3_0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWF0PB WF0 CKI0 WFP0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* phase drivers: CK0 from CKB0, off while DLY3_0 lags; CK0_N from CKI0, off in either window
MDCK0PE CKP0 DLY3_0 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCK0PD CK0 CKB0 CKP0 VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCK0NE CKN0 DLY3_0 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MDCK0ND CK0 CKB0 CKN0 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MDCN0PE CNP0 WF0 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCN0PD CK0_N CKI0 CNP0 VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCN0NE CNN0 WR0_B VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MDCN0ND CK0_N CKI0 CNN0 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
* recycling switch: its PMOS joins CK0 and CK0_N in the rising window, its NMOS in the falling one
MSW0N CK0 WF0 CK0_N VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MSW0P CK0 WR0_B CK0_N VDD sg13_lv_pmos m=1 w=970.00n l=130.00n ng=1
* G0 = !CLK from CLKB0, G0_N = CLK from CLK, two inverters each
MGI0N GI0 CLKB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MGI0P GI0 CLKB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MG0N G0 GI0 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MG0P G0 GI0 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MGNI0N GNI0 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MGNI0P GNI0 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MGN0N G0_N GNI0 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MGN0P G0_N GNI0 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
* copy 1: CLK input stage
MCLK1N CLKB1 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCLK1P CLKB1 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* EB1 = !C(EN0, EN1), output inverter E1 and a weak keeper back onto EB1
MCE1PA CEP1 EN0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MCE1PB EB1 EN1 CEP1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MCE1NA CEN1 EN0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCE1NB EB1 EN1 CEN1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
ME1N E1 EB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
ME1P E1 EB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MKE1N EB1 E1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MKE1P EB1 E1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* CKI1 = NOR(CLKB1, EB1) = CLK & E1
MCKI1NA CKI1 CLKB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCKI1NB CKI1 EB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCKI1PA CKIP1 CLKB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MCKI1PB CKI1 EB1 CKIP1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* CKB1 = !CKI1, input of the CK1 driver
MCKB1N CKB1 CKI1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MCKB1P CKB1 CKI1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* let-go window: WR1_B low from a rising CKI1 until DLY3_1 falls, WF1 high from a falling
* CKI1 until DLY3_1 rises
MDLY1_1N DLY1_1 CKI1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MDLY1_1P DLY1_1 CKI1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MDLY2_1N DLY2_1 DLY1_1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MDLY2_1P DLY2_1 DLY1_1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MDLY3_1N DLY3_1 DLY2_1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MDLY3_1P DLY3_1 DLY2_1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWR1PA WR1_B CKI1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWR1PB WR1_B DLY3_1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWR1NA WR1_B CKI1 WRN1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWR1NB WRN1 DLY3_1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWF1NA WF1 CKI1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWF1NB WF1 DLY3_1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MWF1PA WFP1 DLY3_1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MWF1PB WF1 CKI1 WFP1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* phase drivers: CK1 from CKB1, off while DLY3_1 lags; CK1_N from CKI1, off in either window
MDCK1PE CKP1 DLY3_1 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCK1PD CK1 CKB1 CKP1 VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCK1NE CKN1 DLY3_1 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MDCK1ND CK1 CKB1 CKN1 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MDCN1PE CNP1 WF1 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCN1PD CK1_N CKI1 CNP1 VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MDCN1NE CNN1 WR1_B VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MDCN1ND CK1_N CKI1 CNN1 VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
* recycling switch: its PMOS joins CK1 and CK1_N in the rising window, its NMOS in the falling one
MSW1N CK1 WF1 CK1_N VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MSW1P CK1 WR1_B CK1_N VDD sg13_lv_pmos m=1 w=970.00n l=130.00n ng=1
* G1 = !CLK from CLKB1, G1_N = CLK from CLK, two inverters each
MGI1N GI1 CLKB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MGI1P GI1 CLKB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MG1N G1 GI1 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MG1P G1 GI1 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MGNI1N GNI1 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MGNI1P GNI1 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MGN1N G1_N GNI1 VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=3
MGN1P G1_N GNI1 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
.ENDS
