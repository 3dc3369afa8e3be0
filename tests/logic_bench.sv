// edemix logic bench

`timescale 1ns/1ps

module logic_bench;

    // Clock plan in picoseconds
    // CK1 runs at 50 MHz and CK2 at 27.5 MHz, whose half period of 200/11 ns
    // is not a whole number of picoseconds. Every edge is placed from the
    // start time, so CK2 does not drift and meets CK1 exactly every 400 ns.
    localparam longint HALF_CK1 = 10000;
    localparam longint HALF_CK2_NUMERATOR = 200000;
    localparam longint HALF_CK2_DENOMINATOR = 11;

    // Edges of one common period of 4 us
    localparam int     EDGES_CK1 = 400;
    localparam int     EDGES_CK2 = 220;
    localparam int     STRETCHES = 10;

    // Sample 3 ns after an edge
    // This leaves room for the clock-to-output delay of a registered netlist.
    localparam longint SETTLE = 3000;
    localparam longint GUARD = 100;

    // CK2 offsets of the stretches
    // Offset 0 puts every eleventh CK2 edge on a rising CK1 edge and offset
    // 10000 on a falling one, the ones beside them a few picoseconds early or
    // late. The last two are ordinary offsets.
    // Icarus takes no array parameters, so a function holds the list.
    function automatic longint offset(input int stretch);
        case (stretch)
            0: return 0;
            1: return -1;
            2: return 1;
            3: return -3;
            4: return 3;
            5: return 10000;
            6: return 9999;
            7: return 10001;
            8: return 731;
            default: return 5417;
        endcase
    endfunction

    logic ck1 = 1'b0;
    logic ck2 = 1'b0;
    logic rst_n = 1'b1;
    logic mode = 1'b0;
    wire  [39:0] t;
    wire  [39:0] c;

    int edges_a;
    int edges_b;
    int events;
    int samples = 0;
    int merged = 0;
    int total_events = 0;
    int total_merged = 0;

    edemix_logic dut (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .T(t), .C(c));

`ifdef EDEMIX_MODEL
    // Ideal model on the true rails
    real idiff;
    edemix_model #(.PARAMETERS("")) model (.D(t), .IDIFF(idiff));
`endif

    // Time in picoseconds
    function automatic longint now();
        return longint'($realtime * 1000.0);
    endfunction

    // Wait for an absolute time
    task automatic wait_until(input longint when);
        if (when > now()) #((when - now()) / 1000.0);
        if (now() != when) begin
            $display("bench: FAIL at %0d ps, expected %0d ps", now(), when);
            $finish;
        end
    endtask

    // Edge times of both clocks
    function automatic longint time_ck1(input longint start, input int index);
        return start + index * HALF_CK1;
    endfunction

    // Round the CK2 edges to the picosecond, and shift each stretch by its offset
    function automatic longint time_ck2(input longint start, input int index);
        return start + (index * HALF_CK2_NUMERATOR + HALF_CK2_DENOMINATOR / 2) / HALF_CK2_DENOMINATOR
               + offset(index / EDGES_CK2);
    endfunction

    // Print one settled sample
    task automatic sample();
        samples++;
`ifdef EDEMIX_MODEL
        $display("S %0d %0d %0d %b %b %.9e", mode, edges_a, edges_b, t, c, idiff);
`else
        $display("S %0d %0d %0d %b %b", mode, edges_a, edges_b, t, c);
`endif
    endtask

    // Run every stretch in one mode
    task automatic run_mode(input logic value);
        longint start, first, second, at, next;
        int index_ck1, index_ck2, moved;
        int mode_samples;

        // Assert reset with an edge
        // The counters reset on the falling edge of RST_N, so a reset held low
        // from time zero would leave them unknown in simulation.
        #1 rst_n = 1'b1;
        #1 rst_n = 1'b0;
        mode = value;
        edges_a = 0;
        edges_b = 0;
        events = 0;
        merged = 0;
        mode_samples = samples;
        #50 rst_n = 1'b1;
        $display("bench: mode %0d, reset released at %0t", value, $realtime);

        // Sample the reset state before the first clock edges
        // The registers reset into the decoded first state of both counters,
        // which the sample after no edge judges.
        #1 sample();

        // Walk the edges of both clocks in time order
        start = now() + 10000;
        index_ck1 = 0;
        index_ck2 = 0;
        while (index_ck1 < EDGES_CK1 * STRETCHES || index_ck2 < EDGES_CK2 * STRETCHES) begin
            first = index_ck1 < EDGES_CK1 * STRETCHES ? time_ck1(start, index_ck1) : longint'(1) << 62;
            second = index_ck2 < EDGES_CK2 * STRETCHES ? time_ck2(start, index_ck2) : longint'(1) << 62;
            at = first < second ? first : second;
            wait_until(at);

            // Toggle the clocks due now
            moved = 0;
            if (first == at) begin
                ck1 = ~ck1;
                if (ck1) edges_a++;
                index_ck1++;
                moved++;
            end
            if (second == at) begin
                ck2 = ~ck2;
                if (ck2) edges_b++;
                if (index_ck2 % EDGES_CK2 == 0)
                    $display("bench: mode %0d, stretch %0d with CK2 offset %0d ps from %0t",
                             value, index_ck2 / EDGES_CK2, offset(index_ck2 / EDGES_CK2), $realtime);
                index_ck2++;
                moved++;
            end
            events += moved;

            // Sample once settled, unless the next edge comes first
            // An edge closer than the settling time to the next one is judged
            // by the sample after that next edge.
            first = index_ck1 < EDGES_CK1 * STRETCHES ? time_ck1(start, index_ck1) : longint'(1) << 62;
            second = index_ck2 < EDGES_CK2 * STRETCHES ? time_ck2(start, index_ck2) : longint'(1) << 62;
            next = first < second ? first : second;
            if (next - at >= SETTLE + GUARD) begin
                wait_until(at + SETTLE);
                sample();
            end else begin
                merged += moved;
            end
        end

        // Report the mode
        #1;
        total_events += events;
        total_merged += merged;
        $display("M %0d %0d %0d %0d %0d %0d", value, edges_a, edges_b, events, samples - mode_samples, merged);
        $display("bench: mode %0d, %0d CK1 and %0d CK2 rising edges, %0d edges, %0d samples, %0d edges judged with the next",
                 value, edges_a, edges_b, events, samples - mode_samples, merged);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // Check both modes
        run_mode(1'b0);
        run_mode(1'b1);

        $display("DONE %0d %0d %0d", samples, total_events, total_merged);
        $finish;
    end

endmodule
