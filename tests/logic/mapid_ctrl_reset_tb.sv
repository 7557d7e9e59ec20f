`timescale 1ns/1ps

module mapid_ctrl_reset_tb;

    logic ref_clk = 1'b0;
    // FBCLK runs while fb_run is high and stops low, as with the divider not running yet
    logic fb_free = 1'b0;
    logic fb_run = 1'b1;
    wire fbclk = fb_free && fb_run;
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
    always #9.3 fb_free = ~fb_free;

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

        // FBCLK stopped with the flag of refmon up: the reset clears it at once, the FBCLK domain stays in reset
        // while FBCLK is stopped and leaves it on the second FBCLK edge after the release
        @(negedge fb_free);
        fb_run = 1'b0;
        force dut.reference_monitor.ref_lost = 1'b1;
        #1 release dut.reference_monitor.ref_lost;
        @(negedge ref_clk);
        rst_n = 1'b0;
        #0.1;
        if (dut.ref_lost !== 1'b0 || dut.fb_rst_n !== 1'b0 || cp_en !== 1'b0 || lock !== 1'b0) begin
            $display("FAIL reset with FBCLK stopped: ref_lost %b fb_rst_n %b cp_en %b lock %b", dut.ref_lost,
                     dut.fb_rst_n, cp_en, lock);
            errors++;
        end
        repeat (3) @(negedge ref_clk) check("in reset, FBCLK stopped");
        rst_n = 1'b1;
        repeat (20) @(negedge ref_clk) begin
            check("after reset, FBCLK stopped");
            if (dut.fb_rst_n !== 1'b0 || dut.ref_lost !== 1'b0) begin
                $display("FAIL FBCLK domain left reset without FBCLK: fb_rst_n %b ref_lost %b at %0t",
                         dut.fb_rst_n, dut.ref_lost, $time);
                errors++;
            end
        end
        @(negedge fb_free);
        fb_run = 1'b1;
        @(posedge fbclk);
        #0.1;
        if (dut.fb_rst_n !== 1'b0) begin
            $display("FAIL FBCLK domain released on the first FBCLK edge");
            errors++;
        end
        @(posedge fbclk);
        #0.1;
        if (dut.fb_rst_n !== 1'b1) begin
            $display("FAIL FBCLK domain not released on the second FBCLK edge: fb_rst_n %b", dut.fb_rst_n);
            errors++;
        end
        repeat (20) @(negedge ref_clk) check("FBCLK running again");

        if (errors != 0) $fatal(1, "mapid_ctrl reset: %0d errors", errors);
        $display("PASS mapid_ctrl reset");
        $finish;
    end

endmodule
