************************************************************************
* Library Name: dataholdslice
* Cell Name:    dhs_dffr_dice
* View Name:    schematic
************************************************************************
* Device list for the column count of benches/columns.py, not the cell's CDL.
* It is cells/dhs_dffr_dice/dhs_dffr_dice.cdl with the slave's ring PMOS of S0
* and S2 cut off by their copy's CK while the slave is open, and the slave
* writers' PMOS at 0.97 um, the widest finger of the PMOS row.

.SUBCKT dhs_dffr_dice D CK0 CK0_N CK1 CK1_N RESET0_B RESET1_B Q VDD VSS
*.PININFO D:I CK0:I CK0_N:I CK1:I CK1_N:I RESET0_B:I RESET1_B:I Q:O VDD:B VSS:B
* data inverters, one per copy
MI0N DN0 D VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MI0P DN0 D VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MI1N DN1 D VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MI1P DN1 D VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master DICE ring, open while CK = 0; M0 and M2 lose both ring devices while their copy writes them
MM0NC M0 CK0 G0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MM0N G0 M1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MM0PC M0 CK0_N H0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MM0P H0 M3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MM1N M1 M2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MM1P M1 M0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MM2NC M2 CK1 G2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MM2N G2 M3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MM2PC M2 CK1_N H2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MM2P H2 M1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MM3N M3 M0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MM3P M3 M2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* master access: copy 0 reaches M0, copy 1 reaches M2
MA0N M0 CK0_N DN0 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MA0P M0 CK0 DN0 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MA1N M2 CK1_N DN1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MA1P M2 CK1 DN1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master clear
MRM0 M0 RESET0_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MRM2 M2 RESET1_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* slave DICE ring, open while CK = 1; S0 and S2 lose both ring devices while their copy writes them
MS0N S0 CK0_N F0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MS0F F0 S1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MS0P K0 S3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MS0PC S0 CK0 K0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MS1N S1 S2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MS1P S1 S0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MS2N S2 CK1_N F2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MS2F F2 S3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MS2P K2 S1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MS2PC S2 CK1 K2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MS3N S3 S0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MS3P S3 S2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave writers: clocked inverters S0 <- !M1 on copy 0, S2 <- !M3 on copy 1
MC0PD CP0 M1 VDD VDD sg13_lv_pmos m=1 w=970.00n l=130.00n ng=1
MC0PC S0 CK0_N CP0 VDD sg13_lv_pmos m=1 w=970.00n l=130.00n ng=1
MC0NC S0 CK0 CN0 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MC0ND CN0 M1 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MC1PD CP1 M3 VDD VDD sg13_lv_pmos m=1 w=970.00n l=130.00n ng=1
MC1PC S2 CK1_N CP1 VDD sg13_lv_pmos m=1 w=970.00n l=130.00n ng=1
MC1NC S2 CK1 CN1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MC1ND CN1 M3 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* slave clear
MRS0 S0 RESET0_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MRS2 S2 RESET1_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* output
MQN Q S2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MQP Q S2 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
.ENDS
