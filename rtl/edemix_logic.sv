// edemix phase logic

`timescale 1ns/1ps

// Self-correcting Johnson counter
module edemix_johnson (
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
            q <= 5'b00000;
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

// Registered steering rail
// The eight registers and four gates are kit cells, kept as they are through
// synthesis and the flow, so that every register-to-output arc of every rail
// passes the same cell types and every register drives one pin.
(* keep_hierarchy *)
module edemix_bit (
    input  logic       clock_a,
    input  logic       clock_b,
    input  logic       reset_n,
    input  logic [3:0] predicate_a,
    input  logic [3:0] predicate_b,
    output logic       steer
);

    (* keep *) wire [3:0] held_a;
    (* keep *) wire [3:0] held_b;
    (* keep *) wire low_n, high_n, sum;

    // Register the predicates of each clock
    (* keep *) sg13g2_dfrbpq_1 register_a0 (.CLK(clock_a), .D(predicate_a[0]), .RESET_B(reset_n), .Q(held_a[0]));
    (* keep *) sg13g2_dfrbpq_1 register_a1 (.CLK(clock_a), .D(predicate_a[1]), .RESET_B(reset_n), .Q(held_a[1]));
    (* keep *) sg13g2_dfrbpq_1 register_a2 (.CLK(clock_a), .D(predicate_a[2]), .RESET_B(reset_n), .Q(held_a[2]));
    (* keep *) sg13g2_dfrbpq_1 register_a3 (.CLK(clock_a), .D(predicate_a[3]), .RESET_B(reset_n), .Q(held_a[3]));
    (* keep *) sg13g2_dfrbpq_1 register_b0 (.CLK(clock_b), .D(predicate_b[0]), .RESET_B(reset_n), .Q(held_b[0]));
    (* keep *) sg13g2_dfrbpq_1 register_b1 (.CLK(clock_b), .D(predicate_b[1]), .RESET_B(reset_n), .Q(held_b[1]));
    (* keep *) sg13g2_dfrbpq_1 register_b2 (.CLK(clock_b), .D(predicate_b[2]), .RESET_B(reset_n), .Q(held_b[2]));
    (* keep *) sg13g2_dfrbpq_1 register_b3 (.CLK(clock_b), .D(predicate_b[3]), .RESET_B(reset_n), .Q(held_b[3]));

    // Form two pairs of products
    // A registers sit on the first input of each AND, B registers on the second.
    (* keep *) sg13g2_a22oi_1 products_low (
        .A1(held_a[0]), .A2(held_b[0]), .B1(held_a[1]), .B2(held_b[1]), .Y(low_n)
    );
    (* keep *) sg13g2_a22oi_1 products_high (
        .A1(held_a[2]), .A2(held_b[2]), .B1(held_a[3]), .B2(held_b[3]), .Y(high_n)
    );

    // Join the pairs and drive the output
    (* keep *) sg13g2_nand2_1 join_products (.A(low_n), .B(high_n), .Y(sum));
    (* keep *) sg13g2_buf_2 drive (.A(sum), .X(steer));

endmodule

// Mixer logic
module edemix_logic (
    input  logic        CK1,
    input  logic        CK2,
    input  logic        RST_N,
    input  logic        MODE,
    output logic [39:0] T,
    output logic [39:0] C
);

    `include "edemix_network.svh"

    logic [4:0] q_a, next_a, q_b, next_b;
    logic [9:0] ring_a, ring_b;

    // Count both clocks
    edemix_johnson counter_a (.clock(CK1), .reset_n(RST_N), .q(q_a), .next(next_a));
    edemix_johnson counter_b (.clock(CK2), .reset_n(RST_N), .q(q_b), .next(next_b));

    // Order next-state taps as ten phases
    // Tap k of a counter advanced by m states is ring[(k - m) mod 10]. The
    // registers load the level of the next state, so they change on the same
    // edge as the counter and hold the level of its new state.
    assign ring_a = {~next_a, next_a};
    assign ring_b = {~next_b, next_b};

    // Wire five phase slices
    for (genvar n = 0; n < 5; n++) begin : slice
        logic [4:0] tap_a, tap_b_difference, tap_b_sum;
        logic [4:0] level_a, level_b_difference, level_b_sum, level_b;

        for (genvar k = 0; k < 5; k++) begin : tap
            assign tap_a[k]            = ring_a[(k - 2 * n + 10) % 10];
            assign tap_b_difference[k] = ring_b[(k - 2 * n + 10) % 10];
            assign tap_b_sum[k]        = ring_b[(k + 2 * n) % 10];
        end

        // Decode the levels
        edemix_level decode_a (.tap(tap_a), .level(level_a));
        edemix_level decode_b_difference (.tap(tap_b_difference), .level(level_b_difference));
        edemix_level decode_b_sum (.tap(tap_b_sum), .level(level_b_sum));

        // Reverse phases of B in sum mode
        // The selection sits before the registers, in slice 0 too, where both
        // inputs are the same.
        assign level_b = MODE ? level_b_sum : level_b_difference;

        // Form the eight bits of the slice
        for (genvar k = 0; k < 8; k++) begin : steering
            logic [3:0] true_a, true_b, complement_a, complement_b;

            // Decode the predicates of both rails
            for (genvar p = 0; p < 4; p++) begin : product
                assign true_a[p]       = |(level_a & EDEMIX_TRUE_A[5 * (4 * k + p) +: 5]);
                assign true_b[p]       = |(level_b & EDEMIX_TRUE_B[5 * (4 * k + p) +: 5]);
                assign complement_a[p] = |(level_a & EDEMIX_COMPLEMENT_A[5 * (4 * k + p) +: 5]);
                assign complement_b[p] = |(level_b & EDEMIX_COMPLEMENT_B[5 * (4 * k + p) +: 5]);
            end

            // Register and join the products of each rail
            // The complement network forms the partner bit with the A levels
            // mirrored, which is the complement, from products placed so that
            // most counter steps switch both rails through the same register
            // position and gate pins. The registers reset to zero, so both rails
            // of every bit stay low until each counter has seen its first edge.
            // C is the complement of T only from then on, and nothing forces it
            // earlier.
            edemix_bit true_network (
                .clock_a(CK1),
                .clock_b(CK2),
                .reset_n(RST_N),
                .predicate_a(true_a),
                .predicate_b(true_b),
                .steer(T[8 * n + k])
            );
            edemix_bit complement_network (
                .clock_a(CK1),
                .clock_b(CK2),
                .reset_n(RST_N),
                .predicate_a(complement_a),
                .predicate_b(complement_b),
                .steer(C[8 * n + k])
            );
        end
    end

endmodule
