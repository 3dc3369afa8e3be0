// edemix real-number model

`timescale 1ns/1fs

module edemix_model #(
    parameter PARAMETERS = "",
    parameter OVERRIDE = "edemix_parameters"
) (
    input  logic [39:0] D,
    output real         IDIFF
);

    localparam int  BITS = 40;
    localparam int  STEPS = 2;
    localparam real FULL_SCALE = 1.0e-3;
    localparam int  UNITS_TOTAL = 550;

    `include "edemix_codes.svh"

    // Block parameters
    // Bit 8 n + k is weight k of set V in slice n, bit 8 n + 4 + k weight k of set W.
    real current [BITS];
    real conductance [BITS];
    real delay_rise [BITS];
    real delay_fall [BITS];
    real edge_rise [BITS];
    real edge_fall [BITS];
    real load_ohm = 250.0;
    real load_farad = 0.0;

    // Output state
    // Each output node is held as its voltage below VDDA, so a load current is
    // minus that voltage over the load resistance.
    real drop_p = 0.0;
    real drop_n = 0.0;
    real source_p = 0.0;
    real source_n = 0.0;
    real slope_p = 0.0;
    real slope_n = 0.0;
    real last_time = 0.0;
    real charge = 0.0;
    logic ready = 1'b0;

    // Unit count of one bit
    function automatic int units(input int bit_index);
        case (bit_index % 4)
            0: return EDEMIX_UNITS_0;
            1: return EDEMIX_UNITS_1;
            2: return EDEMIX_UNITS_2;
            default: return EDEMIX_UNITS_3;
        endcase
    endfunction

    // Read the parameter file
    // A line is a keyword and its numbers, '#' starts a comment. A missing or
    // short file stops the simulation, so a model never runs on defaults.
    task automatic read_parameters(input string path);
        integer file;
        integer status;
        integer bit_index;
        string keyword;
        string line;
        real a, b, c, d;
        int seen_weight, seen_timing, seen_load;

        seen_weight = 0;
        seen_timing = 0;
        seen_load = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "edemix_model: cannot open parameter file '%s'", path);
        while (!$feof(file)) begin
            status = $fgets(line, file);
            if (status == 0) continue;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            status = $sscanf(line, "%s", keyword);
            if (keyword == "load") begin
                status = $sscanf(line, "%s %f %f", keyword, a, b);
                if (status != 3) $fatal(1, "edemix_model: unparsed line '%s'", line);
                load_ohm = a;
                load_farad = b;
                seen_load++;
            end else if (keyword == "weight") begin
                status = $sscanf(line, "%s %d %f %f", keyword, bit_index, a, b);
                if (status != 4 || bit_index < 0 || bit_index >= BITS)
                    $fatal(1, "edemix_model: unparsed line '%s'", line);
                current[bit_index] = a;
                conductance[bit_index] = b;
                seen_weight++;
            end else if (keyword == "timing") begin
                status = $sscanf(line, "%s %d %f %f %f %f", keyword, bit_index, a, b, c, d);
                if (status != 6 || bit_index < 0 || bit_index >= BITS)
                    $fatal(1, "edemix_model: unparsed line '%s'", line);
                delay_rise[bit_index] = a;
                delay_fall[bit_index] = b;
                edge_rise[bit_index] = c;
                edge_fall[bit_index] = d;
                seen_timing++;
            end else if (keyword == "skew_gain") begin
                // The record applies the rails' skew before the model sees a bit
                status = $sscanf(line, "%s %f", keyword, a);
                if (status != 2) $fatal(1, "edemix_model: unparsed line '%s'", line);
            end else begin
                $fatal(1, "edemix_model: unknown line '%s'", line);
            end
        end
        $fclose(file);
        if (seen_weight != BITS || seen_timing != BITS || seen_load != 1)
            $fatal(1, "edemix_model: %s holds %0d weights, %0d timings and %0d loads, not %0d, %0d and 1",
                   path, seen_weight, seen_timing, seen_load, BITS, BITS);
        if (load_ohm <= 0.0 || load_farad < 0.0)
            $fatal(1, "edemix_model: load of %g ohm and %g F is not physical", load_ohm, load_farad);
    endtask

    // Set the ideal DAC
    // Exact unit currents, no output conductance, no delay and no pole.
    task automatic ideal_parameters();
        for (int j = 0; j < BITS; j++) begin
            current[j] = FULL_SCALE * units(j) / UNITS_TOTAL;
            conductance[j] = 0.0;
            delay_rise[j] = 0.0;
            delay_fall[j] = 0.0;
            edge_rise[j] = 0.0;
            edge_fall[j] = 0.0;
        end
    endtask

    // Integrate both outputs up to a time
    // Between steering events each node obeys C dv/dt = -v (1/R + G) - I with
    // constant G and I, so its voltage and its charge follow exactly.
    task automatic advance(input real moment);
        real span, rate, settled, tau, decay, area_p, area_n;
        span = (moment - last_time) * 1.0e-9;
        if (span <= 0.0) return;
        if (load_farad == 0.0) begin
            area_p = drop_p * span;
            area_n = drop_n * span;
        end else begin
            rate = 1.0 / load_ohm + slope_p;
            settled = -source_p / rate;
            tau = load_farad / rate;
            decay = $exp(-span / tau);
            area_p = settled * span + (drop_p - settled) * tau * (1.0 - decay);
            drop_p = settled + (drop_p - settled) * decay;

            rate = 1.0 / load_ohm + slope_n;
            settled = -source_n / rate;
            tau = load_farad / rate;
            decay = $exp(-span / tau);
            area_n = settled * span + (drop_n - settled) * tau * (1.0 - decay);
            drop_n = settled + (drop_n - settled) * decay;
        end

        // Differential load current is (v_n - v_p) / R
        charge = charge + (area_n - area_p) / load_ohm;
        last_time = moment;
        IDIFF = (drop_n - drop_p) / load_ohm;
    endtask

    // Move a share of one weight between the outputs
    task automatic steer(input int bit_index, input real share);
        advance($realtime);
        source_p = source_p + share * current[bit_index];
        source_n = source_n - share * current[bit_index];
        slope_p = slope_p + share * conductance[bit_index];
        slope_n = slope_n - share * conductance[bit_index];

        // Settle a pole-free output at once
        if (load_farad == 0.0) begin
            drop_p = -source_p / (1.0 / load_ohm + slope_p);
            drop_n = -source_n / (1.0 / load_ohm + slope_n);
        end
        IDIFF = (drop_n - drop_p) / load_ohm;
    endtask

    // Time of one step after its bit
    function automatic real lag(input real delay, input real width, input int step);
        real value;
        value = delay + width * ((step + 0.5) / STEPS - 0.5);
        return value > 0.0 ? value : 0.0;
    endfunction

    // Load parameters and start with every weight at OUTN
    // A plusarg named by OVERRIDE (+edemix_parameters=FILE by default) replaces
    // PARAMETERS, so one build serves several parameter sets.
    initial begin
        string path;
        path = PARAMETERS;
        void'($value$plusargs({OVERRIDE, "=%s"}, path));
        if (path == "") ideal_parameters();
        else read_parameters(path);
        for (int j = 0; j < BITS; j++) begin
            source_n = source_n + current[j];
            slope_n = slope_n + conductance[j];
        end
        drop_p = 0.0;
        drop_n = -source_n / (1.0 / load_ohm + slope_n);
        IDIFF = (drop_n - drop_p) / load_ohm;
        ready = 1'b1;
    end

    // Steer each bit in two equal steps across its edge
    // The steps land at the centres of the two halves of the edge, centred on
    // the bit's delay, so every segment between steps stays exact. Against the
    // 20 MHz band an edge of tens of picoseconds acts only through its centre.
    // Transport delays keep an edge that starts before the last has ended.
    for (genvar j = 0; j < BITS; j++) begin : weight
        logic [STEPS-1:0] stage = '0;
        logic [STEPS-1:0] held = '0;

        for (genvar i = 0; i < STEPS; i++) begin : step
            always @(D[j]) begin
                wait (ready);
                if (D[j] === 1'b1)
                    stage[i] <= #(lag(delay_rise[j], edge_rise[j], i)) 1'b1;
                else
                    stage[i] <= #(lag(delay_fall[j], edge_fall[j], i)) 1'b0;
            end

            // Count only real changes of the step
            always @(stage[i]) begin
                if (stage[i] !== held[i]) begin
                    held[i] = stage[i];
                    steer(j, stage[i] ? 1.0 / STEPS : -1.0 / STEPS);
                end
            end
        end
    end

endmodule
