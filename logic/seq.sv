`timescale 1ns/1ps

// start-up sequencer: bias wait, band search, trim, loop close, tracking
module seq
    import mapid_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       forced_band,
    input  logic       relock,
    input  logic       ndiv_write,
    input  logic       ref_lost,
    input  logic       out_of_window,
    input  logic       count_idle,
    input  logic       search_done,
    input  logic       search_no_band,
    input  logic [2:0] search_vcsel,
    input  logic       trim_done,
    input  logic [2:0] trim_vcsel,
    output logic [2:0] state,
    output logic       busy,
    output logic       en,
    output logic       cp_en,
    output logic [2:0] vcsel,
    output logic       search_start,
    output logic       trim_start,
    output logic       abort,
    output logic       boost_force,
    output logic       requalify,
    output logic       icp_load,
    output logic       no_band
);

    localparam int WAIT_BITS = $clog2(BIAS_WAIT_CYCLES + 1);

    logic [WAIT_BITS-1:0] timer;
    logic started;

    wire closed = (state == STATE_CLOSE) || (state == STATE_TRACK);
    wire restart = relock || (ndiv_write && (state == STATE_SEARCH || state == STATE_TRIM || state == STATE_NO_BAND));

    assign busy = (state == STATE_BIAS) || (state == STATE_SEARCH) || (state == STATE_TRIM) || (state == STATE_CLOSE);
    assign en = state != STATE_OFF;
    assign cp_en = closed;
    assign no_band = state == STATE_NO_BAND;
    // the trimmed code loads at the edge that closes the loop, so the pump never runs a cycle on the old code
    assign icp_load = enable && !restart && state == STATE_TRIM && started && trim_done;

    always_comb begin
        case (state)
            STATE_SEARCH, STATE_NO_BAND: vcsel = search_vcsel;
            STATE_TRIM: vcsel = trim_vcsel;
            default: vcsel = VCSEL_OFF;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STATE_OFF;
            timer <= '0;
            started <= 1'b0;
            search_start <= 1'b0;
            trim_start <= 1'b0;
            abort <= 1'b0;
            boost_force <= 1'b0;
            requalify <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start <= 1'b0;
            abort <= 1'b0;
            boost_force <= 1'b0;
            requalify <= 1'b0;

            if (!enable) begin
                state <= STATE_OFF;
                abort <= state != STATE_OFF;
                started <= 1'b0;

            end else if (state != STATE_OFF && state != STATE_BIAS && restart) begin
                // a new search (or trim of the forced band) once the counter has finished what it holds
                state <= forced_band ? STATE_TRIM : STATE_SEARCH;
                abort <= 1'b1;
                started <= 1'b0;

            end else begin
                case (state)
                    STATE_OFF: begin
                        state <= STATE_BIAS;
                        timer <= WAIT_BITS'(BIAS_WAIT_CYCLES - 1);
                    end

                    // the V-I base filter settles before any count
                    STATE_BIAS: begin
                        if (timer == '0) begin
                            state <= forced_band ? STATE_TRIM : STATE_SEARCH;
                            started <= 1'b0;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    STATE_SEARCH: begin
                        if (!started) begin
                            if (count_idle && !abort) begin
                                search_start <= 1'b1;
                                started <= 1'b1;
                            end
                        end else if (search_done) begin
                            started <= 1'b0;
                            state <= search_no_band ? STATE_NO_BAND : STATE_TRIM;
                        end
                    end

                    STATE_TRIM: begin
                        if (!started) begin
                            if (count_idle && !abort) begin
                                trim_start <= 1'b1;
                                started <= 1'b1;
                            end
                        end else if (trim_done) begin
                            started <= 1'b0;
                            state <= STATE_CLOSE;
                            timer <= WAIT_BITS'(BOOST_HOLD_CYCLES - 1);
                            boost_force <= 1'b1;
                            requalify <= 1'b1;
                        end
                    end

                    // boost forced on at loop close
                    STATE_CLOSE: begin
                        if (ref_lost) begin
                            state <= STATE_REF_LOST;
                        end else if (ndiv_write) begin
                            boost_force <= 1'b1;
                            requalify <= 1'b1;
                            timer <= WAIT_BITS'(BOOST_HOLD_CYCLES - 1);
                        end else if (timer == '0) begin
                            state <= STATE_TRACK;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    STATE_TRACK: begin
                        if (ref_lost) begin
                            state <= STATE_REF_LOST;
                        end else if (ndiv_write) begin
                            boost_force <= 1'b1;
                            requalify <= 1'b1;
                        end else if (out_of_window && !forced_band) begin
                            state <= STATE_SEARCH;
                            started <= 1'b0;
                        end
                    end

                    // pump off while the reference is away, then the loop closes again with boost
                    STATE_REF_LOST: begin
                        if (!ref_lost) begin
                            state <= STATE_CLOSE;
                            timer <= WAIT_BITS'(BOOST_HOLD_CYCLES - 1);
                            boost_force <= 1'b1;
                            requalify <= 1'b1;
                        end
                    end

                    // parked on the nearest band, loop open, until a relock or a new divide ratio
                    STATE_NO_BAND: ;

                    default: state <= STATE_OFF;
                endcase
            end
        end
    end

endmodule
