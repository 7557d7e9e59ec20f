`timescale 1ns/1ps

// Boost enable for the PD acquisition controller, in the reference domain.
// comp_hi is retimed on the falling reference edge, so it is stable here.
module boost_fsm #(
    parameter int HOLD_CYCLES = 16,
    parameter int RELEASE_CYCLES = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic force_on,
    input  logic comp_hi,
    input  logic boost_off,
    input  logic counting,
    output logic boost_en
);

    localparam int HOLD_WIDTH = $clog2(HOLD_CYCLES + 1);
    localparam int LOW_WIDTH = $clog2(RELEASE_CYCLES + 1);

    logic [HOLD_WIDTH-1:0] hold_count;
    logic [LOW_WIDTH-1:0] low_count;
    logic comp_hi_q;

    wire comp_rise = comp_hi && !comp_hi_q;
    wire low_enough = !comp_hi && (low_count == LOW_WIDTH'(RELEASE_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            boost_en <= 1'b0;
            hold_count <= '0;
            low_count <= '0;
            comp_hi_q <= 1'b0;
        end else begin
            comp_hi_q <= comp_hi;

            // off while counting or in boost-off mode
            if (boost_off || counting) begin
                boost_en <= 1'b0;
                hold_count <= '0;
                low_count <= '0;

            // forced start: held for HOLD_CYCLES whatever the comparator says
            end else if (force_on) begin
                boost_en <= 1'b1;
                hold_count <= HOLD_WIDTH'(HOLD_CYCLES - 1);
                low_count <= '0;

            end else if (comp_rise) begin
                boost_en <= 1'b1;
                low_count <= '0;

            // release after RELEASE_CYCLES consecutive cycles inside the window
            end else if (boost_en) begin
                if (hold_count != '0) hold_count <= hold_count - 1'b1;
                if (comp_hi) low_count <= '0;
                else if (!low_enough) low_count <= low_count + 1'b1;
                if (hold_count == '0 && low_enough) begin
                    boost_en <= 1'b0;
                    low_count <= '0;
                end
            end
        end
    end

endmodule
