import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402


def write_raw(path, names, columns, points=None):
    columns = np.asarray(columns, dtype="<f8")
    points = columns.shape[1] if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    body = columns.T.tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def clock_edges(period, count, start=0.0):
    return start + period * np.arange(count)


class ReadRaw(unittest.TestCase):
    def test_vectors_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.raw"
            write_raw(path, ["time", "v(a)", "V(B)"], [[0, 1, 2], [5, 6, 7], [-1, -2, -3]])
            raw = measure.read_raw(path)
            self.assertEqual(list(raw["v(a)"]), [5, 6, 7])
            self.assertEqual(list(raw["v(b)"]), [-1, -2, -3])

    def test_truncated_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.raw"
            write_raw(path, ["time", "v(a)"], [[0, 1, 2], [5, 6, 7]], points=4)
            with self.assertRaises(measure.MeasureError):
                measure.read_raw(path)

    def test_text_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.raw"
            path.write_text("Title: x\nValues:\n0 1\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_raw(path)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_edges_of_a_sine(self):
        t = np.linspace(0, 1e-6, 20001)
        v = np.sin(2 * math.pi * 5e6 * t + 0.3)
        rise = measure.crossings(t, v, 0.0, rising=True)
        fall = measure.crossings(t, v, 0.0, rising=False)
        first_rise = (2 * math.pi - 0.3) / (2 * math.pi * 5e6)
        self.assertAlmostEqual(rise[0], first_rise, delta=1e-12)
        self.assertAlmostEqual(fall[0], first_rise - 100e-9, delta=1e-12)
        self.assertEqual(rise.size, 5)

    def test_mismatched_vectors_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1], 0.5)


class CycleFrequency(unittest.TestCase):
    def test_n_over_period(self):
        freqs, ends = measure.cycle_frequencies(clock_edges(20e-9, 5), 22)
        np.testing.assert_allclose(freqs, 1.1e9)
        self.assertAlmostEqual(ends[0], 20e-9)

    def test_single_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycle_frequencies([1e-9], 22)


class LockTime(unittest.TestCase):
    def edges_with_error(self, errors_hz):
        periods = 22 / (1.1e9 + np.asarray(errors_hz, dtype=float))
        return np.concatenate([[0.0], np.cumsum(periods)])

    def test_last_cycle_outside_sets_the_time(self):
        errors = [3e6, 2e6, 1e6, 0.2e6, 0.7e6, 0.1e6] + [0.0] * 60
        edges = self.edges_with_error(errors)
        lock = measure.lock_time(edges, 22, 1.1e9, 500e3, 0.0, 50)
        self.assertAlmostEqual(lock, edges[5], delta=1e-15)

    def test_order_of_excursions_does_not_matter(self):
        early = [0.9e6, 0.0, 0.0, 0.0] + [0.0] * 60
        late = [0.0, 0.0, 0.0, 0.9e6] + [0.0] * 60
        self.assertLess(measure.lock_time(self.edges_with_error(early), 22, 1.1e9, 500e3, 0.0, 50),
                        measure.lock_time(self.edges_with_error(late), 22, 1.1e9, 500e3, 0.0, 50))
        self.assertAlmostEqual(measure.lock_time(self.edges_with_error(late), 22, 1.1e9, 500e3, 0.0, 50),
                               self.edges_with_error(late)[4], delta=1e-15)

    def test_negative_error_counts(self):
        edges = self.edges_with_error([0.0, -0.6e6] + [0.0] * 60)
        self.assertAlmostEqual(measure.lock_time(edges, 22, 1.1e9, 500e3, 0.0, 50), edges[2], delta=1e-15)

    def test_too_few_cycles_after_is_no_lock(self):
        edges = self.edges_with_error([2e6] * 10 + [0.0] * 20)
        self.assertIsNone(measure.lock_time(edges, 22, 1.1e9, 500e3, 0.0, 50))

    def test_wrong_divider_is_not_locked(self):
        edges = self.edges_with_error([0.0] * 80)
        self.assertIsNone(measure.lock_time(edges, 11, 1.1e9, 500e3, 0.0, 50))


