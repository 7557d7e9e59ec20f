`timescale 1ns/1ps

module mapid_ctrl_reset_tb;

    logic ref_clk = 1'b0;
    logic fbclk = 1'b0;
    logic rst_n = 1'b1;
    logic comp_hi = 1'b0;
    logic vc_low = 1'b0;
    logic vc_high = 1'b0;
    logic sel = 1'b0;
    logic we = 1'b0;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0;
    logic [7:0] rdata;
    logic [2:0] band;
    logic [3:0] icp;
    logic [1:0] kp, kd, win;
    logic [3:0] p;
    logic s;
    logic [2:0] vcsel;
    logic cp_en, hold, boost_en, en, lock;
    int errors = 0;

    mapid_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;
    always #9.3 fbclk = ~fbclk;

    wire [32:0] outputs = {rdata, band, icp, kp, kd, win, p, s, vcsel, cp_en, hold, boost_en, en, lock};

    task automatic check(input string when);
        if ($isunknown(outputs)) begin
            $display("FAIL %s: unknown output %b at %0t", when, outputs, $time);
            errors++;
        end
    endtask

    initial begin
        // reset asserted with the inputs known, then every output checked each cycle and every register read
        #0.5 rst_n = 1'b0;
        #0.5 check("in reset");
        repeat (3) @(negedge ref_clk) check("in reset");
        rst_n = 1'b1;
        repeat (20) @(negedge ref_clk) check("after reset");
        for (int a = 0; a < 16; a++) begin
            @(negedge ref_clk);
            sel = 1'b1;
            addr = 4'(a);
            #1 check($sformatf("reading address %0d", a));
        end
        sel = 1'b0;

        // enabled: the bias wait starts, outputs stay known
        @(negedge ref_clk);
        sel = 1'b1;
        we = 1'b1;
        addr = 4'd0;
        wdata = 8'h01;
        @(negedge ref_clk);
        sel = 1'b0;
        we = 1'b0;
        repeat (50) @(negedge ref_clk) check("enabled");

        // P and S take a new divide ratio on the falling edge after the rising edge that takes the write
        sel = 1'b1;
        we = 1'b1;
        addr = 4'd1;
        wdata = 8'd15;
        @(posedge ref_clk);
        #1;
        sel = 1'b0;
        we = 1'b0;
        if (p !== 4'd11 || s !== 1'b0) begin
            $display("FAIL P and S moved on the rising edge: %0d %0d", p, s);
            errors++;
        end
        @(negedge ref_clk);
        #1;
        if (p !== 4'd7 || s !== 1'b1) begin
            $display("FAIL P and S after the falling edge: %0d %0d, expected 7 1", p, s);
            errors++;
        end
        repeat (5) @(negedge ref_clk) check("after a divide ratio write");

        if (errors != 0) $fatal(1, "mapid_ctrl reset: %0d errors", errors);
        $display("PASS mapid_ctrl reset");
        $finish;
    end

endmodule
