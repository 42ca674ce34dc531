// chop_ctrl's gate-level netlist as one vector in and one vector out, for ngspice's d_cosim
`timescale 1ns / 1ps

module chop_ctrl_cosim (
    input  wire [3:0] in,
    output wire [3:0] out
);

    chop_ctrl dut (
        .clk(in[3]),
        .rst_n(in[2]),
        .en(in[1]),
        .hold(in[0]),
        .chop_en(out[2]),
        .settle(out[1]),
        .ready(out[0]),
        .pd(out[3])
    );

endmodule
