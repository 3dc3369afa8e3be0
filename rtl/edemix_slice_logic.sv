// edemix slice block

`timescale 1ns/1ps

// Registered steering rail
// The eight registers and four gates are kit cells, kept as they are through
// synthesis and the flow, so that every register-to-output arc of every rail
// passes the same cell types and every register drives one pin.
(* keep_hierarchy *)
module edemix_bit (
    input  logic       clock_a,
    input  logic       clock_b,
    input  logic [3:0] predicate_a,
    input  logic [3:0] predicate_b,
    input  logic [3:0] set_a_n,
    input  logic [3:0] reset_a_n,
    input  logic [3:0] set_b_n,
    input  logic [3:0] reset_b_n,
    output logic       steer
);

    (* keep *) wire [3:0] held_a;
    (* keep *) wire [3:0] held_b;
    (* keep *) wire low_n, high_n, sum;

    // Register the predicates of each clock
    // Every register is the kit's one flip-flop with both a set and a reset
    // pin, so each takes its reset level from its own pins and every
    // clock-to-output arc passes the same cell. The scan input stays off.
    (* keep *) sg13g2_sdfbbp_1 register_a0 (.CLK(clock_a), .D(predicate_a[0]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_a_n[0]), .RESET_B(reset_a_n[0]), .Q(held_a[0]), .Q_N());
    (* keep *) sg13g2_sdfbbp_1 register_a1 (.CLK(clock_a), .D(predicate_a[1]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_a_n[1]), .RESET_B(reset_a_n[1]), .Q(held_a[1]), .Q_N());
    (* keep *) sg13g2_sdfbbp_1 register_a2 (.CLK(clock_a), .D(predicate_a[2]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_a_n[2]), .RESET_B(reset_a_n[2]), .Q(held_a[2]), .Q_N());
    (* keep *) sg13g2_sdfbbp_1 register_a3 (.CLK(clock_a), .D(predicate_a[3]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_a_n[3]), .RESET_B(reset_a_n[3]), .Q(held_a[3]), .Q_N());
    (* keep *) sg13g2_sdfbbp_1 register_b0 (.CLK(clock_b), .D(predicate_b[0]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_b_n[0]), .RESET_B(reset_b_n[0]), .Q(held_b[0]), .Q_N());
    (* keep *) sg13g2_sdfbbp_1 register_b1 (.CLK(clock_b), .D(predicate_b[1]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_b_n[1]), .RESET_B(reset_b_n[1]), .Q(held_b[1]), .Q_N());
    (* keep *) sg13g2_sdfbbp_1 register_b2 (.CLK(clock_b), .D(predicate_b[2]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_b_n[2]), .RESET_B(reset_b_n[2]), .Q(held_b[2]), .Q_N());
    (* keep *) sg13g2_sdfbbp_1 register_b3 (.CLK(clock_b), .D(predicate_b[3]), .SCD(1'b0), .SCE(1'b0),
                                      .SET_B(set_b_n[3]), .RESET_B(reset_b_n[3]), .Q(held_b[3]), .Q_N());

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

// Slice block
// The eight bits of one phase slice with their registers and both rails. The
// flow hardens this block once and places it five times, so every copy has
// the same cells, placement and wires, and the same bit switches at the same
// delay after its clock in every slice. Only the levels at its inputs differ
// between slices, the reset levels included.
module edemix_slice_logic (
    input  logic       CK1,
    input  logic       CK2,
    input  logic [4:0] START_A_N,
    input  logic [4:0] START_B_N,
    input  logic [4:0] LEVEL_A,
    input  logic [4:0] LEVEL_B,
    output logic [7:0] T,
    output logic [7:0] C
);

    `include "edemix_network.svh"

    for (genvar k = 0; k < 8; k++) begin : steering
        logic [3:0] true_a, true_b, complement_a, complement_b;
        logic [3:0] true_set_a, true_reset_a, true_set_b, true_reset_b;
        logic [3:0] complement_set_a, complement_reset_a, complement_set_b, complement_reset_b;

        // Decode the predicates of both rails
        for (genvar p = 0; p < 4; p++) begin : product
            localparam logic [4:0] TRUE_A       = EDEMIX_TRUE_A[5 * (4 * k + p) +: 5];
            localparam logic [4:0] TRUE_B       = EDEMIX_TRUE_B[5 * (4 * k + p) +: 5];
            localparam logic [4:0] COMPLEMENT_A = EDEMIX_COMPLEMENT_A[5 * (4 * k + p) +: 5];
            localparam logic [4:0] COMPLEMENT_B = EDEMIX_COMPLEMENT_B[5 * (4 * k + p) +: 5];

            assign true_a[p]       = |(LEVEL_A & TRUE_A);
            assign true_b[p]       = |(LEVEL_B & TRUE_B);
            assign complement_a[p] = |(LEVEL_A & COMPLEMENT_A);
            assign complement_b[p] = |(LEVEL_B & COMPLEMENT_B);

            // Reset each register to its predicate of the start level
            // One START line is low during reset, the slice's start level. A
            // register whose predicate holds that level is set, any other is
            // reset, so every rail starts at its value in the decoded first
            // state of both counters. Registers of one predicate share gates.
            assign true_set_a[p]         = &(START_A_N | ~TRUE_A);
            assign true_reset_a[p]       = &(START_A_N | TRUE_A);
            assign true_set_b[p]         = &(START_B_N | ~TRUE_B);
            assign true_reset_b[p]       = &(START_B_N | TRUE_B);
            assign complement_set_a[p]   = &(START_A_N | ~COMPLEMENT_A);
            assign complement_reset_a[p] = &(START_A_N | COMPLEMENT_A);
            assign complement_set_b[p]   = &(START_B_N | ~COMPLEMENT_B);
            assign complement_reset_b[p] = &(START_B_N | COMPLEMENT_B);
        end

        // Register and join the products of each rail
        // The complement network forms the partner bit with the A levels
        // mirrored, which is the complement, from products placed so that
        // most counter steps switch both rails through the same register
        // position and gate pins.
        edemix_bit true_network (
            .clock_a(CK1),
            .clock_b(CK2),
            .predicate_a(true_a),
            .predicate_b(true_b),
            .set_a_n(true_set_a),
            .reset_a_n(true_reset_a),
            .set_b_n(true_set_b),
            .reset_b_n(true_reset_b),
            .steer(T[k])
        );
        edemix_bit complement_network (
            .clock_a(CK1),
            .clock_b(CK2),
            .predicate_a(complement_a),
            .predicate_b(complement_b),
            .set_a_n(complement_set_a),
            .reset_a_n(complement_reset_a),
            .set_b_n(complement_set_b),
            .reset_b_n(complement_reset_b),
            .steer(C[k])
        );
    end

endmodule
