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

// Slice block
// The eight bits of one phase slice with their registers and both rails. The
// flow hardens this block once and places it five times, so every copy has
// the same cells, placement and wires, and the same bit switches at the same
// delay after its clock in every slice. Only the levels at its inputs differ
// between slices.
module edemix_slice_logic (
    input  logic       CK1,
    input  logic       CK2,
    input  logic       RST_N,
    input  logic [4:0] LEVEL_A,
    input  logic [4:0] LEVEL_B,
    output logic [7:0] T,
    output logic [7:0] C
);

    `include "edemix_network.svh"

    for (genvar k = 0; k < 8; k++) begin : steering
        logic [3:0] true_a, true_b, complement_a, complement_b;

        // Decode the predicates of both rails
        for (genvar p = 0; p < 4; p++) begin : product
            assign true_a[p]       = |(LEVEL_A & EDEMIX_TRUE_A[5 * (4 * k + p) +: 5]);
            assign true_b[p]       = |(LEVEL_B & EDEMIX_TRUE_B[5 * (4 * k + p) +: 5]);
            assign complement_a[p] = |(LEVEL_A & EDEMIX_COMPLEMENT_A[5 * (4 * k + p) +: 5]);
            assign complement_b[p] = |(LEVEL_B & EDEMIX_COMPLEMENT_B[5 * (4 * k + p) +: 5]);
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
            .steer(T[k])
        );
        edemix_bit complement_network (
            .clock_a(CK1),
            .clock_b(CK2),
            .reset_n(RST_N),
            .predicate_a(complement_a),
            .predicate_b(complement_b),
            .steer(C[k])
        );
    end

endmodule
