import json
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import response, settling  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402

F_REF = 50e6


def table(slope_mhz_per_v=400.0, vdd=1.8):
    """Eight straight bands, 100 MHz apart at the window's middle."""
    shares = [0.2222, 0.3056, 0.3889, 0.4722, 0.5556, 0.6389, 0.7222]
    rows = [[700 + 100 * band + slope_mhz_per_v * (s - 0.4722) * vdd for s in shares] for band in range(8)]
    return {"corner": "test", "vdd": vdd, "vctrl_share_of_vdd": shares, "f_mhz": rows}


LOGIC = dict(band=4, icp=7, kp=1, kd=1, win=1, p=11, s=0, vcsel=0, cp_en=1, hold=0, boost_en=0)


class Response(unittest.TestCase):
    def test_second_order_bandwidth_matches_the_formula(self):
        # C2 negligible and a reference far above the loop: the continuous second-order loop
        r, c1, icp, kvco, ndiv = 10e3, 20e-12, 40e-6, 400e6, 20
        wn = math.sqrt(icp * kvco / (ndiv * c1))
        zeta = r * c1 * wn / 2
        a = 1 + 2 * zeta ** 2
        expected = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
        f = np.logspace(4, 8.5, 4000)
        bw, peak = response.bandwidth_and_peaking(f, response.closed_loop(
            response.open_loop(r, c1, c1 * 1e-4, icp, kvco, ndiv, 1 / 5e9, f)))
        self.assertAlmostEqual(bw / expected, 1.0, delta=0.01)
        self.assertGreater(peak, 0.5)
        # four times the pump current doubles omega_n and zeta: the bandwidth more than doubles
        bw4, _ = response.bandwidth_and_peaking(f, response.closed_loop(
            response.open_loop(r, c1, c1 * 1e-4, 4 * icp, kvco, ndiv, 1 / 5e9, f)))
        self.assertGreater(bw4 / bw, 2.0)

    def test_first_order_known_answer(self):
        f = np.logspace(3, 8, 3000)
        bw, peak = response.bandwidth_and_peaking(f, 1 / (1 + 1j * f / 1e6))
        self.assertAlmostEqual(bw / 1e6, 1.0, delta=0.005)
        self.assertAlmostEqual(peak, 0.0, delta=1e-9)

    def test_garbled_transfer_fails(self):
        f = np.logspace(3, 8, 50)
        with self.assertRaises(ValueError):
            response.bandwidth_and_peaking(f[::-1], 1 / (1 + 1j * f / 1e6))
        with self.assertRaises(ValueError):
            response.bandwidth_and_peaking(f, 2 / (1 + 1j * f / 1e6))
        with self.assertRaises(ValueError):
            response.bandwidth_and_peaking(f, np.full(f.size, np.nan))


