`timescale 1ns/1ps

// binary search at VC_MID for the count nearest the window, then the reach check at the preset on the
// target's side: a band that cannot reach the target there gives way to its neighbour on that side
module bandsearch
    import mapid_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count_value,
    output logic                  count_start,
    output logic [2:0]            vcsel,
    output logic [2:0]            band,
    output logic                  done,
    output logic                  no_band
);

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(1 << BAND_WINDOW_LOG2);

    typedef enum logic [2:0] {IDLE, BINARY, NEAREST, UPPER, REACH} step_t;

    step_t step;
    logic waiting;
    logic [2:0] found;
    logic [2:0] bit_mask;
    logic [COUNT_BITS-1:0] count_found;

    wire [COUNT_BITS-1:0] below = TARGET - count_found;
    wire [COUNT_BITS-1:0] above = count_value - TARGET;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            waiting <= 1'b0;
            found <= '0;
            bit_mask <= '0;
            count_found <= '0;
            count_start <= 1'b0;
            vcsel <= VCSEL_OFF;
            band <= '0;
            done <= 1'b0;
            no_band <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;

            if (abort) begin
                step <= IDLE;
                waiting <= 1'b0;

            end else if (start) begin
                step <= BINARY;
                found <= '0;
                bit_mask <= 3'b100;
                band <= 3'b100;
                vcsel <= VCSEL_MID;
                no_band <= 1'b0;
                count_start <= 1'b1;
                waiting <= 1'b1;

            end else if (waiting && count_done) begin
                waiting <= 1'b0;
                case (step)
                    // one bit a count, from the top bit down
                    BINARY: begin
                        if (count_value <= TARGET) found <= band;
                        if (bit_mask == 3'b001) begin
                            step <= NEAREST;
                            band <= (count_value <= TARGET) ? band : found;
                        end else begin
                            bit_mask <= bit_mask >> 1;
                            band <= ((count_value <= TARGET) ? band : found) | (bit_mask >> 1);
                        end
                        count_start <= 1'b1;
                        waiting <= 1'b1;
                    end

                    // the found band's own count, then its upper neighbour's when that may be nearer
                    NEAREST: begin
                        count_found <= count_value;
                        if (count_value < TARGET && band != 3'd7) begin
                            step <= UPPER;
                            band <= band + 1'b1;
                        end else begin
                            step <= REACH;
                            vcsel <= (count_value < TARGET) ? VCSEL_HI : VCSEL_LO;
                        end
                        count_start <= 1'b1;
                        waiting <= 1'b1;
                    end

                    UPPER: begin
                        step <= REACH;
                        if (count_value <= TARGET || above < below) begin
                            count_found <= count_value;
                            vcsel <= (count_value < TARGET) ? VCSEL_HI : VCSEL_LO;
                        end else begin
                            band <= band - 1'b1;
                            vcsel <= VCSEL_HI;
                        end
                        count_start <= 1'b1;
                        waiting <= 1'b1;
                    end

                    // reach check at the preset on the target's side
                    REACH: begin
                        step <= IDLE;
                        done <= 1'b1;
                        if (vcsel == VCSEL_HI && count_value < TARGET) begin
                            if (band == 3'd7) no_band <= 1'b1;
                            else band <= band + 1'b1;
                        end else if (vcsel == VCSEL_LO && count_value > TARGET) begin
                            if (band == 3'd0) no_band <= 1'b1;
                            else band <= band - 1'b1;
                        end
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
