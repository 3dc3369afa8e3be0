// edemix logic record

`timescale 1ns/1fs

module logic_record;

    import edemix_record::*;

    localparam int BITS = 40;

    wire  ck1, ck2;
    logic rst_n;
    logic mode = 1'b0;
    wire  [BITS-1:0] t;
    wire  [BITS-1:0] c;

    real    first_edge, reset_end, stop;
    int     mode_value;
    integer file;
    string  out_path, sdf_path;

    // Clocks and the logic
    edemix_record_clock #(.FREQUENCY("f1")) clock_a (.clock(ck1));
    edemix_record_clock #(.FREQUENCY("f2")) clock_b (.clock(ck2));
    edemix_logic logic_core (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .T(t), .C(c));

    // Read the run settings and annotate
    // Every time is in ns. The first edge is the 50 % crossing of each clock's
    // first rising edge, as the bench's clock sources place it, and the clocks
    // read it and their frequencies themselves.
    initial begin
        first_edge = real_argument("logic_record", "first");
        reset_end = real_argument("logic_record", "reset");
        stop = real_argument("logic_record", "end");
        if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "logic_record: +mode is missing");
        out_path = text_argument("logic_record", "out");
        if (reset_end <= 0.0 || first_edge <= reset_end)
            $fatal(1, "logic_record: the reset must end after time zero and before the first edge");
        mode = mode_value != 0;

        // Annotate the routed logic
        // +rtl names a run of the RTL with no delay, which takes no SDF.
        if ($value$plusargs("sdf=%s", sdf_path)) $sdf_annotate(sdf_path, logic_core);
        else if (!$test$plusargs("rtl")) $fatal(1, "logic_record: +sdf is missing");
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "logic_record: cannot write '%s'", out_path);
        $fdisplay(file, "# edemix logic record: time_ns rail bit level");
        $fdisplay(file, "# reset released at %.4f ns", reset_end);
    end

    // Hold the reset from power-up
    // RST_N is low from the start, as on the chip, and is released before the
    // first clock edges. It leaves its unknown power-up value in the first
    // delta step, so that the counters' falling-edge reset sees it.
    initial begin
        #0 rst_n = 1'b0;
        #(reset_end) rst_n = 1'b1;
    end

    // Write every rail change
    for (genvar j = 0; j < BITS; j++) begin : rail
        always @(t[j]) $fdisplay(file, "%.4f T %0d %b", $realtime, j, t[j]);
        always @(c[j]) $fdisplay(file, "%.4f C %0d %b", $realtime, j, c[j]);
    end

    // End the record
    initial begin
        #0;
        #(stop - $realtime);
        $fdisplay(file, "# end of record at %.4f ns", $realtime);
        $fclose(file);
        $finish;
    end

endmodule
