import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "kit"))
import check_model  # noqa: E402
import make_model_pkg  # noqa: E402
from model import constants  # noqa: E402

PERIOD = check_model.PERIOD
F_REF = constants.F_REF
BIAS, SEARCH, TRIM, CLOSE, TRACK = (1 << 5 | 16, 2 << 5 | 16, 3 << 5 | 16, 4 << 5 | 16, 5 << 5)


def synthetic_run(ndiv=22, other=21, slow=0.0):
    """A start-up and an N step with known times: bias from 5, close at 10, lock at 50, NDIV written for cycle
    60, P and S new at 61, lock low from 63, back at 100. FBCLK runs at N f_ref except for the periods given:
    2 MHz low for the first 5 periods after the close and, after the step, 3 MHz off for `slow` us."""
    cycles = np.arange(130)
    table = {name: np.zeros(cycles.size, dtype=int) for name in check_model.COLUMNS}
    table["cycle"] = cycles
    status = np.zeros(cycles.size, dtype=int)
    status[5:] = BIAS
    status[7:] = SEARCH
    status[8:] = TRIM
    status[10:] = CLOSE
    status[26:] = TRACK
    table["cp_en"][10:] = 1
    table["lock"][50:63] = 1
    table["lock"][100:] = 1
    status |= table["lock"]
    table["status"] = status
    table["band"][:] = 4
    table["icp"][:] = 9
    ratio = np.where(cycles < 61, ndiv, other)
    table["p"] = ratio // 2
    table["s"] = ratio % 2
    edges, t = [], 0.3e-9
    while t < cycles.size * PERIOD:
        edges.append(t)
        cycle = int(t / PERIOD)
        n = ratio[max(cycle, 0)]
        f = n * F_REF
        if 10 <= cycle < 15:
            f -= 2e6
        if 61 <= cycle and t < 61 * PERIOD + slow * 1e-6:
            f -= 3e6
        t += n / f
    return {"table": table, "edges": np.array(edges), "step": 60}


class Figures(unittest.TestCase):
    def test_known_times(self):
        found = check_model.figures(synthetic_run(slow=0.5), 22, 21)
        times = found["times"]
        self.assertAlmostEqual(times["lock_from_cold_us"], 45 * PERIOD * 1e6)
        self.assertAlmostEqual(times["close_to_lock_us"], 40 * PERIOD * 1e6)
        self.assertAlmostEqual(times["step_relock_us"], 40 * PERIOD * 1e6)
        # the last slow period closes within one period after 0.5 us
        self.assertGreater(times["step_settle_us"], 0.5)
        self.assertLess(times["step_settle_us"], 0.5 + 1.1 * PERIOD * 1e6)
        self.assertGreater(times["settle_after_close_us"], 4 * PERIOD * 1e6)
        self.assertLess(times["settle_after_close_us"], 6 * PERIOD * 1e6)
        self.assertEqual((found["band"], found["code"]), (4, 9))

    def test_longer_tail_reads_longer(self):
        short = check_model.figures(synthetic_run(slow=0.4), 22, 21)["times"]["step_settle_us"]
        long = check_model.figures(synthetic_run(slow=0.8), 22, 21)["times"]["step_settle_us"]
        self.assertAlmostEqual(long / short, 2.0, delta=0.15)

    def test_status_sequence(self):
        sequence = check_model.figures(synthetic_run(), 22, 21)["status"]
        self.assertEqual([value for _, value in sequence], [0, BIAS, SEARCH, TRIM, CLOSE, TRACK, TRACK | 1, TRACK,
                                                            TRACK | 1])
        self.assertEqual([cycle for cycle, _ in sequence], [0, 5, 7, 8, 10, 26, 50, 63, 100])

    def test_step_without_effect_fails(self):
        run = synthetic_run()
        run["table"]["p"][:] = 11
        run["table"]["s"][:] = 0
        with self.assertRaises(check_model.CheckError):
            check_model.figures(run, 22, 21)

    def test_no_lock_fails(self):
        run = synthetic_run()
        run["table"]["lock"][:] = 0
        with self.assertRaises(check_model.CheckError):
            check_model.figures(run, 22, 21)


class Compare(unittest.TestCase):
    def figures(self, scale=1.0, status=None):
        times = {"lock_from_cold_us": 400.0, "close_to_lock_us": 3.3 * scale, "settle_after_close_us": 0.7,
                 "step_settle_us": 1.0, "step_relock_us": 4.0}
        return {"band": 6, "code": 6, "times": times, "status": status or [(0, 0), (5, 48), (20, 161)]}

    def verdicts(self, python, model):
        return {row[0]: row[4] for row in check_model.compare(python, model)}

    def test_inside_and_outside_the_bound_both_ways(self):
        for scale, met in ((1.15, True), (0.85, True), (1.3, False), (0.7, False)):
            self.assertEqual(self.verdicts(self.figures(), self.figures(scale))["close_to_lock_us"], met, scale)
            # the reference is the Python figure, so the same pair read the other way round judges afresh
            inverse = self.verdicts(self.figures(scale), self.figures())["close_to_lock_us"]
            self.assertEqual(inverse, abs(1 / scale - 1) <= 0.2, scale)

    def test_status_and_codes_must_be_equal(self):
        other = self.figures(status=[(0, 0), (5, 48), (21, 161)])
        self.assertTrue(self.verdicts(self.figures(), other)["status_sequence"])
        other = self.figures(status=[(0, 0), (5, 48), (20, 160), (30, 161)])
        self.assertFalse(self.verdicts(self.figures(), other)["status_sequence"])
        other = self.figures()
        other["code"] = 7
        self.assertFalse(self.verdicts(self.figures(), other)["code"])

    def test_fbclk_edges_within_two_ps(self):
        # one reference cycle apart (a lock one cycle late, after which the runs end a cycle apart) reads 20000 ps
        for offset, met in ((1.0, True), (2.0, True), (2.5, False), (20000.47, False)):
            model = self.figures()
            model["extra"] = {"edge_offset_ps": offset}
            self.assertEqual(self.verdicts(self.figures(), model)["fbclk_edges_ps"], met, offset)


