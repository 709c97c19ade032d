// =============================================================================
// th23_x1.v                        simulation model of th23_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

primitive th23_x1_state (IQ, A, B, C);
    output IQ;
    reg    IQ;
    input  A, B, C;

    table
    // A   B   C   :  IQ  :  IQ+
       0   0   0   :  ?   :  0;
       0   0   1   :  ?   :  -;
       0   1   0   :  ?   :  -;
       0   1   1   :  ?   :  1;
       1   0   0   :  ?   :  -;
       1   0   1   :  ?   :  1;
       1   1   0   :  ?   :  1;
       1   1   1   :  ?   :  1;
    endtable
endprimitive

`celldefine
module th23_x1 (A, B, C, Y);

    input  A, B, C;
    output Y;

    // function
    wire IQ;

    th23_x1_state state (IQ, A, B, C);
    buf (Y, IQ);

    // timing at the middle of the Liberty delay tables
    specify
        (A => Y) = (0.409642, 0.384973);
        (B => Y) = (0.419028, 0.381449);
        (C => Y) = (0.412863, 0.379789);
    endspecify

endmodule
`endcelldefine
