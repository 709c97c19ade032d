// =============================================================================
// th33_x1.v                        simulation model of th33_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

primitive th33_x1_state (IQ, A, B, C);
    output IQ;
    reg    IQ;
    input  A, B, C;

    table
    // A   B   C   :  IQ  :  IQ+
       0   0   0   :  ?   :  0;
       0   0   1   :  ?   :  -;
       0   1   0   :  ?   :  -;
       0   1   1   :  ?   :  -;
       1   0   0   :  ?   :  -;
       1   0   1   :  ?   :  -;
       1   1   0   :  ?   :  -;
       1   1   1   :  ?   :  1;
    endtable
endprimitive

`celldefine
module th33_x1 (A, B, C, Y);

    input  A, B, C;
    output Y;

    // function
    wire IQ;

    th33_x1_state state (IQ, A, B, C);
    buf (Y, IQ);

    // timing at the middle of the Liberty delay tables
    specify
        (A => Y) = (0.394132, 0.359402);
        (B => Y) = (0.390887, 0.360141);
        (C => Y) = (0.376353, 0.34313);
    endspecify

endmodule
`endcelldefine
