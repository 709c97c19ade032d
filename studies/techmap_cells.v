// =============================================================================
// techmap_cells.v                  generic NCL gates to library cells
// =============================================================================
// Written by cellchar.generic from the function table (cells/functions.toml).
// Edits are lost when the file is written again.

module th22 #(parameter DELAY = 1) (input A, input B, output Y);
    th22_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module th23 #(parameter DELAY = 1) (input A, input B, input C, output Y);
    th23_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .Y(Y));
endmodule

module th34w2 #(parameter DELAY = 1) (input A, input B, input C, input D, output Y);
    th34w2_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .D(D), .Y(Y));
endmodule

module aoi222 #(parameter DELAY = 1) (input A1, input A2, input B1, input B2, input C1, input C2, output Y);
    aoi222_x1 _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .C2(C2), .Y(Y));
endmodule

module th33 #(parameter DELAY = 1) (input A, input B, input C, output Y);
    th33_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .Y(Y));
endmodule

module th24comp #(parameter DELAY = 1) (input A, input B, input C, input D, output Y);
    th24comp_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .D(D), .Y(Y));
endmodule

module th22r #(parameter DELAY = 1) (input A, input B, input RST, output Y);
    th22r_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .RST(RST), .Y(Y));
endmodule

module th22s #(parameter DELAY = 1) (input A, input B, input SET, output Y);
    th22s_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .SET(SET), .Y(Y));
endmodule

module oai222 #(parameter DELAY = 1) (input A1, input A2, input B1, input B2, input C1, input C2, output Y);
    oai222_x1 _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .C2(C2), .Y(Y));
endmodule

module nand5 #(parameter DELAY = 1) (input A, input B, input C, input D, input E, output Y);
    nand5_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .D(D), .E(E), .Y(Y));
endmodule

module nor5 #(parameter DELAY = 1) (input A, input B, input C, input D, input E, output Y);
    nor5_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .D(D), .E(E), .Y(Y));
endmodule
