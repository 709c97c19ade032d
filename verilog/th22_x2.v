// =============================================================================
// th22_x2.v                        simulation model of th22_x2
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

primitive th22_x2_state (IQ, A, B);
    output IQ;
    reg    IQ;
    input  A, B;

    table
    // A   B   :  IQ  :  IQ+
       0   0   :  ?   :  0;
       0   1   :  ?   :  -;
       1   0   :  ?   :  -;
       1   1   :  ?   :  1;
    endtable
endprimitive

`celldefine
module th22_x2 (A, B, Y);

    input  A, B;
    output Y;

    // function
    wire IQ;

    th22_x2_state state (IQ, A, B);
    buf (Y, IQ);

    // timing at the middle of the Liberty delay tables
    specify
        (A => Y) = (0.293494, 0.277413);
        (B => Y) = (0.282018, 0.263993);
    endspecify

endmodule
`endcelldefine
