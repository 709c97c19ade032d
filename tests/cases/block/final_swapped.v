// ==============================================================================
// final_swapped.v                   final netlist with the inverter swapped
// ==============================================================================

module block_case (ack, out, req);
 input ack;
 output out;
 input req;

 wire a;
 wire b;
 wire net1;

 sg13g2_buf_1 input1 (.A(req),
    .X(net1));
 th22_x1 u_c0 (.A(net1),
    .B(ack),
    .Y(a));
 sg13g2_inv_2 u_back0 (.A(a),
    .Y(b));
 sg13g2_buf_1 \u_out  (.A(b),
    .X(out));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