class Params(unittest.TestCase):
    def test_design_round_trip(self):
        params = Parameters.from_design(table())
        again = Parameters.from_json(params.to_json())
        self.assertEqual(params.to_json(), again.to_json())
        self.assertEqual(params.sources["kp"], "design value")
        # the code law (8 + code) x 2.5 uA at 1.8 V, so code 7 is 37.5 uA and codes 0 and 15 are 20 and 57.5 uA
        self.assertAlmostEqual(params.icp(7, 0.85), 37.5e-6, delta=1e-9)
        self.assertAlmostEqual(params.icp(0, 0.85), 20e-6, delta=1e-9)
        self.assertAlmostEqual(params.icp(15, 0.85), 57.5e-6, delta=1e-9)
        self.assertAlmostEqual(params.kvco(4, 0.85) / 1e6, 400, delta=1)
        v = params.lock_vctrl(4, 22)
        self.assertAlmostEqual(params.frequency(4, v) / 1e6, 1100, delta=0.01)
        self.assertIsNone(params.lock_vctrl(0, 22))

    def test_step_target_within_the_band(self):
        # band 4 spans 920 to 1280 MHz, band 7 1220 to 1580 MHz
        params = Parameters.from_design(table())
        self.assertEqual(params.step_target(4, 20), 21)
        self.assertEqual(params.step_target(4, 22), 21)
        self.assertEqual(params.step_target(0, 14), 15)
        self.assertIsNone(params.step_target(7, 22))

    def test_boost_r_between_and_beyond_the_points(self):
        record = json.loads(Parameters.from_design(table()).to_json())
        record.update(r_boost_vctrl=[0.4, 1.2], r_boost_ohm=[9e3, 11e3])
        params = Parameters.from_json(json.dumps(record))
        self.assertAlmostEqual(params.r_boost(0.8), 10e3)
        self.assertAlmostEqual(params.r_boost(0.1), 9e3)
        self.assertAlmostEqual(params.r_boost(1.5), 11e3)
        for bad in ([9e3, 16e3], [-9e3, 11e3], [9e3]):
            with self.assertRaises(ParameterError):
                Parameters.from_json(json.dumps(dict(record, r_boost_ohm=bad)))

    def test_idle_current_between_and_beyond_the_points(self):
        record = json.loads(Parameters.from_design(table()).to_json())
        record.update(vi_idle_vctrl=[0.4, 1.2], vi_idle_share=[0.1, -0.1])
        params = Parameters.from_json(json.dumps(record))
        self.assertAlmostEqual(params.vi_idle(0.6), 0.05)
        self.assertAlmostEqual(params.vi_idle(1.0), -0.05)
        self.assertAlmostEqual(params.vi_idle(0.1), 0.1)
        self.assertAlmostEqual(params.vi_idle(1.5), -0.1)
        for bad in ({"vi_idle_share": [0.1]}, {"vi_idle_share": [0.1, 9.0]}, {"vi_idle_vctrl": [1.2, 0.4]},
                    {"steer_on_delay_s": -1e-9}):
            with self.assertRaises(ParameterError):
                Parameters.from_json(json.dumps(dict(record, **bad)))

    def test_garbled_or_missing_input_fails(self):
        record = json.loads(Parameters.from_design(table()).to_json())
        with self.assertRaises(ParameterError):
            Parameters.from_json("{not json")
        del record["c1_f"]
        with self.assertRaises(ParameterError):
            Parameters.from_json(json.dumps(record))
        falling = table()
        falling["f_mhz"][3] = falling["f_mhz"][3][::-1]
        with self.assertRaises(ParameterError):
            Parameters.from_design(falling)
        with self.assertRaises(ParameterError):
            Parameters.from_design({"vdd": 1.8})


