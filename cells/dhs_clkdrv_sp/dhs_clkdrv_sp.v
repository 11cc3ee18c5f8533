// Split-phase clock driver with two copies

`timescale 1ns/1ps
`celldefine

module dhs_clkdrv_sp (CLK, EN0, EN1, CK0, CK0_N, CK1, CK1_N, G0, G0_N, G1, G1_N);

	input CLK, EN0, EN1;
	output CK0, CK0_N, CK1, CK1_N, G0, G0_N, G1, G1_N;

	reg enable0, enable1;

	// C-elements: each copy follows EN0 and EN1 once they agree, and holds while they differ
	always @(EN0 or EN1)
		if (EN0 === EN1) begin
			enable0 = EN0;
			enable1 = EN0;
		end

	// Phases of copy 0
	and (CK0, CLK, enable0);
	nand (CK0_N, CLK, enable0);
	not (G0, CLK);
	buf (G0_N, CLK);

	// Phases of copy 1
	and (CK1, CLK, enable1);
	nand (CK1_N, CLK, enable1);
	not (G1, CLK);
	buf (G1_N, CLK);

endmodule

`endcelldefine
