// DICE flip-flop with clear, two clock and reset copies

`timescale 1ns/1ps
`celldefine

module dhs_dffr_dice (D, CK0, CK0_N, CK1, CK1_N, RESET0_B, RESET1_B, Q);

	input D, CK0, CK0_N, CK1, CK1_N, RESET0_B, RESET1_B;
	output Q;

	reg stored;
	wire clock, clear;

	// Clock and clear act only when both copies do
	assign clock = CK0 & CK1 & ~CK0_N & ~CK1_N;
	assign clear = ~RESET0_B & ~RESET1_B;

	always @(posedge clock or posedge clear)
		if (clear)
			stored <= 1'b0;
		else
			stored <= D;

	// Output
	buf (Q, stored);

endmodule

`endcelldefine