class Plant(unittest.TestCase):
    def setUp(self):
        self.params = Parameters.from_design(table())

    def test_filter_keeps_the_charge(self):
        loop = Loop(self.params)
        p = self.params
        v1, v2 = loop._filter(0.5, 0.5, 37e-6, 3e-9)
        charge = p.c1_f * (v1 - 0.5) + p.c2_f * (v2 - 0.5)
        self.assertAlmostEqual(charge / (37e-6 * 3e-9), 1.0, places=9)
        # the pump's charge lands on C2 first
        self.assertGreater(v2 - 0.5, 5 * (v1 - 0.5))

    def test_locked_start_stays_locked(self):
        loop = Loop(self.params)
        loop.start_locked(4, 22, 0.0)
        edges = [loop.reference_cycle(LOGIC)["fb_edges"] for _ in range(30)]
        self.assertTrue(all(len(e) == 1 for e in edges))
        self.assertLess(max(abs(e[0] - (e[0] > 10e-9) * 20e-9) for e in edges), 30e-12)

    def test_late_feedback_raises_vctrl(self):
        for error, sign in ((1e-9, 1), (-1e-9, -1)):
            loop = Loop(self.params)
            start = loop.start_locked(4, 22, error)
            loop.reference_cycle(LOGIC)
            self.assertEqual(np.sign(loop.v2 - start), sign)

    def test_pump_off_leaves_vctrl(self):
        loop = Loop(self.params)
        start = loop.start_locked(4, 22, 2e-9)
        loop.reference_cycle(dict(LOGIC, cp_en=0))
        self.assertAlmostEqual(loop.v2, start, places=9)

    def test_boost_adds_the_proportional_current(self):
        # a steady 1 ns error for one cycle: the boost's extra charge scales with kp
        gains = []
        for boost in (0, 1):
            loop = Loop(self.params)
            start = loop.start_locked(4, 22, 1e-9)
            loop.steer = loop.boost_before = boost
            loop.reference_cycle(dict(LOGIC, boost_en=boost))
            gains.append(loop.v1 - start)
        self.assertGreater(gains[1], gains[0])

    def test_boost_shunts_the_filter_resistor(self):
        # a steady current's drop across R, I*R*C1/(C1 + C2): R with the switch off, R_boost with it on
        share = self.params.c1_f / (self.params.c1_f + self.params.c2_f)
        steps = []
        for steer in (0.0, 1.0):
            loop = Loop(self.params)
            loop.steer = steer
            v1, v2 = loop._filter(0.8, 0.8, 37e-6, 1e-6)
            steps.append(v2 - v1)
        self.assertAlmostEqual(steps[0] / (37e-6 * share * self.params.r_ohm), 1.0, places=3)
        self.assertAlmostEqual(steps[1] / (37e-6 * share * self.params.r_boost(0.8)), 1.0, places=3)

    def test_new_ratio_from_the_edge_after_the_falling_reference(self):
        # the logic shows a new P and S from the cycle after the falling REF edge that moved them: an FBCLK edge
        # before T/2 opens a period of its own cycle's ratio, an edge after T/2 one of the next cycle's
        twenty_one = dict(LOGIC, p=10, s=1, cp_en=0)
        twenty_two = dict(LOGIC, cp_en=0)
        for lead, first, second, period in ((5e-9, twenty_one, twenty_two, 21), (15e-9, twenty_one, twenty_two, 22),
                                            (5e-9, twenty_two, twenty_one, 22), (15e-9, twenty_two, twenty_one, 21)):
            loop = Loop(self.params)
            loop.start_locked(4, 22, lead)
            f = self.params.frequency(4, loop.v2)
            edges = loop.reference_cycle(first)["fb_edges"]
            edges += [20e-9 + t for t in loop.reference_cycle(second)["fb_edges"]]
            self.assertAlmostEqual((edges[1] - edges[0]) * f, period, delta=1e-3)

    def test_locked_ratio_change_takes_effect_at_the_next_edge(self):
        # in lock the edge sits at the rising REF edge, so the cycle that first shows N = 21 divides by 21
        loop = Loop(self.params)
        loop.start_locked(4, 22, 0.0)
        for _ in range(3):
            loop.reference_cycle(LOGIC)
        edges = loop.reference_cycle(dict(LOGIC, p=10, s=1))["fb_edges"]
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual((edges[1] - edges[0]) * 1100e6, 21, delta=0.01)

    def test_idle_current_enters_with_the_boost(self):
        # zero error, boost steered on: the V/I's idle current alone moves the filter's charge
        record = json.loads(self.params.to_json())
        moves = []
        for share, boost in ((0.05, 1), (-0.05, 1), (0.05, 0)):
            params = Parameters.from_json(json.dumps(dict(record, vi_idle_share=[share, share])))
            loop = Loop(params)
            start = loop.start_locked(4, 22, 0.0)
            loop.steer = loop.boost_before = boost
            loop.reference_cycle(dict(LOGIC, boost_en=boost))
            charge = params.c1_f * (loop.v1 - start) + params.c2_f * (loop.v2 - start)
            moves.append(charge / (params.icopy(7) * 20e-9))
        self.assertAlmostEqual(moves[0], 0.05, delta=0.005)
        self.assertAlmostEqual(moves[1], -0.05, delta=0.005)
        self.assertAlmostEqual(moves[2], 0.0, delta=0.005)

    def test_switch_waits_for_its_delay_each_way(self):
        record = json.loads(self.params.to_json())
        params = Parameters.from_json(json.dumps(dict(record, steer_on_delay_s=50e-9, steer_delay_s=5e-9,
                                                      tau_steer_s=10e-9)))
        loop = Loop(params)
        loop.start_locked(4, 22, 0.0)
        steer = [loop.reference_cycle(dict(LOGIC, boost_en=1))["steer"] for _ in range(12)]
        self.assertEqual(steer[:2], [0.0, 0.0])
        self.assertAlmostEqual(steer[2], 1 - math.exp(-1), delta=1e-6)
        self.assertGreater(steer[-1], 0.999)
        released = loop.reference_cycle(LOGIC)["steer"]
        self.assertAlmostEqual(released, steer[-1] * math.exp(-1.5), delta=1e-6)

    def test_forced_preset_counts_at_its_frequency(self):
        loop = Loop(self.params)
        logic = dict(LOGIC, vcsel=3, cp_en=0)
        edges = sum(len(loop.reference_cycle(logic)["fb_edges"]) for _ in range(200))
        expected = 200 * self.params.frequency(4, 0.4722 * 1.8) / (22 * F_REF)
        self.assertAlmostEqual(edges, expected, delta=1.5)


