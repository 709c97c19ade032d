// =============================================================================
// nor5_x1.v                        simulation model of nor5_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

`celldefine
module nor5_x1 (A, B, C, D, E, Y);

    input  A, B, C, D, E;
    output Y;

    // function
    nor (Y, A, B, C, D, E);

    // timing at the middle of the Liberty delay tables
    specify
        (A => Y) = (1.04396, 0.56203);
        (B => Y) = (1.04318, 0.555744);
        (C => Y) = (1.03829, 0.549401);
        (D => Y) = (1.02746, 0.541095);
        (E => Y) = (1.00627, 0.533248);
    endspecify

endmodule
`endcelldefine
