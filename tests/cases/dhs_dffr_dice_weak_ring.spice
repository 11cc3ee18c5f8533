* dhs_dffr_dice with a weak slave ring: test input for benches/dffr_a1.py
* Made from cells/dhs_dffr_dice/dhs_dffr_dice.cdl by writing every M line as an X line and setting
* the ten slave ring devices (MS0N to MS3P, with the feet MS0F and MS2F) to l=2.00u. The slave then
* cannot undo a 1 ns clock copy, or a reset copy that pulls a low node high, within the bench's 2.5 ns.
* The length is 2 um. On an earlier version of the flop, with NMOS clears, longer gates loaded the
* slave nodes so much that a 150 ps clock copy ended within 30 mV of the 0.8 VDD limit.
.SUBCKT dhs_dffr_dice D CK0 CK0_N CK1 CK1_N RESET0_B RESET1_B Q VDD VSS
*.PININFO D:I CK0:I CK0_N:I CK1:I CK1_N:I RESET0_B:I RESET1_B:I Q:O VDD:B VSS:B
* data inverters, one per copy
XMI0N DN0 D VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMI0P DN0 D VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMI1N DN1 D VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMI1P DN1 D VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master DICE ring, open while CK = 0; M0 and M2 lose both ring devices while their copy writes them
XMM0NC M0 CK0 G0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMM0N G0 M1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMM0PC M0 CK0_N H0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMM0P H0 M3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMM1N M1 M2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMM1P M1 M0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMM2NC M2 CK1 G2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMM2N G2 M3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMM2PC M2 CK1_N H2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMM2P H2 M1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMM3N M3 M0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMM3P M3 M2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* master access: copy 0 reaches M0, copy 1 reaches M2
XMA0N M0 CK0_N DN0 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
XMA0P M0 CK0 DN0 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMA1N M2 CK1_N DN1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
XMA1P M2 CK1 DN1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master clear
XMRM0 M0 RESET0_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMRM2 M2 RESET1_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* slave DICE ring, open while CK = 1; S0 and S2 lose their pull-down while their copy writes them
XMS0N S0 CK0_N F0 VSS sg13_lv_nmos m=1 w=300.00n l=2.00u ng=1
XMS0F F0 S1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=2.00u ng=1
XMS0P S0 S3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=2.00u ng=1
XMS1N S1 S2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=2.00u ng=1
XMS1P S1 S0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=2.00u ng=1
XMS2N S2 CK1_N F2 VSS sg13_lv_nmos m=1 w=300.00n l=2.00u ng=1
XMS2F F2 S3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=2.00u ng=1
XMS2P S2 S1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=2.00u ng=1
XMS3N S3 S0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=2.00u ng=1
XMS3P S3 S2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=2.00u ng=1
* slave writers: clocked inverters S0 <- !M1 on copy 0, S2 <- !M3 on copy 1
XMC0PD CP0 M1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMC0PC S0 CK0_N CP0 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMC0NC S0 CK0 CN0 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMC0ND CN0 M1 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMC1PD CP1 M3 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMC1PC S2 CK1_N CP1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMC1NC S2 CK1 CN1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMC1ND CN1 M3 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* slave clear
XMRS0 S0 RESET0_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMRS2 S2 RESET1_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* output
XMQN Q S2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
XMQP Q S2 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
.ENDS
