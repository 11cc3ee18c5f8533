************************************************************************
* Library Name: dataholdslice
* Cell Name:    dhs_endtap
* View Name:    schematic (CDL written as source, not derived from the layout)
* Guard-ringed end/tap slice. It has no devices: its ptap bands and
* columns tie VSS to the substrate and its ntap band and column tie VDD
* to the NWell; ptap1 and ntap1 regions are wires to LVS.
************************************************************************

.SUBCKT dhs_endtap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
