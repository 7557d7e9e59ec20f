`timescale 1ns/1ps

// register block on the reference clock; reads are combinational so that STATUS reads with the reference stopped
module regs
    import mapid_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  sel,
    input  logic                  we,
    input  logic [3:0]            addr,
    input  logic [7:0]            wdata,
    output logic [7:0]            rdata,

    input  logic                  lock,
    input  logic                  lost,
    input  logic                  no_band,
    input  logic                  ref_lost_now,
    input  logic                  ref_lost_seen,
    input  logic                  busy,
    input  logic [2:0]            state,
    input  logic [COUNT_BITS-1:0] count_value,
    input  logic [2:0]            band_now,
    input  logic                  icp_load,
    input  logic [3:0]            icp_trimmed,

    output logic                  enable,
    output logic                  boost_off,
    output logic                  forced_band,
    output logic                  relock,
    output logic                  ndiv_write,
    output logic [4:0]            ndiv,
    output logic [2:0]            band_forced,
    output logic [3:0]            icp,
    output logic [1:0]            kp,
    output logic [1:0]            kd,
    output logic [1:0]            win,
    output logic [7:0]            status
);

    logic ndiv_error;
    logic lost_sticky;
    logic ref_lost_sticky;

    wire write = sel && we;
    wire ndiv_ok = (wdata >= 8'(NDIV_MIN)) && (wdata <= 8'(NDIV_MAX));

    wire [7:0] count_low = count_value[7:0];
    wire [7:0] count_high = 8'(count_value >> 8);

    assign status = {state, busy, ref_lost_sticky || ref_lost_now, no_band, lost_sticky, lock};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            boost_off <= 1'b0;
            forced_band <= 1'b0;
            relock <= 1'b0;
            ndiv_write <= 1'b0;
            ndiv <= NDIV_DEFAULT;
            ndiv_error <= 1'b0;
            band_forced <= '0;
            icp <= ICP_DEFAULT;
            kp <= KP_DEFAULT;
            kd <= KD_DEFAULT;
            win <= WIN_DEFAULT;
            lost_sticky <= 1'b0;
            ref_lost_sticky <= 1'b0;
        end else begin
            relock <= 1'b0;
            ndiv_write <= 1'b0;

            if (icp_load) icp <= icp_trimmed;
            if (lost) lost_sticky <= 1'b1;
            if (ref_lost_seen) ref_lost_sticky <= 1'b1;

            if (write) begin
                case (addr)
                    ADDR_CTRL: begin
                        enable <= wdata[0];
                        boost_off <= wdata[1];
                        forced_band <= wdata[2];
                        relock <= wdata[3];
                        if (wdata[7]) ndiv_error <= 1'b0;
                    end
                    // a divide ratio outside the range changes nothing but the error bit
                    ADDR_NDIV: begin
                        if (ndiv_ok) begin
                            ndiv <= wdata[4:0];
                            ndiv_write <= 1'b1;
                            ndiv_error <= 1'b0;
                        end else begin
                            ndiv_error <= 1'b1;
                        end
                    end
                    ADDR_BAND: band_forced <= wdata[2:0];
                    ADDR_ICP: icp <= wdata[3:0];
                    ADDR_KPKD: begin
                        kp <= wdata[1:0];
                        kd <= wdata[3:2];
                    end
                    ADDR_WIN: win <= wdata[1:0];
                    // write one to clear the sticky bits
                    ADDR_STATUS: begin
                        if (wdata[1] && !lost) lost_sticky <= 1'b0;
                        if (wdata[3] && !ref_lost_seen) ref_lost_sticky <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        rdata = '0;
        if (sel && !we) begin
            case (addr)
                ADDR_CTRL: rdata = {ndiv_error, 3'b000, 1'b0, forced_band, boost_off, enable};
                ADDR_NDIV: rdata = {3'b000, ndiv};
                ADDR_BAND: rdata = {5'b00000, band_now};
                ADDR_ICP: rdata = {4'b0000, icp};
                ADDR_KPKD: rdata = {4'b0000, kd, kp};
                ADDR_WIN: rdata = {6'b000000, win};
                ADDR_STATUS: rdata = status;
                ADDR_COUNT: rdata = count_low;
                ADDR_COUNT_HIGH: rdata = count_high;
                default: rdata = '0;
            endcase
        end
    end

endmodule
