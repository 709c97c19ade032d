// =============================================================================
// register_ring_tb.v               DATA and NULL testbench of the register ring
// =============================================================================
// Resets the ring, releases reset and counts the DATA wavefronts that pass
// register WATCHED until register 0 has made HANDSHAKES requests for DATA
// (its request rises each time register 1 returns to NULL).  The same bench
// runs the generic ring, the mapped netlist and the routed block: DUT names
// the module, and every one of them has the ring's ports.
//
// Fails, naming the register and the time, when
//   - a rail is unknown at the end of reset, or two registers reset to
//     different DATA values;
//   - both rails of a register are DATA;
//   - a register takes DATA without passing NULL, or while the register
//     after it holds DATA (its request asks for NULL), or returns to NULL
//     while the register after it holds NULL (its request asks for DATA);
//   - a register's DATA wavefront carries another value than is due: the
//     ring inverts the bit once a lap, so each register's wavefronts
//     alternate, the first after reset (r0's reset DATA counts as its first)
//     carrying the reset value;
//   - no register changes for STALL ns before the count is reached (a
//     stall, which also names each register held at DATA while the one
//     after it holds DATA), or the count is reached with no DATA wavefront
//     of either value at WATCHED;
//   - CHANGES register changes pass before the count is reached.
// The last line is "ring: PASS: ..." or "ring: FAIL: ...".
//
//   iverilog -g2012 -DDUT=register_ring -o ring.vvp register_ring_tb.v ...

`timescale 1ns/1ps

`ifndef DUT
`define DUT register_ring
`endif

