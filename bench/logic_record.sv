// edemix logic record

`timescale 1ns/1fs

module logic_record;

    localparam int  BITS = 40;
    localparam real RESET_START = 1.0;

    wire  ck1, ck2;
    logic rst_n = 1'b1;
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

    // Read a real plusarg or stop
    function automatic real real_argument(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "logic_record: +%s is missing", name);
        return value;
    endfunction

    // Read the run settings and annotate
    // Every time is in ns. The first edge is the 50 % crossing of each clock's
    // first rising edge, as the bench's clock sources place it, and the clocks
    // read it and their frequencies themselves.
    initial begin
        first_edge = real_argument("first");
        reset_end = real_argument("reset");
        stop = real_argument("end");
        if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "logic_record: +mode is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "logic_record: +out is missing");
        if (reset_end <= RESET_START || first_edge <= reset_end)
            $fatal(1, "logic_record: the reset must end after %.1f ns and before the first edge", RESET_START);
        mode = mode_value != 0;

        // Annotate the routed logic
        // +rtl names a run of the RTL with no delay, which takes no SDF.
        if ($value$plusargs("sdf=%s", sdf_path)) $sdf_annotate(sdf_path, logic_core);
        else if (!$test$plusargs("rtl")) $fatal(1, "logic_record: +sdf is missing");
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "logic_record: cannot write '%s'", out_path);
        $fdisplay(file, "# edemix logic record: time_ns rail bit level");
    end

    // Pulse the reset
    // The register reset acts on a falling edge, so the pin starts high.
    initial begin
        #(RESET_START) rst_n = 1'b0;
        #(reset_end - RESET_START) rst_n = 1'b1;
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
