import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import flow  # noqa: E402

MAPID_RPT = """setup_slack slow 1.6349
hold_slack slow 0.6217
setup_slack fast 3.2587
hold_slack fast 0.1533
antenna_violations 0
"""

FINISH_RPT = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 1.63

==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 0

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 2

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 1

==========================================================================
finish setup_violation_count
--------------------------------------------------------------------------
setup violation count 0
"""

ROUTE_DRC = """violation type: Short
	srcs: net:net512 net:net530
	bbox = (193.3600, 83.0600) - (193.5000, 83.2000) on Layer met1
violation type: Short
	srcs: net:net512 net:net530
	bbox = (193.2850, 83.0600) - (193.5750, 83.2000) on Layer met1
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>mapid_ctrl</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>mapid_ctrl</name>
  </cell>
 </cells>
 <items>
ITEMS </items>
</report-database>
"""

ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>mapid_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (10.2,4.1;10.2,4.5)|(10.3,4.5;10.3,4.1)</value>
   </values>
  </item>
"""

POWER_RPT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.013168e-04 2.607630e-05 3.840770e-09 6.273969e-04  46.1%
Combinational        6.369148e-05 9.318773e-05 6.253620e-09 1.568855e-04  11.5%
Clock                3.288173e-04 2.483567e-04 5.088726e-10 5.771745e-04  42.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                9.938256e-04 3.676206e-04 1.060326e-08 1.361457e-03 100.0%
                            73.0%        27.0%         0.0%
"""


class Reports(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.path / name).write_text(text)
        return self.path / name

    def write_all(self):
        self.write("6_mapid.rpt", MAPID_RPT)
        self.write("6_finish.rpt", FINISH_RPT)
        self.write("5_route_drc.rpt", "")
        self.write("6_drc.lyrdb", LYRDB.replace("ITEMS", ""))
        self.write("6_kit_drc.lyrdb", LYRDB.replace("ITEMS", ITEM))
        self.write("6_power_tt.rpt", POWER_RPT)

    def test_known_figures(self):
        self.write_all()
        values = flow.figures(self.path)
        self.assertEqual(values["setup_slack_ns"], 1.6349)
        self.assertEqual(values["hold_slack_ns"], 0.1533)
        self.assertEqual(values["drc_violations"], 1)
        self.assertEqual(values["electrical_violations"], 3)
        self.assertAlmostEqual(values["power_mw"], 1.361457, places=6)

    def test_worst_corner_and_sign(self):
        path = self.write("6_mapid.rpt", MAPID_RPT.replace("hold_slack fast 0.1533", "hold_slack fast -0.0420"))
        setup, hold = flow.slacks(path)
        self.assertEqual(setup, 1.6349)
        self.assertEqual(hold, -0.042)

    def test_power_unit_is_watts(self):
        # the report is in W: 1.36e-3 W is 1.36 mW, never 1.36e-3 mW nor 1361 mW
        mw = flow.power_mw(self.write("6_power_tt.rpt", POWER_RPT))
        self.assertGreater(mw, 1.0)
        self.assertLess(mw, 2.0)

    def test_power_in_other_units_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.power_mw(self.write("6_power_tt.rpt", POWER_RPT.replace("(Watts)", "(mW)")))

    def test_power_total_must_add_up(self):
        bad = POWER_RPT.replace("1.361457e-03 100.0%", "1.361457e-02 100.0%")
        with self.assertRaises(flow.ReportError):
            flow.power_mw(self.write("6_power_tt.rpt", bad))

    def test_negative_power_fails(self):
        bad = POWER_RPT.replace("9.938256e-04 3.676206e-04", "-9.938256e-04 3.676206e-04")
        with self.assertRaises(flow.ReportError):
            flow.power_mw(self.write("6_power_tt.rpt", bad))

    def test_router_markers_counted(self):
        self.assertEqual(flow.router_drc(self.write("5_route_drc.rpt", ROUTE_DRC)), 2)
        self.assertEqual(flow.router_drc(self.write("5_route_drc.rpt", "")), 0)

    def test_klayout_markers(self):
        self.assertEqual(flow.klayout_drc(self.write("a.lyrdb", LYRDB.replace("ITEMS", ""))), 0)
        self.assertEqual(flow.klayout_drc(self.write("a.lyrdb", LYRDB.replace("ITEMS", 3 * ITEM))), 3)

    def test_klayout_garbled_fails(self):
        for text in ("DRC not supported on this platform\n", "", LYRDB.replace("ITEMS", ITEM)[:400],
                     LYRDB.replace("ITEMS", "").replace(" <items>\n </items>\n", "")):
            with self.assertRaises(flow.ReportError):
                flow.klayout_drc(self.write("a.lyrdb", text))

    def test_missing_corner_fails(self):
        path = self.write("6_mapid.rpt", MAPID_RPT.replace("setup_slack fast 3.2587\n", ""))
        with self.assertRaises(flow.ReportError):
            flow.slacks(path)

    def test_garbled_value_fails(self):
        path = self.write("6_mapid.rpt", MAPID_RPT.replace("0.6217", "INF?"))
        with self.assertRaises(flow.ReportError):
            flow.slacks(path)
        path = self.write("6_finish.rpt", FINISH_RPT.replace("max cap violation count 1", "max cap violation count"))
        with self.assertRaises(flow.ReportError):
            flow.electrical_counts(path)

    def test_repeated_line_fails(self):
        path = self.write("6_finish.rpt", FINISH_RPT + "max slew violation count 4\n")
        with self.assertRaises(flow.ReportError):
            flow.electrical_counts(path)

    def test_missing_report_fails(self):
        self.write_all()
        (self.path / "6_power_tt.rpt").unlink()
        with self.assertRaises(flow.ReportError):
            flow.figures(self.path)
        with self.assertRaises(flow.ReportError):
            flow.router_drc(self.path / "none.rpt")


if __name__ == "__main__":
    unittest.main()
