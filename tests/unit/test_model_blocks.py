import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model import blocks  # noqa: E402

SHARES = (0.2222, 0.4722, 0.7222)


def pump_text(up=37e-6, dn=37e-6, leaks=(-2e-9, 5e-9, 1e-9, 0.5e-9, -1e-9), droop=0.9):
    """Each code at VC_MID, code 7 also at VC_LO and VC_HI, where the currents droop by droop."""
    points = [(code, 0.4722, 1.0) for code in blocks.PUMP_CODES] + [(7, 0.2222, 1.0), (7, 0.7222, droop)]
    lines = []
    for (code, share, factor), leak in zip(points, leaks):
        scale = (8 + code) / 15 * factor
        lines.append(f"pump code {code} share {share} up {up * scale:.6g} dn {-dn * scale:.6g} leak {leak:.4g} "
                     f"wup 2.1e-10 wdn 1.9e-10 delay 1.5e-10 icopy {-up * scale / 4:.6g}")
    lines.append("filter r 15800 c12 1.785e-11 c2 8.5e-13")
    lines.append("filter boost 0.2222 9800 0.4722 10100 0.7222 10900")
    lines.append("filter pump output 4.7e-14")
    return "\n".join(lines) + "\n"


def vco_text():
    lines = ["taps 0.2222 0.3889 0.4722 0.5556 0.7222"]
    shares = [0.2222, 0.3056, 0.3889, 0.4722, 0.5556, 0.6389, 0.7222]
    for band in range(8):
        for point, share in enumerate(shares):
            lines.append(f"band {band} point {point} share {share} f {(600 + 100 * band + 300 * share) * 1e6:.6g}")
    return "\n".join(lines) + "\n"


class Pump(unittest.TestCase):
    def test_known_answer(self):
        found = blocks.parse_pump(pump_text(up=40e-6, dn=36e-6))
        k = blocks.PUMP_CODES.index(7)
        self.assertAlmostEqual(found["up"][k, 1] * 1e6, 40.0, places=3)
        self.assertAlmostEqual(found["dn"][k, 1] * 1e6, 36.0, places=3)
        self.assertAlmostEqual(found["c1"] * 1e12, 17.0, places=6)
        self.assertAlmostEqual(found["t_reset"] * 1e12, 200.0, places=6)
        self.assertAlmostEqual(found["icopy"][k] * 1e6, 10.0, places=3)
        # code 15 at VC_HI takes code 7's droop there
        self.assertAlmostEqual(found["up"][2, 2] * 1e6, 40.0 * 23 / 15 * 0.9, places=3)
        self.assertEqual(found["r_boost"], [9800.0, 10100.0, 10900.0])
        self.assertEqual(found["r_boost_shares"], [0.2222, 0.4722, 0.7222])
        self.assertAlmostEqual(found["c_pump"] * 1e15, 47.0, places=6)

    def test_worst_leakage_in_both_orders(self):
        self.assertAlmostEqual(blocks.parse_pump(pump_text(leaks=(-2e-9, 5e-9, 1e-9, 0, 0)))["leak"], 5e-9)
        self.assertAlmostEqual(blocks.parse_pump(pump_text(leaks=(5e-9, -7e-9, 1e-9, 0, 0)))["leak"], -7e-9)

    def test_swapped_sign_or_missing_point_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.parse_pump(pump_text(up=-37e-6))
        with self.assertRaises(blocks.BlockError):
            blocks.parse_pump("\n".join(pump_text().splitlines()[1:]))
        with self.assertRaises(blocks.BlockError):
            blocks.parse_pump(pump_text().replace("filter r", "filter x"))

    def test_pump_output_capacitance_missing_or_garbled_fails(self):
        for bad in (pump_text().replace("filter pump output", "filter pump outlet"),
                    pump_text().replace("4.7e-14", "-4.7e-14"), pump_text().replace("4.7e-14", "4.7e-12")):
            with self.assertRaises(blocks.BlockError):
                blocks.parse_pump(bad)

    def test_boost_r_missing_or_above_r_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.parse_pump(pump_text().replace("filter boost", "filter bust"))
        with self.assertRaises(blocks.BlockError):
            blocks.parse_pump(pump_text().replace("10900", "16900"))
        with self.assertRaises(blocks.BlockError):
            blocks.parse_pump(pump_text().replace("10100", "-10100"))


