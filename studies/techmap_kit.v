// =============================================================================
// techmap_kit.v                    NCL gates as sg13g2_stdcell networks
// =============================================================================
// Yosys techmap of each generic threshold gate into x1 cells of the kit, for
// the study's mapping without the library.  Each network computes the gate's
// set and hold equation, Y = set | Y & !reset, with the feedback wire from Y
// kept, so it holds as the threshold gate does.  The cell that drives Y is
// named out in every network; the study cuts each loop at the pins that read
// Y.  Ordinary gates are left to abc.

// Y = AB + Y(A + B)
module th22 #(parameter DELAY = 1) (input A, input B, output Y);
    wire set_n, hold_n;
    sg13g2_nand2_1 set  (.Y(set_n), .A(A), .B(B));
    sg13g2_o21ai_1 hold (.Y(hold_n), .A1(A), .A2(B), .B1(Y));
    sg13g2_nand2_1 out  (.Y(Y), .A(set_n), .B(hold_n));
endmodule

// Y = (A + B)(C + Y) + AB + CY
module th23 #(parameter DELAY = 1) (input A, input B, input C, output Y);
    wire ab_n, cy_n, pairs_n;
    sg13g2_nor2_1  ab    (.Y(ab_n), .A(A), .B(B));
    sg13g2_nor2_1  cy    (.Y(cy_n), .A(C), .B(Y));
    sg13g2_a22oi_1 pairs (.Y(pairs_n), .A1(A), .A2(B), .B1(C), .B2(Y));
    sg13g2_o21ai_1 out   (.Y(Y), .A1(ab_n), .A2(cy_n), .B1(pairs_n));
endmodule

// Y = (B + C + D)(A + Y) + AY + BCD
module th34w2 #(parameter DELAY = 1) (input A, input B, input C, input D, output Y);
    wire bcd_any_n, ay_n, bcd, hold_n;
    sg13g2_nor3_1  bcd_any (.Y(bcd_any_n), .A(B), .B(C), .C(D));
    sg13g2_nor2_1  ay      (.Y(ay_n), .A(A), .B(Y));
    sg13g2_and3_1  bcd_all (.X(bcd), .A(B), .B(C), .C(D));
    sg13g2_a21oi_1 hold    (.Y(hold_n), .A1(A), .A2(Y), .B1(bcd));
    sg13g2_o21ai_1 out     (.Y(Y), .A1(bcd_any_n), .A2(ay_n), .B1(hold_n));
endmodule

// Y = (A + BY + CY)(BC + Y)
module th33 #(parameter DELAY = 1) (input A, input B, input C, output Y);
    wire any_n, hold_n;
    sg13g2_a221oi_1 any_in (.Y(any_n), .A1(B), .A2(Y), .B1(C), .B2(Y), .C1(A));
    sg13g2_a21oi_1  hold   (.Y(hold_n), .A1(B), .A2(C), .B1(Y));
    sg13g2_nor2_1   out    (.Y(Y), .A(any_n), .B(hold_n));
endmodule

// Y = (A + B + (C + D)Y)(C + D + Y)
module th24comp #(parameter DELAY = 1) (input A, input B, input C, input D, output Y);
    wire ab_n, hold_n, cdy_n;
    sg13g2_nor2_1  ab   (.Y(ab_n), .A(A), .B(B));
    sg13g2_o21ai_1 hold (.Y(hold_n), .A1(C), .A2(D), .B1(Y));
    sg13g2_nor3_1  cdy  (.Y(cdy_n), .A(C), .B(D), .C(Y));
    sg13g2_a21oi_1 out  (.Y(Y), .A1(ab_n), .A2(hold_n), .B1(cdy_n));
endmodule

// Y = !RST (A + B)(AB + Y)
module th22r #(parameter DELAY = 1) (input A, input B, input RST, output Y);
    wire ab_n, hold_n;
    sg13g2_nor2_1  ab   (.Y(ab_n), .A(A), .B(B));
    sg13g2_a21oi_1 hold (.Y(hold_n), .A1(A), .A2(B), .B1(Y));
    sg13g2_nor3_1  out  (.Y(Y), .A(RST), .B(ab_n), .C(hold_n));
endmodule

// Y = SET + AB + (A + B)Y
module th22s #(parameter DELAY = 1) (input A, input B, input SET, output Y);
    wire set_n, hold_n;
    sg13g2_a21oi_1 set  (.Y(set_n), .A1(A), .A2(B), .B1(SET));
    sg13g2_o21ai_1 hold (.Y(hold_n), .A1(A), .A2(B), .B1(Y));
    sg13g2_nand2_1 out  (.Y(Y), .A(set_n), .B(hold_n));
endmodule

// ordinary gates: the function alone, for abc
module aoi222 #(parameter DELAY = 1) (input A1, input A2, input B1, input B2, input C1, input C2, output Y);
    assign Y = ~((A1 & A2) | (B1 & B2) | (C1 & C2));
endmodule
