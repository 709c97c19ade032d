// =============================================================================
// slow_ring.v                      register ring with slow generic gates
// =============================================================================
// Test input: the register ring with the delay of every generic gate set to
// GATE_DELAY ns, so that the bench's stall limit can be passed by a little
// either way.  Compile with -DDUT=slow_ring -DGATE_DELAY=N.

module slow_ring (rst, r0_f, r0_t, r1_f, r1_t, r2_f, r2_t, r3_f, r3_t);
    input  rst;
    output r0_f, r0_t, r1_f, r1_t, r2_f, r2_t, r3_f, r3_t;

    register_ring ring (.rst(rst), .r0_f(r0_f), .r0_t(r0_t), .r1_f(r1_f), .r1_t(r1_t),
                        .r2_f(r2_f), .r2_t(r2_t), .r3_f(r3_f), .r3_t(r3_t));

    defparam ring.u_r0_f.DELAY = `GATE_DELAY;
    defparam ring.u_r0_t.DELAY = `GATE_DELAY;
    defparam ring.u_r1_f.DELAY = `GATE_DELAY;
    defparam ring.u_r1_t.DELAY = `GATE_DELAY;
    defparam ring.u_r2_f.DELAY = `GATE_DELAY;
    defparam ring.u_r2_t.DELAY = `GATE_DELAY;
    defparam ring.u_r3_f.DELAY = `GATE_DELAY;
    defparam ring.u_r3_t.DELAY = `GATE_DELAY;
endmodule
