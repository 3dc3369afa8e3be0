// edemix phase logic

`timescale 1ns/1ps

// Self-correcting Johnson counter
module edemix_johnson #(parameter logic [4:0] RESET_STATE = 5'b00000) (
    input  logic       clock,
    input  logic       reset_n,
    output logic [4:0] q,
    output logic [4:0] next
);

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
            q <= RESET_STATE;
        else
            q <= next;
    end

endmodule

// Level decoder of one phase
module edemix_level (
    input  logic [4:0] tap,
    output logic [4:0] level
);

    logic zero, high, negative;

    // Decode the taps
    // State i stands for cos(2 pi i / 10 + pi / 10). Bits 1 and 2 differ only in
    // the zero states 2 and 7, bits 0 and 3 agree only in the large states 0, 4,
    // 5 and 9, and bit 2 is set in the negative states 3 to 6 (and in zero state 7).
    // Bit 4 is not needed.
    assign zero     = tap[1] ^ tap[2];
    assign high     = ~(tap[0] ^ tap[3]);
    assign negative = tap[2];

    // One-hot level, +H in bit 0 and -H in bit 4
    assign level[0] = ~zero & high & ~negative;
    assign level[1] = ~zero & ~high & ~negative;
    assign level[2] = zero;
    assign level[3] = ~zero & ~high & negative;
    assign level[4] = ~zero & high & negative;

endmodule

// Mixer logic
// The counters, their level decoders and the MODE selection feed five copies
// of the slice block, which hold every register and gate that the steering
// rails pass.
module edemix_logic (
    input  logic        CK1,
    input  logic        CK2,
    input  logic        RST_N,
    input  logic        MODE,
    output logic [39:0] T,
    output logic [39:0] C
);

    // State that both counters leave reset in
    localparam logic [4:0] FIRST_STATE = 5'b00000;
    localparam logic [9:0] FIRST_RING = {~FIRST_STATE, FIRST_STATE};

    logic [4:0] q_a, next_a, q_b, next_b;
    logic [9:0] ring_a, ring_b;
    logic [24:0] levels_a, levels_b, start_a_n, start_b_n;

    // Count both clocks
    edemix_johnson #(.RESET_STATE(FIRST_STATE)) counter_a (.clock(CK1), .reset_n(RST_N), .q(q_a), .next(next_a));
    edemix_johnson #(.RESET_STATE(FIRST_STATE)) counter_b (.clock(CK2), .reset_n(RST_N), .q(q_b), .next(next_b));

    // Order next-state taps as ten phases
    // Tap k of a counter advanced by m states is ring[(k - m) mod 10]. The
    // slice registers load the level of the next state, so they change on the
    // same edge as the counter and hold the level of its new state.
    assign ring_a = {~next_a, next_a};
    assign ring_b = {~next_b, next_b};

    // Decode the levels of every phase
    for (genvar n = 0; n < 5; n++) begin : phase
        logic [4:0] tap_a, tap_b_difference, tap_b_sum;
        logic [4:0] level_b_difference, level_b_sum;
        logic [4:0] first_tap_a, first_tap_b_difference, first_tap_b_sum;
        logic [4:0] first_a, first_b_difference, first_b_sum;

        for (genvar k = 0; k < 5; k++) begin : tap
            assign tap_a[k]                  = ring_a[(k - 2 * n + 10) % 10];
            assign tap_b_difference[k]       = ring_b[(k - 2 * n + 10) % 10];
            assign tap_b_sum[k]              = ring_b[(k + 2 * n) % 10];
            assign first_tap_a[k]            = FIRST_RING[(k - 2 * n + 10) % 10];
            assign first_tap_b_difference[k] = FIRST_RING[(k - 2 * n + 10) % 10];
            assign first_tap_b_sum[k]        = FIRST_RING[(k + 2 * n) % 10];
        end

        edemix_level decode_a (.tap(tap_a), .level(levels_a[5 * n +: 5]));
        edemix_level decode_b_difference (.tap(tap_b_difference), .level(level_b_difference));
        edemix_level decode_b_sum (.tap(tap_b_sum), .level(level_b_sum));

        // Reverse phases of B in sum mode
        // The selection sits before the slice registers, in slice 0 too, where
        // both inputs are the same.
        assign levels_b[5 * n +: 5] = MODE ? level_b_sum : level_b_difference;

        // Decode the first state of the phase
        // These decoders see constant taps, so synthesis folds them away and
        // leaves one START line of each counter low while RST_N is low.
        edemix_level first_decode_a (.tap(first_tap_a), .level(first_a));
        edemix_level first_decode_b_difference (.tap(first_tap_b_difference), .level(first_b_difference));
        edemix_level first_decode_b_sum (.tap(first_tap_b_sum), .level(first_b_sum));
        assign start_a_n[5 * n +: 5] = ~first_a | {5{RST_N}};
        assign start_b_n[5 * n +: 5] = ~(MODE ? first_b_sum : first_b_difference) | {5{RST_N}};
    end

    // Place five copies of the slice block
    // Named copies, not a generate loop, so that the flow finds each by a
    // plain instance name.
    edemix_slice_logic slice_0 (.CK1(CK1), .CK2(CK2), .START_A_N(start_a_n[4:0]),
                                .START_B_N(start_b_n[4:0]), .LEVEL_A(levels_a[4:0]),
                                .LEVEL_B(levels_b[4:0]), .T(T[7:0]), .C(C[7:0]));
    edemix_slice_logic slice_1 (.CK1(CK1), .CK2(CK2), .START_A_N(start_a_n[9:5]),
                                .START_B_N(start_b_n[9:5]), .LEVEL_A(levels_a[9:5]),
                                .LEVEL_B(levels_b[9:5]), .T(T[15:8]), .C(C[15:8]));
    edemix_slice_logic slice_2 (.CK1(CK1), .CK2(CK2), .START_A_N(start_a_n[14:10]),
                                .START_B_N(start_b_n[14:10]), .LEVEL_A(levels_a[14:10]),
                                .LEVEL_B(levels_b[14:10]), .T(T[23:16]), .C(C[23:16]));
    edemix_slice_logic slice_3 (.CK1(CK1), .CK2(CK2), .START_A_N(start_a_n[19:15]),
                                .START_B_N(start_b_n[19:15]), .LEVEL_A(levels_a[19:15]),
                                .LEVEL_B(levels_b[19:15]), .T(T[31:24]), .C(C[31:24]));
    edemix_slice_logic slice_4 (.CK1(CK1), .CK2(CK2), .START_A_N(start_a_n[24:20]),
                                .START_B_N(start_b_n[24:20]), .LEVEL_A(levels_a[24:20]),
                                .LEVEL_B(levels_b[24:20]), .T(T[39:32]), .C(C[39:32]));

endmodule
