`timescale 1ns/1ps

// pump code from the count step between the two neighbouring presets whose counts bracket the target;
// the code is the one nearest I_0 (dc_0/dV_0) / (dc/dV), with no N term since FBCLK counts already carry 1/N
module trim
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
    output logic [3:0]            code,
    output logic                  done
);

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(1 << TRIM_WINDOW_LOG2);
    localparam int PRODUCT_BITS = COUNT_BITS + 7;

    typedef enum logic [1:0] {IDLE, COUNT, DIVIDE} step_t;

    step_t step;
    logic waiting;
    logic upward;
    logic first;
    logic [2:0] preset;
    logic [COUNT_BITS-1:0] count_last;
    logic [COUNT_BITS-1:0] step_count;
    logic [1:0] pair;
    logic [PRODUCT_BITS-1:0] product;
    logic [3:0] candidate;

    // presets in order lo, t1, mid, t2, hi are vcsel 1 to 5
    wire at_end = upward ? (preset == VCSEL_HI) : (preset == VCSEL_LO);
    wire bracketed = upward ? (count_value >= TARGET) : (count_value <= TARGET);
    wire signed [COUNT_BITS:0] step_up = upward ? $signed({1'b0, count_value}) - $signed({1'b0, count_last})
                                                : $signed({1'b0, count_last}) - $signed({1'b0, count_value});

    function automatic logic [PRODUCT_BITS-1:0] numerator(input logic [1:0] select);
        case (select)
            2'd0: return PRODUCT_BITS'(TRIM_NUMERATOR_0);
            2'd1: return PRODUCT_BITS'(TRIM_NUMERATOR_1);
            2'd2: return PRODUCT_BITS'(TRIM_NUMERATOR_2);
            default: return PRODUCT_BITS'(TRIM_NUMERATOR_3);
        endcase
    endfunction

    assign vcsel = (step == COUNT) ? preset : VCSEL_OFF;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            waiting <= 1'b0;
            upward <= 1'b0;
            first <= 1'b0;
            preset <= VCSEL_MID;
            count_last <= '0;
            step_count <= '0;
            pair <= '0;
            product <= '0;
            candidate <= '0;
            count_start <= 1'b0;
            code <= ICP_DEFAULT;
            done <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;

            if (abort) begin
                step <= IDLE;
                waiting <= 1'b0;
            end else case (step)
                IDLE: if (start) begin
                    step <= COUNT;
                    preset <= VCSEL_MID;
                    first <= 1'b1;
                    count_start <= 1'b1;
                    waiting <= 1'b1;
                end

                // walk away from VC_MID towards the target until a count passes it or the window ends
                COUNT: if (waiting && count_done) begin
                    waiting <= 1'b0;
                    count_last <= count_value;
                    if (first) begin
                        first <= 1'b0;
                        upward <= count_value < TARGET;
                        preset <= (count_value < TARGET) ? VCSEL_T2 : VCSEL_T1;
                        count_start <= 1'b1;
                        waiting <= 1'b1;
                    end else if (bracketed || at_end) begin
                        pair <= upward ? 2'(preset - VCSEL_T1) : 2'(preset - VCSEL_LO);
                        candidate <= '0;
                        if (step_up <= 0) begin
                            // a band that does not tune gets the largest current
                            code <= 4'(ICP_CODES - 1);
                            step <= IDLE;
                            done <= 1'b1;
                        end else begin
                            step <= DIVIDE;
                            step_count <= COUNT_BITS'(step_up);
                            product <= PRODUCT_BITS'(2 * ICP_OFFSET_UNITS + 1) * PRODUCT_BITS'(step_up);
                        end
                    end else begin
                        preset <= upward ? preset + 1'b1 : preset - 1'b1;
                        count_start <= 1'b1;
                        waiting <= 1'b1;
                    end
                end

                // first code whose current, half a unit up, reaches the wanted one: the nearest
                DIVIDE: begin
                    if (product >= numerator(pair) || candidate == 4'(ICP_CODES - 1)) begin
                        code <= candidate;
                        step <= IDLE;
                        done <= 1'b1;
                    end else begin
                        product <= product + PRODUCT_BITS'({step_count, 1'b0});
                        candidate <= candidate + 1'b1;
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
