// Self-checking testbench of pintherm_ctrl around a first-order integrator model of the converter.

`timescale 1ns / 1ps

module tb_pintherm_ctrl;

    localparam real PERIOD = 1000.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd = 1'b0;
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

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %t: %s", $time, what);
        end
    endtask

    // converter model
    // Each counted cycle integrates mu (dVBE, d = 0) or mu - 1 (VBE, d = 1); the comparator strobes 5 ns after
    // clk rise and honours force0. override_reset and override_first make d read 1 in the reset cycle and in the
    // first counted cycle whatever force0 says, as a comparator whose tie resolves high would.
    real mu = 0.3;
    real u = 0.0;
    bit  override_reset = 0;
    bit  override_first = 0;
    bit  was_reset_cycle = 0;
    bit  model_d = 0;

    int  dvbe_share[8];
    int  counted_cycles = 0;
    int  force0_cycles = 0;
    int  force0_wrong = 0;
    int  pointer_errors = 0;
    int  steer_errors = 0;
    int  unknown_outputs = 0;
    int  model_count = 0;
    int  last_pointer = -1;
    bit  last_decision = 0;
    bit  in_conversion = 0;
    bit  running = 0;
    realtime last_rise = 0;

    function automatic bit unknown(input logic [23:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    function automatic int pointer_of(input logic [3:0] s, input logic sw);
        logic [3:0] onehot;
        for (int p = 0; p < 8; p++) begin
            onehot = 4'b0001 << (p % 4);
            if ((p >= 4) == sw && s == ((p >= 4) ? ~onehot : onehot)) return p;
        end
        return -1;
    endfunction

    always @(posedge clk) last_rise = $realtime;

    // outputs move at clk rise only
    always @(steer, swap, int_rst, force0, pwr, count, done, drdy)
        if (rst_n && $realtime != last_rise) begin
            failed++;
            $display("FAIL at %t: an output changed away from clk rise", $time);
        end

    always @(posedge clk) begin
        #5;
        if (unknown({steer, swap, int_rst, force0, pwr, count, done, drdy})) unknown_outputs++;
        if (int_rst) running = 1;
        if (done || !rst_n || !pwr) running = 0;
        if (!rst_n) begin
            d = 1'b0;
        end else begin
            if (running && !int_rst) begin
                int p;
                p = pointer_of(steer, swap);
                if (p < 0) steer_errors++;
                if (counted_cycles == 0 && !force0) force0_wrong++;
                if (counted_cycles > 0 && force0) force0_wrong++;
                if (counted_cycles > 0 && last_pointer >= 0 && p != (last_decision ? last_pointer : (last_pointer + 1) % 8))
                    pointer_errors++;
                last_pointer = p;
                if (force0) force0_cycles++;
            end else if (force0) force0_wrong++;

            model_d = (u > 0.0);
            if (force0) model_d = 1'b0;
            if (int_rst && in_conversion && override_reset) model_d = 1'b1;
            if (!int_rst && counted_cycles == 0 && override_first) model_d = 1'b1;
            d = model_d;
        end
    end

    always @(negedge clk) begin
        #5;
        if (running && !int_rst) begin
            // override_first models a wrong d on the wire, which the integrator still takes as dVBE
            bit decision;
            decision = d && !(counted_cycles == 0);
            if (decision) u = u - (1.0 - mu);
            else begin
                u = u + mu;
                dvbe_share[pointer_of(steer, swap)]++;
            end
            model_count += decision;
            last_decision = decision;
            counted_cycles++;
        end else if (int_rst) begin
            u = 0.0;
        end
    end

    // ideal incremental count, first decision forced to 0
    function automatic int ideal_count(input real m, input int cycles);
        real v;
        int n;
        v = m;
        n = 0;
        for (int k = 1; k < cycles; k++) begin
            if (v > 0.0) begin
                n++;
                v = v - (1.0 - m);
            end else v = v + m;
        end
        return n;
    endfunction

    task automatic clear_log();
        counted_cycles = 0;
        force0_cycles = 0;
        force0_wrong = 0;
        pointer_errors = 0;
        steer_errors = 0;
        model_count = 0;
        last_pointer = -1;
        u = 0.0;
        for (int p = 0; p < 8; p++) dvbe_share[p] = 0;
    endtask

    task automatic pulse_start();
        @(negedge clk);
        #123;
        start = 1'b1;
        repeat (4) @(posedge clk);
        #77;
        start = 1'b0;
    endtask

    task automatic wait_awake();
        wait (pwr === 1'b1);
        repeat (dut.WAKE_CYCLES + 2) @(posedge clk);
    endtask

    task automatic wait_done(input int limit);
        int k;
        k = 0;
        while (!done && k < limit) begin
            @(posedge clk);
            k++;
        end
        #10;
    endtask

    // one conversion with its checks
    task automatic convert(input real m, input logic [1:0] code, input string name);
        int cycles, expected;
        cycles = code == 2'd0 ? 128 : 1024;
        mu = m;
        osr = code;
        clear_log();
        in_conversion = 1;
        pulse_start();
        osr = code ^ 2'd1;
        wait_done(cycles + 20);
        in_conversion = 0;
        expected = ideal_count(m, cycles);
        check(done === 1'b1, {name, ": done"});
        check(counted_cycles == cycles, $sformatf("%s: %0d counted cycles, expected %0d", name, counted_cycles, cycles));
        check(count == expected, $sformatf("%s: count %0d, expected %0d", name, count, expected));
        check(count == model_count, $sformatf("%s: count %0d, model saw %0d d = 1 cycles", name, count, model_count));
        check(force0_cycles == 1 && force0_wrong == 0, {name, ": force0 only in the first counted cycle"});
        check(pointer_errors == 0 && steer_errors == 0, {name, ": pointer steps only after dVBE cycles"});
    endtask

    initial begin
        int low, high, held;

        // reset values
        $timeformat(-9, 0, " ns", 12);
        rst_n = 1'b0;
        #1;
        check(!unknown({steer, swap, int_rst, force0, pwr, count, done, drdy}), "outputs known in reset");
        check(done == 0 && count == 0 && int_rst == 0 && force0 == 0 && pwr == 0 && drdy == 0, "reset values");
        #2000;
        rst_n = 1'b1;
        wait_awake();
        check(int_rst == 0 && done == 0 && pwr == 1, "idle and awake after reset");

        // two mu values at 128 cycles
        convert(0.30, 2'd0, "mu 0.30, 128 cycles");
        convert(0.62, 2'd0, "mu 0.62, 128 cycles");

        // 1024 cycles and DEM shares
        convert(0.27, 2'd1, "mu 0.27, 1024 cycles");
        low = dvbe_share[0];
        high = dvbe_share[0];
        for (int p = 1; p < 8; p++) begin
            if (dvbe_share[p] < low) low = dvbe_share[p];
            if (dvbe_share[p] > high) high = dvbe_share[p];
        end
        check(high - low <= 1, $sformatf("dVBE shares per state from %0d to %0d", low, high));
        check(count <= 1023, "1024-cycle count fits 10 bits");

        // comparator answers 1 in the reset cycle and in the first cycle
        override_reset = 1;
        override_first = 1;
        convert(0.41, 2'd0, "comparator high in reset and first cycle");
        override_reset = 0;
        override_first = 0;

        // start held high past done
        clear_log();
        mu = 0.5;
        osr = 2'd0;
        @(negedge clk);
        start = 1'b1;
        in_conversion = 1;
        repeat (5) @(posedge clk);
        check(done === 1'b0, "held start: conversion started");
        wait_done(160);
        in_conversion = 0;
        held = count;
        check(done === 1'b1 && count == ideal_count(0.5, 128), "held start: first conversion");
        repeat (200) @(posedge clk);
        check(done === 1'b1 && int_rst === 1'b0 && count == held, "held start: no second conversion");
        start = 1'b0;
        repeat (5) @(posedge clk);

        // start during a conversion
        clear_log();
        mu = 0.35;
        osr = 2'd0;
        in_conversion = 1;
        pulse_start();
        repeat (40) @(posedge clk);
        osr = 2'd1;
        pulse_start();
        wait_done(200);
        in_conversion = 0;
        check(counted_cycles == 128 && count == ideal_count(0.35, 128), "start during a conversion ignored");
        repeat (50) @(posedge clk);
        check(done === 1'b1 && count == ideal_count(0.35, 128), "no conversion after the ignored start");

        // rst_n in mid conversion
        clear_log();
        mu = 0.45;
        osr = 2'd0;
        in_conversion = 1;
        pulse_start();
        repeat (60) @(posedge clk);
        #300;
        rst_n = 1'b0;
        #1;
        check(!unknown({steer, swap, int_rst, force0, pwr, count, done, drdy}), "outputs known in mid-conversion reset");
        check(done == 0 && count == 0 && int_rst == 0 && force0 == 0 && pwr == 0 && drdy == 0 && steer == 4'b0001
              && swap == 0, "mid-conversion reset returns to its reset values");
        #2500;
        rst_n = 1'b1;
        in_conversion = 0;
        wait_awake();
        check(done == 0 && int_rst == 0 && count == 0, "idle after mid-conversion reset");
        convert(0.45, 2'd0, "conversion after reset");
        held = count;

        // pd in mid-conversion: abandoned, count and done kept, a start while asleep ignored
        clear_log();
        mu = 0.2;
        in_conversion = 1;
        pulse_start();
        repeat (30) @(posedge clk);
        @(negedge clk);
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #5;
        check(pwr == 0 && int_rst == 0 && force0 == 0, "pd: pwr low within three clk rises");
        pulse_start();
        repeat (10) @(posedge clk);
        in_conversion = 0;
        @(negedge clk);
        pd = 1'b0;
        wait_awake();
        repeat (20) @(posedge clk);
        check(done == 0 && count == held && int_rst == 0, "pd: abandoned conversion and start while asleep");
        convert(0.2, 2'd0, "conversion after waking");

        check(unknown_outputs == 0, $sformatf("%0d cycles with unknown outputs", unknown_outputs));

        if (failed != 0) $fatal(0);
        $finish(0);
    end

    initial begin
        #30ms;
        check(0, "time-out");
        $fatal(0);
    end

    // summary, printed last even after $fatal so that the exit code carries the verdict
    final $display("%0d passed, %0d failed", passed, failed);

endmodule