class LockHeld(unittest.TestCase):
    target = 1.1e9

    def held(self, errors_khz, hold=10, turn=3):
        return measure.lock_held(self.target + 1e3 * np.asarray(errors_khz, dtype=float), self.target, 500e3,
                                 hold, turn)

    def test_overshoot_inside_the_band_then_receding(self):
        rising = [-900, -600, -300, -100, 50, 150, 250, 330, 380, 392, 380, 360, 340, 320]
        self.assertFalse(self.held(rising))
        self.assertTrue(self.held(rising + [300, 290, 280]))

    def test_still_rising_is_not_held(self):
        self.assertFalse(self.held([-900] + list(range(0, 480, 30))))

    def test_monotonic_approach_is_held_after_hold_cycles(self):
        falling = [-900, -450, -400, -350, -300, -250, -200, -150, -100, -60, -30]
        self.assertFalse(self.held(falling[:10]))
        self.assertTrue(self.held(falling))

    def test_a_new_excursion_restarts_the_count(self):
        errors = [-900] + [-100] * 12 + [600] + [-100, -90, -80]
        self.assertFalse(self.held(errors))
        self.assertTrue(self.held(errors + [-70] * 7))

    def test_sign_of_the_error_does_not_matter(self):
        rising = [900, 300, 100, -50, -150, -250, -330, -380, -392, -380, -360, -300, -290, -280]
        self.assertTrue(self.held(rising))
        self.assertTrue(self.held([-x for x in rising]))

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_held([], self.target, 500e3, 10, 3)
        with self.assertRaises(measure.MeasureError):
            measure.lock_held([self.target, math.nan], self.target, 500e3, 10, 3)
        with self.assertRaises(measure.MeasureError):
            measure.lock_held([self.target] * 20, self.target, 500e3, 10, 3, ratio=1.5)


class StaticPhase(unittest.TestCase):
    def test_sign_follows_the_lagging_edge(self):
        ref = clock_edges(20e-9, 40, 5e-9)
        lag = measure.static_phase_error(ref, ref + 50e-12, 20e-9, 0, 1)
        lead = measure.static_phase_error(ref, ref - 80e-12, 20e-9, 0, 1)
        self.assertAlmostEqual(lag, 50e-12, delta=1e-16)
        self.assertAlmostEqual(lead, -80e-12, delta=1e-16)

    def test_window_without_edges_fails(self):
        ref = clock_edges(20e-9, 40, 5e-9)
        with self.assertRaises(measure.MeasureError):
            measure.static_phase_error(ref, ref, 20e-9, 2e-6, 3e-6)


class AlignedDelay(unittest.TestCase):
    def test_source_delay_puts_the_crossing_on_the_edge(self):
        ref = clock_edges(20e-9, 5) + 61e-12
        self.assertAlmostEqual(measure.aligned_delay(ref, 68.52e-9, 20e-9), 8.52e-9 - 61e-12, delta=1e-16)

    def test_path_earlier_than_the_grid(self):
        ref = clock_edges(20e-9, 5, 20e-9) - 30e-12
        self.assertAlmostEqual(measure.aligned_delay(ref, 41e-9, 20e-9), 1.03e-9, delta=1e-16)

    def test_edges_off_the_grid_fail(self):
        ref = np.array([0.0, 20e-9, 41e-9])
        with self.assertRaises(measure.MeasureError):
            measure.aligned_delay(ref, 5e-9, 20e-9)


class PhaseDrift(unittest.TestCase):
    def test_linear_drift_across_the_window(self):
        ref = clock_edges(20e-9, 40, 5e-9)
        fb = ref + 30e-12 + 0.5e-12 * np.arange(40)
        drift = measure.phase_drift(ref, fb, 20e-9, ref[5], ref[25] + 1e-9)
        self.assertAlmostEqual(drift, 0.5e-12 * (ref[25] + 1e-9 - ref[5]) / 20e-9, delta=1e-15)

    def test_falling_offset_gives_a_negative_drift(self):
        ref = clock_edges(20e-9, 40, 5e-9)
        drift = measure.phase_drift(ref, ref - 1e-12 * np.arange(40), 20e-9, 0, ref[-1])
        self.assertAlmostEqual(drift, -1e-12 * ref[-1] / 20e-9, delta=1e-14)

    def test_settled_offset_has_no_drift(self):
        ref = clock_edges(20e-9, 40, 5e-9)
        self.assertAlmostEqual(measure.phase_drift(ref, ref + 70e-12, 20e-9, 0, 1), 0.0, delta=1e-16)

    def test_short_window_fails(self):
        ref = clock_edges(20e-9, 40, 5e-9)
        with self.assertRaises(measure.MeasureError):
            measure.phase_drift(ref, ref, 20e-9, ref[10], ref[14])


