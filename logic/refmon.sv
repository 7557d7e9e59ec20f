`timescale 1ns/1ps

// reference loss, seen from the fbclk domain
module refmon
    import mapid_pkg::*;
(
    input  logic ref_clk,
    input  logic fbclk,
    input  logic rst_n,
    input  logic fb_rst_n,
    input  logic armed,
    output logic ref_lost
);

    localparam int MISS_BITS = $clog2(REF_LOSS_FB_CYCLES + 1);
    localparam int BACK_EDGES = 8;
    localparam int BACK_BITS = $clog2(BACK_EDGES + 1);

    // two-bit Gray count of reference edges: one bit moves an edge, so the synchronised value is never torn
    logic [1:0] gray;
    logic [1:0] gray_fb;
    logic [1:0] gray_fb_q;
    logic armed_fb;
    logic [MISS_BITS-1:0] missed;
    logic [BACK_BITS-1:0] back;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray <= 2'b00;
        else gray <= {gray[0], !gray[1]};
    end

    sync #(.WIDTH(2)) gray_sync (.clk(fbclk), .rst_n(fb_rst_n), .d(gray), .q(gray_fb));
    sync armed_sync (.clk(fbclk), .rst_n(fb_rst_n), .d(armed), .q(armed_fb));

    // lost after REF_LOSS_FB_CYCLES fbclk edges without a reference edge; back after BACK_EDGES reference
    // edges, which leaves the flag up long enough for the reference domain to see it
    // fb_rst_n clears the flag at once, with FBCLK stopped too, and releases it on FBCLK
    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_fb_q <= 2'b00;
            missed <= '0;
            back <= '0;
            ref_lost <= 1'b0;
        end else begin
            gray_fb_q <= gray_fb;
            if (gray_fb != gray_fb_q) begin
                missed <= '0;
                if (ref_lost) begin
                    if (back == BACK_BITS'(BACK_EDGES - 1)) begin
                        ref_lost <= 1'b0;
                        back <= '0;
                    end else begin
                        back <= back + 1'b1;
                    end
                end
            end else if (!armed_fb) begin
                missed <= '0;
            end else if (!ref_lost) begin
                if (missed == MISS_BITS'(REF_LOSS_FB_CYCLES - 1)) begin
                    ref_lost <= 1'b1;
                    missed <= '0;
                    back <= '0;
                end else begin
                    missed <= missed + 1'b1;
                end
            end
        end
    end

endmodule
