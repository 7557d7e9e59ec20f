import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests/cases"))
import make_band_tables  # noqa: E402

HEADER = "tuning, MHz; vctrl as fractions of vdd: 0.2222 0.3056 0.3889 0.4722 0.5556 0.6389 0.7222"


def printout(rows, header=HEADER):
    lines = ["noise before", header]
    lines += [f"band {band}: " + " ".join(str(f) for f in row) for band, row in rows.items()]
    return "\n".join(lines + ["fmin_mhz = 1"])


ROWS = {band: [500.0 + 100 * band + 10 * point for point in range(7)] for band in range(8)}


class Parse(unittest.TestCase):
    def test_known_table(self):
        taps, table = make_band_tables.parse(printout(ROWS))
        self.assertEqual(taps[0], 0.2222)
        self.assertEqual(taps[-1], 0.7222)
        self.assertEqual(table[3][0], 800.0)
        self.assertEqual(table[7][6], 1260.0)

    def test_missing_band_fails(self):
        rows = dict(ROWS)
        del rows[5]
        with self.assertRaises(ValueError):
            make_band_tables.parse(printout(rows))

    def test_short_row_fails(self):
        rows = dict(ROWS)
        rows[2] = rows[2][:6]
        with self.assertRaises(ValueError):
            make_band_tables.parse(printout(rows))

    def test_falling_band_fails(self):
        rows = dict(ROWS)
        rows[4] = list(reversed(rows[4]))
        with self.assertRaises(ValueError):
            make_band_tables.parse(printout(rows))

    def test_missing_header_fails(self):
        with self.assertRaises(ValueError):
            make_band_tables.parse(printout(ROWS, header="tuning table"))


if __name__ == "__main__":
    unittest.main()
