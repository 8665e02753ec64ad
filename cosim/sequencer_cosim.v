// Sequencer gate netlist as one d_cosim instance for ngspice
`timescale 1ns/1ps

// d_cosim hands over one input and one output vector, first node as the top bit
module sequencer_cosim (
    input  wire [12:0] in,
    output wire [5:0]  out
);

    sequencer logic_netlist (
        .CLK(in[12]),
        .RST_N(in[11]),
        .TEST(in[10]),
        .N(in[9:0]),
        .WIN(out[5]),
        .MODE(out[4:3]),
        .CAPTURE(out[2]),
        .READY(out[1]),
        .N_CLAMPED(out[0])
    );

endmodule
