`timescale 1ns/1ps

// behavioural model of mapid_core: the sampled loop of model/loop.py, evaluated once a reference cycle at the
// rising REF edge, with the corner's measured blocks from mapid_model_pkg
module mapid_core_model
    import mapid_model_pkg::*;
#(
    parameter CORNER = "tt"
) (
    input  logic ref_clk,
    input  logic en,
    input  logic band2, band1, band0,
    input  logic icp3, icp2, icp1, icp0,
    input  logic kp1, kp0,
    input  logic kd1, kd0,
    input  logic win1, win0,
    input  logic p3, p2, p1, p0,
    input  logic s,
    input  logic vcsel2, vcsel1, vcsel0,
    input  logic cp_en,
    input  logic hold,
    input  logic boost_en,
    output logic fbclk,
    output logic comp_hi,
    output logic vc_low,
    output logic vc_high,
    output logic clkout,
    output real  vctrl,
    input  logic vdd,
    input  logic vss
);

    localparam real NEVER = 1.0e30;
    localparam real TINY = 1.0e-15;
    localparam int MAX_EDGES = 8;

    // corner
    int corner;
    real vdd_v, period, step, r_ohm_v, c1, c2, leak, t_div, t_reset, kp_gain, kd_gain, tau_ota, tau_d;
    real limit_source, limit_sink_v, tau_window, t_strobe, tau_steer, steer_off, steer_on;
    real taps [0:4];
    real vgrid [0:BAND_POINTS-1];
    real fgrid [0:BANDS-1][0:BAND_POINTS-1];
    real sgrid [0:BANDS-1][0:BAND_POINTS-1];
    real curve [0:BANDS-1][0:GRID_POINTS-1];
    real grid_lo, grid_hi, grid_dv;
    real code_points [0:PUMP_CODES-1];
    real pump_points [0:PUMP_POINTS-1];
    real up_table [0:PUMP_CODES-1][0:PUMP_POINTS-1];
    real dn_table [0:PUMP_CODES-1][0:PUMP_POINTS-1];
    real copy_table [0:PUMP_CODES-1];
    real up_at [0:15][0:PUMP_POINTS-1];
    real dn_at [0:15][0:PUMP_POINTS-1];
    real reference_at [0:15];
    real rb_points [0:BOOST_R_POINTS-1];
    real rb_table [0:BOOST_R_POINTS-1];
    real idle_points [0:IDLE_POINTS-1];
    real idle_table [0:IDLE_POINTS-1];

    // loop state
    real v1, v2, x_filter, z_derivative, x_window, steer, steer_goal, boost_before, boost_age, phase;
    int ndiv_period;
    bit ratio_open;
    bit up, dn;
    real reset_at;
    real pending [0:MAX_EDGES-1];
    bit pending_sent [0:MAX_EDGES-1];
    int pending_count;
    real edges [0:MAX_EDGES-1];
    bit edges_sent [0:MAX_EDGES-1];
    int edge_count;

    // inputs sampled after the logic's edge
    int band, code, kp_code, kd_code, win_code, ndiv, preset;
    bit pump_on, held, boost;

    bit powered, enabled, stopped;
    real now_s;
    bit comp_next, low_next, high_next;
    bit arrived;
    real expected;
    int j_free;

    assign powered = (vdd === 1'b1) && (vss === 1'b0);

    initial begin
        corner = corner_index(CORNER);
        if (corner < 0) $fatal(1, "mapid_core_model: corner %s is not in mapid_model_pkg", CORNER);
        vdd_v = supply_voltage(corner);
        period = 1.0 / F_REF;
        step = period / STEPS_PER_CYCLE;
        r_ohm_v = r_ohm(corner);
        c1 = c1_f(corner);
        c2 = c2_f(corner);
        leak = leak_a(corner);
        t_div = t_div_s(corner);
        t_reset = t_reset_s(corner);
        kp_gain = kp(corner);
        kd_gain = kd(corner);
        tau_ota = tau_ota_s(corner);
        tau_d = tau_d_s(corner);
        // the two controller poles must differ for the closed form
        if ((tau_ota - tau_d) < 1.0e-3 * tau_d && (tau_d - tau_ota) < 1.0e-3 * tau_d) tau_ota = tau_d * 1.001;
        limit_source = limit(corner);
        limit_sink_v = limit_sink(corner);
        tau_window = tau_window_s(corner);
        t_strobe = t_strobe_s(corner);
        tau_steer = tau_steer_s(corner);
        steer_off = steer_delay_s(corner);
        steer_on = steer_on_delay_s(corner);
        for (int k = 0; k < 5; k++) taps[k] = tap(corner, k);
        for (int k = 0; k < BAND_POINTS; k++) vgrid[k] = band_vctrl(corner, k);
        for (int b = 0; b < BANDS; b++)
            for (int k = 0; k < BAND_POINTS; k++) begin
                fgrid[b][k] = band_f(corner, b, k);
                sgrid[b][k] = band_slope(corner, b, k);
            end
        for (int i = 0; i < PUMP_CODES; i++) begin
            code_points[i] = pump_code(corner, i);
            copy_table[i] = icopy_a(corner, i);
            for (int k = 0; k < PUMP_POINTS; k++) begin
                up_table[i][k] = pump_up(corner, i, k);
                dn_table[i][k] = pump_dn(corner, i, k);
            end
        end
        for (int k = 0; k < PUMP_POINTS; k++) pump_points[k] = pump_vctrl(corner, k);
        for (int c = 0; c < 16; c++) begin
            for (int k = 0; k < PUMP_POINTS; k++) begin
                up_at[c][k] = code_table(c, k, 0);
                dn_at[c][k] = code_table(c, k, 1);
            end
            reference_at[c] = code_table(c, 0, 2);
        end
        grid_lo = vgrid[0];
        grid_hi = vgrid[BAND_POINTS-1];
        grid_dv = (grid_hi - grid_lo) / (GRID_POINTS - 1);
        for (int b = 0; b < BANDS; b++)
            for (int k = 0; k < GRID_POINTS; k++) curve[b][k] = cubic(b, grid_lo + k * grid_dv);
        for (int k = 0; k < BOOST_R_POINTS; k++) begin
            rb_points[k] = boost_r_vctrl(corner, k);
            rb_table[k] = boost_r_ohm(corner, k);
        end
        for (int k = 0; k < IDLE_POINTS; k++) begin
            idle_points[k] = idle_vctrl(corner, k);
            idle_table[k] = idle_share(corner, k);
        end
        start_state();
    end

    function void start_state();
        v1 = taps[2] * vdd_v;
        v2 = v1;
        x_filter = 0.0;
        z_derivative = 0.0;
        x_window = 0.0;
        steer = 0.0;
        steer_goal = 0.0;
        boost_before = 0.0;
        boost_age = NEVER;
        phase = 0.0;
        ndiv_period = 0;
        ratio_open = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        reset_at = NEVER;
        pending_count = 0;
    endfunction

    // each band's monotone cubic through its measured points
    function real cubic(input int b, input real v);
        int k;
        real h, x;
        k = 0;
        while (k < BAND_POINTS - 2 && vgrid[k+1] < v) k++;
        h = vgrid[k+1] - vgrid[k];
        x = (v - vgrid[k]) / h;
        return (2.0*x*x*x - 3.0*x*x + 1.0) * fgrid[b][k] + (x*x*x - 2.0*x*x + x) * h * sgrid[b][k]
             + (3.0*x*x - 2.0*x*x*x) * fgrid[b][k+1] + (x*x*x - x*x) * h * sgrid[b][k+1];
    endfunction

    // oscillator: the cubic on a fine grid, straight on from the end slopes outside it
    function real frequency(input int b, input real v);
        real position, f;
        int k;
        position = (v - grid_lo) / grid_dv;
        if (position <= 0.0) begin
            f = curve[b][0] + sgrid[b][0] * (v - grid_lo);
            return (f > 0.05 * curve[b][0]) ? f : 0.05 * curve[b][0];
        end
        if (position >= GRID_POINTS - 1)
            return curve[b][GRID_POINTS-1] + sgrid[b][BAND_POINTS-1] * (v - grid_hi);
        k = $rtoi(position);
        return curve[b][k] + (position - k) * (curve[b][k+1] - curve[b][k]);
    endfunction

    // pump: straight between the measured codes, then between the vctrl points, flat beyond
    function real code_table(input int c, input int k, input int which);
        int i;
        real a;
        if (c <= code_points[0]) begin
            i = 0;
            a = 0.0;
        end else if (c >= code_points[PUMP_CODES-1]) begin
            i = PUMP_CODES - 2;
            a = 1.0;
        end else begin
            i = 0;
            while (code_points[i+1] < c) i++;
            a = (c - code_points[i]) / (code_points[i+1] - code_points[i]);
        end
        case (which)
            0: return up_table[i][k] + a * (up_table[i+1][k] - up_table[i][k]);
            1: return dn_table[i][k] + a * (dn_table[i+1][k] - dn_table[i][k]);
            default: return 4.0 * (copy_table[i] + a * (copy_table[i+1] - copy_table[i]));
        endcase
    endfunction

    function real pump_current(input int c, input real v, input bit source);
        int k;
        real lower, upper;
        if (v <= pump_points[0]) return source ? up_at[c][0] : dn_at[c][0];
        if (v >= pump_points[PUMP_POINTS-1]) return source ? up_at[c][PUMP_POINTS-1] : dn_at[c][PUMP_POINTS-1];
        k = 0;
        while (pump_points[k+1] < v) k++;
        lower = source ? up_at[c][k] : dn_at[c][k];
        upper = source ? up_at[c][k+1] : dn_at[c][k+1];
        return lower + (v - pump_points[k]) / (pump_points[k+1] - pump_points[k]) * (upper - lower);
    endfunction

    function real boost_r(input real v);
        int k;
        if (v <= rb_points[0]) return rb_table[0];
        if (v >= rb_points[BOOST_R_POINTS-1]) return rb_table[BOOST_R_POINTS-1];
        k = 0;
        while (rb_points[k+1] < v) k++;
        return rb_table[k] + (v - rb_points[k]) / (rb_points[k+1] - rb_points[k]) * (rb_table[k+1] - rb_table[k]);
    endfunction

    function real idle(input real v);
        int k;
        if (v <= idle_points[0]) return idle_table[0];
        if (v >= idle_points[IDLE_POINTS-1]) return idle_table[IDLE_POINTS-1];
        k = 0;
        while (idle_points[k+1] < v) k++;
        return idle_table[k] + (v - idle_points[k]) / (idle_points[k+1] - idle_points[k])
                               * (idle_table[k+1] - idle_table[k]);
    endfunction

    // R-C1-C2, exact for a constant current over dt; R is shunted as far as the steering has turned
    task filter(input real a1, input real a2, input real current, input real dt,
                          output real b1, output real b2);
        real r, total, rate, mean, decay, difference;
        r = r_ohm_v + (boost_r(a2) - r_ohm_v) * steer;
        total = c1 + c2;
        rate = 1.0 / (r * c1) + 1.0 / (r * c2);
        mean = (c1 * a1 + c2 * a2) / total + current * dt / total;
        decay = $exp(-rate * dt);
        difference = (a2 - a1) * decay + current / (c2 * rate) * (1.0 - decay);
        b1 = mean - c2 / total * difference;
        b2 = mean + c1 / total * difference;
    endtask

    // OTA filter and lossy derivative, exact for a constant PFD state over dt
    task controller(input real x, input real z, input real drive, input real dt,
                              output real x_new, output real z_new);
        real eo, ed, k;
        eo = $exp(-dt / tau_ota);
        ed = $exp(-dt / tau_d);
        k = (x - drive) * tau_ota / (tau_ota - tau_d);
        z_new = drive + k * eo + (z - drive - k) * ed;
        x_new = drive + (x - drive) * eo;
    endtask

    // V/I output before the steering switch, bounded; its idle current follows vctrl
    function real controller_input(input real x, input real z);
        return kp_gain * kp_scale(kp_code) * x + kd_gain * kd_scale(kd_code) * (x - z);
    endfunction

    function real controller_current(input real vpd);
        real reference, current;
        reference = reference_at[code];
        current = reference * (vpd / period + idle(v2));
        if (current > limit_source * reference) return limit_source * reference;
        if (current < -limit_sink_v * reference) return -limit_sink_v * reference;
        return current;
    endfunction

    function void pfd_edge(input bit reference, input real t);
        if (reference) up = 1'b1;
        else if (!dn) dn = 1'b1;
        if (up && dn && reset_at >= NEVER) reset_at = t + t_reset;
    endfunction

    // P and S of the next period; the logic moves them on the falling REF edge
    function void reload(input real edge_time);
        ndiv_period = ndiv;
        ratio_open = edge_time >= 0.5 * period;
    endfunction

    function void add_edge(input real t, input bit sent);
        if (edge_count < MAX_EDGES) begin
            edges[edge_count] = t;
            edges_sent[edge_count] = sent;
            edge_count++;
        end
    endfunction

    function void carry_edge(input real t, input bit sent);
        if (pending_count < MAX_EDGES) begin
            pending[pending_count] = t;
            pending_sent[pending_count] = sent;
            pending_count++;
        end
    endfunction

    // output edges while the oscillator's phase moves from p_start by advance over [t0, t0 + dt]
    task output_edges(input real t0, input real dt, input real p_start, input real advance);
        real half;
        if (advance <= 0.0) return;
        half = $floor(2.0 * p_start) + 1.0;
        while (half <= 2.0 * (p_start + advance)) begin
            schedule_clock(t0 + dt * (0.5 * half - p_start) / advance, ($rtoi(half) % 2) == 0);
            half = half + 1.0;
        end
    endtask

    // delay in ns from now to time t in s, never negative
    function real delay_to(input real t);
        real delay;
        delay = t * 1.0e9 - $realtime;
        return (delay > 0.0) ? delay : 0.0;
    endfunction

    task schedule_clock(input real t, input bit level);
        if (enabled) clkout <= #(delay_to(t)) level;
    endtask

    // an FBCLK edge of the period from now_s, no earlier than FB_FIRST_S after its REF edge and no later than
    // FB_LAST_S, as the co-simulation places it: in the simulator's 1 ps steps an edge less than 0.5 ps before the
    // next REF edge would fall on that edge and race the logic's flops
    function real placed(input real t);
        if (t < FB_FIRST_S) return FB_FIRST_S;
        if (t > FB_LAST_S) return FB_LAST_S;
        return t;
    endfunction

    task schedule_feedback(input real t);
        real delay;
        delay = delay_to(t);
        if (enabled) begin
            fbclk <= #(delay) 1'b1;
            fbclk <= #(delay + FB_HIGH_S * 1.0e9) 1'b0;
        end
    endtask

    // the divider at a constant output frequency over one reference period
    task divider_run(input real f);
        real t, remaining, edge_time, p;
        int carried;
        real carry [0:MAX_EDGES-1];
        carried = 0;
        edge_count = 0;
        for (int k = 0; k < pending_count; k++) begin
            if (pending[k] >= period) begin
                carry[carried] = pending[k] - period;
                carried++;
            end else add_edge(pending[k], pending_sent[k]);
        end
        t = 0.0;
        p = phase;
        forever begin
            remaining = (ndiv_period - p) / f;
            if (t + remaining >= period) begin
                phase = p + (period - t) * f;
                output_edges(now_s + t, period - t, p, (period - t) * f);
                break;
            end
            output_edges(now_s + t, remaining, p, ndiv_period - p);
            t = t + remaining;
            p = 0.0;
            edge_time = t + t_div;
            reload(edge_time);
            if (edge_time < period) add_edge(edge_time, 1'b0);
            else if (carried < MAX_EDGES) begin
                carry[carried] = edge_time - period;
                carried++;
            end
        end
        pending_count = 0;
        for (int k = 0; k < carried; k++) carry_edge(carry[k], 1'b0);
        comp_next = 1'b0;
    endtask

    // vcforce holds vctrl at a preset, C1 follows through R
    task open_loop(input real v_preset);
        v2 = v_preset;
        v1 = v_preset + (v1 - v_preset) * $exp(-period / (r_ohm_v * c1));
        divider_run(frequency(band, v_preset));
        up = 1'b0;
        dn = 1'b0;
        reset_at = NEVER;
        x_filter = 0.0;
        z_derivative = 0.0;
        x_window = 0.0;
        steer = 0.0;
        steer_goal = 0.0;
        boost_before = 0.0;
        boost_age = NEVER;
    endtask

    // pump off, controller held at rest and no boost: only the leakage moves vctrl, so one step spans the
    // period (the sampled loop's steps give the same result)
    function bit quiet();
        return !pump_on && held && !boost && boost_before == 0.0 && steer == 0.0 && steer_goal == 0.0
               && x_filter == 0.0 && z_derivative == 0.0 && x_window == 0.0;
    endfunction

    task quiet_cycle();
        real a1, v2_mid, v1_end, v2_end;
        filter(v1, v2, leak, 0.5 * period, a1, v2_mid);
        filter(v1, v2, leak, period, v1_end, v2_end);
        divider_run((frequency(band, v2) + 4.0 * frequency(band, v2_mid) + frequency(band, v2_end)) / 6.0);
        v1 = v1_end;
        v2 = v2_end;
        boost_age = boost_age + period;
        pfd_only();
    endtask

    // the PFD alone over the period: with the pump off it moves nothing, but its state carries into the close
    function void pfd_only();
        real t;
        bit sent;
        int k, j;
        for (k = 1; k < edge_count; k++) begin
            t = edges[k];
            sent = edges_sent[k];
            j = k;
            while (j > 0 && edges[j-1] > t) begin
                edges[j] = edges[j-1];
                edges_sent[j] = edges_sent[j-1];
                j--;
            end
            edges[j] = t;
            edges_sent[j] = sent;
        end
        pfd_edge(1'b1, 0.0);
        for (k = 0; k < edge_count; k++) begin
            if (reset_at < NEVER && reset_at < edges[k] - TINY) begin
                up = 1'b0;
                dn = 1'b0;
                reset_at = NEVER;
            end
            pfd_edge(1'b0, edges[k]);
        end
        if (reset_at < NEVER && reset_at <= period - TINY) begin
            up = 1'b0;
            dn = 1'b0;
            reset_at = NEVER;
        end
        if (reset_at < NEVER) reset_at = reset_at - period;
    endfunction

    // the closed loop over one reference period
    task closed_loop();
        real high, low, delay, turn, t, t_end, dt, up_a, dn_a, pump, drive, control, vpd, current;
        real f_start, f_mid, f_end, a1, v1_mid, v2_mid, v1_end, v2_end, advance, need, crossing, edge_time;
        real p_before, x_new, z_new;
        int j;
        real events [0:MAX_EDGES-1];
        bit events_sent [0:MAX_EDGES-1];
        int event_count;
        bit ref_done, strobed;

        high = window_high(corner, kp_code, kd_code, win_code);
        low = window_low(corner, kp_code, kd_code, win_code);
        if ((boost ? 1.0 : 0.0) != boost_before) boost_age = 0.0;
        // the switch moves once its slewed gates pass their threshold: a delay of its own each way
        delay = boost ? steer_on : steer_off;
        turn = delay - boost_age;

        // pending edges in time order
        event_count = 0;
        for (int k = 0; k < pending_count; k++) begin
            j = event_count;
            while (j > 0 && events[j-1] > pending[k]) begin
                events[j] = events[j-1];
                events_sent[j] = events_sent[j-1];
                j--;
            end
            events[j] = pending[k];
            events_sent[j] = pending_sent[k];
            event_count++;
        end
        pending_count = 0;
        edge_count = 0;
        comp_next = 1'b0;
        t = 0.0;
        ref_done = 1'b0;
        strobed = 1'b0;

        while (t < period - TINY) begin
            // events due now
            if (!ref_done && t <= 0.0) begin
                ref_done = 1'b1;
                pfd_edge(1'b1, t);
            end
            while (event_count > 0 && events[0] <= t + TINY) begin
                if (events[0] < period) begin
                    add_edge(events[0], events_sent[0]);
                    pfd_edge(1'b0, events[0]);
                end else carry_edge(events[0] - period, events_sent[0]);
                for (int k = 1; k < event_count; k++) begin
                    events[k-1] = events[k];
                    events_sent[k-1] = events_sent[k];
                end
                event_count--;
            end
            if (reset_at < NEVER && reset_at <= t + TINY) begin
                up = 1'b0;
                dn = 1'b0;
                reset_at = NEVER;
            end

            // the next boundary
            t_end = (t + step < period) ? t + step : period;
            if (reset_at < NEVER && t + TINY < reset_at && reset_at < t_end) t_end = reset_at;
            if (event_count > 0 && t + TINY < events[0] && events[0] < t_end) t_end = events[0];
            if (!strobed && t + TINY < t_strobe && t_strobe < t_end) t_end = t_strobe;
            if (t + TINY < turn && turn < t_end) t_end = turn;
            dt = t_end - t;

            // currents over the step
            up_a = pump_current(code, v2, 1'b1);
            dn_a = pump_current(code, v2, 1'b0);
            pump = ((up && pump_on) ? up_a : 0.0) - ((dn && pump_on) ? dn_a : 0.0) + leak;
            drive = held ? 0.0 : period * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
            vpd = controller_input(x_filter, z_derivative);
            control = controller_current(vpd);
            current = pump + steer * control;

            // state over the step, the phase by Simpson's rule
            f_start = frequency(band, v2);
            filter(v1, v2, current, 0.5 * dt, v1_mid, v2_mid);
            filter(v1, v2, current, dt, v1_end, v2_end);
            f_mid = frequency(band, v2_mid);
            f_end = frequency(band, v2_end);
            advance = dt * (f_start + 4.0 * f_mid + f_end) / 6.0;

            p_before = phase;
            if (phase + advance >= ndiv_period) begin
                need = ndiv_period - phase;
                crossing = t + dt * need / advance;
                edge_time = crossing + t_div;
                if (edge_time < t_end - TINY) begin
                    // the edge falls inside this step: stop at it instead
                    t_end = edge_time;
                    dt = t_end - t;
                    filter(v1, v2, current, dt, v1_end, v2_end);
                    filter(v1, v2, current, 0.5 * dt, a1, v2_mid);
                    advance = dt * (f_start + 4.0 * frequency(band, v2_mid) + frequency(band, v2_end)) / 6.0;
                end
                j = event_count;
                while (j > 0 && events[j-1] > edge_time) begin
                    events[j] = events[j-1];
                    events_sent[j] = events_sent[j-1];
                    j--;
                end
                events[j] = edge_time;
                events_sent[j] = 1'b0;
                event_count++;
                output_edges(now_s + t, dt, p_before, advance);
                phase = phase + advance - ndiv_period;
                reload(edge_time);
            end else begin
                output_edges(now_s + t, dt, p_before, advance);
                phase = phase + advance;
            end

            v1 = v1_end;
            v2 = v2_end;
            if (held) begin
                controller(0.0, z_derivative, 0.0, dt, x_new, z_new);
                x_filter = 0.0;
                z_derivative = z_new;
            end else begin
                controller(x_filter, z_derivative, drive, dt, x_new, z_new);
                x_filter = x_new;
                z_derivative = z_new;
            end
            x_window = x_window + (vpd - x_window) * (1.0 - $exp(-dt / tau_window));
            if (t >= turn - TINY) steer_goal = boost ? 1.0 : 0.0;
            steer = steer_goal + (steer - steer_goal) * $exp(-dt / tau_steer);
            t = t_end;

            if (!strobed && t >= t_strobe - TINY) begin
                strobed = 1'b1;
                comp_next = (x_window > high) || (x_window < low);
            end
        end

        for (int k = 0; k < event_count; k++) begin
            if (events[k] < period) begin
                add_edge(events[k], events_sent[k]);
                pfd_edge(1'b0, events[k]);
            end else carry_edge(events[k] - period, events_sent[k]);
        end
        if (reset_at < NEVER) reset_at = reset_at - period;
        boost_before = boost ? 1.0 : 0.0;
        boost_age = boost_age + period;
    endtask

    function void sample_inputs();
        enabled = en === 1'b1;
        band = {band2, band1, band0};
        code = {icp3, icp2, icp1, icp0};
        kp_code = {kp1, kp0};
        kd_code = {kd1, kd0};
        win_code = {win1, win0};
        ndiv = 2 * {p3, p2, p1, p0} + s;
        preset = {vcsel2, vcsel1, vcsel0};
        pump_on = cp_en;
        held = hold;
        boost = boost_en;
    endfunction

    // one reference cycle from the rising REF edge at now_s
    task reference_cycle();
        sample_inputs();
        if (ndiv_period == 0) ndiv_period = ndiv;
        if (ratio_open) begin
            // the period that began at the last FBCLK edge takes the ratio that held at that edge
            ndiv_period = ndiv;
            ratio_open = 1'b0;
        end
        // vcsel 6 and 7 select no preset
        if (preset >= 1 && preset <= 5) open_loop(taps[preset - 1] * vdd_v);
        else if (quiet()) quiet_cycle();
        else closed_loop();
        for (int k = 0; k < edge_count; k++) if (!edges_sent[k]) schedule_feedback(now_s + placed(edges[k]));
        low_next = v2 < taps[0] * vdd_v;
        high_next = v2 > taps[4] * vdd_v;
        vctrl = v2;
    endtask

    // the reference is away: the oscillator runs on at the held vctrl, the pump and controller are idle
    task free_run(input real t_start);
        real f, t, t_next, p_target, p_now, half_next;
        bit returned, crossing;
        f = (preset >= 1 && preset <= 5) ? frequency(band, taps[preset - 1] * vdd_v) : frequency(band, v2);
        up = 1'b0;
        dn = 1'b0;
        reset_at = NEVER;
        t = t_start;
        returned = 1'b0;
        // edges carried from the last cycle are still to come; from here on pending times are absolute
        for (int k = 0; k < pending_count; k++) begin
            pending[k] = t_start + pending[k];
            if (!pending_sent[k]) schedule_feedback(pending[k]);
            pending_sent[k] = 1'b1;
        end
        while (powered) begin
            // the next output half-edge, or the divider's crossing
            half_next = $floor(2.0 * phase) + 1.0;
            p_target = 0.5 * half_next;
            crossing = ndiv_period <= p_target;
            if (crossing) p_target = ndiv_period;
            t_next = t + (p_target - phase) / f;
            fork
                #(delay_to(t_next));
                @(posedge ref_clk) returned = 1'b1;
            join_any
            disable fork;
            now_s = $realtime * 1.0e-9;
            if (returned) begin
                p_now = phase + (now_s - t) * f;
                phase = (p_now < p_target) ? p_now : p_target;
                break;
            end
            t = t_next;
            enabled = en === 1'b1;
            if (crossing) begin
                if (enabled) clkout <= 1'b1;
                phase = 0.0;
                ndiv_period = ndiv;
                schedule_feedback(t + t_div);
                pending_count = 0;
                carry_edge(t + t_div, 1'b1);
            end else begin
                phase = p_target;
                if (enabled) clkout <= ($rtoi(half_next) % 2) == 0;
            end
        end
        // edges still due are relative to the returning reference edge
        j_free = 0;
        for (int k = 0; k < pending_count; k++)
            if (pending[k] > now_s) begin
                pending[j_free] = pending[k] - now_s;
                pending_sent[j_free] = 1'b1;
                j_free++;
            end
        pending_count = j_free;
    endtask

    // the loop state runs from power-up, as in the sampled model, so that counts and codes agree with it cycle
    // by cycle; the outputs stay low while the bias is off
    initial begin
        fbclk = 1'b0;
        clkout = 1'b0;
        comp_hi = 1'b0;
        vc_low = 1'b0;
        vc_high = 1'b0;
        vctrl = 0.0;
        stopped = 1'b1;
        forever begin
            if (!powered) begin
                stopped = 1'b1;
                @(posedge powered);
                continue;
            end
            if (stopped) begin
                // a reference already high at time 0 rose at time 0
                if (!(ref_clk === 1'b1 && $realtime == 0.0)) @(posedge ref_clk);
                arrived = 1'b1;
                stopped = 1'b0;
            end else begin
                // a reference edge is due one period after the last; a late one leaves the divider running free
                expected = (now_s + period) * 1.0e9 + 1.0;
                arrived = 1'b0;
                fork
                    @(posedge ref_clk) arrived = 1'b1;
                    #((expected > $realtime) ? expected - $realtime : 0.0);
                join_any
                disable fork;
            end
            if (!powered) continue;
            if (!arrived) free_run(now_s + period);
            if (powered) begin
                #0.001;
                now_s = ($realtime - 0.001) * 1.0e-9;
                reference_cycle();
            end
        end
    end

    // comparator outputs are retimed on the falling REF edge
    always @(negedge ref_clk) begin
        if (powered) begin
            comp_hi <= comp_next && enabled;
            vc_low <= low_next && enabled;
            vc_high <= high_next && enabled;
        end
    end

    always @(powered) begin
        if (!powered) begin
            fbclk = 1'bx;
            clkout = 1'bx;
            comp_hi = 1'bx;
            vc_low = 1'bx;
            vc_high = 1'bx;
            vctrl = 0.0;
            start_state();
        end else begin
            fbclk = 1'b0;
            clkout = 1'b0;
            comp_hi = 1'b0;
            vc_low = 1'b0;
            vc_high = 1'b0;
        end
    end

endmodule
