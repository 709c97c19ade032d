// =============================================================================
// ncl_generic.v                    generic NCL gates
// =============================================================================
// Written by cellchar.generic from the function table (cells/functions.toml).
// Edits are lost when the file is written again.
// A threshold gate's output is X from time zero until set or reset is 1,
// and holds while both are 0.

`timescale 1ns/1ps

// th22: threshold gate of th22_x1
module th22 #(parameter DELAY = 1) (input A, input B, output reg Y);
    wire set   = A & B;
    wire reset = ~A & ~B;
    always @(set or reset)
        if (set === 1'b1)        Y <= #DELAY 1'b1;
        else if (reset === 1'b1) Y <= #DELAY 1'b0;
endmodule

// th23: threshold gate of th23_x1
module th23 #(parameter DELAY = 1) (input A, input B, input C, output reg Y);
    wire set   = (A & B) | (A & C) | (B & C);
    wire reset = ~A & ~B & ~C;
    always @(set or reset)
        if (set === 1'b1)        Y <= #DELAY 1'b1;
        else if (reset === 1'b1) Y <= #DELAY 1'b0;
endmodule

// th34w2: threshold gate of th34w2_x1
module th34w2 #(parameter DELAY = 1) (input A, input B, input C, input D, output reg Y);
    wire set   = (A & B) | (A & C) | (A & D) | (B & C & D);
    wire reset = ~A & ~B & ~C & ~D;
    always @(set or reset)
        if (set === 1'b1)        Y <= #DELAY 1'b1;
        else if (reset === 1'b1) Y <= #DELAY 1'b0;
endmodule

// aoi222: gate of aoi222_x1
module aoi222 #(parameter DELAY = 1) (input A1, input A2, input B1, input B2, input C1, input C2, output reg Y);
    always @*
        Y <= #DELAY ~((A1 & A2) | (B1 & B2) | (C1 & C2));
endmodule

// th33: threshold gate of th33_x1
module th33 #(parameter DELAY = 1) (input A, input B, input C, output reg Y);
    wire set   = A & B & C;
    wire reset = ~A & ~B & ~C;
    always @(set or reset)
        if (set === 1'b1)        Y <= #DELAY 1'b1;
        else if (reset === 1'b1) Y <= #DELAY 1'b0;
endmodule

// th24comp: threshold gate of th24comp_x1
module th24comp #(parameter DELAY = 1) (input A, input B, input C, input D, output reg Y);
    wire set   = (A | B) & (C | D);
    wire reset = ~A & ~B & ~C & ~D;
    always @(set or reset)
        if (set === 1'b1)        Y <= #DELAY 1'b1;
        else if (reset === 1'b1) Y <= #DELAY 1'b0;
endmodule

// th22r: threshold gate of th22r_x1
module th22r #(parameter DELAY = 1) (input A, input B, input RST, output reg Y);
    wire set   = A & B & ~RST;
    wire reset = RST | (~A & ~B);
    always @(set or reset)
        if (set === 1'b1)        Y <= #DELAY 1'b1;
        else if (reset === 1'b1) Y <= #DELAY 1'b0;
endmodule

// th22s: threshold gate of th22s_x1
module th22s #(parameter DELAY = 1) (input A, input B, input SET, output reg Y);
    wire set   = SET | (A & B);
    wire reset = ~SET & ~A & ~B;
    always @(set or reset)
        if (set === 1'b1)        Y <= #DELAY 1'b1;
        else if (reset === 1'b1) Y <= #DELAY 1'b0;
endmodule

// oai222: gate of oai222_x1
module oai222 #(parameter DELAY = 1) (input A1, input A2, input B1, input B2, input C1, input C2, output reg Y);
    always @*
        Y <= #DELAY ~((A1 | A2) & (B1 | B2) & (C1 | C2));
endmodule

// nand5: gate of nand5_x1
module nand5 #(parameter DELAY = 1) (input A, input B, input C, input D, input E, output reg Y);
    always @*
        Y <= #DELAY ~(A & B & C & D & E);
endmodule

// nor5: gate of nor5_x1
module nor5 #(parameter DELAY = 1) (input A, input B, input C, input D, input E, output reg Y);
    always @*
        Y <= #DELAY ~(A | B | C | D | E);
endmodule
