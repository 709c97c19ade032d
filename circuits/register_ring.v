// =============================================================================
// register_ring.v                  four-stage NCL register ring, one bit
// =============================================================================
// One dual-rail bit circulates through four registers, r0 to r3, and back to
// r0 through a dual-rail inversion: the rails of r3 are crossed into r0, so
// the bit alternates between DATA 0 and DATA 1 on each lap and every rail of
// every register carries DATA.  Each rail of a register is a resettable TH22
// gate: A takes a rail of the register before, B the request from the
// register after.  A register's completion is the NOR of its two rails (the
// inverted TH12 of the reference thesis, Chapter 4, section 4.1.2): high
// while the register holds NULL, so that the register before it asks for
// DATA, and low while it holds DATA, so that the register before it asks for
// NULL.
//
// Reset: r0 holds DATA 0 (its false rail is a th22s, its true rail a th22r)
// and r1 to r3 hold NULL.  A closed ring carries a wavefront only if some
// register resets to DATA, and deadlocks if DATA and NULL registers
// alternate (Architecture, section 6.3).
//
// Rails: rN_f is DATA 0, rN_t is DATA 1; both low is NULL.

module register_ring (rst, r0_f, r0_t, r1_f, r1_t, r2_f, r2_t, r3_f, r3_t);
    input  rst;
    output r0_f, r0_t, r1_f, r1_t, r2_f, r2_t, r3_f, r3_t;

    // completion of each register, the request of the one before
    wire ko0, ko1, ko2, ko3;

    // register 0, reset to DATA 0, its rails crossed from register 3
    th22s u_r0_f (.A(r3_t), .B(ko1), .SET(rst), .Y(r0_f));
    th22r u_r0_t (.A(r3_f), .B(ko1), .RST(rst), .Y(r0_t));
    assign ko0 = ~(r0_f | r0_t);

    // register 1, reset to NULL
    th22r u_r1_f (.A(r0_f), .B(ko2), .RST(rst), .Y(r1_f));
    th22r u_r1_t (.A(r0_t), .B(ko2), .RST(rst), .Y(r1_t));
    assign ko1 = ~(r1_f | r1_t);

    // register 2, reset to NULL
    th22r u_r2_f (.A(r1_f), .B(ko3), .RST(rst), .Y(r2_f));
    th22r u_r2_t (.A(r1_t), .B(ko3), .RST(rst), .Y(r2_t));
    assign ko2 = ~(r2_f | r2_t);

    // register 3, reset to NULL
    th22r u_r3_f (.A(r2_f), .B(ko0), .RST(rst), .Y(r3_f));
    th22r u_r3_t (.A(r2_t), .B(ko0), .RST(rst), .Y(r3_t));
    assign ko3 = ~(r3_f | r3_t);
endmodule
