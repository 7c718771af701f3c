// Conversion controller of the pintherm temperature sensor.
// While pd is low the controller raises pwr, waits WAKE_CYCLES clocks for the analog blocks to settle, and then
// runs one conversion for each start edge (or back to back while cont is high): an integrator reset cycle and
// 128 to 16384 counted cycles chosen by osr. The count adds the comparator decision of every counted cycle but
// the first, which force0 holds at 0, and the DEM pointer steps after each cycle that integrated dVBE. While
// asleep the controller stops its own clock in the kit's clock gate, so that only the pd and start synchronisers
// see clk. A start is synchronised on the free-running clock and held as a request until it is taken, so one
// that spans a single clk rise is taken from the first cycle after rst_n rises or pd falls.

`timescale 1ns / 1ps

module pintherm_ctrl #(
    parameter int WAKE_CYCLES = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [1:0]  osr,
    input  logic        cont,
    input  logic        d,
    output logic [3:0]  steer,
    output logic        swap,
    output logic        int_rst,
    output logic        force0,
    output logic        pwr,
    output logic [13:0] count,
    output logic        done,
    output logic        drdy
);

    typedef enum logic [2:0] {
        SLEEP = 3'd0,
        WAKE  = 3'd1,
        IDLE  = 3'd2,
        RESET = 3'd3,
        RUN   = 3'd4
    } phase_t;

    localparam logic [13:0] LAST_WAKE = 14'(WAKE_CYCLES - 1);

    phase_t          phase;
    logic [1:0]      pd_sync;
    logic            asleep;
    logic            clock_enable;
    logic            gated_clk;
    logic [1:0]      start_sync;
    logic            start_prev;
    logic [1:0][1:0] osr_sync;
    logic [1:0]      cont_sync;
    logic            start_edge;
    logic            request;
    logic [1:0]      request_osr;
    logic            accepting;
    logic            pending;
    logic [1:0]      length;
    logic [13:0]     cycle;
    logic [13:0]     tally;
    logic [2:0]      pointer;
    logic [2:0]      pointer_next;
    logic            d_fall;
    logic            decision;
    logic            last_counted;
    logic            take_start;
    logic            begin_reset;

    function automatic logic [13:0] last_cycle_of(input logic [1:0] osr_code);
        case (osr_code)
            2'd0:    return 14'd127;
            2'd1:    return 14'd1023;
            2'd2:    return 14'd4095;
            default: return 14'd16383;
        endcase
    endfunction

    // pd synchroniser, on the free-running clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], pd};
    end

    assign asleep = pd_sync[1];

    // clock gate
    // The enable stays high until the gated logic has itself seen pd and dropped pwr, so that the edge which puts
    // it to sleep always reaches it. The enable only moves just after clk rise, while the gate's latch is closed.
    assign clock_enable = !(asleep && !pwr);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(clock_enable),
        .GCLK(gated_clk)
    );

    // start and osr synchronisers, on the free-running clock
    // These stages see every clk rise, so a start that spans one rise is caught while the gated clock is still
    // stopped, and the gated logic's first edge still sees it. The synchroniser stages have no reset, so they
    // keep sampling through rst_n low: a start held high through rst_n is then not a new edge, while one
    // raised as rst_n rises is. start_prev resets high for the same reason.
    always_ff @(posedge clk) begin
        start_sync <= {start_sync[0], start};
        osr_sync   <= {osr_sync[0], osr};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_prev <= 1'b1;
        else        start_prev <= start_sync[1];
    end

    assign start_edge = start_sync[1] & ~start_prev;

    // start request
    // Set by a start edge while awake and not converting, with the osr that stood when start rose, and cleared
    // when taken. A start during a conversion is dropped, and so is one seen asleep.
    assign accepting = phase == SLEEP || phase == WAKE || phase == IDLE;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            request     <= 1'b0;
            request_osr <= 2'd0;
        end else if (asleep || take_start) begin
            request <= 1'b0;
        end else if (start_edge && accepting) begin
            request     <= 1'b1;
            request_osr <= osr_sync[1];
        end
    end

    // cont synchroniser, behind the clock gate
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) cont_sync <= 2'b00;
        else        cont_sync <= {cont_sync[0], cont};
    end

    // comparator capture at clk fall
    always_ff @(negedge gated_clk or negedge rst_n) begin
        if (!rst_n) d_fall <= 1'b0;
        else        d_fall <= d;
    end

    // The first counted cycle is forced to 0 in the comparator, so it is also counted as 0 here.
    assign decision     = d_fall & ~force0;
    assign pointer_next = decision ? pointer : pointer + 3'd1;

    // sequence decisions
    assign last_counted = phase == RUN && cycle == last_cycle_of(length);
    assign take_start   = !asleep && request && (phase == WAKE || phase == IDLE);
    assign begin_reset  = !asleep && (
        (phase == WAKE && cycle == LAST_WAKE && (pending || request)) ||
        (phase == IDLE && request) ||
        (last_counted && cont_sync[1]));

    // sequence, pointer and counters
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= SLEEP;
            pwr     <= 1'b0;
            pending <= 1'b0;
            length  <= 2'd0;
            cycle   <= 14'd0;
            tally   <= 14'd0;
            pointer <= 3'd0;
            int_rst <= 1'b0;
            force0  <= 1'b0;
            count   <= 14'd0;
            done    <= 1'b0;
            drdy    <= 1'b0;
        end else begin
            drdy <= 1'b0;

            if (take_start) begin
                length <= request_osr;
                done   <= 1'b0;
            end

            if (asleep) begin
                // a conversion under way is abandoned and loads nothing
                phase   <= SLEEP;
                pwr     <= 1'b0;
                pending <= 1'b0;
                int_rst <= 1'b0;
                force0  <= 1'b0;
            end else if (begin_reset) begin
                phase   <= RESET;
                pending <= 1'b0;
                int_rst <= 1'b1;
                pointer <= 3'd0;
                if (last_counted) begin
                    length <= osr_sync[1];
                    count  <= tally + {13'd0, decision};
                    done   <= 1'b1;
                    drdy   <= 1'b1;
                end
            end else begin
                case (phase)
                    SLEEP: begin
                        phase <= WAKE;
                        pwr   <= 1'b1;
                        cycle <= 14'd0;
                    end

                    WAKE: begin
                        if (take_start) pending <= 1'b1;
                        if (cycle == LAST_WAKE) phase <= IDLE;
                        else                    cycle <= cycle + 14'd1;
                    end

                    IDLE: ;

                    RESET: begin
                        phase   <= RUN;
                        cycle   <= 14'd0;
                        tally   <= 14'd0;
                        int_rst <= 1'b0;
                        force0  <= 1'b1;
                    end

                    RUN: begin
                        force0  <= 1'b0;
                        pointer <= pointer_next;
                        tally   <= tally + {13'd0, decision};
                        if (last_counted) begin
                            phase <= IDLE;
                            count <= tally + {13'd0, decision};
                            done  <= 1'b1;
                            drdy  <= 1'b1;
                        end else begin
                            cycle <= cycle + 14'd1;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

    // steering register
    // steer and swap are flops of their own, so the switches in the front end never see a decode glitch.
    // Single device Q1 (steer one-hot) for pointer 0 to 3, Q2 (steer one-cold) for 4 to 7.
    function automatic logic [3:0] steer_of(input logic [2:0] state);
        logic [3:0] onehot;
        onehot = 4'b0001 << state[1:0];
        return state[2] ? ~onehot : onehot;
    endfunction

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            steer <= steer_of(3'd0);
            swap  <= 1'b0;
        end else if (begin_reset) begin
            steer <= steer_of(3'd0);
            swap  <= 1'b0;
        end else if (phase == RUN && !asleep) begin
            steer <= steer_of(pointer_next);
            swap  <= pointer_next[2];
        end
    end

endmodule
