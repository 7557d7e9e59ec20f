`timescale 1ns/1ps

// mapid_model from cold, a one-step N change and a stopped reference, in the bus timing of model/cosim.py;
// +ndiv=N +step=M +out=FILE, the corner by -P mapid_model_tb.CORNER
module mapid_model_tb;
    import mapid_pkg::*;

    parameter CORNER = "tt";

    localparam real PERIOD = 20.0;
    localparam int LOCK_WAIT = 4000;
    localparam int CALIBRATE = BIAS_WAIT_CYCLES + 40 * (1 << BAND_WINDOW_LOG2) + 4 * (1 << TRIM_WINDOW_LOG2) + 2000;
    localparam int TAIL = 20;
    // lock falls three cycles after an NDIV write
    localparam int STEP_CLEAR = 4;
    localparam int REF_STOP = 20;

    localparam logic [7:0] LOCK = 8'h01;
    localparam logic [7:0] LOST = 8'h02;
    localparam logic [7:0] REF_LOST = 8'h08;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic sel = 1'b0;
    logic we = 1'b0;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0;
    logic [7:0] rdata;
    logic clkout, lock;
    real vctrl;
    logic vdd, vss;

    int ndiv, other, file, cycle, failures;
    int mark_locked, mark_relocked, mark_back;
    bit clear_bus;
    logic lock_sampled;
    logic [7:0] status_read;
    string out;

    mapid_model #(.CORNER(CORNER)) dut (
        .ref_clk, .rst_n, .sel, .we, .addr, .wdata, .rdata, .clkout, .lock, .vctrl, .vdd, .vss
    );

    // one reference period, REF running or held low: the cycle is recorded after the rising edge, and a bus
    // access is driven at 3/4 of the period (a write is taken at the next rising edge, a read before it)
    task automatic reference_cycle(input bit running, input int bus, input logic [3:0] bus_addr,
                                   input logic [7:0] bus_data);
        if (running) ref_clk = 1'b1;
        #0.001;
        if (clear_bus) begin
            sel = 1'b0;
            we = 1'b0;
            clear_bus = 1'b0;
        end
        lock_sampled = lock;
        $fwrite(file, "C %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6f\n", cycle, dut.controller.status,
                dut.p, dut.s, dut.cp_en, dut.vcsel, dut.band, dut.icp, dut.boost_en, lock, vctrl);
        #(PERIOD / 2 - 0.001);
        ref_clk = 1'b0;
        #(PERIOD / 4);
        if (bus != 0) begin
            sel = 1'b1;
            we = bus == 1;
            addr = bus_addr;
            wdata = bus_data;
        end
        #(PERIOD / 4 - 0.5);
        if (bus == 2) begin
            status_read = rdata;
            sel = 1'b0;
        end
        #0.5;
        cycle++;
        clear_bus = bus == 1;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) reference_cycle(1'b1, 0, '0, '0);
    endtask

    task automatic write(input logic [3:0] bus_addr, input logic [7:0] bus_data);
        $fwrite(file, "W %0d %0d %0d\n", cycle, bus_addr, bus_data);
        reference_cycle(1'b1, 1, bus_addr, bus_data);
    endtask

    task automatic read_status();
        reference_cycle(1'b1, 2, ADDR_STATUS, '0);
    endtask

    // the condition is read in each cycle's record, after that cycle
    task automatic until_lock(input int cycles, output int found);
        found = -1;
        for (int k = 0; k < cycles; k++) begin
            reference_cycle(1'b1, 0, '0, '0);
            if (lock_sampled === 1'b1) begin
                found = cycle - 1;
                break;
            end
        end
    endtask

    task automatic expect_status(input logic [7:0] mask, input logic [7:0] value, input string when);
        if ((status_read & mask) !== value) begin
            $display("mapid_model_tb: FAIL STATUS %02h %s (bits %02h should read %02h)", status_read, when, mask,
                     value);
            failures++;
        end
    endtask

    always @(posedge dut.fbclk) if (file != 0) $fwrite(file, "E %.3f\n", $realtime);

    initial begin
        if (!$value$plusargs("ndiv=%d", ndiv)) ndiv = NDIV_MAX;
        if (!$value$plusargs("step=%d", other)) other = ndiv - 1;
        if (!$value$plusargs("out=%s", out)) out = "mapid_model_tb.txt";
        file = $fopen(out, "w");
        if (file == 0) $fatal(1, "mapid_model_tb: cannot write %s", out);
        $fwrite(file, "# mapid_model_tb corner %s ndiv %0d step %0d\n", CORNER, ndiv, other);
        cycle = 0;
        failures = 0;
        clear_bus = 1'b0;

        // supplies, reset, divide ratio, enable
        vdd = 1'b1;
        vss = 1'b0;
        rst_n = 1'b0;
        wait_cycles(4);
        rst_n = 1'b1;
        write(ADDR_NDIV, 8'(ndiv));
        write(ADDR_CTRL, 8'h01);
        until_lock(CALIBRATE + LOCK_WAIT, mark_locked);
        $fwrite(file, "M locked %0d\n", mark_locked);
        if (mark_locked < 0) begin
            $display("mapid_model_tb: FAIL no lock from cold at N = %0d (%s)", ndiv, CORNER);
            failures++;
        end else begin
            // one step of N: lock clears and returns, lost-lock stays clear
            write(ADDR_NDIV, 8'(other));
            $fwrite(file, "M step %0d\n", cycle);
            wait_cycles(STEP_CLEAR);
            until_lock(LOCK_WAIT, mark_relocked);
            $fwrite(file, "M relocked %0d\n", mark_relocked);
            if (mark_relocked < 0) begin
                $display("mapid_model_tb: FAIL no lock after N = %0d to %0d (%s)", ndiv, other, CORNER);
                failures++;
            end
            wait_cycles(TAIL);
            read_status();
            expect_status(LOCK | LOST | REF_LOST, LOCK, "after the N step");

            // REF held low: lock and pump off, ref-lost readable while stopped, relock when it returns
            $fwrite(file, "M stop %0d\n", cycle);
            for (int k = 0; k < REF_STOP; k++) reference_cycle(1'b0, (k == REF_STOP - 1) ? 2 : 0, ADDR_STATUS, '0);
            expect_status(LOCK | REF_LOST, REF_LOST, "with the reference stopped");
            mark_back = cycle;
            $fwrite(file, "M back %0d\n", mark_back);
            until_lock(LOCK_WAIT, mark_relocked);
            $fwrite(file, "M relocked_ref %0d\n", mark_relocked);
            if (mark_relocked < 0) begin
                $display("mapid_model_tb: FAIL no lock after the reference returned (%s)", CORNER);
                failures++;
            end
            read_status();
            expect_status(LOCK | LOST | REF_LOST, LOCK | LOST | REF_LOST, "after the reference returned");
            write(ADDR_STATUS, LOST | REF_LOST);
            wait_cycles(1);
            read_status();
            expect_status(LOCK | LOST | REF_LOST, LOCK, "after clearing the sticky bits");
        end
        reference_cycle(1'b1, 0, '0, '0);
        $fwrite(file, "F %0d\n", failures);
        $fclose(file);
        file = 0;
        if (failures != 0) $fatal(1, "mapid_model_tb: FAIL %0d checks (%s)", failures, CORNER);
        $display("mapid_model_tb: PASS corner %s: lock from cold, after the N step and after %0d stopped %s",
                 CORNER, REF_STOP, "reference periods");
        $finish;
    end

endmodule