class Spur(unittest.TestCase):
    def modulated_edges(self, beta, f_out=1.1e9, f_ref=50e6, cycles=40):
        ideal = np.arange(int(cycles * f_out / f_ref)) / f_out
        return ideal + beta / (2 * math.pi * f_out) * np.sin(2 * math.pi * f_ref * ideal + 0.4)

    def test_sideband_of_known_modulation(self):
        self.assertAlmostEqual(measure.spur_dbc(self.modulated_edges(0.01), 50e6, 0, 1), -46.02, delta=0.05)
        self.assertAlmostEqual(measure.spur_dbc(self.modulated_edges(0.02), 50e6, 0, 1), -40.00, delta=0.05)

    def test_other_frequency_is_not_the_reference_spur(self):
        f_out = 1.1e9
        ideal = np.arange(880) / f_out
        edges = ideal + 0.01 / (2 * math.pi * f_out) * np.sin(2 * math.pi * 125e6 * ideal)
        self.assertLess(measure.spur_dbc(edges, 50e6, 0, 1), -80)

    def test_short_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(np.arange(30) / 1.1e9, 50e6, 0, 1)


class ControlSpur(unittest.TestCase):
    def ripple(self, amplitude, frequency=50e6, points=2001, offset=0.82):
        t = np.linspace(0, 400e-9, points)
        return t, offset + amplitude * np.cos(2 * math.pi * frequency * t + 0.7)

    def test_sideband_of_known_ripple(self):
        # 100 uV at 50 MHz through 400 MHz/V: beta = 0.8 mrad, sideband 20 log10(0.4e-3) = -67.96 dBc
        t, v = self.ripple(100e-6)
        self.assertAlmostEqual(measure.control_spur_dbc(t, v, 400e6, 50e6, 20e-9, 380e-9), -67.96, delta=0.02)

    def test_twice_the_ripple_or_the_gain_is_six_db_more(self):
        t, v = self.ripple(200e-6)
        self.assertAlmostEqual(measure.control_spur_dbc(t, v, 400e6, 50e6, 20e-9, 380e-9), -61.94, delta=0.02)
        t, v = self.ripple(100e-6)
        self.assertAlmostEqual(measure.control_spur_dbc(t, v, 800e6, 50e6, 20e-9, 380e-9), -61.94, delta=0.02)

    def test_other_frequency_and_the_mean_are_not_the_spur(self):
        t, v = self.ripple(1e-3, frequency=100e6)
        self.assertLess(measure.control_spur_dbc(t, v, 400e6, 50e6, 20e-9, 380e-9), -120)

    def test_uneven_time_points_read_the_same(self):
        # a denser grid about each reference edge, as the loop bench's time points
        base = np.linspace(0, 400e-9, 1601)
        dense = np.concatenate([k * 20e-9 + np.linspace(-1e-9, 3e-9, 200) for k in range(1, 20)])
        t = np.unique(np.concatenate((base, dense)))
        v = 0.82 + 100e-6 * np.cos(2 * math.pi * 50e6 * t + 0.7)
        self.assertAlmostEqual(measure.control_spur_dbc(t, v, 400e6, 50e6, 20e-9, 380e-9), -67.96, delta=0.02)

    def test_garbled_or_short_input_fails(self):
        t, v = self.ripple(100e-6)
        bad = v.copy()
        bad[100] = np.nan
        for args in ((t, bad, 400e6), (t[::-1], v, 400e6), (t, v[:-1], 400e6), (t, v, -400e6), (t, v, math.nan)):
            with self.assertRaises(measure.MeasureError):
                measure.control_spur_dbc(*args, 50e6, 20e-9, 380e-9)
        with self.assertRaises(measure.MeasureError):
            measure.control_spur_dbc(t, v, 400e6, 50e6, 300e-9, 360e-9)
        with self.assertRaises(measure.MeasureError):
            measure.control_spur_dbc(t[::100], v[::100], 400e6, 50e6, 20e-9, 380e-9)


class Power(unittest.TestCase):
    def test_mean_of_a_square_current(self):
        t = np.linspace(0, 100e-9, 10001)
        i = np.where((t % 20e-9) < 5e-9, 4e-3, 0.0)
        self.assertAlmostEqual(measure.average_power(t, i, 1.8, 0, 100e-9), 1.8e-3, delta=2e-6)

    def test_window_outside_the_run_fails(self):
        t = np.linspace(0, 100e-9, 101)
        with self.assertRaises(measure.MeasureError):
            measure.average_power(t, np.ones_like(t), 1.8, 50e-9, 200e-9)


