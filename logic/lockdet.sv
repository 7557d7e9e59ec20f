`timescale 1ns/1ps

// lock: LOCK_GOOD_WINDOWS windows in a row within one count of the target, comp_hi low for
// LOCK_COMP_LOW_CYCLES cycles, and vctrl inside the window
module lockdet
    import mapid_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  closed,
    input  logic                  requalify,
    input  logic                  ref_lost,
    input  logic                  comp_hi,
    input  logic                  vc_low,
    input  logic                  vc_high,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count_value,
    output logic                  count_start,
    output logic                  lock,
    output logic                  lost,
    output logic                  out_of_window
);

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(1 << LOCK_WINDOW_LOG2);
    localparam int GOOD_BITS = $clog2(LOCK_GOOD_WINDOWS + 1);
    localparam int LOW_BITS = $clog2(LOCK_COMP_LOW_CYCLES + 1);
    localparam int PERSIST_BITS = $clog2(WINDOW_PERSIST_CYCLES + 1);

    logic [GOOD_BITS-1:0] good;
    logic [LOW_BITS-1:0] comp_low;
    logic [PERSIST_BITS-1:0] outside;
    logic waiting;
    logic discard;

    wire [COUNT_BITS-1:0] error = (count_value > TARGET) ? count_value - TARGET : TARGET - count_value;
    wire window_good = error <= COUNT_BITS'(LOCK_COUNT_TOLERANCE);
    wire vc_out = vc_low || vc_high;
    wire window_done = waiting && count_done && !discard;
    wire window_lost = window_done && !window_good;
    wire qualified = (good == GOOD_BITS'(LOCK_GOOD_WINDOWS)) && (comp_low == LOW_BITS'(LOCK_COMP_LOW_CYCLES))
                     && !vc_out && !window_lost;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good <= '0;
            comp_low <= '0;
            outside <= '0;
            waiting <= 1'b0;
            discard <= 1'b0;
            count_start <= 1'b0;
            lock <= 1'b0;
            lost <= 1'b0;
            out_of_window <= 1'b0;
        end else begin
            count_start <= 1'b0;
            lost <= 1'b0;
            out_of_window <= 1'b0;

            // an opened loop, a new divide ratio or a relock starts qualification again, with no loss
            if (!closed) begin
                good <= '0;
                comp_low <= '0;
                lock <= 1'b0;
                waiting <= 1'b0;
                discard <= 1'b0;

            end else if (requalify) begin
                good <= '0;
                comp_low <= '0;
                lock <= 1'b0;
                discard <= waiting && !count_done;
                waiting <= waiting && !count_done;

            end else if (lock && (ref_lost || vc_out || window_lost)) begin
                lock <= 1'b0;
                lost <= 1'b1;
                good <= '0;
                comp_low <= '0;
                if (count_done) waiting <= 1'b0;

            end else begin
                if (comp_hi) comp_low <= '0;
                else if (comp_low != LOW_BITS'(LOCK_COMP_LOW_CYCLES)) comp_low <= comp_low + 1'b1;

                // back-to-back windows
                if (waiting && count_done) begin
                    waiting <= 1'b0;
                    discard <= 1'b0;
                    if (discard) good <= good;
                    else if (!window_good) good <= '0;
                    else if (good != GOOD_BITS'(LOCK_GOOD_WINDOWS)) good <= good + 1'b1;
                end else if (!waiting) begin
                    count_start <= 1'b1;
                    waiting <= 1'b1;
                end

                if (qualified && !ref_lost) lock <= 1'b1;
            end

            // a new band search only when vctrl stays outside the window, so an acquisition overshoot passes
            if (!closed || requalify || !vc_out) begin
                outside <= '0;
            end else if (outside == PERSIST_BITS'(WINDOW_PERSIST_CYCLES - 1)) begin
                outside <= '0;
                out_of_window <= 1'b1;
            end else begin
                outside <= outside + 1'b1;
            end
        end
    end

endmodule
