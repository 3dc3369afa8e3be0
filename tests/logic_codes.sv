// edemix logic code test

`timescale 1ns/1ps

module logic_codes;

    localparam real PERIOD_CK1 = 20.0;
    localparam real PERIOD_CK2 = 400.0 / 11.0;
    localparam int  EDGES_CK1 = 200;
    localparam int  EDGES_CK2 = 110;

    logic ck1 = 1'b0;
    logic ck2 = 1'b0;
    logic rst_n = 1'b1;
    logic mode = 1'b0;
    wire  [39:0] t;
    wire  [39:0] c;

    logic counting = 1'b0;
    int   edges_a = 0;
    int   edges_b = 0;
    int   samples = 0;

    edemix_logic dut (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .T(t), .C(c));

    // Count rising edges after reset
    always @(posedge ck1) if (counting) edges_a++;
    always @(posedge ck2) if (counting) edges_b++;

    // Print one time step
    task automatic sample();
        samples++;
        $display("S %0d %0d %0d %b %b %b %b", mode, edges_a, edges_b,
                 dut.counter_a.q, dut.counter_b.q, t, c);
    endtask

    // Sample after every rising edge
    always @(posedge ck1 or posedge ck2) if (counting) #1 sample();

    // Drive both clocks from absolute edge times
    // Edges are placed from the start time, so the 27.5 MHz period, which is not
    // a whole number of picoseconds, does not drift.
    task automatic drive_ck1(input realtime start);
        for (int k = 0; k < EDGES_CK1; k++) begin
            #(start + k * PERIOD_CK1 - $realtime) ck1 = 1'b1;
            #(PERIOD_CK1 / 2.0) ck1 = 1'b0;
        end
    endtask

    task automatic drive_ck2(input realtime start);
        for (int k = 0; k < EDGES_CK2; k++) begin
            #(start + k * PERIOD_CK2 - $realtime) ck2 = 1'b1;
            #(PERIOD_CK2 / 2.0) ck2 = 1'b0;
        end
    endtask

    // Run one common period in one mode
    task automatic run_mode(input logic value);
        realtime start;

        // Assert reset with an edge
        // The counters reset on the falling edge of RST_N, so a reset held low
        // from time zero would leave them unknown in simulation.
        #1 rst_n = 1'b1;
        #1 rst_n = 1'b0;
        mode = value;
        counting = 1'b0;
        edges_a = 0;
        edges_b = 0;
        #50;
        rst_n = 1'b1;
        #3;
        $display("codes: mode %0d, reset released at %0t", value, $realtime);
        counting = 1'b1;
        sample();

        start = $realtime + 10.0;
        fork
            drive_ck1(start);
            drive_ck2(start);
        join
        #5;
        counting = 1'b0;
        $display("codes: mode %0d, %0d CK1 and %0d CK2 edges, %0d samples so far",
                 value, edges_a, edges_b, samples);
    endtask

    // Step one counter from a forced state
    logic [4:0] forced;
    string      trace;

    task correct(input logic select, input logic [4:0] state);
        forced = state;
        if (select) force dut.counter_b.q = forced;
        else        force dut.counter_a.q = forced;
        #1;
        if (select) release dut.counter_b.q;
        else        release dut.counter_a.q;
        #1;
        trace = $sformatf("%b", select ? dut.counter_b.q : dut.counter_a.q);
        for (int k = 0; k < 12; k++) begin
            if (select) begin
                #5 ck2 = 1'b1;
                #5 ck2 = 1'b0;
            end else begin
                #5 ck1 = 1'b1;
                #5 ck1 = 1'b0;
            end
            trace = {trace, " ", $sformatf("%b", select ? dut.counter_b.q : dut.counter_a.q)};
        end
        $display("C %s %0d %s", select ? "B" : "A", state, trace);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // Check codes in both modes
        run_mode(1'b0);
        run_mode(1'b1);

        // Check self-correction from all 32 states
        $display("codes: stepping both counters from all 32 states");
        rst_n = 1'b1;
        for (int s = 0; s < 32; s++) begin
            correct(1'b0, s[4:0]);
            correct(1'b1, s[4:0]);
        end

        $display("DONE %0d", samples);
        $finish;
    end

endmodule
