// Routed logic delay check

`timescale 1ns/1ps

module sdf_check;

    logic ck1 = 1'b0;
    logic ck2 = 1'b0;
    logic rst_n = 1'b1;
    logic mode = 1'b0;
    wire  [39:0] d;

    realtime edge_time = 0.0;
    realtime first = -1.0;
    realtime last = -1.0;

    edemix_logic dut (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .D(d));

    // Time the output changes after one edge
    always @(d) begin
        if (edge_time > 0.0) begin
            if (first < 0.0) first = $realtime - edge_time;
            last = $realtime - edge_time;
        end
    end

    initial begin
        $sdf_annotate(`SDF_FILE, dut);

        // Reset, then move both counters once
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10 ck1 = 1'b1;
        ck2 = 1'b1;
        #10 ck1 = 1'b0;
        ck2 = 1'b0;

        // Move counter A alone and time the outputs
        #10 edge_time = $realtime;
        ck1 = 1'b1;
        #10;
        $display("RESULT first %.4f last %.4f unknown %0d", first, last, $countbits(d, 'x, 'z));
        $finish;
    end

endmodule
