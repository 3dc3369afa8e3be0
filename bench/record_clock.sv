// edemix record clock and arguments

`timescale 1ns/1fs

// Run settings of the record benches
package edemix_record;

    // Read a real plusarg or stop
    function automatic real real_argument(input string bench, input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "%s: +%s is missing", bench, name);
        return value;
    endfunction

    // Read a text plusarg or stop
    function automatic string text_argument(input string bench, input string name);
        string value;
        if (!$value$plusargs({name, "=%s"}, value))
            $fatal(1, "%s: +%s is missing", bench, name);
        return value;
    endfunction

endpackage

// Clock from absolute edge times
// Each rising edge sits at +first plus a whole number of periods of ten times
// the tone frequency named by FREQUENCY, from time zero, which keeps rounding
// from piling up over a long record. last_edge holds the latest rising edge,
// set before the clock rises, for a bench that asks which clock moved a bit.
module edemix_record_clock #(parameter string FREQUENCY = "f1") (
    output logic clock
);

    real frequency, first_edge, period, next;
    real last_edge = -1.0;

    initial begin
        clock = 1'b0;
        frequency = edemix_record::real_argument("edemix_record_clock", FREQUENCY);
        first_edge = edemix_record::real_argument("edemix_record_clock", "first");
        period = 1.0e9 / (10.0 * frequency);
        for (longint i = 0; ; i++) begin
            next = first_edge + i * period;
            #(next - $realtime);
            last_edge = $realtime;
            clock = 1'b1;
            #(next + 0.5 * period - $realtime);
            clock = 1'b0;
        end
    end

endmodule