class EdgeOffset(unittest.TestCase):
    def test_largest_distance_to_the_nearest_edge(self):
        python = {"edges": np.arange(10) * 20e-9}
        model = {"edges": np.array([40e-9 + 1e-12, 100e-9 - 3e-12, 180e-9])}
        self.assertAlmostEqual(check_model.edge_offset(python, model), 3e-12, delta=1e-16)
        model = {"edges": np.array([50e-9])}
        self.assertAlmostEqual(check_model.edge_offset(python, model), 10e-9, delta=1e-16)

    def test_no_edges_fails(self):
        with self.assertRaises(check_model.CheckError):
            check_model.edge_offset({"edges": np.arange(10) * 20e-9}, {"edges": np.array([])})


class ReadRecord(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "sv.txt"
        path.write_text(text)
        return path

    def good(self):
        lines = ["# mapid_model_tb corner tt ndiv 22 step 21"]
        lines += [f"C {k} {'x' if k == 0 else 48} 11 0 0 0 0 7 0 0 0.5" for k in range(6)]
        lines += ["E 10.5", "M step 3", "C 6 48 10 1 0 0 0 7 0 0 0.5", "E 130.25", "M stop 6",
                  "C 7 232 10 1 0 0 0 7 0 0 0.5", "E 150.0", "F 0"]
        return "\n".join(lines) + "\n"

    def test_reads_rows_edges_and_marks(self):
        run = check_model.read_sv(self.write(self.good()))
        self.assertEqual(run["step"], 3)
        self.assertEqual(list(run["table"]["cycle"]), list(range(6)))
        self.assertEqual(run["table"]["status"][0], -1)
        self.assertEqual(list(run["table"]["p"]), [11] * 6)
        # the stopped reference's part is left out
        self.assertTrue(np.allclose(run["edges"], [10.5e-9]))

    def test_garbled_line_fails(self):
        with self.assertRaises(check_model.CheckError):
            check_model.read_sv(self.write(self.good().replace("E 130.25", "E 13O.25")))

    def test_unfinished_record_fails(self):
        with self.assertRaises(check_model.CheckError):
            check_model.read_sv(self.write(self.good().replace("F 0\n", "")))

    def test_missing_cycle_fails(self):
        with self.assertRaises(check_model.CheckError):
            check_model.read_sv(self.write(self.good().replace("C 4 48", "C 9 48")))

    def test_missing_file_fails(self):
        with self.assertRaises(check_model.CheckError):
            check_model.read_sv(Path(tempfile.mkdtemp()) / "none.txt")


class Package(unittest.TestCase):
    def test_keys_are_as_wide_as_their_largest_field(self):
        lines = make_model_pkg.table_function("f", ["corner", "band"], [((0, 0), 1.5), ((3, 5), 2.0)])
        self.assertIn("case ({corner[1:0], band[2:0]})", lines[1])
        self.assertIn("{2'd3, 3'd5}: return 2;", lines[3])

    def test_committed_package_matches_the_parameters(self):
        self.assertEqual((ROOT / "kit" / "mapid_model_pkg.sv").read_text(), make_model_pkg.text())

    def test_garbled_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            saved = make_model_pkg.PARAMETERS
            make_model_pkg.PARAMETERS = Path(folder)
            try:
                (Path(folder) / "tt.json").write_text(json.dumps({"run": {}, "parameters": {"vdd": 1.8}}))
                with self.assertRaises(make_model_pkg.KitError):
                    make_model_pkg.load("tt")
                with self.assertRaises(make_model_pkg.KitError):
                    make_model_pkg.load("ss_hot")
            finally:
                make_model_pkg.PARAMETERS = saved

    def test_section_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.md"
            path.write_text("# A\n\n<!-- t: generated, do not edit -->\nold\n<!-- end of t -->\n\nafter\n")
            make_model_pkg.write_section(path, "t", ["new", "rows"])
            self.assertEqual(path.read_text(), "# A\n\n<!-- t: generated, do not edit -->\nnew\nrows\n"
                                               "<!-- end of t -->\n\nafter\n")
            with self.assertRaises(make_model_pkg.KitError):
                make_model_pkg.write_section(path, "u", ["x"])


if __name__ == "__main__":
    unittest.main()
