// =============================================================================
// aoi222_x1.v                      simulation model of aoi222_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

`celldefine
module aoi222_x1 (A1, A2, B1, B2, C1, C2, Y);

    input  A1, A2, B1, B2, C1, C2;
    output Y;

    // function
    wire net0, net1, net2;

    and (net0, A1, A2);
    and (net1, B1, B2);
    and (net2, C1, C2);
    nor (Y, net0, net1, net2);

    // timing at the middle of the Liberty delay tables
    specify
        (A1 => Y) = (0.774261, 0.44539);
        (A2 => Y) = (0.784131, 0.439601);
        (B1 => Y) = (0.756866, 0.431723);
        (B2 => Y) = (0.772748, 0.429999);
        (C1 => Y) = (0.745475, 0.420672);
        (C2 => Y) = (0.755863, 0.414963);
    endspecify

endmodule
`endcelldefine