module register_ring_tb;
    parameter integer HANDSHAKES = 24;
    parameter integer WATCHED    = 2;
    parameter integer STALL      = 1000;             // ns
    parameter integer CHANGES    = 64 * HANDSHAKES;
    parameter integer RESET      = 20;               // ns

    localparam [1:0] NULL = 2'b00, DATA0 = 2'b01, DATA1 = 2'b10, BOTH = 2'b11;

    reg        rst;
    wire [3:0] f, t;

    `DUT dut (.rst(rst), .r0_f(f[0]), .r0_t(t[0]), .r1_f(f[1]), .r1_t(t[1]),
              .r2_f(f[2]), .r2_t(t[2]), .r3_f(f[3]), .r3_t(t[3]));

    // --- bench state ---------------------------------------------------------

    reg     [1:0] held [0:3];        // last state seen at each register
    reg     [1:0] value;             // DATA value the ring was reset with
    reg           known;             // a register reset to DATA
    reg           running;
    integer       wavefronts [0:3];  // DATA wavefronts at each register, reset DATA included
    integer       changes, handshakes, count, zeros, ones, failures, n;
    real          last;              // time of the last register change

    function [1:0] state(input integer index);
        state = {t[index], f[index]};
    endfunction

    function string name(input [1:0] level);
        case (level)
            NULL:    name = "N";
            DATA0:   name = "D0";
            DATA1:   name = "D1";
            default: name = "D0+D1";
        endcase
    endfunction

    // value of a register's k-th DATA wavefront: the reset value, inverted on odd k
    function [1:0] due(input integer k);
        due = k % 2 == 0 ? value : (value == DATA0 ? DATA1 : DATA0);
    endfunction

    function string ring_state;
        ring_state = $sformatf("%0s %0s %0s %0s", name(held[0]), name(held[1]), name(held[2]), name(held[3]));
    endfunction

    task fail(input string message);
        begin
            $display("ring: FAIL: %0s", message);
            failures = failures + 1;
        end
    endtask

    task finish;
        begin
            if (failures == 0 && count == 0)
                fail($sformatf("0 DATA wavefronts passed r%0d by %.3f ns", WATCHED, $realtime));
            else if (failures == 0 && (zeros == 0 || ones == 0))
                fail($sformatf("%0d DATA 0 and %0d DATA 1 wavefronts passed r%0d by %.3f ns, one value never came",
                               zeros, ones, WATCHED, $realtime));
            if (failures == 0) begin
                $display("ring: PASS: %0d DATA wavefronts passed r%0d (%0d DATA 0, %0d DATA 1) in %0d handshakes of r0, %0d register changes, %.3f ns",
                         count, WATCHED, zeros, ones, handshakes, changes, $realtime);
                $finish;
            end
            $display("ring: FAIL: %0d failed checks, %0d DATA wavefronts passed r%0d in %0d handshakes of r0 by %.3f ns",
                     failures, count, WATCHED, handshakes, $realtime);
            $fatal(1);
        end
    endtask

    // --- one register change ---------------------------------------------------

    task check(input integer index);
        reg [1:0] now, after;
        integer   next;
        begin
            now   = state(index);
            next  = (index + 1) % 4;
            after = held[next];
            changes = changes + 1;
            last    = $realtime;
            if (^now === 1'bx)
                fail($sformatf("a rail of r%0d is unknown at %.3f ns", index, $realtime));
            else if (now == BOTH)
                fail($sformatf("both rails of r%0d are DATA at %.3f ns", index, $realtime));
            else if (now != NULL) begin
                if (held[index] != NULL)
                    fail($sformatf("r%0d took %0s at %.3f ns from %0s, without passing NULL",
                                   index, name(now), $realtime, name(held[index])));
                else if (after != NULL)
                    fail($sformatf("r%0d took %0s at %.3f ns while r%0d held %0s and asked for NULL",
                                   index, name(now), $realtime, next, name(after)));
                if (known && now != due(wavefronts[index]))
                    fail($sformatf("r%0d carries %0s at %.3f ns where %0s is due, its wavefront %0d since the ring was reset with %0s",
                                   index, name(now), $realtime, name(due(wavefronts[index])), wavefronts[index],
                                   name(value)));
                wavefronts[index] = wavefronts[index] + 1;
                if (index == WATCHED) begin
                    count = count + 1;
                    if (now == DATA0) zeros = zeros + 1;
                    else ones = ones + 1;
                end
            end else if (after == NULL)
                fail($sformatf("r%0d returned to NULL at %.3f ns while r%0d held NULL and asked for DATA",
                               index, $realtime, next));
            held[index] = now;
            if (index == 1 && now == NULL)
                handshakes = handshakes + 1;
            if (failures > 0)
                finish;
            else if (handshakes == HANDSHAKES)
                finish;
            else if (changes >= CHANGES)
                begin
                    fail($sformatf("%0d register changes by %.3f ns and only %0d of %0d handshakes of r0",
                                   changes, $realtime, handshakes, HANDSHAKES));
                    finish;
                end
        end
    endtask

    always @(f[0] or t[0]) if (running) check(0);
    always @(f[1] or t[1]) if (running) check(1);
    always @(f[2] or t[2]) if (running) check(2);
    always @(f[3] or t[3]) if (running) check(3);

    // --- reset, then the watchdog ---------------------------------------------

    initial begin
        running = 0; known = 0; value = NULL;
        changes = 0; handshakes = 0; count = 0; zeros = 0; ones = 0; failures = 0;
        rst = 1'b1;
        #(RESET);
        for (n = 0; n < 4; n = n + 1) begin
            held[n] = state(n);
            if (^held[n] === 1'bx)
                fail($sformatf("a rail of r%0d is unknown at the end of reset, %.3f ns", n, $realtime));
            else if (held[n] == BOTH)
                fail($sformatf("both rails of r%0d are DATA at the end of reset, %.3f ns", n, $realtime));
            else if (held[n] != NULL && known && held[n] != value)
                fail($sformatf("r%0d resets to %0s and another register to %0s", n, name(held[n]), name(value)));
            else if (held[n] != NULL) begin
                known = 1;
                value = held[n];
            end
            wavefronts[n] = held[n] != NULL;
        end
        if (failures > 0)
            finish;
        $display("ring: reset state %0s at %.3f ns", ring_state(), $realtime);
        running = 1;
        last    = $realtime;
        rst     = 1'b0;
        // wake STALL ns after the last change; a stall is a whole STALL ns without one
        forever begin
            #(last + STALL - $realtime);
            if ($realtime - last >= STALL) begin
                fail($sformatf("stall: no register changed from %.3f to %.3f ns, the ring holds %0s after %0d of %0d handshakes of r0",
                               last, $realtime, ring_state(), handshakes, HANDSHAKES));
                // a register kept at DATA although the one after it holds DATA too
                for (n = 0; n < 4; n = n + 1)
                    if (held[n] != NULL && held[(n + 1) % 4] != NULL)
                        fail($sformatf("r%0d has held %0s since %.3f ns although r%0d holds %0s, so the request of r%0d does not ask for NULL",
                                       n, name(held[n]), last, (n + 1) % 4, name(held[(n + 1) % 4]), (n + 1) % 4));
                if (count == 0)
                    fail($sformatf("0 DATA wavefronts passed r%0d by %.3f ns", WATCHED, $realtime));
                finish;
            end
        end
    end
endmodule
