// Co-simulation wrapper of pintherm_ctrl for ngspice d_cosim, with one input and one output vector.

`timescale 1ns / 1ps

module pintherm_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [17:0] outputs
);

    logic [3:0] steer;
    logic       swap;
    logic       int_rst;
    logic       force0;
    logic [9:0] count;
    logic       done;

    // d_cosim maps a vector most significant bit first: [clk rst_n start len_sel d]
    pintherm_ctrl ctrl (
        .clk    (inputs[4]),
        .rst_n  (inputs[3]),
        .start  (inputs[2]),
        .len_sel(inputs[1]),
        .d      (inputs[0]),
        .steer  (steer),
        .swap   (swap),
        .int_rst(int_rst),
        .force0 (force0),
        .count  (count),
        .done   (done)
    );

    // [steer3 steer2 steer1 steer0 swap int_rst force0 count9 .. count0 done]
    assign outputs = {steer, swap, int_rst, force0, count, done};

endmodule
