// =============================================================================
// oai222_x1.v                      simulation model of oai222_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

`celldefine
module oai222_x1 (A1, A2, B1, B2, C1, C2, Y);

    input  A1, A2, B1, B2, C1, C2;
    output Y;

    // function
    wire net0, net1, net2;

    or (net0, A1, A2);
    or (net1, B1, B2);
    or (net2, C1, C2);
    nand (Y, net0, net1, net2);

    // timing at the middle of the Liberty delay tables
    specify
        (A1 => Y) = (0.53131, 0.556307);
        (A2 => Y) = (0.521039, 0.563061);
        (B1 => Y) = (0.544095, 0.566391);
        (B2 => Y) = (0.534741, 0.574039);
        (C1 => Y) = (0.558916, 0.568562);
        (C2 => Y) = (0.549262, 0.575857);
    endspecify

endmodule
`endcelldefine
