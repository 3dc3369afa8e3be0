// edemix logic reset test

`timescale 1ns/1ps

module logic_reset;

    logic ck1 = 1'b0;
    logic ck2 = 1'b0;
    logic rst_n = 1'b1;
    logic mode = 1'b0;
    wire  [39:0] t;
    wire  [39:0] c;
    wire  [79:0] rails = {c, t};

    int samples = 0;
    int unknown_bits = 0;
    int pre_reset_unknown = 0;
    int equal_rails = 0;
    int reported = 0;
    logic [79:0] ever_unknown = '0;
    logic sampling = 1'b0;

    edemix_logic dut (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .T(t), .C(c));

    // Run CK1 at 50 MHz and CK2 at 27.5 MHz
    always #10 ck1 = ~ck1;
    always #18.182 ck2 = ~ck2;

    // Count unknown outputs and equal rails
    // A bit whose T and C rails agree turns its pair off, and the reset must
    // leave every bit steered.
    task automatic check(input string where);
        int count, equal;

        count = 0;
        equal = 0;
        for (int k = 0; k < 80; k++) begin
            if ($isunknown(rails[k])) begin
                count++;
                ever_unknown[k] = 1'b1;
            end
        end
        for (int k = 0; k < 40; k++)
            if (!$isunknown(t[k]) && t[k] === c[k]) equal++;
        samples++;
        unknown_bits += count;
        equal_rails += equal;
        if ((count > 0 || equal > 0) && reported < 10) begin
            reported++;
            $display("reset: %0d unknown outputs and %0d bits with equal rails at %0t (%s), T = %b, C = %b",
                     count, equal, $realtime, where, t, c);
        end
    endtask

    // Sample after every edge of both clocks
    always @(ck1) if (sampling) #0.5 check("CK1 edge");
    always @(ck2) if (sampling) #0.5 check("CK2 edge");

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // Show that the registers start unknown
        #25;
        for (int k = 0; k < 80; k++)
            if ($isunknown(rails[k])) pre_reset_unknown++;
        $display("reset: %0d unknown outputs before reset", pre_reset_unknown);

        // Assert and release reset between clock edges
        #5 rst_n = 1'b0;
        $display("reset: RST_N low at %0t", $realtime);
        #62 rst_n = 1'b1;
        $display("reset: RST_N high at %0t", $realtime);
        #1 check("after reset, before the first clock edges");

        // Start sampling after the first edge of each clock
        fork
            @(ck1);
            @(ck2);
        join
        #0.6 sampling = 1'b1;

        // Run difference mode, then sum mode
        #2003 mode = 1'b1;
        $display("reset: MODE high at %0t, %0d samples so far", $realtime, samples);
        #2003 sampling = 1'b0;
        #1;

        $display("reset: %0d samples, %0d distinct outputs ever unknown", samples, $countones(ever_unknown));
        $display("RESULT samples %0d unknown %0d pre_reset %0d equal %0d", samples, unknown_bits, pre_reset_unknown,
                 equal_rails);
        $finish;
    end

endmodule
