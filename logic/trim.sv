`timescale 1ns/1ps

// pump code from the count step of the preset pair nearest the lock point; the code is the one nearest
// I_0 (dc_0/dV_0) / (dc/dV), with no N term since FBCLK counts already carry 1/N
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
    localparam int WIDE = COUNT_BITS + 3;

    typedef enum logic [1:0] {IDLE, COUNT, DIVIDE} step_t;

    step_t step;
    logic waiting;
    logic upward;
    logic first;
    logic [2:0] preset;
    logic [COUNT_BITS-1:0] count_mid;
    logic [COUNT_BITS-1:0] count_last;
    logic [COUNT_BITS-1:0] step_count;
    logic [2:0] pair;
    logic [PRODUCT_BITS-1:0] product;
    logic [3:0] candidate;

    // presets in order lo, t1, mid, t2, hi are vcsel 1 to 5
    wire at_end = upward ? (preset == VCSEL_HI) : (preset == VCSEL_LO);
    wire bracketed = upward ? (count_value >= TARGET) : (count_value <= TARGET);
    // count steps towards the target: outer (last two presets), inner (VC_MID and its neighbour), both (VC_MID
    // to the end preset); short: the inner preset's count short of the target
    wire signed [WIDE-1:0] c_now = WIDE'($signed({1'b0, count_value}));
    wire signed [WIDE-1:0] c_last = WIDE'($signed({1'b0, count_last}));
    wire signed [WIDE-1:0] c_mid = WIDE'($signed({1'b0, count_mid}));
    wire signed [WIDE-1:0] c_target = WIDE'($signed({1'b0, TARGET}));
    wire signed [WIDE-1:0] step_outer = upward ? c_now - c_last : c_last - c_now;
    wire signed [WIDE-1:0] step_inner = upward ? c_last - c_mid : c_mid - c_last;
    wire signed [WIDE-1:0] step_both = upward ? c_now - c_mid : c_mid - c_now;
    wire signed [WIDE-1:0] short = upward ? c_target - c_last : c_last - c_target;

    // at the end preset the lock point lies f = short / step_outer past the inner preset: inner pair below
    // f = 1/3, both below 1/2, outer beyond, since the gain bends towards the ends
    wire near_first = at_end && (TRIM_NEAR_INNER * short < step_outer);
    wire near_half = at_end && (TRIM_NEAR_BOTH * short < step_outer);
    wire signed [WIDE-1:0] step_used = near_first ? step_inner : (near_half ? step_both : step_outer);

    // numerator of the pair: 0 lo-t1, 1 t1-mid, 2 mid-t2, 3 t2-hi, 4 lo-mid, 5 mid-hi
    wire [2:0] pair_outer = upward ? 3'(preset - VCSEL_T1) : 3'(preset - VCSEL_LO);
    wire [2:0] pair_inner = upward ? 3'd2 : 3'd1;
    wire [2:0] pair_both = upward ? 3'd5 : 3'd4;
    wire [2:0] pair_used = near_first ? pair_inner : (near_half ? pair_both : pair_outer);

    function automatic logic [PRODUCT_BITS-1:0] numerator(input logic [2:0] select);
        case (select)
            3'd0: return PRODUCT_BITS'(TRIM_NUMERATOR_0);
            3'd1: return PRODUCT_BITS'(TRIM_NUMERATOR_1);
            3'd2: return PRODUCT_BITS'(TRIM_NUMERATOR_2);
            3'd3: return PRODUCT_BITS'(TRIM_NUMERATOR_3);
            3'd4: return PRODUCT_BITS'(TRIM_NUMERATOR_4);
            default: return PRODUCT_BITS'(TRIM_NUMERATOR_5);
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
            count_mid <= '0;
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
                        count_mid <= count_value;
                        upward <= count_value < TARGET;
                        preset <= (count_value < TARGET) ? VCSEL_T2 : VCSEL_T1;
                        count_start <= 1'b1;
                        waiting <= 1'b1;
                    end else if (bracketed || at_end) begin
                        pair <= pair_used;
                        candidate <= '0;
                        if (step_used <= 0) begin
                            // a band that does not tune gets the largest current
                            code <= 4'(ICP_CODES - 1);
                            step <= IDLE;
                            done <= 1'b1;
                        end else begin
                            step <= DIVIDE;
                            step_count <= COUNT_BITS'(step_used);
                            product <= PRODUCT_BITS'(2 * ICP_OFFSET_UNITS + 1) * PRODUCT_BITS'(step_used);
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
