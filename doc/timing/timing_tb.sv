// Stimulus for the datasheet's timing diagram: wake-up, a one-shot conversion, continuous mode and power-down. The converter is a first-order loop on a fixed bitstream mean.

`timescale 1ns / 1ps

module timing_tb;

    localparam real PERIOD = 1000.0;
    localparam real MU = 0.4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b1;
    logic        start = 1'b0;
    logic [1:0]  osr = 2'd0;
    logic        cont = 1'b0;
    logic        d = 1'b0;
    logic [3:0]  steer;
    logic        swap;
    logic        int_rst;
    logic        force0;
    logic        pwr;
    logic [13:0] count;
    logic        done;
    logic        drdy;

    pintherm_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // converter: d follows the residue 20 ns after clk rise, the transfer happens in p2
    real residue = 0.0;
    always @(posedge clk) begin
        #20;
        d = force0 ? 1'b0 : (residue > 0.0);
    end
    always @(negedge clk) begin
        if (int_rst) residue = 0.0;
        else if (pwr) residue = residue + (d ? MU - 1.0 : MU);
    end

    // host, changing its pins 300 ns after clk rise
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
        #300;
    endtask

    initial begin
        $dumpfile(`DUMP);
        $dumpvars(0, timing_tb.pd, timing_tb.pwr, timing_tb.start, timing_tb.cont, timing_tb.int_rst,
                  timing_tb.done, timing_tb.drdy, timing_tb.count);
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(5);

        // wake-up, then a one-shot start during the wake-up cycles
        // After a reset the awake controller must see start low once before a start edge counts.
        pd = 1'b0;
        wait_cycles(6);
        start = 1'b1;
        wait_cycles(2);
        start = 1'b0;
        @(posedge drdy);
        wait_cycles(20);

        // continuous: two conversions, then cont falls during the third, which finishes
        cont = 1'b1;
        start = 1'b1;
        wait_cycles(2);
        start = 1'b0;
        @(posedge drdy);
        @(posedge drdy);
        wait_cycles(30);
        cont = 1'b0;
        @(posedge drdy);
        wait_cycles(20);

        // power-down
        pd = 1'b1;
        wait_cycles(30);
        $finish;
    end

endmodule
