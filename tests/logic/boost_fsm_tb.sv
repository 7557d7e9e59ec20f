`timescale 1ns/1ps

module boost_fsm_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic force_on = 1'b0;
    logic comp_hi = 1'b0;
    logic boost_off = 1'b0;
    logic counting = 1'b0;
    logic boost_en;
    int errors = 0;

    boost_fsm dut (.*);

    always #10 clk = ~clk;

    // inputs change on the falling edge, as comp_hi does in the loop
    task automatic step(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic expect_en(input logic value, input string what);
        if (boost_en !== value) begin
            $display("FAIL %s: boost_en = %b, expected %b at %0t", what, boost_en, value, $time);
            errors++;
        end
    endtask

    // cycles from a forced start to release with comp_hi low throughout
    task automatic forced_hold(output int cycles);
        force_on = 1'b1;
        step(1);
        force_on = 1'b0;
        cycles = 1;
        while (boost_en === 1'b1 && cycles < 100) begin
            step(1);
            cycles++;
        end
    endtask

    int on_cycles;

    initial begin
        step(2);
        rst_n = 1'b1;
        step(1);
        expect_en(1'b0, "after reset");

        // forced start holds 16 cycles
        forced_hold(on_cycles);
        if (on_cycles != 17) begin
            $display("FAIL forced hold: on for %0d cycles, expected 16", on_cycles - 1);
            errors++;
        end

        // comparator start: off after exactly 3 cycles inside the window
        comp_hi = 1'b1;
        step(1);
        expect_en(1'b1, "comp_hi rise");
        comp_hi = 1'b0;
        step(2);
        expect_en(1'b1, "two cycles inside the window");
        step(1);
        expect_en(1'b0, "three cycles inside the window");

        // a short excursion restarts the count
        comp_hi = 1'b1;
        step(1);
        comp_hi = 1'b0;
        step(2);
        comp_hi = 1'b1;
        step(1);
        comp_hi = 1'b0;
        step(2);
        expect_en(1'b1, "count restarted by comp_hi");
        step(1);
        expect_en(1'b0, "released after the restarted count");

        // comp_hi high for long is one start, not a stuck release
        comp_hi = 1'b1;
        step(20);
        expect_en(1'b1, "comp_hi held high");
        comp_hi = 1'b0;
        step(3);
        expect_en(1'b0, "release after a long excursion");

        // held off while counting and in boost-off mode
        counting = 1'b1;
        force_on = 1'b1;
        comp_hi = 1'b1;
        step(3);
        expect_en(1'b0, "counting");
        counting = 1'b0;
        force_on = 1'b0;
        comp_hi = 1'b0;
        boost_off = 1'b1;
        step(1);
        comp_hi = 1'b1;
        step(2);
        expect_en(1'b0, "boost-off mode");
        boost_off = 1'b0;
        comp_hi = 1'b0;
        step(2);

        // forced start with comp_hi high at the end of the hold
        force_on = 1'b1;
        step(1);
        force_on = 1'b0;
        step(14);
        comp_hi = 1'b1;
        step(2);
        comp_hi = 1'b0;
        step(2);
        expect_en(1'b1, "hold passed, two cycles inside");
        step(1);
        expect_en(1'b0, "hold passed, three cycles inside");

        if (errors != 0) $fatal(1, "boost_fsm: %0d errors", errors);
        $display("PASS boost_fsm");
        $finish;
    end

endmodule
