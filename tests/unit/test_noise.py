import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import noise_measure as nm  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import phase_noise  # noqa: E402

T = 1e-9


def kicked_edges(steps, kick_cycles, count, tone=0.0, tone_cycles=400.0, phase=0.37):
    """Rising edges of a clock of period T whose timeline moves by steps[k] at kick k (in the middle of a period),
    with a slow phase modulation tone of amplitude tone seconds."""
    n = np.arange(count)
    edges = n * T + tone * np.sin(2 * np.pi * n / tone_cycles)
    kicks = (np.asarray(kick_cycles) + phase) * T
    for step, kick in zip(steps, kicks):
        edges[edges > kick] += step
    return edges, kicks


class KickShifts(unittest.TestCase):
    def test_known_steps(self):
        steps = [-1.6e-12, 0.8e-12, -4.4e-12, 2.0e-12]
        edges, kicks = kicked_edges(steps, [8, 15, 22, 29], 40)
        np.testing.assert_allclose(nm.kick_shifts(edges, kicks, 3), steps, rtol=1e-6, atol=1e-18)

    def test_steps_under_a_tone_of_known_phase_modulation(self):
        # a 2 ps tone over 400 periods bends each 7-period window by far less than the steps
        steps = [1.0e-12, -1.0e-12, 3.0e-12]
        edges, kicks = kicked_edges(steps, [8, 15, 22], 32, tone=2e-12)
        np.testing.assert_allclose(nm.kick_shifts(edges, kicks, 3), steps, rtol=0.01)

    def test_factor_and_sign(self):
        edges, kicks = kicked_edges([2e-12], [8], 16)
        shift = nm.kick_shifts(edges, kicks, 3)[0]
        self.assertAlmostEqual(shift / 2e-12, 1.0, places=6)
        self.assertGreater(shift, 0)

    def test_garbled_edges_fail(self):
        edges, kicks = kicked_edges([1e-12], [8], 16)
        with self.assertRaises(MeasureError):
            nm.kick_shifts(edges[::-1], kicks, 3)
        with self.assertRaises(MeasureError):
            nm.kick_shifts(edges[:10], kicks, 3)
        with self.assertRaises(MeasureError):
            nm.kick_shifts(np.where(np.arange(16) == 5, np.nan, edges), kicks, 3)

    def test_phases(self):
        edges, kicks = kicked_edges([0.0, 0.0], [8, 15], 20, phase=0.25)
        np.testing.assert_allclose(nm.kick_phases(edges, kicks), [0.25, 0.25])
        with self.assertRaises(MeasureError):
            nm.kick_phases(edges, [-T])


class Isf(unittest.TestCase):
    def test_known_answer_and_sign(self):
        # edges 1 ps earlier after 5 fC: the phase advanced by 2 pi 1e-12 / T
        gamma = nm.isf([-1e-12], [5e-15], T)[0]
        self.assertAlmostEqual(gamma / (2 * np.pi * 1e-12 / T / 5e-15), 1.0, places=9)
        self.assertGreater(gamma, 0)
        self.assertLess(nm.isf([-1e-12], [-5e-15], T)[0], 0)

    def test_no_charge_fails(self):
        with self.assertRaises(MeasureError):
            nm.isf([1e-12], [0.0], T)

    def test_periodic_wraps(self):
        values = nm.periodic([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.3, 0.95, 1.3])
        np.testing.assert_allclose(values, [1.5, 2.0, 1.75, 2.0])
        with self.assertRaises(MeasureError):
            nm.periodic([0.2, 1.2], [1.0, 2.0], [0.5])


def noise_raw(f, leaves, total_factor=1.0):
    raw = {"frequency": np.asarray(f, dtype=float)}
    raw.update({f"v({name})": np.asarray(v, dtype=float) for name, v in leaves.items()})
    total = np.sqrt(sum(np.asarray(v) ** 2 for v in leaves.values()))
    raw["onoise.m.xa.m1.msky130_fd_pr__nfet_01v8"] = total
    raw["onoise_spectrum"] = total * total_factor
    return raw


