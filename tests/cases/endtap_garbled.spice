* Test input for benches/endtap.py: a netlist garbled on purpose, cut off before .ends,
* with a line that is no SPICE.
.subckt dhs_endtap VDD VSS
R1 VDD VSS 1.2g
%%% 0x7f 0x00 ??? garbled
