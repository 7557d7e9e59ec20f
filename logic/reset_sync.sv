`timescale 1ns/1ps

// reset of one clock domain: asserted with rst_n at once, without a clock edge; released on the second clock
// edge after rst_n rises, so the domain's flops leave reset a clock period after an edge of their own clock
// and their recovery and removal are timed in that domain; held while the clock is stopped
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    // meta may resolve late when rst_n rises near an edge; rst_sync_n takes it one edge later
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta <= 1'b1;
            rst_sync_n <= meta;
        end
    end

endmodule