class Generators(unittest.TestCase):
    leaves = {"onoise.m.xa.m1.msky130_fd_pr__nfet_01v8.id": [3e-12, 3e-12],
              "onoise.m.xa.m1.msky130_fd_pr__nfet_01v8.1overf": [4e-12, 4e-13]}

    def test_leaves_only(self):
        f, gens = nm.noise_generators(noise_raw([1e3, 1e5], self.leaves))
        self.assertEqual(sorted(gens), sorted(self.leaves))
        np.testing.assert_allclose(f, [1e3, 1e5])
        self.assertTrue(nm.is_flicker("onoise.m.xa.m1.msky130_fd_pr__nfet_01v8.1overf"))
        self.assertFalse(nm.is_flicker("onoise_r.xvi.xr1.rend1_thermal"))
        self.assertEqual(nm.device_of("onoise.m.xring.xmp1.msky130_fd_pr__pfet_01v8_lvt.id"), "xring.xmp1")

    def test_total_that_does_not_add_up_fails(self):
        with self.assertRaises(MeasureError):
            nm.noise_generators(noise_raw([1e3, 1e5], self.leaves, total_factor=2.0))

    def test_garbled_fails(self):
        raw = noise_raw([1e3, 1e5], self.leaves)
        del raw["frequency"]
        with self.assertRaises(MeasureError):
            nm.noise_generators(raw)
        raw = noise_raw([1e3, 1e5], {"onoise.m.xa.m1.msky130_fd_pr__nfet_01v8.id": [3e-12, -1.0]})
        with self.assertRaises(MeasureError):
            nm.noise_generators(raw)

    def test_nan_generator_is_named_not_added(self):
        raw = noise_raw([1e3, 1e5], self.leaves)
        raw["v(onoise.m.xb.m2.msky130_fd_pr__nfet_01v8.id)"] = np.array([np.nan, np.nan])
        unknown = set()
        _, gens = nm.noise_generators(raw, unknown)
        self.assertEqual(unknown, {"onoise.m.xb.m2.msky130_fd_pr__nfet_01v8.id"})
        self.assertEqual(sorted(gens), sorted(self.leaves))
        with self.assertRaises(MeasureError):
            nm.noise_generators(raw)

    def test_signs(self):
        a = np.zeros((4, 3, 2))
        a[:, 0] = 2.0
        a[:, 2] = 2.0
        np.testing.assert_array_equal(nm.node_signs(a), [1, 0, -1])
        a[:, 2] = 0.0
        np.testing.assert_array_equal(nm.node_signs(a), [1, 0, 0])


NETLIST = """* test
.subckt inv in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=1
XR1 in mid vss sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
Cw1 mid vss 2f m=1
.ends
"""


class Leaves(unittest.TestCase):
    def test_flatten(self):
        ports, body = nm.subckt(NETLIST, "inv")
        self.assertEqual(ports, ["in", "out", "vdd", "vss"])
        lines, nets = nm.flatten(ports, body, {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}, "t")
        self.assertTrue(lines[0].startswith("XMP_t b a vdd vdd sky130_fd_pr__pfet_01v8"))
        self.assertIn("ad='int((nf+1)/2) * W/nf * 0.29'", lines[0])
        self.assertEqual(nets["mid"], "t_mid")
        self.assertEqual(lines[2], "Cw1_t t_mid 0 2f m=1")

    def test_twins(self):
        keys = {"sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1": 0}
        with tempfile.TemporaryDirectory():
            lines, _ = noise.held_leaf(NETLIST, "inv", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}, "t",
                                       {0: 5.0e4}, keys)
        self.assertIn("rn_XR1_t a t_mid 50000", lines)
        self.assertIn("rm_XR1_t a t_mid -50000 noisy=0", lines)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            nm.subckt(NETLIST, "nand")
        with self.assertRaises(MeasureError):
            nm.subckt(NETLIST.replace(".ends", ""), "inv")
        ports, body = nm.subckt(NETLIST, "inv")
        with self.assertRaises(MeasureError):
            nm.flatten(ports, body, {"in": "a"}, "t")
        with self.assertRaises(MeasureError):
            nm.element_nodes("Q1 a b c model")


