import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "doc"))
import make_datasheet as datasheet  # noqa: E402
import plot_tuning  # noqa: E402

CONFIGS = datasheet.load_configs()
ROWS = {row.name: row for config in CONFIGS.values() for row in config.rows}

VALUES = """row,where,value,unit,netlist
range_low,tt,671.5,MHz,schematic
range_low,ss_hot,520.75,MHz,schematic
range_high,tt,1232.5,MHz,schematic
range_high,ss_hot,1529.74,MHz,schematic
band_overlap,tt,72.8,MHz,schematic
band_overlap,ss_hot,135.974,MHz,schematic
"""

TUNING = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tuning, MHz; vctrl as fractions of vdd: 0.2222 0.4722 0.7222
band 0: 520.75 604.658 702.324
band 1: 566.35 657.307 763.28
band 2: 621.728 721.194 837.041
power, mW, band 0 at vc_lo vc_mid vc_hi: 2.24951 2.92131 3.78314
fmin_mhz = 520.75
"""


def table(rows, status="met on the schematic"):
    lines = [datasheet.TABLE_HEADER, "|---" * 8 + "|"]
    for name in rows:
        about = ROWS[name].about.replace("|", r"\|")
        lines.append(f"| {about} | at most 1 | 1 | {ROWS[name].unit} | tt | 1 | 1 | {status} |")
    return "\n".join(lines) + "\n"


def run_folder(root, values=VALUES, rows=("range_low", "range_high", "band_overlap"), status="met on the schematic"):
    spec = Path(root) / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (spec / "table.md").write_text(table(rows, status))
    return Path(root)


class Values(unittest.TestCase):
    def test_known_file(self):
        with tempfile.TemporaryDirectory() as root:
            entries = datasheet.read_values(run_folder(root) / "spec" / "values.csv")
        self.assertEqual(entries[0], ("range_low", "tt", 0, 671.5, "MHz", "schematic"))
        self.assertEqual(entries[3], ("range_high", "ss_hot", 0, 1529.74, "MHz", "schematic"))
        self.assertEqual(len(entries), 6)

    def test_samples(self):
        text = "row,where,value,unit,netlist\nduty_low_mismatch,tt sample 12,49.76,%,schematic\n"
        with tempfile.TemporaryDirectory() as root:
            path = Path(root) / "values.csv"
            path.write_text(text)
            self.assertEqual(datasheet.read_values(path), [("duty_low_mismatch", "tt", 12, 49.76, "%", "schematic")])

    def test_missing_and_garbled(self):
        garbled = [
            "",
            "row,where,value,unit\nrange_low,tt,671.5,MHz\n",
            "row,where,value,unit,netlist\nrange_low,tt,about 671,MHz,schematic\n",
            "row,where,value,unit,netlist\nrange_low,tt,nan,MHz,schematic\n",
            "row,where,value,unit,netlist\nrange_low,tt,671.5,MHz\n",
            "row,where,value,unit,netlist\nrange_low,tt,671.5,MHz,drawn\n",
            "row,where,value,unit,netlist\nrange_low,tt sample x,671.5,MHz,schematic\n",
        ]
        with tempfile.TemporaryDirectory() as root:
            path = Path(root) / "values.csv"
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(path)
            for text in garbled:
                path.write_text(text)
                with self.subTest(text=text), self.assertRaises(datasheet.DatasheetError):
                    datasheet.read_values(path)

    def test_table(self):
        with tempfile.TemporaryDirectory() as root:
            path = Path(root) / "table.md"
            path.write_text(table(["range_low", "pump_dump_error"], "missed on the schematic"))
            found = datasheet.read_table(path)
            self.assertEqual(found[ROWS["pump_dump_error"].about]["status"], "missed on the schematic")
            self.assertEqual(found[ROWS["range_low"].about]["where"], "tt")
            path.write_text(table(["range_low"], "fine"))
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_table(path)
            path.write_text("| Row | Worst |\n|---|---|\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_table(path)
            path.unlink()
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_table(path)


class Results(unittest.TestCase):
    def results(self, values, rows=("range_low", "range_high", "band_overlap"), status="met on the schematic"):
        with tempfile.TemporaryDirectory() as root:
            runs = datasheet.find_runs([run_folder(root, values, rows, status)], CONFIGS)
            for run in runs:
                datasheet.read_run(run, CONFIGS)
            found = datasheet.entries_of(runs, CONFIGS)
            return {name: datasheet.result_of(ROWS[name], found.get(name), runs, {}) for name in ROWS}

    def test_known_table(self):
        results = self.results(VALUES)
        low = results["range_low"]
        self.assertEqual(low.cells, {"tt": "671.5", "ss_hot": "520.8", "ff_cold": "not run", "ff_hot": "not run"})
        self.assertEqual(low.status, "met at tt, ss_hot; not run at ff_cold, ff_hot")
        self.assertIsNone(low.met)
        self.assertEqual(low.sources, ["schematic"])
        self.assertEqual(results["jitter"].status, "not run in this run")
        self.assertIsNone(results["jitter"].met)

    def test_worst_in_both_orders(self):
        # range_low has a max, so the higher is worse; range_high has a min, so the lower is worse
        swapped = "row,where,value,unit,netlist\n" + "\n".join(reversed(VALUES.strip().splitlines()[1:])) + "\n"
        for text in (VALUES, swapped):
            results = self.results(text)
            self.assertEqual((results["range_low"].worst.corner, results["range_low"].worst.value), ("tt", 671.5))
            self.assertEqual((results["range_high"].worst.corner, results["range_high"].worst.value), ("tt", 1232.5))
            self.assertEqual(datasheet.margin_text(results["range_low"]), "+28.5 MHz")
            self.assertEqual(datasheet.margin_text(results["range_high"]), "+132.5 MHz")

    def test_missed_row_at_every_corner(self):
        text = "row,where,value,unit,netlist\n" + "".join(
            f"range_low,{corner},{value},MHz,schematic\n" for corner, value in
            (("tt", 690), ("ss_hot", 710), ("ff_cold", 650), ("ff_hot", 680)))
        result = self.results(text, ("range_low",), "missed on the schematic")["range_low"]
        self.assertEqual(result.status, "missed")
        self.assertIs(result.met, False)
        self.assertEqual(result.worst.corner, "ss_hot")
        self.assertEqual(datasheet.margin_text(result), "−10 MHz")

    def test_bench_that_failed(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            failed = run_folder(second, "row,where,value,unit,netlist\n", ("range_low",), "not measured")
            (failed / "spec" / "vco" / "ff_hot").mkdir(parents=True)
            runs = datasheet.find_runs([run_folder(first), failed], CONFIGS)
            for run in runs:
                datasheet.read_run(run, CONFIGS)
            found = datasheet.entries_of(runs, CONFIGS)
            low = datasheet.result_of(ROWS["range_low"], found.get("range_low"), runs, {})
            high = datasheet.result_of(ROWS["range_high"], found.get("range_high"), runs, {})
        self.assertEqual(low.cells["ff_hot"], "no value")
        self.assertEqual(low.status, "met at tt, ss_hot; no value at ff_hot: its bench failed; not run at ff_cold")
        self.assertIs(low.met, False)
        self.assertEqual(high.cells["ff_hot"], "not run")
        self.assertIsNone(high.met)

    def test_unknown_row_fails(self):
        text = "row,where,value,unit,netlist\nrange_lower,tt,600,MHz,schematic\n"
        with self.assertRaises(datasheet.DatasheetError):
            self.results(text)

    def test_unknown_corner_fails(self):
        text = "row,where,value,unit,netlist\nrange_low,ss_cold,600,MHz,schematic\n"
        with self.assertRaises(datasheet.DatasheetError):
            self.results(text)

    def test_same_figure_in_two_runs_fails(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            runs = datasheet.find_runs([run_folder(first), run_folder(second)], CONFIGS)
            for run in runs:
                datasheet.read_run(run, CONFIGS)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.entries_of(runs, CONFIGS)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.find_runs([root], CONFIGS)


class Tuning(unittest.TestCase):
    def test_known_table(self):
        shares, bands = plot_tuning.read_tuning(TUNING)
        self.assertEqual(shares, [0.2222, 0.4722, 0.7222])
        self.assertEqual(len(bands), 3)
        self.assertEqual(bands[2], [621.728, 721.194, 837.041])

    def test_garbled(self):
        for text in (
            "fmin_mhz = 520.75\n",
            TUNING.replace("band 1: 566.35 657.307 763.28", "band 1: 566.35 657.307"),
            TUNING.replace("band 1:", "band 3:"),
            TUNING.replace("657.307", "six"),
            TUNING.replace("0.4722 0.7222", "0.7222 0.4722"),
            TUNING.replace("band 1: 566.35 657.307 763.28\nband 2: 621.728 721.194 837.041\n", ""),
        ):
            with self.subTest(text=text), self.assertRaises(plot_tuning.TuningError):
                plot_tuning.read_tuning(text)


class Document(unittest.TestCase):
    def test_generate(self):
        with tempfile.TemporaryDirectory() as root, tempfile.TemporaryDirectory() as out:
            folder = run_folder(Path(root) / "run")
            (folder / "spec" / "vco" / "tt").mkdir(parents=True)
            (folder / "spec" / "vco" / "tt" / "run.log").write_text(TUNING)
            output = Path(out) / "datasheet.md"
            datasheet.generate([str(folder)], output, "test run", pending={"mapid:spec:jitter": "not built"})
            text = output.read_text()
            self.assertTrue((Path(out) / "datasheet_tuning_test-run.png").is_file())
        line = next(line for line in text.splitlines() if line.startswith("| `range_low` |"))
        self.assertIn("| 671.5 | 520.8 | not run | not run |", line)
        self.assertIn("met at tt, ss_hot; not run at ff_cold, ff_hot", line)
        line = next(line for line in text.splitlines() if line.startswith("| `jitter` |"))
        self.assertIn("not run in this run", line)
        self.assertNotIn("| met", line)
        self.assertIn("- `jitter`, not run in this run: not built", text)
        line = next(line for line in text.splitlines() if line.startswith("| `lock_typical` |"))
        self.assertIn(f"(µs); {datasheet.CLOSE_NOTE} |", line)
        self.assertIn(f"R1 `{folder}`", text)


class Readme(unittest.TestCase):
    def test_results_between_markers(self):
        with tempfile.TemporaryDirectory() as root, tempfile.TemporaryDirectory() as out:
            folder = run_folder(Path(root) / "run")
            results = datasheet.generate([str(folder)], Path(out) / "datasheet.md", "test run", pending={})
            readme = Path(out) / "README.md"
            readme.write_text(f"# top\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\ntail\n")
            datasheet.write_readme(readme, results, "test run")
            text = readme.read_text()
        self.assertNotIn("\nold\n", text)
        self.assertTrue(text.endswith(f"{datasheet.README_END}\ntail\n"))
        line = next(line for line in text.splitlines() if line.startswith("| `range_low` |"))
        self.assertIn("671.5", line)
        self.assertIn("From the test run", text)
        self.assertIn(f"\n`lock_typical` and `lock`: {datasheet.CLOSE_NOTE}.\n", text)

    def test_readme_without_markers_fails(self):
        with tempfile.TemporaryDirectory() as out:
            readme = Path(out) / "README.md"
            readme.write_text(f"# top\n{datasheet.README_END}\n{datasheet.README_BEGIN}\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.write_readme(readme, [], "run")


if __name__ == "__main__":
    unittest.main()
