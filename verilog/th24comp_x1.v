// =============================================================================
// th24comp_x1.v                    simulation model of th24comp_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

primitive th24comp_x1_state (IQ, A, B, C, D);
    output IQ;
    reg    IQ;
    input  A, B, C, D;

    table
    // A   B   C   D   :  IQ  :  IQ+
       0   0   0   0   :  ?   :  0;
       0   0   0   1   :  ?   :  -;
       0   0   1   0   :  ?   :  -;
       0   0   1   1   :  ?   :  -;
       0   1   0   0   :  ?   :  -;
       0   1   0   1   :  ?   :  1;
       0   1   1   0   :  ?   :  1;
       0   1   1   1   :  ?   :  1;
       1   0   0   0   :  ?   :  -;
       1   0   0   1   :  ?   :  1;
       1   0   1   0   :  ?   :  1;
       1   0   1   1   :  ?   :  1;
       1   1   0   0   :  ?   :  -;
       1   1   0   1   :  ?   :  1;
       1   1   1   0   :  ?   :  1;
       1   1   1   1   :  ?   :  1;
    endtable
endprimitive

`celldefine
module th24comp_x1 (A, B, C, D, Y);

    input  A, B, C, D;
    output Y;

    // function
    wire IQ;

    th24comp_x1_state state (IQ, A, B, C, D);
    buf (Y, IQ);

    // timing at the middle of the Liberty delay tables
    specify
        (A => Y) = (0.3969, 0.417129);
        (B => Y) = (0.414817, 0.420978);
        (C => Y) = (0.402575, 0.418694);
        (D => Y) = (0.407813, 0.415137);
    endspecify

endmodule
`endcelldefine