class Crossings(unittest.TestCase):
    def test_chain(self):
        t = np.linspace(0, 1e-9, 1001)
        # a rises through 0.9 V at 300 ps (9 V/ns), b falls through it at 400 ps (18 V/ns)
        a = np.clip((t - 200e-12) * 9e9, 0, 1.8)
        b = 1.8 - np.clip((t - 350e-12) * 18e9, 0, 1.8)
        crossed = nm.chain_crossings(t, {"a": a, "b": b}, ["a", "b"], 410e-12)
        self.assertAlmostEqual(crossed["a"][0] / 300e-12, 1.0, places=4)
        self.assertAlmostEqual(crossed["b"][0] / 400e-12, 1.0, places=4)
        self.assertAlmostEqual(crossed["a"][1] / 9e9, 1.0, places=6)
        self.assertAlmostEqual(crossed["b"][1] / 18e9, 1.0, places=6)
        self.assertAlmostEqual(crossed["b"][2], 1.8)

    def test_flat_node_fails(self):
        t = np.linspace(0, 1e-9, 11)
        with self.assertRaises(MeasureError):
            nm.chain_crossings(t, {"a": np.ones(11)}, ["a"], 1e-9)


class PhaseNoise(unittest.TestCase):
    f = np.geomspace(1e3, 2e9, 60)

    def test_white_phase_integrates_to_known_jitter(self):
        f = np.geomspace(1e4, 25e6, 50)
        s = np.full(f.size, 1e-12)
        expected = math.sqrt(1e-12 * (25e6 - 1e4)) / (2 * math.pi * 1.1e9)
        self.assertAlmostEqual(phase_noise.jitter_s(f, s, 1.1e9) / expected, 1.0, places=4)
        self.assertAlmostEqual(phase_noise.jitter_s(f, 4 * s, 1.1e9) / expected, 2.0, places=4)

    def test_jitter_garbled_fails(self):
        f = np.geomspace(1e4, 25e6, 50)
        for s in (np.full(f.size, -1e-12), np.full(f.size, np.nan)):
            with self.assertRaises(phase_noise.NoiseError):
                phase_noise.jitter_s(f, s, 1.1e9)
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.jitter_s(f[:10], np.ones(10), 1.1e9)

    def test_white_current_into_a_node(self):
        # a white source: mean(gamma)^2 + var(gamma) = mean(gamma^2), whatever the sign of gamma
        gamma = np.array([[1e12], [-3e12], [2e12], [4e12]])
        amplitude = np.full((4, 1, self.f.size), 1e-11)
        s = phase_noise.oscillator(self.f, gamma, amplitude, 1.1e9)
        expected = np.mean(gamma ** 2) * 1e-22 / (2 * np.pi * self.f) ** 2
        np.testing.assert_allclose(s, expected, rtol=1e-9)
        s_neg = phase_noise.oscillator(self.f, -gamma, amplitude, 1.1e9)
        np.testing.assert_allclose(s_neg, s)

    def test_slow_current_follows_the_mean_sensitivity(self):
        # a current only at low frequencies: the cycle's mean of gamma acts, its variance does not
        gamma = np.array([[1e12], [3e12]])
        amplitude = np.zeros((2, 1, self.f.size))
        amplitude[:, 0, self.f < 1e6] = 1e-10
        s = phase_noise.oscillator(self.f, gamma, amplitude, 1.1e9)
        low = self.f < 1e6
        np.testing.assert_allclose(s[low], (2e12 * 1e-10) ** 2 / (2 * np.pi * self.f[low]) ** 2, rtol=1e-9)
        self.assertTrue(np.all(s[~low] == 0))

    def test_opposite_nodes_of_one_device_cancel_in_the_mean(self):
        gamma = np.array([[2e12, 2e12], [2e12, 2e12]]) * np.array([1, -1])
        amplitude = np.full((2, 2, self.f.size), 1e-11)
        self.assertTrue(np.all(phase_noise.oscillator(self.f, gamma, amplitude, 1.1e9) == 0))

    def test_oscillator_garbled_fails(self):
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.oscillator(self.f, np.ones((2, 1)), np.ones((2, 1, 3)), 1.1e9)
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.oscillator(self.f, np.ones((2, 1)), -np.ones((2, 1, self.f.size)), 1.1e9)

    def test_gated_white_and_slow(self):
        grid = np.geomspace(1e3, 2e9, 200)
        f = np.array([1e4, 1e6, 1e7])
        white = phase_noise.gated(f, grid, np.full(grid.size, 1e-22), 0.013, 50e6)
        np.testing.assert_allclose(white, 0.013 * 1e-22, rtol=0.02)
        slow = np.where(grid < 2e7, 1e-22, 1e-40)
        np.testing.assert_allclose(phase_noise.gated(f, grid, slow, 0.013, 50e6), 0.013 ** 2 * 1e-22, rtol=0.01)
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.gated(f, grid, slow, 0.0, 50e6)

    def test_edge_jitter(self):
        # white: (S/2) window / I^2 spread over half the edge rate; slow: i window / I
        s = phase_noise.edge_jitter(np.array([1e5]), 2e-22, np.array([1e-24]), 100e-6, 50e-12, 50e6)
        variance = 0.5 * 2e-22 * 50e-12 / 100e-6 ** 2
        self.assertAlmostEqual(s[0] / (variance / 25e6 + 1e-24 * (50e-12 / 100e-6) ** 2), 1.0, places=9)
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.edge_jitter(np.array([1e5]), 2e-22, np.array([0.0]), -1.0, 50e-12, 50e6)

    def test_reference(self):
        self.assertAlmostEqual(phase_noise.l_dbc(phase_noise.reference(np.array([1e4])))[0], -135.0, places=6)
        self.assertAlmostEqual(phase_noise.l_dbc(phase_noise.reference(np.array([1e9])))[0], -150.0, places=3)
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.reference(np.array([1e4]), l10k_dbc=-160)

    def test_shaping(self):
        f = np.array([1e5, 1e7])
        transfer = np.array([1.0, 0.0])
        out = phase_noise.shaped(f, transfer, 22, 50e6, {"osc": ("oscillator", np.ones(2)),
                                                          "ref": ("input", np.ones(2)),
                                                          "out": ("output", np.ones(2))})
        np.testing.assert_allclose(out["osc"], [0.0, 1.0])
        np.testing.assert_allclose(out["ref"], [484.0, 0.0])
        np.testing.assert_allclose(out["out"], [(2 * np.pi * 1.1e9) ** 2] * 2)
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.shaped(f, transfer, 22, 50e6, {"x": ("elsewhere", np.ones(2))})

    def test_flicker_corner(self):
        f = np.geomspace(1e3, 1e8, 51)
        corner = 3e5
        self.assertAlmostEqual(phase_noise.flicker_corner(f, corner / f ** 3, 1 / f ** 2) / corner, 1.0, places=6)
        self.assertTrue(math.isnan(phase_noise.flicker_corner(f, 1e-9 / f ** 3, 1 / f ** 2)))


