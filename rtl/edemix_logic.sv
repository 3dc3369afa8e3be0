// edemix phase logic

`timescale 1ns/1ps

// Self-correcting Johnson counter
module edemix_johnson (
    input  logic       clock,
    input  logic       reset_n,
    output logic [4:0] q,
    output logic [4:0] qn
);

    logic [4:0] next;

    // Shift left, inverted top bit into bit 0
    // Stages 2 and 4 also drop an isolated one and an isolated zero, so every
    // illegal state joins the ten-state cycle within four clocks.
    assign next[0] = ~q[4];
    assign next[1] = q[0];
    assign next[2] = q[1] & (q[0] | q[2]);
    assign next[3] = q[2];
    assign next[4] = q[3] | (q[1] & q[4]);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            q <= 5'b00000;
        else
            q <= next;
    end

    assign qn = ~q;

endmodule

// Product look-up table
module edemix_lut (
    input  logic [4:0] a,
    input  logic [4:0] b,
    output logic [3:0] v,
    output logic [3:0] w
);

    `include "edemix_codes.svh"

    logic a_zero, a_high, a_negative;
    logic b_zero, b_high, b_negative;
    logic negative;
    logic [3:0] v_positive, w_positive;

    // Decode level of each counter
    // State i stands for cos(2 pi i / 10 + pi / 10). Bits 1 and 2 differ only in
    // the zero states 2 and 7, bits 0 and 3 agree only in the large states 0, 4,
    // 5 and 9, and bit 2 is set in the negative states 3 to 6 (and in zero state 7).
    // Bit 4 is not needed.
    assign a_zero     = a[1] ^ a[2];
    assign a_high     = ~(a[0] ^ a[3]);
    assign a_negative = a[2];
    assign b_zero     = b[1] ^ b[2];
    assign b_high     = ~(b[0] ^ b[3]);
    assign b_negative = b[2];

    assign negative = a_negative ^ b_negative;

    // Select code of product class
    // Continuous assignments keep an unknown input visible at the outputs, where
    // an if statement would quietly take its else branch.
    assign v_positive = (a_high & b_high) ? EDEMIX_V_HIGH
                      : (a_high | b_high) ? EDEMIX_V_MID
                      : EDEMIX_V_LOW;
    assign w_positive = (a_high & b_high) ? EDEMIX_W_HIGH
                      : (a_high | b_high) ? EDEMIX_W_MID
                      : EDEMIX_W_LOW;

    // Negate or zero the code
    assign v = (a_zero | b_zero) ? EDEMIX_V_ZERO : negative ? ~w_positive : v_positive;
    assign w = (a_zero | b_zero) ? EDEMIX_W_ZERO : negative ? ~v_positive : w_positive;

endmodule

// Mixer logic
module edemix_logic (
    input  logic        CK1,
    input  logic        CK2,
    input  logic        RST_N,
    input  logic        MODE,
    output logic [39:0] D
);

    logic [4:0] q_a, qn_a, q_b, qn_b;
    logic [9:0] ring_a, ring_b;

    // Count both clocks
    edemix_johnson counter_a (.clock(CK1), .reset_n(RST_N), .q(q_a), .qn(qn_a));
    edemix_johnson counter_b (.clock(CK2), .reset_n(RST_N), .q(q_b), .qn(qn_b));

    // Order taps as ten phases
    // Tap k of a counter advanced by m states is ring[(k - m) mod 10].
    assign ring_a = {qn_a, q_a};
    assign ring_b = {qn_b, q_b};

    // Wire five phase slices
    for (genvar n = 0; n < 5; n++) begin : slice
        logic [4:0] tap_a, tap_b_difference, tap_b_sum, tap_b;

        for (genvar k = 0; k < 5; k++) begin : tap
            assign tap_a[k]            = ring_a[(k - 2 * n + 10) % 10];
            assign tap_b_difference[k] = ring_b[(k - 2 * n + 10) % 10];
            assign tap_b_sum[k]        = ring_b[(k + 2 * n) % 10];
        end

        // Reverse phases of B in sum mode
        assign tap_b = MODE ? tap_b_sum : tap_b_difference;

        edemix_lut lut (
            .a(tap_a),
            .b(tap_b),
            .v(D[8 * n + 3 : 8 * n]),
            .w(D[8 * n + 7 : 8 * n + 4])
        );
    end

endmodule
