import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import presets  # noqa: E402


def counts_for(mhz, ndiv=22, window=presets.BAND_WINDOW):
    return [presets.count(f * 1e6, ndiv, window) for f in mhz]


class Count(unittest.TestCase):
    def test_on_target_count_is_the_window(self):
        self.assertAlmostEqual(presets.count(1100e6, 22, 256), 256)
        self.assertAlmostEqual(presets.count(700e6, 14, 1024), 1024)
        self.assertAlmostEqual(presets.count(1100e6, 11, 256), 512)


class BandSearch(unittest.TestCase):
    bands = [640, 700, 765, 835, 910, 990, 1075, 1165]

    def test_nearest_band_below_and_above(self):
        self.assertEqual(presets.search_band(counts_for(self.bands)), 6)
        self.assertEqual(presets.search_band(counts_for(self.bands, ndiv=14)), 1)

    def test_nearer_upper_neighbour_wins(self):
        bands = [600, 650, 700, 750, 800, 850, 1090, 1105]
        self.assertEqual(presets.search_band(counts_for(bands)), 7)
        bands = [600, 650, 700, 750, 800, 850, 1095, 1110]
        self.assertEqual(presets.search_band(counts_for(bands)), 6)

    def test_target_beyond_every_band_takes_an_end(self):
        self.assertEqual(presets.search_band(counts_for([b * 2 for b in self.bands])), 0)
        self.assertEqual(presets.search_band(counts_for([b / 2 for b in self.bands])), 7)

    def test_wrong_number_of_bands_fails(self):
        with self.assertRaises(ValueError):
            presets.search_band([256] * 7)


class Reach(unittest.TestCase):
    def test_band_that_reaches_is_kept(self):
        self.assertEqual(presets.reach_band(3, presets.count(1120e6, 22, 256), "hi"), (3, True))
        self.assertEqual(presets.reach_band(3, presets.count(1080e6, 22, 256), "lo"), (3, True))

    def test_neighbour_on_the_target_side(self):
        # a middle band that ends below the target at VC_HI gives way to the band above, and the reverse
        self.assertEqual(presets.reach_band(3, presets.count(891e6, 18, 256), "hi"), (4, True))
        self.assertEqual(presets.reach_band(4, presets.count(905e6, 18, 256), "lo"), (3, True))

    def test_end_band_out_of_reach(self):
        self.assertEqual(presets.reach_band(7, presets.count(1090e6, 22, 256), "hi"), (7, False))
        self.assertEqual(presets.reach_band(0, presets.count(710e6, 14, 256), "lo"), (0, False))

    def test_preset_follows_the_target(self):
        self.assertEqual(presets.reach_preset(250.0), "hi")
        self.assertEqual(presets.reach_preset(260.0), "lo")


class Trim(unittest.TestCase):
    def test_nominal_slope_gives_the_nominal_current(self):
        mid = 1000.0
        code = presets.trim_code(mid, mid + presets.DELTA_COUNT_NOMINAL, "t2")
        self.assertIn(code, (7, 8))

    def test_steeper_slope_lowers_the_current(self):
        mid = 1000.0
        steep = presets.trim_code(mid, mid + 1.5 * presets.DELTA_COUNT_NOMINAL, "t2")
        shallow = presets.trim_code(mid, mid + 0.75 * presets.DELTA_COUNT_NOMINAL, "t2")
        self.assertAlmostEqual(presets.pump_current(steep), 24e-6, delta=1e-9)
        self.assertAlmostEqual(presets.pump_current(shallow), 50e-6, delta=1e-9)

    def test_lower_side_uses_the_step_below(self):
        mid = 1100.0
        self.assertEqual(presets.trim_code(mid, mid - presets.DELTA_COUNT_NOMINAL, "t1"),
                         presets.trim_code(mid, mid + presets.DELTA_COUNT_NOMINAL, "t2"))

    def test_codes_clip_at_the_ends(self):
        self.assertEqual(presets.trim_code(1000.0, 1000.0 + 10 * presets.DELTA_COUNT_NOMINAL, "t2"), 0)
        self.assertEqual(presets.trim_code(1000.0, 1000.0 + 0.1 * presets.DELTA_COUNT_NOMINAL, "t2"), 15)

    def test_a_band_that_does_not_tune_fails(self):
        with self.assertRaises(ValueError):
            presets.trim_code(1000.0, 990.0, "t2")

    def test_side_follows_the_target(self):
        self.assertEqual(presets.trim_side(1000.0), "t2")
        self.assertEqual(presets.trim_side(1030.0), "t1")


if __name__ == "__main__":
    unittest.main()