class Load(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(blocks.parse_load("load c 2.8e-13 low 2.9e-13\n") * 1e15, 280.0, places=6)

    def test_missing_negative_or_frequency_dependent_fails(self):
        for bad in ("", "load c -2.8e-13 low -2.8e-13\n", "load c 2.8e-13 low 5.6e-13\n", "load c 2.8e-13\n"):
            with self.assertRaises(blocks.BlockError):
                blocks.parse_load(bad)


class Oscillator(unittest.TestCase):
    def test_known_answer(self):
        taps, vctrl, table = blocks.parse_vco(vco_text(), 1.8)
        self.assertAlmostEqual(taps["mid"], 0.4722)
        self.assertAlmostEqual(vctrl[-1], 0.7222 * 1.8)
        self.assertAlmostEqual(table[7][0] / 1e6, 1300 + 300 * 0.2222, places=3)

    def test_a_dead_point_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.parse_vco(vco_text().replace("point 3 share 0.4722 f 9", "point 3 share 0.4722 f -9"), 1.8)
        with self.assertRaises(blocks.BlockError):
            blocks.parse_vco(vco_text().replace("taps", "tips"), 1.8)


class Controller(unittest.TestCase):
    def test_steady_current_is_kp_times_the_mean_error(self):
        errors = [1e-9] * 30
        grid = np.arange(blocks.T0, blocks.T0 + 30 * blocks.T_REF, 0.1e-9)
        reference = 37e-6
        current = blocks.controller_current(grid, errors,
                                            (0.0, 1.25, 2.0, 15e-9, 10e-9, 20e-9, 0.0, 0.0, reference, 0.0, 1.0))
        last = grid > grid[-1] - blocks.T_REF
        self.assertAlmostEqual(np.mean(current[last]) / (1.25 * reference * 1e-9 / blocks.T_REF), 1.0, delta=0.02)
        negative = blocks.controller_current(grid, [-e for e in errors],
                                             (0.0, 1.25, 2.0, 15e-9, 10e-9, 20e-9, 0.0, 0.0, reference, 0.0, 1.0))
        self.assertAlmostEqual(np.mean(negative[last]), -np.mean(current[last]), delta=1e-9)

    def test_switch_turns_on_after_its_delay_and_off_after_its_own(self):
        errors = [1e-9] * 30
        grid = np.arange(blocks.T0, blocks.T0 + 30 * blocks.T_REF, 0.1e-9)
        reference = 37e-6
        t_on, t_off = blocks.T0 + 5 * blocks.T_REF, blocks.T0 + 20 * blocks.T_REF
        always = blocks.controller_current(grid, errors, (0.0, 1.25, 2.0, 15e-9, 10e-9, 5e-9, 0.0, 0.0, reference,
                                                          0.0, 1.0))
        gated = blocks.controller_current(grid, errors, (0.0, 1.25, 2.0, 15e-9, 10e-9, 5e-9, 8e-9, 50e-9, reference,
                                                         t_on, t_off))
        self.assertTrue(np.all(gated[grid < t_on + 50e-9] == 0.0))
        settled = (grid > t_on + 90e-9) & (grid < t_off + 8e-9)
        self.assertAlmostEqual(np.mean(gated[settled]) / np.mean(always[settled]), 1.0, delta=1e-3)
        # off 8 ns after boost_en falls, within 5 ns
        index = np.searchsorted(grid, t_off + 8e-9 + 5e-9)
        self.assertAlmostEqual(gated[index] / always[index], math.exp(-1), delta=0.02)
        self.assertLess(abs(gated[-1]), 1e-3 * abs(always[-1]))

    def test_idle_current_known_answer_and_garbled(self):
        text = "idle 0.2222 3.1e-06 0.4722 1e-07 0.7222 -2.9e-06\n"
        vctrl, idle = blocks.parse_idle(text, 1.8, 36e-6)
        self.assertAlmostEqual(vctrl[0], 0.2222 * 1.8)
        self.assertAlmostEqual(idle[0] * 1e6, 3.0)
        self.assertAlmostEqual(idle[1], 0.0)
        self.assertAlmostEqual(idle[2] * 1e6, -3.0)
        for bad in (text.replace("idle", "idel"), text.replace("0.7222", "0.1222"),
                    text.replace("-2.9e-06", "-2.9e-05"), text.replace("0.4722", "0.4000")):
            with self.assertRaises(blocks.BlockError):
                blocks.parse_idle(bad, 1.8, 36e-6)

    def test_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(blocks.BlockError):
                blocks.parse_control("bound hi 1e-4 lo -1e-4\n", Path(folder) / "none.txt", 1.8)
            with self.assertRaises(blocks.BlockError):
                blocks.parse_control("", Path(folder) / "none.txt", 1.8)


class Measure(unittest.TestCase):
    def test_missing_header_or_environment_fails(self):
        from model.parameters import ParameterError, measure
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ParameterError):
                measure(folder, header=Path(folder) / "none.spice", netlist=Path(folder) / "none.spice", vdd=1.8)
            saved = {key: os.environ.pop(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                     if key in os.environ}
            try:
                with self.assertRaises(ParameterError):
                    measure(folder)
            finally:
                os.environ.update(saved)


class Decks(unittest.TestCase):
    def test_operating_points_stay_out_of_the_transients(self):
        # the filter and the V/I's bound and idle points are read in the load deck alone
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = Path(folder) / "h.spice", Path(folder) / "n.spice"
            decks = blocks.write_all(folder, header, netlist)
            control, pump, load = ((Path(decks[name]) / "run.sp").read_text() for name in ("control", "pump", "load"))
            vco = [(Path(d) / "run.sp").read_text() for d in decks["vco"]]
        # the oscillator's bands two to a deck, every band once
        self.assertEqual([text.count(f"foreach b {bands}\n") for text, bands in zip(vco, ("0 1", "2 3", "4 5", "6 7"))],
                         [1, 1, 1, 1])
        self.assertNotIn("@", "".join(vco))
        self.assertEqual(control.count(" ctrl_vi\n"), 1)
        self.assertNotIn(" lf\n", pump)
        self.assertEqual(load.count(" lf\n"), 4)
        self.assertEqual(load.count(" ctrl_vi\n"), 5)
        for text in ("echo \"bound hi", "echo \"idle 0.2222", "echo \"filter r", "echo \"filter boost 0.2222",
                     "echo \"load c"):
            self.assertIn(text, load)
        self.assertIn("echo \"filter pump output", pump)
        self.assertNotIn("@", control + pump + load)


class Bench(unittest.TestCase):
    def test_script_steps_to_a_number_or_an_expression(self):
        from model import cosim
        for other in (21, "plant.params.step_target(band, 22)"):
            steps = model_bench.script(22, other)
            self.assertIn(("write", cosim.ADDR["ndiv"], other, "other"), steps)
            marks = [step[1] for step in steps if step[0] == "mark"]
            self.assertEqual(marks, ["closed", "locked", "step_on", "settled_off", "step_off"])

    def test_worst_in_both_orders(self):
        self.assertEqual(model_bench.worst([(14, 1.0), (15, 2.0)], max), (15, 2.0))
        self.assertEqual(model_bench.worst([(14, 2.0), (15, 1.0)], max), (14, 2.0))
        self.assertEqual(model_bench.worst([(14, 2.0), (15, 1.0)], min), (15, 1.0))
        self.assertEqual(model_bench.worst([(14, 1.0), (15, 2.0)], min), (14, 1.0))
        with self.assertRaises(model_bench.BenchError):
            model_bench.worst([], max)
        with self.assertRaises(model_bench.BenchError):
            model_bench.worst([(14, float("nan"))], max)

    def test_lock_time_from_a_trace(self):
        # N 22 -> 21 written at cycle 10; the feedback frequency falls from 1100 to 1050 MHz in 20 cycles
        cycles = np.arange(80)
        period = blocks.T_REF
        ratio = np.where(cycles < 11, 22, 21)
        edges, t = [], 0.0
        for c in cycles:
            f = 1100e6 if c < 11 else 1050e6 + 50e6 * max(0.0, 1 - (c - 11) / 20)
            t = c * period + 1e-12
            edges.append(1e-12)
        trace = {"cycle": cycles, "p": ratio // 2, "s": ratio % 2,
                 "fb_edge_0": np.array(edges), "fb_edge_1": np.full(80, np.nan)}
        # equal spacing: N/T_fb is N f_ref, so the new ratio settles at once
        self.assertEqual(model_bench.lock_time(trace, 10, 21, cycles=60), 0.0)
        # the edge of cycle 20 comes 2 ns late: periods 19-20 and 20-21 are outside 500 kHz
        trace["fb_edge_0"] = trace["fb_edge_0"].copy()
        trace["fb_edge_0"][20] += 2e-9
        self.assertAlmostEqual(model_bench.lock_time(trace, 10, 21, cycles=60), 10 * period + 1e-12, delta=1e-12)
        with self.assertRaises(model_bench.BenchError):
            model_bench.lock_time(trace, 10, 19, cycles=60)


if __name__ == "__main__":
    unittest.main()
