// Conversion controller of the pintherm temperature sensor.
// A start edge taken while idle runs one integrator reset cycle and then 1024 or 128 counted cycles. len_sel runs
// through the same two synchroniser stages as start, so the length is the one that stood at the clk rise that
// took start. The result counter adds the comparator decision d of every counted cycle except the first, whose
// decision is forced to 0. The DEM pointer steps after each cycle that integrated dVBE (d = 0), so every one of the
// eight steering states gets an equal share of the dVBE samples. All outputs change at clk rise and d is registered
// at clk fall.

`timescale 1ns / 1ps

module pintherm_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       len_sel,
    input  logic       d,
    output logic [3:0] steer,
    output logic       swap,
    output logic       int_rst,
    output logic       force0,
    output logic [9:0] count,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE  = 2'd0,
        RESET = 2'd1,
        RUN   = 2'd2
    } phase_t;

    phase_t     phase;
    logic [2:0] pointer;
    logic [9:0] cycle;
    logic [9:0] last_cycle;
    logic       d_fall;
    logic [1:0] start_sync;
    logic [1:0] len_sync;
    logic       start_prev;
    logic       start_edge;
    logic       decision;
    logic [2:0] pointer_next;

    // start and len_sel synchronisers, start edge detect
    // start_sync resets to 1 so that a start held high through rst_n is not taken as a new edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b11;
            len_sync   <= 2'b00;
            start_prev <= 1'b1;
        end else begin
            start_sync <= {start_sync[0], start};
            len_sync   <= {len_sync[0], len_sel};
            start_prev <= start_sync[1];
        end
    end

    assign start_edge = start_sync[1] & ~start_prev;

    // comparator capture at clk fall
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) d_fall <= 1'b0;
        else        d_fall <= d;
    end

    // The first counted cycle is forced to 0 in the comparator, so it is also counted as 0 here.
    assign decision     = d_fall & ~force0;
    assign pointer_next = decision ? pointer : pointer + 3'd1;

    // sequence, pointer and counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            pointer    <= 3'd0;
            cycle      <= 10'd0;
            last_cycle <= 10'd1023;
            int_rst    <= 1'b0;
            force0     <= 1'b0;
            count      <= 10'd0;
            done       <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start_edge) begin
                        phase      <= RESET;
                        int_rst    <= 1'b1;
                        pointer    <= 3'd0;
                        last_cycle <= len_sync[1] ? 10'd127 : 10'd1023;
                        count      <= 10'd0;
                        done       <= 1'b0;
                    end
                end

                RESET: begin
                    phase   <= RUN;
                    cycle   <= 10'd0;
                    int_rst <= 1'b0;
                    force0  <= 1'b1;
                end

                RUN: begin
                    force0  <= 1'b0;
                    pointer <= pointer_next;
                    count   <= count + {9'd0, decision};
                    if (cycle == last_cycle) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        cycle <= cycle + 10'd1;
                    end
                end

                default: phase <= IDLE;
            endcase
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            steer <= steer_of(3'd0);
            swap  <= 1'b0;
        end else if (phase == IDLE && start_edge) begin
            steer <= steer_of(3'd0);
            swap  <= 1'b0;
        end else if (phase == RUN) begin
            steer <= steer_of(pointer_next);
            swap  <= pointer_next[2];
        end
    end

endmodule
