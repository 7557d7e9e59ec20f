`timescale 1ns/1ps

// MAPID for chip-level simulation: the behavioural analog core around the product's own mapid_ctrl
module mapid_model #(
    parameter CORNER = "tt"
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       sel,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       clkout,
    output logic       lock,
    output real        vctrl,
    input  logic       vdd,
    input  logic       vss
);

    logic fbclk, comp_hi, vc_low, vc_high;
    logic [2:0] band;
    logic [3:0] icp;
    logic [1:0] kp, kd, win;
    logic [3:0] p;
    logic s;
    logic [2:0] vcsel;
    logic cp_en, hold, boost_en, en;

    mapid_ctrl controller (
        .ref_clk, .rst_n, .fbclk, .comp_hi, .vc_low, .vc_high,
        .sel, .we, .addr, .wdata, .rdata,
        .band, .icp, .kp, .kd, .win, .p, .s, .vcsel, .cp_en, .hold, .boost_en, .en, .lock
    );

    mapid_core_model #(.CORNER(CORNER)) core (
        .ref_clk, .en,
        .band2(band[2]), .band1(band[1]), .band0(band[0]),
        .icp3(icp[3]), .icp2(icp[2]), .icp1(icp[1]), .icp0(icp[0]),
        .kp1(kp[1]), .kp0(kp[0]), .kd1(kd[1]), .kd0(kd[0]), .win1(win[1]), .win0(win[0]),
        .p3(p[3]), .p2(p[2]), .p1(p[1]), .p0(p[0]), .s,
        .vcsel2(vcsel[2]), .vcsel1(vcsel[1]), .vcsel0(vcsel[0]),
        .cp_en, .hold, .boost_en,
        .fbclk, .comp_hi, .vc_low, .vc_high, .clkout, .vctrl, .vdd, .vss
    );

endmodule
