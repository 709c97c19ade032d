// =============================================================================
// sigma_delta_mac.v                one-bit sigma-delta multiply-accumulate
// =============================================================================
// One bit slice of the single-bit FIR filter of the reference thesis (Chapter
// 4, section 4.1.2, and Appendix B): a data bit x is multiplied by a
// coefficient bit c (a dual-rail AND), and the product is added to a partial
// sum bit a and a carry ci of the accumulation tree by one full adder.  An
// input register holds x, c, a and ci and an output register the sum s and
// the carry co, each rail a resettable TH22 gate that resets to NULL.
//
// Handshake: ko is high while the input register holds NULL, so that the
// producer sends DATA, and low while it holds DATA; ki is the consumer's
// request, high for DATA and low for NULL.  Each register's completion is a
// TH24comp for every two dual-rail bits, joined by a TH22.
//
// The false rail of the product is a TH23 of both false rails and the OR of
// both true rails, so that it waits for both operands: it is DATA on
// x_f c_f, on x_f c_t and on x_t c_f, and never on x_t c_t.
//
// Rails: X_f is DATA 0, X_t is DATA 1; both low is NULL.

module sigma_delta_mac (rst, ki, x_f, x_t, c_f, c_t, a_f, a_t, ci_f, ci_t, ko, s_f, s_t, co_f, co_t);
    input  rst, ki, x_f, x_t, c_f, c_t, a_f, a_t, ci_f, ci_t;
    output ko, s_f, s_t, co_f, co_t;

    wire rx_f, rx_t, rc_f, rc_t, ra_f, ra_t, rci_f, rci_t;
    wire p_f, p_t, p_any, sum_f, sum_t, carry_f, carry_t;
    wire done_xc, done_aci, done_in, done_out, request;

    // input register
    th22r u_x_f  (.A(x_f),  .B(request), .RST(rst), .Y(rx_f));
    th22r u_x_t  (.A(x_t),  .B(request), .RST(rst), .Y(rx_t));
    th22r u_c_f  (.A(c_f),  .B(request), .RST(rst), .Y(rc_f));
    th22r u_c_t  (.A(c_t),  .B(request), .RST(rst), .Y(rc_t));
    th22r u_a_f  (.A(a_f),  .B(request), .RST(rst), .Y(ra_f));
    th22r u_a_t  (.A(a_t),  .B(request), .RST(rst), .Y(ra_t));
    th22r u_ci_f (.A(ci_f), .B(request), .RST(rst), .Y(rci_f));
    th22r u_ci_t (.A(ci_t), .B(request), .RST(rst), .Y(rci_t));

    th24comp u_done_xc  (.A(rx_f), .B(rx_t), .C(rc_f), .D(rc_t), .Y(done_xc));
    th24comp u_done_aci (.A(ra_f), .B(ra_t), .C(rci_f), .D(rci_t), .Y(done_aci));
    th22     u_done_in  (.A(done_xc), .B(done_aci), .Y(done_in));
    assign ko = ~done_in;

    // product
    th22 u_p_t (.A(rx_t), .B(rc_t), .Y(p_t));
    assign p_any = rx_t | rc_t;
    th23 u_p_f (.A(rx_f), .B(rc_f), .C(p_any), .Y(p_f));

    // accumulation
    full_adder u_add (.a_f(p_f), .a_t(p_t), .b_f(ra_f), .b_t(ra_t), .ci_f(rci_f), .ci_t(rci_t),
                      .s_f(sum_f), .s_t(sum_t), .co_f(carry_f), .co_t(carry_t));

    // output register
    th22r u_s_f  (.A(sum_f),   .B(ki), .RST(rst), .Y(s_f));
    th22r u_s_t  (.A(sum_t),   .B(ki), .RST(rst), .Y(s_t));
    th22r u_co_f (.A(carry_f), .B(ki), .RST(rst), .Y(co_f));
    th22r u_co_t (.A(carry_t), .B(ki), .RST(rst), .Y(co_t));

    th24comp u_done_out (.A(s_f), .B(s_t), .C(co_f), .D(co_t), .Y(done_out));
    assign request = ~done_out;
endmodule
