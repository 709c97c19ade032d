// =============================================================================
// full_adder.v                     dual-rail NCL full adder
// =============================================================================
// The usual NCL full adder: each carry rail is a TH23 of the same rail of the
// three inputs, and each sum rail a TH34w2 whose weighted input is the
// opposite carry rail.  The sum is input-complete, and so is the adder: its
// outputs are never both DATA before every input is, nor both NULL before
// every input is.  The carry alone is not, because a carry rail goes DATA as
// soon as two inputs agree and returns to NULL once its own three input
// rails are low.
//
// Rails: X_f is DATA 0, X_t is DATA 1; both low is NULL.

module full_adder (a_f, a_t, b_f, b_t, ci_f, ci_t, s_f, s_t, co_f, co_t);
    input  a_f, a_t, b_f, b_t, ci_f, ci_t;
    output s_f, s_t, co_f, co_t;

    // carry
    th23 u_co_f (.A(a_f), .B(b_f), .C(ci_f), .Y(co_f));
    th23 u_co_t (.A(a_t), .B(b_t), .C(ci_t), .Y(co_t));

    // sum
    th34w2 u_s_f (.A(co_t), .B(a_f), .C(b_f), .D(ci_f), .Y(s_f));
    th34w2 u_s_t (.A(co_f), .B(a_t), .C(b_t), .D(ci_t), .Y(s_t));
endmodule
