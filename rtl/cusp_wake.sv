`timescale 1ns/1ps

module cusp_wake #(
    parameter int HOLD_CYCLES = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en,
    output logic hold,
    output logic ready
);

    localparam int COUNT_BITS = (HOLD_CYCLES > 1) ? $clog2(HOLD_CYCLES) : 1;
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(HOLD_CYCLES - 1);

    logic release_n;
    logic gated_clk;
    logic sync_first;
    logic sync_second;
    logic [COUNT_BITS-1:0] count;
    logic hold_q;
    logic ready_q;

    // release_n low is the asynchronous reset of every register below
    assign release_n = rst_n & ~pd;

    // clock stops in off so that no register toggles in power-down
    (* keep *)
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(release_n),
        .GCLK(gated_clk)
    );

    // release synchroniser, its second stage is en
    always_ff @(posedge gated_clk or negedge release_n) begin
        if (!release_n) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // hold count
    always_ff @(posedge gated_clk or negedge release_n) begin
        if (!release_n) begin
            count <= '0;
            hold_q <= 1'b1;
            ready_q <= 1'b0;
        end else if (sync_second && hold_q) begin
            if (count == LAST_COUNT) begin
                hold_q <= 1'b0;
                ready_q <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    assign en = sync_second;
    assign hold = hold_q;
    assign ready = ready_q;

endmodule
