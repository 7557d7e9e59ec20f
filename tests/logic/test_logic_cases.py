import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import logic_cases  # noqa: E402
from logic_plants import TablePlant, synthetic_table  # noqa: E402
from model import constants, cosim  # noqa: E402

# the nominal count slope of the trim: K_VCO/N = 0.33 f_ref per volt, 0.594 of f per unit share at 1.8 V
NOMINAL = 0.33 * 1.8


def codes(slope):
    table = synthetic_table([890.0] * 8, slope_per_share=slope)
    (code, units), allowed = logic_cases.expected_codes(table, 3, 18)
    return code, units, allowed


class ExpectedCode(unittest.TestCase):
    def test_nominal_slope_gives_the_nominal_current(self):
        # I_0 = 36 uA at the nominal slope: 14.4 units of 2.5 uA, code 7
        code, units, allowed = codes(NOMINAL)
        self.assertAlmostEqual(units, 14.56, delta=0.1)
        self.assertEqual(code, 7)
        self.assertLessEqual(len(allowed), 2)

    def test_steeper_slope_lowers_the_code(self):
        steep, _, _ = codes(1.5 * NOMINAL)
        shallow, _, _ = codes(0.75 * NOMINAL)
        self.assertEqual(steep, 2)
        self.assertEqual(shallow, 11)

    def test_codes_clip(self):
        self.assertEqual(codes(4 * NOMINAL)[0], 0)
        self.assertEqual(codes(0.25 * NOMINAL)[0], constants.ICP_CODES - 1)

    def test_reaching_bands(self):
        table = synthetic_table([550, 620, 710, 808, 1002, 1150, 1300, 1450])
        self.assertEqual(logic_cases.reaching_bands(table, 18), [4])
        self.assertEqual(logic_cases.reaching_bands(table, 16), [3])


# counts at lo, t1, mid, t2, hi against the trim window 4096
class TrimPairs(unittest.TestCase):
    def pairs(self, counts, margin=0.0, slack=0.0):
        return logic_cases.trim_pairs(counts, 4096, margin, slack)

    def test_bracket_next_to_mid(self):
        self.assertEqual(self.pairs([3700, 3900, 4200, 4400, 4700]), [(1, 2)])
        self.assertEqual(self.pairs([3500, 3700, 4000, 4200, 4500]), [(2, 3)])

    def test_end_preset_near_the_inner_one_takes_the_inner_pair(self):
        # f = 104 / 400 downward, 96 / 400 upward
        self.assertEqual(self.pairs([3800, 4200, 4400, 4600, 4900]), [(1, 2)])
        self.assertEqual(self.pairs([3300, 3500, 3800, 4000, 4400]), [(2, 3)])

    def test_end_preset_near_half_way_takes_mid_to_the_end(self):
        # f = 154 / 400
        self.assertEqual(self.pairs([3850, 4250, 4400, 4600, 4900]), [(0, 2)])
        self.assertEqual(self.pairs([3300, 3500, 3800, 3942, 4342]), [(2, 4)])

    def test_end_preset_far_takes_the_outer_pair(self):
        # f = 204 / 400, and a target beyond the end preset
        self.assertEqual(self.pairs([3900, 4300, 4500, 4700, 5000]), [(0, 1)])
        self.assertEqual(self.pairs([4200, 4400, 4600, 4800, 5000]), [(0, 1)])
        self.assertEqual(self.pairs([3300, 3500, 3700, 3800, 4000]), [(3, 4)])

    def test_a_boundary_within_slack_gives_both_pairs(self):
        # 3 * 133 = 399 against 400
        self.assertEqual(self.pairs([3829, 4229, 4400, 4600, 4900], slack=2.0), [(1, 2), (0, 2)])

    def test_units_from_a_pair(self):
        # 36 uA / 2.5 uA * 0.33 * 4096 * 1.8 * (1/12 share) / 200 counts
        counts = [3800, 4000, 4200, 4400, 4600]
        units, step = logic_cases.trim_units(counts, (1, 2))
        self.assertEqual(step, 200)
        self.assertAlmostEqual(units, 14.4 * 0.33 * 4096 * 1.8 * (0.4722 - 0.3889) / 200, delta=0.01)
        self.assertAlmostEqual(units, 14.59, delta=0.02)
        units_both, _ = logic_cases.trim_units(counts, (0, 2))
        self.assertAlmostEqual(units_both, units * (0.4722 - 0.2222) / (0.4722 - 0.3889) * 200 / 400, delta=0.01)


def trace(**columns):
    length = len(next(iter(columns.values())))
    base = {name: np.zeros(length, dtype=int) for name in ("vcsel", "cp_en", "boost_en", "hold", "rst_n")}
    base["rst_n"][:] = 1
    base.update({name: np.array(values) for name, values in columns.items()})
    return base


class CountingViolations(unittest.TestCase):
    def test_boost_while_counting_is_counted(self):
        seen = trace(vcsel=[3, 3, 0, 0], cp_en=[0, 0, 1, 1], boost_en=[0, 1, 1, 0], hold=[1, 1, 0, 0])
        self.assertEqual(logic_cases.counting_violations(seen), 1)

    def test_either_order(self):
        seen = trace(vcsel=[0, 0, 3, 3], cp_en=[1, 1, 0, 0], boost_en=[1, 0, 0, 1], hold=[0, 0, 1, 1])
        self.assertEqual(logic_cases.counting_violations(seen), 1)

    def test_released_hold_while_counting_is_counted(self):
        seen = trace(vcsel=[0, 0], cp_en=[0, 0], boost_en=[0, 0], hold=[1, 0])
        self.assertEqual(logic_cases.counting_violations(seen), 1)


class TableEdges(unittest.TestCase):
    def edges(self, ndiv, vcsel, cycles=4096):
        plant = TablePlant(synthetic_table([550, 620, 710, 808, 1002, 1150, 1300, 1450]))
        logic = {"band": 3, "icp": 7, "kp": 1, "kd": 1, "win": 1, "p": ndiv // 2, "s": ndiv % 2, "vcsel": vcsel,
                 "cp_en": 0, "hold": 1, "boost_en": 0, "en": 1}
        return sum(len(plant.reference_cycle(logic)["fb_edges"]) for _ in range(cycles))

    def test_count_at_a_preset(self):
        self.assertAlmostEqual(self.edges(18, constants.VCSEL["mid"]), 4096 * 808 / 900, delta=1)
        self.assertAlmostEqual(self.edges(17, constants.VCSEL["hi"]), 4096 * 891.022 / 850, delta=1)

    def test_bias_off_gives_no_edges(self):
        plant = TablePlant(synthetic_table([800] * 8))
        logic = {"band": 0, "p": 9, "s": 0, "vcsel": 3, "cp_en": 0, "en": 0}
        self.assertEqual(plant.reference_cycle(logic)["fb_edges"], [])


class CountsRead(unittest.TestCase):
    def test_clients_from_the_done_bits(self):
        trace = {"cycle": np.arange(4), "count_done": np.array([0, 2, 0, 5]), "band": np.array([1, 2, 3, 4]),
                 "vcsel": np.array([3, 3, 0, 5]), "count_value": np.array([10, 20, 30, 40])}
        self.assertEqual(cosim.counts_read(trace), [(1, 1, 2, 3, 20), (3, 0, 4, 5, 40), (3, 2, 4, 5, 40)])


if __name__ == "__main__":
    unittest.main()
