// =============================================================================
// full_adder_tb.v                  DATA and NULL testbench of the full adder
// =============================================================================
// Applies every input value from NULL, one input at a time in each of the six
// orders of a, b and ci, GAP ns apart, and takes the inputs back to NULL in
// the same order.  The same bench runs the generic circuit and both mapped
// netlists: DUT names the module.
//
// Fails, naming the input values, the order and the time, when
//   - an output is unknown or both of its rails are DATA;
//   - an output rail takes DATA that the input value does not give;
//   - both outputs are DATA before the last input is, or both are NULL
//     before the last input is (the adder is not input-complete);
//   - the outputs are not complete, or not back at NULL, STALL ns after the
//     last input (a stall).
// The last line is "full_adder: PASS: ..." or "full_adder: FAIL: ...".
//
//   iverilog -g2012 -DDUT=full_adder -o adder.vvp full_adder_tb.v full_adder.v ...

`timescale 1ns/1ps

`ifndef DUT
`define DUT full_adder
`endif

module full_adder_tb;
    parameter integer GAP   = 10;               // ns
    parameter integer STALL = 100;              // ns

    reg  [2:0] f, t;                            // rails of a, b and ci
    wire       s_f, s_t, co_f, co_t;

    `DUT dut (.a_f(f[0]), .a_t(t[0]), .b_f(f[1]), .b_t(t[1]), .ci_f(f[2]), .ci_t(t[2]),
              .s_f(s_f), .s_t(s_t), .co_f(co_f), .co_t(co_t));

    wire complete = (s_f | s_t) & (co_f | co_t);
    wire empty    = ~(s_f | s_t | co_f | co_t);

    integer results, failures, perm, k, index;
    reg [2:0] value;
    reg       sum, carry;

    // --- names ----------------------------------------------------------------

    function integer pick(input integer order, input integer step);
        case (order)
            0: pick = step;                               // a b ci
            1: pick = step == 0 ? 0 : 3 - step;           // a ci b
            2: pick = step == 0 ? 1 : step == 1 ? 0 : 2;  // b a ci
            3: pick = step == 0 ? 1 : step == 1 ? 2 : 0;  // b ci a
            4: pick = step == 0 ? 2 : step == 1 ? 0 : 1;  // ci a b
            default: pick = 2 - step;                     // ci b a
        endcase
    endfunction

    function string input_name(input integer index);
        input_name = index == 0 ? "a" : index == 1 ? "b" : "ci";
    endfunction

    function string where;
        where = $sformatf("a=%0d b=%0d ci=%0d in the order %0s %0s %0s at %.3f ns", value[0], value[1], value[2],
                          input_name(pick(perm, 0)), input_name(pick(perm, 1)), input_name(pick(perm, 2)),
                          $realtime);
    endfunction

    task fail(input string message);
        begin
            $display("full_adder: FAIL: %0s, %0s", message, where());
            failures = failures + 1;
            $display("full_adder: FAIL: %0d failed check, %0d DATA results before it", failures, results);
            $fatal(1);
        end
    endtask

    // --- checks ---------------------------------------------------------------

    task look;
        begin
            if ((^{s_f, s_t, co_f, co_t}) === 1'bx)
                fail($sformatf("an output is unknown (s %b%b, co %b%b)", s_t, s_f, co_t, co_f));
            if (s_f & s_t)
                fail("both rails of s are DATA");
            if (co_f & co_t)
                fail("both rails of co are DATA");
            if ((sum ? s_f : s_t) | (carry ? co_f : co_t))
                fail($sformatf("an output rail takes the wrong DATA (s %b%b, co %b%b)", s_t, s_f, co_t, co_f));
        end
    endtask

    // wait at most STALL ns for complete outputs (data) or NULL outputs
    task settle(input data);
        begin
            fork : watch
                begin wait (data ? complete === 1'b1 : empty === 1'b1); disable watch; end
                begin #(STALL); disable watch; end
            join
            if (data && complete !== 1'b1)
                fail($sformatf("stall: the outputs are not complete %0d ns after the last input", STALL));
            if (!data && empty !== 1'b1)
                fail($sformatf("stall: the outputs are not NULL %0d ns after the last input", STALL));
        end
    endtask

    // --- one DATA and NULL cycle ------------------------------------------------

    task cycle;
        begin
            sum   = ^value;
            carry = (value[0] & value[1]) | (value[0] & value[2]) | (value[1] & value[2]);
            for (k = 0; k < 3; k = k + 1) begin
                index = pick(perm, k);
                if (value[index]) t[index] = 1'b1; else f[index] = 1'b1;
                if (k < 2) begin
                    #(GAP);
                    look;
                    if (complete)
                        fail($sformatf("both outputs are DATA before %0s is", input_name(pick(perm, 2))));
                end
            end
            settle(1'b1);
            #(GAP);
            look;
            results = results + 1;
            for (k = 0; k < 3; k = k + 1) begin
                index = pick(perm, k);
                f[index] = 1'b0;
                t[index] = 1'b0;
                if (k < 2) begin
                    #(GAP);
                    look;
                    if (empty)
                        fail($sformatf("both outputs are NULL before %0s is", input_name(pick(perm, 2))));
                end
            end
            settle(1'b0);
            #(GAP);
        end
    endtask

    initial begin
        results = 0; failures = 0; perm = 0; value = 3'b000;
        f = 3'b000; t = 3'b000;
        #(GAP);
        if (empty !== 1'b1)
            fail($sformatf("the outputs are not NULL with every input NULL (s %b%b, co %b%b)",
                           s_t, s_f, co_t, co_f));
        for (perm = 0; perm < 6; perm = perm + 1)
            for (value = 3'b000; ; value = value + 1) begin
                cycle;
                if (value == 3'b111) break;
            end
        $display("full_adder: PASS: %0d DATA results, every value in all six input orders, %.3f ns",
                 results, $realtime);
        $finish;
    end
endmodule
