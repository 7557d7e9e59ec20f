`timescale 1ns/1ps

module mapid_ctrl
    import mapid_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fbclk,
    input  logic       comp_hi,
    input  logic       vc_low,
    input  logic       vc_high,

    input  logic       sel,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    output logic [2:0] band,
    output logic [3:0] icp,
    output logic [1:0] kp,
    output logic [1:0] kd,
    output logic [1:0] win,
    output logic [3:0] p,
    output logic       s,
    output logic [2:0] vcsel,
    output logic       cp_en,
    output logic       hold,
    output logic       boost_en,
    output logic       en,
    output logic       lock
);

    logic enable, boost_off, forced_band, relock, ndiv_write;
    logic [4:0] ndiv;
    logic [2:0] band_forced;
    logic [7:0] status;

    logic [2:0] state;
    logic busy, seq_cp_en, abort, boost_force, requalify, icp_load, no_band;
    logic search_start, search_done, search_no_band;
    logic [2:0] search_vcsel, search_band;
    logic trim_start, trim_done;
    logic [2:0] trim_vcsel;
    logic [3:0] trim_code;

    logic [2:0] count_start;
    logic [2:0] count_done;
    logic count_idle;
    logic [COUNT_BITS-1:0] count_value;
    logic search_count_start, trim_count_start, lock_count_start;

    logic lock_ref, lost, out_of_window;
    logic ref_lost, ref_lost_ref, ref_lost_ref_q;
    logic counting;
    logic boost_fsm_en;
    logic fb_rst_n;

    // the FBCLK domain's reset: rst_n comes released on REF, so its release is taken again on FBCLK for the
    // flops of count and refmon clocked by it
    reset_sync fb_reset (.clk(fbclk), .rst_n, .rst_sync_n(fb_rst_n));

    regs registers (
        .clk(ref_clk), .rst_n, .sel, .we, .addr, .wdata, .rdata,
        .lock, .lost, .no_band, .ref_lost_now(ref_lost), .ref_lost_seen(ref_lost_ref && !ref_lost_ref_q),
        .busy, .state, .count_value, .band_now(band), .icp_load, .icp_trimmed(trim_code),
        .enable, .boost_off, .forced_band, .relock, .ndiv_write, .ndiv, .band_forced,
        .icp, .kp, .kd, .win, .status
    );

    seq sequencer (
        .clk(ref_clk), .rst_n, .enable, .forced_band, .relock, .ndiv_write, .ref_lost(ref_lost_ref),
        .out_of_window, .count_idle,
        .search_done, .search_no_band, .search_vcsel, .trim_done, .trim_vcsel,
        .state, .busy, .en, .cp_en(seq_cp_en), .vcsel, .search_start, .trim_start, .abort,
        .boost_force, .requalify, .icp_load, .no_band
    );

    bandsearch search (
        .clk(ref_clk), .rst_n, .start(search_start), .abort, .count_done(count_done[1]), .count_value,
        .count_start(search_count_start), .vcsel(search_vcsel), .band(search_band), .done(search_done),
        .no_band(search_no_band)
    );

    trim pump_trim (
        .clk(ref_clk), .rst_n, .start(trim_start), .abort, .count_done(count_done[2]), .count_value,
        .count_start(trim_count_start), .vcsel(trim_vcsel), .code(trim_code), .done(trim_done)
    );

    assign count_start = {trim_count_start, search_count_start, lock_count_start};

    count counter (
        .ref_clk, .fbclk, .rst_n, .fb_rst_n, .start(count_start), .cancel_lock(!seq_cp_en), .idle(count_idle),
        .done(count_done), .value(count_value)
    );

    lockdet lock_detector (
        .clk(ref_clk), .rst_n, .closed(seq_cp_en), .requalify, .ref_lost(ref_lost_ref), .comp_hi, .vc_low,
        .vc_high, .count_done(count_done[0]), .count_value, .count_start(lock_count_start), .lock(lock_ref),
        .lost, .out_of_window
    );

    // armed while the loop is closed, where FBCLK runs near the reference
    refmon reference_monitor (.ref_clk, .fbclk, .rst_n, .fb_rst_n, .armed(seq_cp_en), .ref_lost);

    sync ref_lost_sync (.clk(ref_clk), .rst_n, .d(ref_lost), .q(ref_lost_ref));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_lost_ref_q <= 1'b0;
        else ref_lost_ref_q <= ref_lost_ref;
    end

    // the reference domain stops with the reference, so the monitor gates the pump and lock directly
    assign cp_en = seq_cp_en && !ref_lost;
    assign lock = lock_ref && !ref_lost;

    assign band = forced_band ? band_forced : search_band;
    assign counting = (vcsel != VCSEL_OFF) || !cp_en;
    assign hold = counting;

    boost_fsm #(.HOLD_CYCLES(BOOST_HOLD_CYCLES), .RELEASE_CYCLES(BOOST_RELEASE_CYCLES)) boost (
        .clk(ref_clk), .rst_n, .force_on(boost_force), .comp_hi, .boost_off, .counting, .boost_en(boost_fsm_en)
    );

    // the FSM sees counting one edge late, so the output is gated as well
    assign boost_en = boost_fsm_en && !counting;

    // the divider takes P and S half a reference cycle after the register changes
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            p <= NDIV_DEFAULT[4:1];
            s <= NDIV_DEFAULT[0];
        end else begin
            p <= ndiv[4:1];
            s <= ndiv[0];
        end
    end

endmodule
