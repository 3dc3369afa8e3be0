// Routed logic delay check

`timescale 1ns/1ps

module sdf_check;

    logic ck1 = 1'b0;
    logic ck2 = 1'b0;
    logic rst_n = 1'b1;
    logic mode = 1'b0;
    wire  [39:0] t, c;
    wire  [79:0] rails = {c, t};

    logic [79:0] previous;
    logic [79:0] moved = '0;
    logic [79:0] ever = '0;
    realtime edge_time = 0.0;
    string edge_clock = "";
    string sdf_file;
    int edges = 0;

    edemix_logic dut (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .T(t), .C(c));

    // Print the first change of each rail after a clock edge
    // A rail that passes through an unknown value prints it as such, so the
    // flow counts it against the STA window and fails.
    always @(rails) begin
        string rail, direction;
        for (int i = 0; i < 80; i++) begin
            if (rails[i] !== previous[i] && edge_clock != "" && !moved[i]) begin
                moved[i] = 1'b1;
                ever[i] = 1'b1;
                edges++;
                rail = "C";
                if (i < 40) rail = "T";
                direction = "unknown";
                if (rails[i] === 1'b1) direction = "rise";
                if (rails[i] === 1'b0) direction = "fall";
                $display("EDGE %s %s %0d %s %.4f", edge_clock, rail, i % 40, direction, $realtime - edge_time);
            end
        end
        previous = rails;
    end

    // Clock one counter and wait for the rails to settle
    task automatic step(input bit second);
        moved = '0;
        edge_time = $realtime;
        edge_clock = second ? "CK2" : "CK1";
        if (second) ck2 = 1'b1; else ck1 = 1'b1;
        #10;
        if (second) ck2 = 1'b0; else ck1 = 1'b0;
        #10;
    endtask

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file)) begin
            $display("no SDF file, run with +sdf=PATH");
            $finish;
        end
        $sdf_annotate(sdf_file, dut);

        // Reset
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10;

        // Step both counters through ten states in each mode
        // The clocks take turns, so every edge of a rail belongs to one clock.
        for (int cycle = 0; cycle < 2; cycle++) begin
            mode = cycle[0];
            for (int k = 0; k < 10; k++) begin
                step(1'b0);
                step(1'b1);
                if (k % 3 == 0) step(1'b0);
            end
        end
        $display("RESULT edges %0d outputs %0d unknown %0d", edges, $countones(ever), $countbits(rails, 'x, 'z));
        $finish;
    end

endmodule