STATE = """* Intermediate Transient Solution
* Circuit: test
* Recorded at simulation time: 1.08135e-06
.ic v(vctrl) = 0.722826
.ic v(fbclk) = 8.18449e-05
.ic v(clkout) = 1.7913
.ic v(xcore.ring1) = 0.25
.ic v(xcore.ring2) = -1.5e-03
.ic v(xcore.ring3) = 1.8
.ic v(refsrc) = 0
.ic v(xb2.src) = 1.8
.ic v(vddcore) = 1.8
.ic v(boostsrc) = 0
.ic v(xcore.xpump.src) = 0.4
"""


class State(unittest.TestCase):
    def read(self, text, at=1.0813478e-06):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "state.ic"
            path.write_text(text)
            return loop.read_state(path, at)

    def test_node_voltages_without_source_nodes(self):
        lines = self.read(STATE).splitlines()
        self.assertIn(".ic v(vctrl)=0.722826", lines)
        self.assertIn(".ic v(xcore.ring2)=-0.0015", lines)
        self.assertIn(".ic v(xcore.xpump.src)=0.4", lines)
        self.assertEqual(len(lines), 7)
        self.assertFalse(any(node in " ".join(lines) for node in ("refsrc", "xb2.src", "vddcore", "boostsrc")))

    def test_state_of_another_time_fails(self):
        with self.assertRaises(loop.BenchError):
            self.read(STATE, at=1.0813478e-06 + 20e-9)
        with self.assertRaises(loop.BenchError):
            self.read(STATE.replace("* Recorded at simulation time: 1.08135e-06\n", ""))

    def test_garbled_or_missing_state_fails(self):
        with self.assertRaises(loop.BenchError):
            self.read(STATE.replace(".ic v(fbclk) = 8.18449e-05", ".ic v(fbclk) = "))
        with self.assertRaises(loop.BenchError):
            self.read(STATE.replace(".ic v(vctrl) = 0.722826\n", ""))
        with self.assertRaises(loop.BenchError):
            self.read(STATE.replace("0.722826", "nan"))
        with self.assertRaises(loop.BenchError):
            self.read(STATE.replace("0.722826", "0.72x"))
        with self.assertRaises(loop.BenchError):
            loop.read_state(Path(tempfile.gettempdir()) / "no_such_folder" / "state.ic", 1e-6)


class Continuation(unittest.TestCase):
    def test_source_seen_from_the_origin(self):
        text = loop.pwl([(0.0, 0.0), (10e-9, 0.0), (10.1e-9, 1.8), (20e-9, 1.8)], origin=10.05e-9)
        values = [float(x) for x in text[4:-1].split()]
        self.assertEqual(values[:2], [0.0, 0.9])
        self.assertAlmostEqual(values[2], 0.05e-9, delta=1e-18)
        self.assertAlmostEqual(values[4], 9.95e-9, delta=1e-18)
        self.assertEqual(loop.pwl([(0.0, 1.8), (5e-9, 0.0)], origin=8e-9), "pwl(0 0)")
        self.assertEqual(loop.pwl([(0.0, 1.8), (5e-9, 0.0)]), "pwl(0 1.8 5e-09 0)")

    def test_grid_corners_about_each_reference_edge(self):
        edges = [10e-9, 30e-9]
        line, load = loop.grid_source(edges).split("\n")
        self.assertTrue(load.startswith("rgrid gridsrc 0"))
        times = [float(x) for x in line[line.index("pwl(") + 4:-1].split()[0::2]]
        per_edge = round((loop.GRID_WINDOW[1] - loop.GRID_WINDOW[0]) / loop.GRID_STEP) + 1
        self.assertEqual(len(times), 1 + 2 * per_edge)
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
        for edge in edges:
            near = [t for t in times if edge + loop.GRID_WINDOW[0] - 1e-15 <= t <= edge + loop.GRID_WINDOW[1] + 1e-15]
            self.assertEqual(len(near), per_edge)
            self.assertLessEqual(max(b - a for a, b in zip(near, near[1:])), loop.GRID_STEP * 1.001)
        # a continued run sees the corners after its origin only, from 0 s
        later = loop.grid_source(edges, origin=20e-9).split("\n")[0]
        later_times = [float(x) for x in later[later.index("pwl(") + 4:-1].split()[0::2]]
        self.assertEqual(later_times[0], 0.0)
        self.assertEqual(len(later_times), 1 + per_edge)

    def test_stitched_record_in_one_timeline(self):
        before = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 1.0, 2.0])}
        after = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([2.0, 3.0])}
        joined = loop.stitched(before, after, 2e-9)
        self.assertEqual(list(joined["v(a)"]), [0.0, 1.0, 2.0, 3.0])
        self.assertAlmostEqual(joined["time"][-1], 3e-9, delta=1e-21)

    def test_continuation_elsewhere_fails(self):
        before = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.zeros(3)}
        with self.assertRaises(loop.BenchError):
            loop.stitched(before, {"time": np.array([0.0, 1e-9]), "v(a)": np.zeros(2)}, 3e-9)
        with self.assertRaises(loop.BenchError):
            loop.stitched(before, {"time": np.array([0.0, 1e-9]), "v(b)": np.zeros(2)}, 2e-9)

    def test_fsm_restarts_only_when_idle(self):
        t = np.linspace(0, 100e-9, 1001)
        low = np.zeros_like(t)
        pulse = np.where((t > 70e-9) & (t < 90e-9), 1.8, 0.0)
        early = np.where(t < 50e-9, 1.8, 0.0)
        self.assertTrue(loop.fsm_reset_state({"time": t, "v(boost_en)": early, "v(comp_hi)": low}, 1.8, 100e-9))
        self.assertFalse(loop.fsm_reset_state({"time": t, "v(boost_en)": pulse, "v(comp_hi)": low}, 1.8, 100e-9))
        self.assertFalse(loop.fsm_reset_state({"time": t, "v(boost_en)": low, "v(comp_hi)": pulse}, 1.8, 100e-9))


