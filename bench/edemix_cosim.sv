// edemix logic for d_cosim

`timescale 1ns/1ps

module edemix_cosim (
    input  logic [3:0] IN,
    output logic [7:0] SLICE4,
    output logic [7:0] SLICE3,
    output logic [7:0] SLICE2,
    output logic [7:0] SLICE1,
    output logic [7:0] SLICE0
);

    logic [39:0] d;

    // Split the input vector
    // d_cosim hands each port over most significant bit first, so IN[3] is the
    // first node of the input list, which reads CK1 CK2 RST_N MODE.
    edemix_logic logic_core (
        .CK1(IN[3]),
        .CK2(IN[2]),
        .RST_N(IN[1]),
        .MODE(IN[0]),
        .D(d)
    );

    // Annotate the routed logic
    // Only the routed bench defines SDF_FILE, and compiles the routed netlist
    // with the kit's cell models in place of the RTL.
`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, logic_core);
`endif

    // Split the output into bytes
    // The Icarus shim of d_cosim reads only 32 bits of a port, so the 40 bits
    // leave as five slice ports. The output list still reads D39 down to D0.
    assign SLICE4 = d[39:32];
    assign SLICE3 = d[31:24];
    assign SLICE2 = d[23:16];
    assign SLICE1 = d[15:8];
    assign SLICE0 = d[7:0];

endmodule
