// =============================================================================
// sigma_delta_mac_tb.v             DATA and NULL testbench of the MAC slice
// =============================================================================
// Resets the slice and then acts as its producer and its consumer.  Every
// value of x, c, a and ci is sent from NULL while ko asks for DATA, one input
// at a time GAP ns apart, first in the order x c a ci and then in the
// reverse order; the consumer takes each result, asks for NULL, and the
// inputs return to NULL in the same order.  The same bench runs the generic
// circuit and both mapped netlists: DUT names the module.
//
// Fails, naming the input values, the order and the time, when
//   - an output or ko is unknown, or both rails of an output are DATA;
//   - an output rail takes DATA other than s = x c + a + ci and its carry;
//   - both outputs are DATA, or ko falls, before the last input is DATA, or
//     both outputs are NULL, or ko rises, before the last input is NULL;
//   - ko, the outputs or their return to NULL do not follow within STALL ns
//     (a stall).
// The last line is "sigma_delta_mac: PASS: ..." or "sigma_delta_mac: FAIL: ...".
//
//   iverilog -g2012 -DDUT=sigma_delta_mac -o mac.vvp sigma_delta_mac_tb.v sigma_delta_mac.v full_adder.v ...

`timescale 1ns/1ps

`ifndef DUT
`define DUT sigma_delta_mac
`endif

module sigma_delta_mac_tb;
    parameter integer GAP   = 10;               // ns
    parameter integer STALL = 200;              // ns
    parameter integer RESET = 20;               // ns

    reg        rst, ki;
    reg  [3:0] f, t;                            // rails of x, c, a and ci
    wire       ko, s_f, s_t, co_f, co_t;

    `DUT dut (.rst(rst), .ki(ki), .x_f(f[0]), .x_t(t[0]), .c_f(f[1]), .c_t(t[1]), .a_f(f[2]), .a_t(t[2]),
              .ci_f(f[3]), .ci_t(t[3]), .ko(ko), .s_f(s_f), .s_t(s_t), .co_f(co_f), .co_t(co_t));

    wire complete = (s_f | s_t) & (co_f | co_t);
    wire empty    = ~(s_f | s_t | co_f | co_t);

    integer results, reverse, k, index;
    reg [3:0] value;
    reg       product, sum, carry;

    // --- names ----------------------------------------------------------------

    function integer pick(input integer step);
        pick = reverse ? 3 - step : step;
    endfunction

    function string input_name(input integer index);
        case (index)
            0:       input_name = "x";
            1:       input_name = "c";
            2:       input_name = "a";
            default: input_name = "ci";
        endcase
    endfunction

    function string where;
        where = $sformatf("x=%0d c=%0d a=%0d ci=%0d in the order %0s at %.3f ns", value[0], value[1], value[2],
                          value[3], reverse ? "ci a c x" : "x c a ci", $realtime);
    endfunction

    task fail(input string message);
        begin
            $display("sigma_delta_mac: FAIL: %0s, %0s", message, where());
            $display("sigma_delta_mac: FAIL: 1 failed check, %0d DATA results before it", results);
            $fatal(1);
        end
    endtask

    // --- checks ---------------------------------------------------------------

    task look;
        begin
            if ((^{ko, s_f, s_t, co_f, co_t}) === 1'bx)
                fail($sformatf("an output is unknown (ko %b, s %b%b, co %b%b)", ko, s_t, s_f, co_t, co_f));
            if (s_f & s_t)
                fail("both rails of s are DATA");
            if (co_f & co_t)
                fail("both rails of co are DATA");
            if ((sum ? s_f : s_t) | (carry ? co_f : co_t))
                fail($sformatf("an output rail takes the wrong DATA (s %b%b, co %b%b)", s_t, s_f, co_t, co_f));
        end
    endtask

    // wait at most STALL ns for ko, complete outputs or NULL outputs at a level
    localparam integer KO = 0, COMPLETE = 1, EMPTY = 2;

    function reg level_of(input integer signal);
        level_of = signal == KO ? ko : signal == COMPLETE ? complete : empty;
    endfunction

    task await(input integer signal, input reg level);
        begin
            fork : watch
                begin
                    case (signal)
                        KO:       wait (ko === level);
                        COMPLETE: wait (complete === level);
                        default:  wait (empty === level);
                    endcase
                    disable watch;
                end
                begin #(STALL); disable watch; end
            join
            if (level_of(signal) !== level)
                fail($sformatf("stall: %0s is not %b %0d ns later", signal == KO ? "ko" :
                               signal == COMPLETE ? "the output's completion" : "the output's NULL", level, STALL));
        end
    endtask

    // --- one DATA and NULL cycle ------------------------------------------------

    task cycle;
        begin
            product = value[0] & value[1];
            sum     = product ^ value[2] ^ value[3];
            carry   = (product & value[2]) | (product & value[3]) | (value[2] & value[3]);
            await(KO, 1'b1);
            for (k = 0; k < 4; k = k + 1) begin
                index = pick(k);
                if (value[index]) t[index] = 1'b1; else f[index] = 1'b1;
                if (k < 3) begin
                    #(GAP);
                    look;
                    if (complete)
                        fail($sformatf("both outputs are DATA before %0s is", input_name(pick(3))));
                    if (ko !== 1'b1)
                        fail($sformatf("ko fell before %0s is DATA", input_name(pick(3))));
                end
            end
            await(COMPLETE, 1'b1);
            await(KO, 1'b0);
            #(GAP);
            look;
            results = results + 1;
            ki = 1'b0;
            #(GAP);
            for (k = 0; k < 4; k = k + 1) begin
                index = pick(k);
                f[index] = 1'b0;
                t[index] = 1'b0;
                if (k < 3) begin
                    #(GAP);
                    look;
                    if (empty)
                        fail($sformatf("both outputs are NULL before %0s is", input_name(pick(3))));
                    if (ko !== 1'b0)
                        fail($sformatf("ko rose before %0s is NULL", input_name(pick(3))));
                end
            end
            await(EMPTY, 1'b1);
            #(GAP);
            look;
            ki = 1'b1;
        end
    endtask

    initial begin
        results = 0; reverse = 0; value = 4'b0000;
        sum = 1'b0; carry = 1'b0;
        rst = 1'b1; ki = 1'b1; f = 4'b0000; t = 4'b0000;
        #(RESET);
        look;
        if (empty !== 1'b1 || ko !== 1'b1)
            fail($sformatf("the slice is not at NULL asking for DATA at the end of reset (ko %b, s %b%b, co %b%b)",
                           ko, s_t, s_f, co_t, co_f));
        rst = 1'b0;
        #(GAP);
        for (reverse = 0; reverse < 2; reverse = reverse + 1)
            for (value = 4'b0000; ; value = value + 1) begin
                cycle;
                if (value == 4'b1111) break;
            end
        $display("sigma_delta_mac: PASS: %0d DATA results, every value in two input orders, %.3f ns",
                 results, $realtime);
        $finish;
    end
endmodule