class LockRun(unittest.TestCase):
    def test_run_too_short_shows_no_lock(self):
        period = 22 / 1.1e9
        edges = np.cumsum([period * 1.01] * 30 + [period] * 39)
        self.assertIsNone(measure.lock_time(edges, 22, 1.1e9, 500e3, 0.0, 40))
        edges = np.cumsum([period * 1.01] * 30 + [period] * 41)
        self.assertAlmostEqual(measure.lock_time(edges, 22, 1.1e9, 500e3, 0.0, 40), 30 * period * 1.01, delta=1e-15)


class StepLength(unittest.TestCase):
    T = 1 / 50e6

    def phase_record(self, undershoot, cycles):
        """A phase step of -419 ps from -5.7 ps that rings back once and undershoots by the given share."""
        k = np.arange(cycles)
        offsets = -5.7e-12 - 419e-12 * np.exp(-k / 6.0) * np.cos(k / 7.0)
        offsets[k > 40] = -5.7e-12 - undershoot * 419e-12 * np.exp(-(k[k > 40] - 40) / 40.0)
        ref = self.T * np.arange(cycles + 21)
        fb = ref[:-1] + np.concatenate((np.full(20, -5.7e-12), offsets))
        return ref, fb

    def test_cap_is_twice_the_model_and_never_below_the_plan(self):
        self.assertEqual(loop.step_cycles(0.670e-6), 44)
        self.assertEqual(loop.step_cap_cycles(0.670e-6), 69)
        self.assertEqual(loop.step_cap_cycles(0.0), loop.step_cycles(0.0))

    def test_unsettled_phase_step_keeps_its_overshoot(self):
        ref, fb = self.phase_record(0.028, 44)
        figures = loop.phase_figures(ref, fb, 419e-12, ref[20], -5.7e-12)
        self.assertIsNone(figures["settle"])
        self.assertIn("before settling", figures["unsettled"])
        self.assertGreater(figures["overshoot"], 0)
        self.assertFalse(loop.settled_before(figures, fb[-1]))

    def test_settled_needs_the_tail_in_band(self):
        ref, fb = self.phase_record(0.028, 80)
        figures = loop.phase_figures(ref, fb, 419e-12, ref[20], -5.7e-12)
        self.assertIsNotNone(figures["settle"])
        self.assertTrue(loop.settled_before(figures, fb[-1]))
        settled_at = figures["event"] + figures["settle"]
        self.assertFalse(loop.settled_before(figures, settled_at + self.T))
        self.assertTrue(loop.settled_before(figures, settled_at + loop.STEP_TAIL * self.T))


if __name__ == "__main__":
    unittest.main()
