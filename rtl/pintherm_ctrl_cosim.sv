// Co-simulation wrapper of pintherm_ctrl for ngspice d_cosim, with one input and one output vector.

`timescale 1ns / 1ps

module pintherm_ctrl_cosim (
    input  logic [7:0]  inputs,
    output logic [23:0] outputs
);

    logic [3:0]  steer;
    logic        swap;
    logic        int_rst;
    logic        force0;
    logic        pwr;
    logic [13:0] count;
    logic        done;
    logic        drdy;

    // d_cosim maps a vector most significant bit first: [clk rst_n pd start osr1 osr0 cont d]
    pintherm_ctrl ctrl (
        .clk    (inputs[7]),
        .rst_n  (inputs[6]),
        .pd     (inputs[5]),
        .start  (inputs[4]),
        .osr    (inputs[3:2]),
        .cont   (inputs[1]),
        .d      (inputs[0]),
        .steer  (steer),
        .swap   (swap),
        .int_rst(int_rst),
        .force0 (force0),
        .pwr    (pwr),
        .count  (count),
        .done   (done),
        .drdy   (drdy)
    );

    // [steer3 steer2 steer1 steer0 swap int_rst force0 pwr count13 .. count0 done drdy]
    assign outputs = {steer, swap, int_rst, force0, pwr, count, done, drdy};

endmodule
