// =============================================================================
// th22r_x1.v                       simulation model of th22r_x1
// =============================================================================
// Written by cellchar.verilog from library blueprint_gates_typ_1p20V_25C in build/lib/blueprint_gates_typ_1p20V_25C.lib.
// Edits are lost when the model is written again.

`timescale 1ns/1ps

primitive th22r_x1_state (IQ, A, B, RST);
    output IQ;
    reg    IQ;
    input  A, B, RST;

    table
    // A    B    RST  :  IQ   :  IQ+
       ?    ?    1    :  ?    :  0;
       0    0    0    :  ?    :  0;
       0    1    0    :  ?    :  -;
       1    0    0    :  ?    :  -;
       1    1    0    :  ?    :  1;
    endtable
endprimitive

`celldefine
module th22r_x1 (A, B, RST, Y);

    input  A, B, RST;
    output Y;

    // function
    wire IQ;

    th22r_x1_state state (IQ, A, B, RST);
    buf (Y, IQ);

    // timing at the middle of the Liberty delay tables
    specify
        (A   => Y) = (0.382611, 0.35661);
        (B   => Y) = (0.382026, 0.343883);
        (RST => Y) = (0.43746, 0.41395);
    endspecify

endmodule
`endcelldefine
