// ==============================================================================
// generated.v                       generated block netlist, for block/kept.py
// ==============================================================================

module block_case (req, ack, out);
  input req;
  input ack;
  output out;
  wire a;
  wire b;

  th22_x1 u_c0 (.A(req), .B(ack), .Y(a));
  sg13g2_inv_1 u_back0 (.A(a), .Y(b));
  sg13g2_buf_1 u_out (.A(b), .Y(out));

endmodule
