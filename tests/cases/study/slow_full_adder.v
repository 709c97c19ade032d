// =============================================================================
// slow_full_adder.v                full adder with slow generic gates
// =============================================================================
// Test input: the full adder with the delay of every generic gate set to
// GATE_DELAY ns.  A sum waits for its carry, so the outputs are complete two
// gate delays after the last input, and the bench's stall limit can be
// passed by a little either way.  Compile with -DDUT=slow_full_adder
// -DGATE_DELAY=N.

module slow_full_adder (a_f, a_t, b_f, b_t, ci_f, ci_t, s_f, s_t, co_f, co_t);
    input  a_f, a_t, b_f, b_t, ci_f, ci_t;
    output s_f, s_t, co_f, co_t;

    full_adder adder (.a_f(a_f), .a_t(a_t), .b_f(b_f), .b_t(b_t), .ci_f(ci_f), .ci_t(ci_t),
                      .s_f(s_f), .s_t(s_t), .co_f(co_f), .co_t(co_t));

    defparam adder.u_co_f.DELAY = `GATE_DELAY;
    defparam adder.u_co_t.DELAY = `GATE_DELAY;
    defparam adder.u_s_f.DELAY  = `GATE_DELAY;
    defparam adder.u_s_t.DELAY  = `GATE_DELAY;
endmodule
