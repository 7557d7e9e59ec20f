`timescale 1ns/1ps

// FBCLK cycles in a window of reference cycles
module count
    import mapid_pkg::*;
(
    input  logic                  ref_clk,
    input  logic                  fbclk,
    input  logic                  rst_n,
    input  logic                  fb_rst_n,
    input  logic [2:0]            start,
    input  logic                  cancel_lock,
    output logic                  idle,
    output logic [2:0]            done,
    output logic [COUNT_BITS-1:0] value
);

    // clients: lockdet (no settling), bandsearch and trim (after a preset settles)
    localparam logic [1:0] WINDOW_LOCK = 2'd0;
    localparam logic [1:0] WINDOW_BAND = 2'd1;
    localparam logic [1:0] WINDOW_TRIM = 2'd2;
    localparam int TIMER_BITS = TRIM_WINDOW_LOG2 + 1;
    localparam int ACK_TIMEOUT = 64;

    typedef enum logic [1:0] {IDLE, SETTLE, GATE, ACK} phase_t;

    phase_t phase;
    logic [TIMER_BITS-1:0] timer;
    logic gate;
    logic ack_seen;
    logic ack_ref;
    logic [2:0] pending;
    logic [1:0] owner;
    logic [1:0] next_owner;

    // fbclk domain, reset by fb_rst_n (rst_n released on FBCLK)
    logic gate_fb;
    logic gate_fb_q;
    logic ack_fb;
    logic [COUNT_BITS-1:0] edges;

    function automatic logic [TIMER_BITS-1:0] window_cycles(input logic [1:0] select);
        case (select)
            WINDOW_BAND: return TIMER_BITS'(1 << BAND_WINDOW_LOG2);
            WINDOW_TRIM: return TIMER_BITS'(1 << TRIM_WINDOW_LOG2);
            default: return TIMER_BITS'(1 << LOCK_WINDOW_LOG2);
        endcase
    endfunction

    assign idle = (phase == IDLE) && (pending == '0) && (start == '0);
    assign next_owner = pending[2] ? WINDOW_TRIM : pending[1] ? WINDOW_BAND : WINDOW_LOCK;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            gate <= 1'b0;
            ack_seen <= 1'b0;
            done <= '0;
            value <= '0;
            pending <= '0;
            owner <= WINDOW_LOCK;
        end else begin
            done <= '0;
            pending <= (pending | start) & {2'b11, !cancel_lock};
            case (phase)
                IDLE: if (pending != '0) begin
                    ack_seen <= ack_ref;
                    owner <= next_owner;
                    pending[next_owner] <= 1'b0;
                    if (next_owner != WINDOW_LOCK) begin
                        phase <= SETTLE;
                        timer <= TIMER_BITS'(PRESET_SETTLE_CYCLES - 1);
                    end else begin
                        phase <= GATE;
                        gate <= 1'b1;
                        timer <= window_cycles(next_owner) - 1'b1;
                    end
                end
                SETTLE: begin
                    if (timer == '0) begin
                        phase <= GATE;
                        gate <= 1'b1;
                        timer <= window_cycles(owner) - 1'b1;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                GATE: begin
                    if (timer == '0) begin
                        phase <= ACK;
                        gate <= 1'b0;
                        timer <= TIMER_BITS'(ACK_TIMEOUT);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                ACK: begin
                    // the count is stable once the fbclk side has acknowledged the closed window
                    if (ack_ref != ack_seen) begin
                        phase <= IDLE;
                        value <= edges;
                        done[owner] <= 1'b1;
                    end else if (timer == '0) begin
                        phase <= IDLE;
                        value <= '0;
                        done[owner] <= 1'b1;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

    sync gate_sync (.clk(fbclk), .rst_n(fb_rst_n), .d(gate), .q(gate_fb));
    sync ack_sync (.clk(ref_clk), .rst_n(rst_n), .d(ack_fb), .q(ack_ref));

    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gate_fb_q <= 1'b0;
            ack_fb <= 1'b0;
            edges <= '0;
        end else begin
            gate_fb_q <= gate_fb;
            if (gate_fb && !gate_fb_q) edges <= COUNT_BITS'(1);
            else if (gate_fb && edges != '1) edges <= edges + 1'b1;
            if (!gate_fb && gate_fb_q) ack_fb <= !ack_fb;
        end
    end

endmodule
