// edemix model record

`timescale 1ns/1fs

module model_record;

    import edemix_record::*;

    localparam int  BITS = 40;
    localparam real RESET_END = 20.0;

    wire  ck1, ck2;
    logic rst_n;
    logic mode = 1'b0;
    wire  [39:0] d;
    wire  [39:0] d_complement;
    logic [39:0] d_late = '0;
    logic [39:0] d_reference = '0;
    real  idiff;
    real  idiff_reference;

    real f1, f2, start, stop;
    int   intervals;
    int   mode_value;
    string out_path, arrivals_path, corner, parameter_path, switching_path;
    real  mean_arrival [2];
    bit   recorded = 1'b0;

    // Logic, arrivals and model
    edemix_record_clock #(.FREQUENCY("f1")) clock_a (.clock(ck1));
    edemix_record_clock #(.FREQUENCY("f2")) clock_b (.clock(ck2));
    edemix_logic logic_core (.CK1(ck1), .CK2(ck2), .RST_N(rst_n), .MODE(mode), .T(d), .C(d_complement));
    edemix_model model (.D(d_late), .IDIFF(idiff));
    edemix_model #(.OVERRIDE("edemix_reference")) reference (.D(d_reference), .IDIFF(idiff_reference));

    // Read the mean logic arrival of each clock at one corner
    // A line reads: corner clock rail bit min_rise max_rise min_fall max_fall,
    // in ns. The reference moves every bit at the mean of all of them.
    task automatic read_arrivals();
        integer file, status, bit_index;
        string line, name, clock_name, rail;
        real min_rise, max_rise, min_fall, max_fall;
        real sum [2];
        int seen [2];
        sum = '{0.0, 0.0};
        seen = '{0, 0};
        file = $fopen(arrivals_path, "r");
        if (file == 0) $fatal(1, "model_record: cannot open arrivals '%s'", arrivals_path);
        while (!$feof(file)) begin
            status = $fgets(line, file);
            if (status == 0) continue;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            status = $sscanf(line, "%s %s %s %d %f %f %f %f", name, clock_name, rail, bit_index,
                             min_rise, max_rise, min_fall, max_fall);
            if (status != 8 || bit_index < 0 || bit_index >= BITS || (clock_name != "CK1" && clock_name != "CK2")
                    || (rail != "T" && rail != "C"))
                $fatal(1, "model_record: unparsed arrival line '%s'", line);
            if (name != corner) continue;
            sum[clock_name == "CK2"] += 0.25 * (min_rise + max_rise + min_fall + max_fall);
            seen[clock_name == "CK2"]++;
        end
        $fclose(file);
        for (int c = 0; c < 2; c++) begin
            if (seen[c] != 2 * BITS)
                $fatal(1, "model_record: %s holds %0d arrivals of corner %s after CK%0d, not %0d",
                       arrivals_path, seen[c], corner, c + 1, 2 * BITS);
            mean_arrival[c] = sum[c] / seen[c];
        end
    endtask

    // Play the recorded switching instants
    // A line reads: time_ns bit level, in time order, from tools/logic_record.tcl.
    task automatic play_switching();
        integer file, status, bit_index, level;
        string line;
        real time_ns;
        int count;
        count = 0;
        file = $fopen(switching_path, "r");
        if (file == 0) $fatal(1, "model_record: cannot open switching instants '%s'", switching_path);
        while (!$feof(file)) begin
            status = $fgets(line, file);
            if (status == 0) continue;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            status = $sscanf(line, "%f %d %d", time_ns, bit_index, level);
            if (status != 3 || bit_index < 0 || bit_index >= BITS || time_ns < $realtime)
                $fatal(1, "model_record: unparsed or unordered switching line '%s'", line);
            #(time_ns - $realtime);
            d_late[bit_index] = level != 0;
            count++;
        end
        $fclose(file);
        $display("model_record: played %0d switching instants", count);
    endtask

    // Read the run settings
    initial begin
        f1 = real_argument("model_record", "f1");
        f2 = real_argument("model_record", "f2");
        start = real_argument("model_record", "start");
        stop = real_argument("model_record", "end");
        if (!$value$plusargs("intervals=%d", intervals)) $fatal(1, "model_record: +intervals is missing");
        out_path = text_argument("model_record", "out");
        if (!$value$plusargs("mode=%d", mode_value)) mode_value = 0;
        mode = mode_value != 0;
        mean_arrival = '{0.0, 0.0};
        if ($value$plusargs("arrivals=%s", arrivals_path)) begin
            corner = text_argument("model_record", "corner");
            read_arrivals();
        end
        if ($value$plusargs("switching=%s", switching_path)) begin
            recorded = 1'b1;
            play_switching();
        end
    end

    // Hold the reset from power-up
    // RST_N is low from the start, as on the chip, and is released before the
    // first clock edges. It leaves its unknown power-up value in the first
    // delta step, so that the counters' falling-edge reset sees it.
    initial begin
        #0 rst_n = 1'b0;
        #(RESET_END) rst_n = 1'b1;
    end

    // Move the reference by the mean arrival of the clock that moved each bit
    // Without a record, the model takes the RTL's bits with no logic delay.
    for (genvar j = 0; j < BITS; j++) begin : arrival
        always @(d[j]) begin
            int clock_index;
            clock_index = ($realtime == clock_b.last_edge && $realtime != clock_a.last_edge) ? 1 : 0;
            if (!recorded) d_late[j] <= d[j] === 1'b1;
            d_reference[j] <= #(mean_arrival[clock_index]) d[j] === 1'b1;
        end
    end

    // Write the interval averages
    // The model integrates its own output exactly, so each average is the charge
    // between two boundaries over the time between them. A line holds the model
    // and then its reference.
    initial begin
        integer file;
        real boundary, previous_time, previous_charge, previous_reference;
        #0;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "model_record: cannot write '%s'", out_path);
        $fdisplay(file, "# edemix model record");
        if ($value$plusargs("edemix_parameters=%s", parameter_path))
            $fdisplay(file, "# model %s", parameter_path);
        if ($value$plusargs("edemix_reference=%s", parameter_path))
            $fdisplay(file, "# reference %s", parameter_path);
        $fdisplay(file, "start %.15e", start);
        $fdisplay(file, "end %.15e", stop);
        $fdisplay(file, "intervals %0d", intervals);
        for (int i = 0; i <= intervals; i++) begin
            boundary = 1.0e9 * (start + (stop - start) * i / intervals);
            #(boundary - $realtime);
            model.advance($realtime);
            reference.advance($realtime);
            if (i > 0)
                $fdisplay(file, "%.15e %.15e",
                          (model.charge - previous_charge) / (($realtime - previous_time) * 1.0e-9),
                          (reference.charge - previous_reference) / (($realtime - previous_time) * 1.0e-9));
            previous_time = $realtime;
            previous_charge = model.charge;
            previous_reference = reference.charge;
        end
        $fdisplay(file, "# end of record");
        $fclose(file);
        $finish;
    end

endmodule