class Settling(unittest.TestCase):
    def edges(self, f_of_t, ndiv=22, cycles=200):
        t, edges = 0.0, []
        for _ in range(cycles):
            t += ndiv / f_of_t(t)
            edges.append(t)
        return np.array(edges)

    def test_frequency_step_known_answer(self):
        # 1050 MHz, jumps to 1100 MHz at 1 us, then an exponential of 100 ns: 50 MHz -> 0.5 MHz in 461 ns
        def f(t):
            return 1050e6 if t < 1e-6 else 1100e6 - 50e6 * math.exp(-(t - 1e-6) / 100e-9)
        edges = self.edges(f, cycles=150)
        settle = settling.frequency_settling(edges, 22, 1100e6, 1e-6)
        self.assertAlmostEqual(settle, 100e-9 * math.log(100), delta=25e-9)

    def test_overshoot_sign_and_both_directions(self):
        up = np.array([0, 0.5, 1.2, 0.95, 1.0])
        self.assertAlmostEqual(settling.overshoot_pct(up, 0.0, 1.0), 20.0)
        self.assertAlmostEqual(settling.overshoot_pct(-up, 0.0, -1.0), 20.0)
        self.assertAlmostEqual(settling.overshoot_pct(1 - up, 1.0, 0.0), 20.0)
        self.assertAlmostEqual(settling.overshoot_pct(np.array([0, 0.5, 0.9]), 0.0, 1.0), 0.0)

    def test_phase_step(self):
        times = np.arange(60) * 20e-9
        offsets = np.where(times < 100e-9, 0.0, 100e-12 * np.exp(-(times - 100e-9) / 200e-9))
        settle = settling.phase_settling(times, offsets, 100e-12, 90e-9, final=0.0)
        self.assertAlmostEqual(settle, 10e-9 + 200e-9 * math.log(50), delta=25e-9)

    def test_unsettled_or_garbled_fails(self):
        with self.assertRaises(settling.SettlingError):
            settling.frequency_settling(self.edges(lambda t: 1090e6, cycles=50), 22, 1100e6, 0.0)
        with self.assertRaises(settling.SettlingError):
            settling.feedback_frequency([1e-9, 0.5e-9, 2e-9], 22)
        with self.assertRaises(settling.SettlingError):
            settling.overshoot_pct(np.array([1.0]), 1.0, 1.0)


if __name__ == "__main__":
    unittest.main()