class KickPlan(unittest.TestCase):
    def test_plan(self):
        plan = noise.kick_plan()
        self.assertEqual(len(plan), 3 * noise.RING_PHASES + noise.ICTL_PHASES + 1)
        self.assertEqual(plan[-1][:2], plan[0][:2])
        self.assertEqual(plan[-1][2], -plan[0][2])
        self.assertAlmostEqual(sum(q for _, _, q in plan[:-1]) / noise.Q_RING, 0.0, delta=2 + 2 * noise.Q_ICTL / noise.Q_RING)
        self.assertTrue(all(0 < phase < 1 for _, phase, _ in plan))

    def test_triangles_carry_the_charge(self):
        plan = [("ring1", 0.1, 5e-15), ("ring1", 0.2, -5e-15)]
        line = noise.kick_sources(plan, [1e-9, 3e-9])
        numbers = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
        t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
        self.assertAlmostEqual(np.trapezoid(i[t < 2e-9], t[t < 2e-9]) / 5e-15, 1.0, places=6)
        self.assertAlmostEqual(np.trapezoid(i[t > 2e-9], t[t > 2e-9]) / -5e-15, 1.0, places=6)
        self.assertTrue(line.startswith("ik_ring1 0 ring1 "))


class State(unittest.TestCase):
    def test_state_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            nodes = "\n".join(f".ic v(xring.n{k}) = {0.1 * k}" for k in range(12))
            Path(folder, "state.ic").write_text(f"* state\n.ic v(vdd) = 1.8\n{nodes}\n.ic v(xdiv.xcnt.q) = 1\n")
            text = noise.state(folder, drop=("xdiv.xcnt.",))
            self.assertIn(".ic v(xring.n3)=0.3", text)
            self.assertNotIn("vdd", text)
            self.assertNotIn("xcnt", text)
            Path(folder, "state.ic").write_text(f"{nodes}\n.ic v(ring1) = nan\n")
            with self.assertRaises(noise.BenchError):
                noise.state(folder)


