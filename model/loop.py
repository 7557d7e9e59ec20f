"""The sampled analog loop at one corner: one call a reference cycle, for the co-simulation harness."""

import math

import numpy as np

from model.parameters import KD_SCALE, KP_SCALE, PRESETS, WIN_SCALE, Parameters

STEPS_PER_CYCLE = 40
GRID_POINTS = 1024


class Loop:
    """Plant of the logic: PFD, pump, R-C1-C2, V-I and ring, divider, and the gated PD controller.

    logic outputs (band, icp, kp, kd, win, p, s, vcsel, cp_en, hold, boost_en) come in each reference cycle;
    the FSM, the hold and the codes live in the SystemVerilog only.
    """

    def __init__(self, params: Parameters, vctrl=None, ndiv=None):
        self.params = params
        self.period = 1.0 / params.f_ref
        self.step = self.period / STEPS_PER_CYCLE
        self.tau_steer = params.tau_steer_s
        self._tables()

        start = params.taps["mid"] * params.vdd if vctrl is None else float(vctrl)
        self.v1 = start
        self.v2 = start
        self.x_filter = 0.0
        self.z_derivative = 0.0
        self.x_window = 0.0
        self.steer = 0.0
        self.steer_goal = 0.0
        self.boost_before = 0.0
        self.boost_age = math.inf
        self.phase = 0.0
        self.ndiv_period = ndiv
        self.ratio_open = False
        self.up = False
        self.dn = False
        self.reset_at = None
        self.pending = []
        self.cycle = 0
        self.trace = []
        self._thresholds = {}
        self._pumps = {}

    # tables: each band on a fine vctrl grid, straight on from the end slopes
    def _tables(self):
        p = self.params
        self.grid_lo = p.band_vctrl[0]
        self.grid_hi = p.band_vctrl[-1]
        self.grid_dv = (self.grid_hi - self.grid_lo) / (GRID_POINTS - 1)
        grid = np.linspace(self.grid_lo, self.grid_hi, GRID_POINTS)
        self.curves = [p.frequency(band, grid).tolist() for band in range(len(p.band_f))]
        self.end_slopes = [(p.kvco(band, self.grid_lo), p.kvco(band, self.grid_hi)) for band in range(len(p.band_f))]

    def frequency(self, band, v):
        curve = self.curves[band]
        position = (v - self.grid_lo) / self.grid_dv
        if position <= 0:
            return max(curve[0] + self.end_slopes[band][0] * (v - self.grid_lo), 0.05 * curve[0])
        if position >= GRID_POINTS - 1:
            return curve[-1] + self.end_slopes[band][1] * (v - self.grid_hi)
        k = int(position)
        a = position - k
        return curve[k] + a * (curve[k + 1] - curve[k])

    def _pump_table(self, code):
        if code not in self._pumps:
            p = self.params
            points = list(p.icp_vctrl)
            table = [p.pump(code, v) for v in points]
            self._pumps[code] = (points, [row[0] for row in table], [row[1] for row in table], p.icopy(code))
        return self._pumps[code]

    def _pump(self, code, v):
        points, up, dn, _ = self._pump_table(code)
        if v <= points[0]:
            return up[0], dn[0]
        if v >= points[-1]:
            return up[-1], dn[-1]
        k = 0
        while points[k + 1] < v:
            k += 1
        a = (v - points[k]) / (points[k + 1] - points[k])
        return up[k] + a * (up[k + 1] - up[k]), dn[k] + a * (dn[k + 1] - dn[k])

    # loop filter: exact for a constant current over dt
    def _filter(self, v1, v2, current, dt):
        p = self.params
        # the boost shunt's gates are slewed like the steering switch, so it follows the same state
        r = p.r_ohm + (p.r_boost(v2) - p.r_ohm) * self.steer
        ctotal = p.c1_f + p.c2_f
        rate = 1.0 / (r * p.c1_f) + 1.0 / (r * p.c2_f)
        mean = (p.c1_f * v1 + p.c2_f * v2) / ctotal + current * dt / ctotal
        decay = math.exp(-rate * dt)
        difference = (v2 - v1) * decay + current / (p.c2_f * rate) * (1.0 - decay)
        return mean - p.c2_f / ctotal * difference, mean + p.c1_f / ctotal * difference

    # controller: OTA filter, lossy derivative, both exact for a constant PFD state over dt
    def _controller(self, x, z, drive, dt):
        tau_o = self.params.tau_ota_s
        tau_d = self.params.tau_d_s
        if abs(tau_o - tau_d) < 1e-3 * tau_d:
            tau_o = tau_d * 1.001
        eo = math.exp(-dt / tau_o)
        ed = math.exp(-dt / tau_d)
        k = (x - drive) * tau_o / (tau_o - tau_d)
        z_new = drive + k * eo + (z - drive - k) * ed
        x_new = drive + (x - drive) * eo
        return x_new, z_new

    def _controller_current(self, logic, x, z):
        """Current of the V/I before the steering switch, bounded by the limit; its idle current follows vctrl."""
        p = self.params
        reference = self._pump_table(logic["icp"])[3]
        kp = p.kp * KP_SCALE[logic["kp"]]
        kd = p.kd * KD_SCALE[logic["kd"]]
        current = reference * ((kp * x + kd * (x - z)) / self.period + p.vi_idle(self.v2))
        return min(max(current, -p.limit_sink * reference), p.limit * reference), kp * x + kd * (x - z)

    def _window(self, logic):
        """Comparator thresholds in the units of kp*x + kd*y, set from the measured steady errors."""
        key = (logic["kp"], logic["kd"], logic["win"])
        if key not in self._thresholds:
            scale = WIN_SCALE[logic["win"]]
            self._thresholds[key] = (self._strobed(logic, self.params.window_hi_s * scale),
                                     self._strobed(logic, -self.params.window_lo_s * scale))
        return self._thresholds[key]

    def _strobed(self, logic, error):
        """The strobed, filtered comparator input after a long run at a steady phase error."""
        p = self.params
        x = z = w = 0.0
        kp = p.kp * KP_SCALE[logic["kp"]]
        kd = p.kd * KD_SCALE[logic["kd"]]
        marks = sorted({abs(error), p.t_strobe_s, self.period})
        sample = 0.0
        for _ in range(60):
            t = 0.0
            for mark in marks:
                drive = math.copysign(self.period, error) if mark <= abs(error) else 0.0
                while t < mark - 1e-15:
                    dt = min(self.step, mark - t)
                    x, z = self._controller(x, z, drive, dt)
                    w += (kp * x + kd * (x - z) - w) * (1.0 - math.exp(-dt / p.tau_window_s))
                    t += dt
                if mark == p.t_strobe_s:
                    sample = w
        return sample

    # one reference cycle
    def reference_cycle(self, logic: dict) -> dict:
        p = self.params
        band = int(logic["band"])
        ndiv = 2 * int(logic["p"]) + int(logic["s"])
        if self.ndiv_period is None:
            self.ndiv_period = ndiv
        if self.ratio_open:
            # the period that began at the last FBCLK edge takes the ratio that held at that edge
            self.ndiv_period = ndiv
            self.ratio_open = False
        edges = []
        comp_hi = False
        forced = int(logic["vcsel"])

        if forced:
            preset = p.taps[PRESETS[forced - 1]] * p.vdd
            edges = self._open_loop(band, preset, ndiv)
            self.x_filter = self.z_derivative = self.x_window = 0.0
            self.steer = self.steer_goal = self.boost_before = 0.0
            self.boost_age = math.inf
            self.up = self.dn = False
            self.reset_at = None
        else:
            edges, comp_hi = self._closed_loop(logic, band, ndiv)

        vc_low = self.v2 < p.taps["lo"] * p.vdd
        vc_high = self.v2 > p.taps["hi"] * p.vdd
        self.trace.append((self.cycle, self.v2, self.frequency(band, self.v2), self.steer, self.x_filter,
                           len(edges)))
        self.cycle += 1
        first = edges[0] if edges else math.nan
        second = edges[1] if len(edges) > 1 else math.nan
        return {"fb_edges": edges, "comp_hi": bool(comp_hi), "vc_low": bool(vc_low), "vc_high": bool(vc_high),
                "vctrl": self.v2, "f_mhz": self.frequency(band, self.v2) / 1e6, "steer": self.steer,
                "fb_edge_0": first, "fb_edge_1": second}

    def _open_loop(self, band, preset, ndiv):
        """vcforce holds vctrl; C1 follows through R."""
        p = self.params
        self.v2 = preset
        self.v1 = preset + (self.v1 - preset) * math.exp(-self.period / (p.r_ohm * p.c1_f))
        f = self.frequency(band, preset)
        # pending edges are times after this cycle's reference edge, as in the closed loop
        carry = [t - self.period for t in self.pending if t >= self.period]
        edges_now = [t for t in self.pending if t < self.period]
        t = 0.0
        phase = self.phase
        while True:
            remaining = (self.ndiv_period - phase) / f
            if t + remaining >= self.period:
                self.phase = phase + (self.period - t) * f
                break
            t += remaining
            phase = 0.0
            edge = t + p.t_div_s
            self._reload(ndiv, edge)
            if edge < self.period:
                edges_now.append(edge)
            else:
                carry.append(edge - self.period)
        self.pending = carry
        return sorted(edges_now)

    def _closed_loop(self, logic, band, ndiv):
        p = self.params
        code = int(logic["icp"])
        pump_on = bool(logic["cp_en"])
        hold = bool(logic["hold"])
        boost = 1.0 if logic["boost_en"] else 0.0
        high, low = self._window(logic)
        period = self.period
        if boost != self.boost_before:
            self.boost_age = 0.0
        # the switch moves once its slewed gates pass their threshold: a delay of its own in each direction
        delay = p.steer_on_delay_s if boost else p.steer_delay_s
        turn = delay - self.boost_age

        events = sorted(self.pending)
        self.pending = []
        edges = []
        comp_hi = False
        t = 0.0
        ref_done = False
        strobed = False

        while t < period - 1e-15:
            # events due now
            if not ref_done and t <= 0.0:
                ref_done = True
                self._pfd_edge("up", t)
            while events and events[0] <= t + 1e-15:
                when = events.pop(0)
                if when < period:
                    edges.append(when)
                    self._pfd_edge("dn", when)
                else:
                    self.pending.append(when - period)
            if self.reset_at is not None and self.reset_at <= t + 1e-15:
                self.up = self.dn = False
                self.reset_at = None

            # the next boundary
            end = min(t + self.step, period)
            for mark in ([self.reset_at] if self.reset_at is not None else []) + events[:1] + \
                    ([p.t_strobe_s] if not strobed else []) + [turn]:
                if t + 1e-15 < mark < end:
                    end = mark
            dt = end - t

            # currents over the step
            up_a, dn_a = self._pump(code, self.v2)
            pump = (up_a if (self.up and pump_on) else 0.0) - (dn_a if (self.dn and pump_on) else 0.0) + p.leak_a
            drive = 0.0 if hold else period * ((1.0 if self.up else 0.0) - (1.0 if self.dn else 0.0))
            control, vpd = self._controller_current(logic, self.x_filter, self.z_derivative)
            current = pump + self.steer * control

            # state over the step
            f_start = self.frequency(band, self.v2)
            v1_mid, v2_mid = self._filter(self.v1, self.v2, current, 0.5 * dt)
            v1_end, v2_end = self._filter(self.v1, self.v2, current, dt)
            f_mid = self.frequency(band, v2_mid)
            f_end = self.frequency(band, v2_end)
            advance = dt * (f_start + 4.0 * f_mid + f_end) / 6.0

            crossing = None
            if self.phase + advance >= self.ndiv_period:
                need = self.ndiv_period - self.phase
                crossing = t + dt * need / advance
                edge = crossing + p.t_div_s
                if edge < end - 1e-15:
                    # the edge falls inside this step: stop at it instead
                    end = edge
                    dt = end - t
                    v1_end, v2_end = self._filter(self.v1, self.v2, current, dt)
                    v2_mid = self._filter(self.v1, self.v2, current, 0.5 * dt)[1]
                    advance = dt * (f_start + 4.0 * self.frequency(band, v2_mid)
                                    + self.frequency(band, v2_end)) / 6.0
                events.append(edge)
                events.sort()
                self.phase = self.phase + advance - self.ndiv_period
                self._reload(ndiv, edge)
            else:
                self.phase += advance

            self.v1, self.v2 = v1_end, v2_end
            if hold:
                self.x_filter, self.z_derivative = self._controller(0.0, self.z_derivative, 0.0, dt)
                self.x_filter = 0.0
            else:
                self.x_filter, self.z_derivative = self._controller(self.x_filter, self.z_derivative, drive, dt)
            self.x_window += (vpd - self.x_window) * (1.0 - math.exp(-dt / p.tau_window_s))
            if t >= turn - 1e-15:
                self.steer_goal = boost
            self.steer = self.steer_goal + (self.steer - self.steer_goal) * math.exp(-dt / self.tau_steer)
            t = end

            if not strobed and t >= p.t_strobe_s - 1e-15:
                strobed = True
                comp_hi = self.x_window > high or self.x_window < low

        for when in events:
            if when < period:
                edges.append(when)
                self._pfd_edge("dn", when)
            else:
                self.pending.append(when - period)
        if self.reset_at is not None:
            self.reset_at -= period
        self.boost_before = boost
        self.boost_age += period
        return sorted(edges), comp_hi

    def _reload(self, ndiv, edge):
        """P and S of the next period, as the counter takes them just after the FBCLK edge.

        The logic moves P and S on the falling REF edge, and a cycle's logic shows them from there to the next
        falling edge, so an edge at or after T/2 takes the ratio of the next cycle's logic.
        """
        self.ndiv_period = ndiv
        self.ratio_open = edge >= 0.5 * self.period

    def _pfd_edge(self, side, t):
        if side == "up":
            self.up = True
        elif not self.dn:
            self.dn = True
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = t + self.params.t_reset_s

    # start in lock at a band and divide ratio
    def start_locked(self, band, ndiv, phase_error_s=0.0):
        """vctrl at the lock point, the next FBCLK edge phase_error_s after the next REF edge."""
        p = self.params
        v = p.lock_vctrl(band, ndiv)
        if v is None:
            raise ValueError(f"band {band} does not reach N = {ndiv} inside the window")
        self.v1 = self.v2 = v
        self.ndiv_period = ndiv
        self.ratio_open = False
        f = self.frequency(band, v)
        self.pending = []
        # FBCLK rises t_div after the divider's crossing
        lead = phase_error_s - p.t_div_s
        if lead >= 0:
            self.phase = ndiv - f * lead
        else:
            self.phase = -f * lead
            self.pending = [phase_error_s]
        self.x_filter = self.z_derivative = self.x_window = 0.0
        self.steer = self.steer_goal = 0.0
        self.boost_age = math.inf
        self.up = self.dn = False
        self.reset_at = None
        return v
