// DICE latch with two gate copies

`timescale 1ns/1ps
`celldefine

module dhs_latch_dice (D, G0, G0_N, G1, G1_N, Q0, Q1);

	input D, G0, G0_N, G1, G1_N;
	output Q0, Q1;

	reg stored;
	wire transparent;

	// Open only while both copies are
	assign transparent = G0 & G1 & ~G0_N & ~G1_N;

	// An unknown gate keeps the stored value only where D agrees with it, as in the kit's latches.
	always @(transparent or D)
		if (transparent === 1'b1)
			stored = D;
		else if (transparent !== 1'b0 && stored !== D)
			stored = 1'bx;

	// Outputs, one per copy
	buf (Q0, stored);
	buf (Q1, stored);

endmodule

`endcelldefine
