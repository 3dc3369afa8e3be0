// edemix RTL bit record

`timescale 1ns/1fs

module rtl_record;

    localparam int  BITS = 40;
    localparam real RESET_START = 1.0;

    wire  ck1, ck2;
    logic rst_n = 1'b1;
    logic mode = 1'b0;
    wire  [BITS-1:0] t;
    wire  [BITS-1:0] c;

    real    reset_end, stop;
    int     mode_value;
    integer file;
    string  out_path;

    // Clocks and the logic with no delay
    // The clocks read +f1, +f2 and +first themselves, as in the model record.
    edemix_record_clock #(.FREQUENCY("f1")) clock_a (.clock(ck1));
    edemix_record_clock #(.FREQUENCY("f2")) clock_b (.clock(ck2));
    edemix_logic logic_core (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .T(t), .C(c));

    // Read a real plusarg or stop
    function automatic real real_argument(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "rtl_record: +%s is missing", name);
        return value;
    endfunction

    // Read the run settings
    initial begin
        reset_end = real_argument("reset");
        stop = real_argument("end");
        if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "rtl_record: +mode is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "rtl_record: +out is missing");
        if (reset_end <= RESET_START)
            $fatal(1, "rtl_record: the reset must end after %.1f ns", RESET_START);
        mode = mode_value != 0;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "rtl_record: cannot write '%s'", out_path);
        $fdisplay(file, "# edemix RTL bit record: time_ns bit level");
    end

    // Pulse the reset
    // The register reset acts on a falling edge, so the pin starts high.
    initial begin
        #(RESET_START) rst_n = 1'b0;
        #(reset_end - RESET_START) rst_n = 1'b1;
    end

    // Write every change of a true rail
    // The model steers each bit by its true rail. With no delay a rail may
    // change more than once in one time step, and the reader keeps the last.
    for (genvar j = 0; j < BITS; j++) begin : rail
        always @(t[j]) $fdisplay(file, "%.6f %0d %b", $realtime, j, t[j]);
    end

    // End the record
    initial begin
        #0;
        #(stop - $realtime);
        $fdisplay(file, "# end of record at %.6f ns", $realtime);
        $fclose(file);
        $finish;
    end

endmodule
