// =============================================================================
// th22s_x1.v                       simulation model of th22s_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

primitive th22s_x1_state (IQ, A, B, SET);
    output IQ;
    reg    IQ;
    input  A, B, SET;

    table
    // A    B    SET  :  IQ   :  IQ+
       ?    ?    1    :  ?    :  1;
       0    0    0    :  ?    :  0;
       0    1    0    :  ?    :  -;
       1    0    0    :  ?    :  -;
       1    1    0    :  ?    :  1;
    endtable
endprimitive

`celldefine
module th22s_x1 (A, B, SET, Y);

    input  A, B, SET;
    output Y;

    // function
    wire IQ;

    th22s_x1_state state (IQ, A, B, SET);
    buf (Y, IQ);

    // timing at the middle of the Liberty delay tables
    specify
        (A   => Y) = (0.422553, 0.36464);
        (B   => Y) = (0.407429, 0.364274);
        (SET => Y) = (0.37829, 0.36941);
    endspecify

endmodule
`endcelldefine