class Worst(unittest.TestCase):
    def test_the_larger_in_both_orders(self):
        self.assertEqual(nm.worst({14: 2.5e-12, 22: 3.1e-12}), (22, 3.1e-12))
        self.assertEqual(nm.worst({22: 3.1e-12, 14: 2.5e-12}), (22, 3.1e-12))
        self.assertEqual(nm.worst({14: 3.1e-12, 22: 2.5e-12}), (14, 3.1e-12))
        self.assertEqual(nm.worst({22: 2.5e-12, 14: 3.1e-12}), (14, 3.1e-12))

    def test_factor_and_a_middle_point(self):
        # a factor of 2 on one point moves the worst to it; the worst need not be at an end
        self.assertEqual(nm.worst({14: 2.0, 18: 1.5, 22: 1.9}), (14, 2.0))
        self.assertEqual(nm.worst({14: 2.0, 18: 3.0, 22: 1.9}), (18, 3.0))
        self.assertEqual(nm.worst({14: 1.0, 22: 1.0}), (14, 1.0))

    def test_garbled_figures_fail(self):
        for figures in ({}, {14: float("nan"), 22: 1.0}, {14: -1e-12, 22: 1e-12}, {14: float("inf")},
                        {14: "2.5", 22: 1.0}, {14: None}, {14: True}, [(14, 1.0)]):
            with self.assertRaises(MeasureError, msg=repr(figures)):
                nm.worst(figures)


class LockPoints(unittest.TestCase):
    def test_lists_and_ranges(self):
        self.assertEqual(nm.lock_points("14,22", 14, 22), [14, 22])
        self.assertEqual(nm.lock_points("14-22", 14, 22), list(range(14, 23)))
        self.assertEqual(nm.lock_points("18", 14, 22), [18])
        self.assertEqual(noise.arguments([])[1], [14, 22])
        self.assertEqual(noise.arguments(["--points", "14-22"])[1], list(range(14, 23)))

    def test_garbled_points_fail(self):
        for text in ("", "14,", "22-14", "13,22", "14,23", "22,14", "14,14", "a", "14;22", "-14"):
            with self.assertRaises(MeasureError, msg=text):
                nm.lock_points(text, 14, 22)


class SweepTable(unittest.TestCase):
    def test_rows_in_ps(self):
        result = {"band": 6, "code": 6, "vctrl": 0.9, "f_osc": 1.0984e9, "jitter_s": 2.73e-12,
                  "jitter": {"ring": 0.72e-12, "vi": 2.33e-12}}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.md"
            noise.write_sweep(path, "tt", {14: dict(result, jitter_s=2.0e-12), 22: result}, 22)
            lines = path.read_text().splitlines()
        self.assertIn("worst N = 22", lines[0])
        self.assertEqual(lines[2], "| N | f_out (MHz) | band | code | vctrl (V) | f_osc (MHz) | total | ring | vi |")
        self.assertEqual(lines[4], "| 14 | 700 | 6 | 6 | 0.9000 | 1098.40 | 2.000 | 0.720 | 2.330 |")
        self.assertEqual(lines[5], "| 22 | 1100 | 6 | 6 | 0.9000 | 1098.40 | 2.730 | 0.720 | 2.330 |")


if __name__ == "__main__":
    unittest.main()
