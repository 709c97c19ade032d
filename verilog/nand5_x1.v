// =============================================================================
// nand5_x1.v                       simulation model of nand5_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

`celldefine
module nand5_x1 (A, B, C, D, E, Y);

    input  A, B, C, D, E;
    output Y;

    // function
    nand (Y, A, B, C, D, E);

    // timing at the middle of the Liberty delay tables
    specify
        (A => Y) = (0.606365, 0.602157);
        (B => Y) = (0.617244, 0.614836);
        (C => Y) = (0.626917, 0.615979);
        (D => Y) = (0.636736, 0.617365);
        (E => Y) = (0.644883, 0.615797);
    endspecify

endmodule
`endcelldefine
