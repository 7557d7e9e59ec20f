"""Plants for the logic bench: the corner's band table alone, for the counting cases."""

import json
import math
from pathlib import Path

import numpy as np

from model import constants

ROOT = Path(__file__).resolve().parents[1]
PRESET_OF_VCSEL = {code: name for name, code in constants.VCSEL.items()}


def band_table(corner):
    return json.loads((ROOT / "tests/cases/band_tables" / f"{corner}.json").read_text())


class TablePlant:
    """The ring through the band table: at a preset while vcsel is set, holding its vctrl while the pump is off.

    With the loop closed it settles at once: on target when the band reaches it inside the window, else at the
    window's edge with vcmon's flag raised. Its comparator never fires. It stands in for the loop only where a
    case checks counting, codes and sequencing.
    """

    def __init__(self, table, comp_hi=None):
        self.taps = np.array(table["vctrl_share_of_vdd"])
        self.f_mhz = np.array(table["f_mhz"])
        self.share = constants.TAPS["mid"]
        self.phase = 0.0
        self.comp_hi = comp_hi or {}
        self.cycle = 0

    def frequency(self, band, share):
        return float(np.interp(share, self.taps, self.f_mhz[band])) * 1e6

    def lock_share(self, band, f_target):
        """vctrl (share of vdd) where the band gives f_target, or the window edge and the flag raised there."""
        row = self.f_mhz[band] * 1e6
        if f_target > row[-1]:
            return self.taps[-1], False, True
        if f_target < row[0]:
            return self.taps[0], True, False
        return float(np.interp(f_target, row, self.taps)), False, False

    def reference_cycle(self, logic):
        self.cycle += 1
        period = 1.0 / constants.F_REF
        ndiv = 2 * logic["p"] + logic["s"]
        vc_low = vc_high = False
        if logic["en"] != 1 or ndiv < 1:
            return {"fb_edges": [], "comp_hi": False, "vc_low": False, "vc_high": False}
        if logic["vcsel"] in PRESET_OF_VCSEL and logic["vcsel"] != 0:
            self.share = constants.TAPS[PRESET_OF_VCSEL[logic["vcsel"]]]
        elif logic["cp_en"] == 1:
            self.share, vc_low, vc_high = self.lock_share(logic["band"], ndiv * constants.F_REF)
        f_fb = self.frequency(logic["band"], self.share) / ndiv

        edges = []
        k = 1
        while True:
            t = (k - self.phase) / f_fb
            if t >= period:
                break
            edges.append(t)
            k += 1
        self.phase = (self.phase + f_fb * period) % 1.0
        return {"fb_edges": edges, "comp_hi": bool(self.comp_hi.get(self.cycle, False)),
                "vc_low": vc_low, "vc_high": vc_high, "vctrl_share": self.share, "f_mhz": f_fb * ndiv / 1e6}


class ScriptedPlant(TablePlant):
    """The table plant with the comparator and vcmon played from a script, counted from the loop's closing."""

    def __init__(self, table, comp_hi=(), vc_high=(), vc_low=()):
        super().__init__(table)
        self.comp_after_close = set(comp_hi)
        self.vc_high_after_close = set(vc_high)
        self.vc_low_after_close = set(vc_low)
        self.closed_for = None

    def reference_cycle(self, logic):
        answer = super().reference_cycle(logic)
        if logic["cp_en"] == 1 and logic["vcsel"] == 0:
            self.closed_for = 0 if self.closed_for is None else self.closed_for + 1
        else:
            self.closed_for = None
        if self.closed_for is not None:
            answer["comp_hi"] = self.closed_for in self.comp_after_close
            answer["vc_high"] = answer["vc_high"] or self.closed_for in self.vc_high_after_close
            answer["vc_low"] = answer["vc_low"] or self.closed_for in self.vc_low_after_close
        answer["closed_for"] = -1 if self.closed_for is None else self.closed_for
        return answer


def synthetic_table(mid_mhz, slope_per_share=0.411, corner="synthetic"):
    """Bands of the given frequencies at VC_MID, each rising by slope_per_share of its own frequency per unit share."""
    shares = [0.2222, 0.3056, 0.3889, 0.4722, 0.5556, 0.6389, 0.7222]
    rows = [[round(f * (1 + slope_per_share * (x - 0.4722)), 3) for x in shares] for f in mid_mhz]
    return {"corner": corner, "vdd": 1.8, "vctrl_share_of_vdd": shares, "f_mhz": rows}


def scaled_table(table, factor):
    rows = [[f * factor for f in row] for row in table["f_mhz"]]
    return dict(table, f_mhz=rows, corner=f"{table['corner']} x{factor}")


class BiasGated:
    """A plant whose FBCLK stops while en is low, as the ring and the divider do with the bias off; the plant inside
    runs on, so that its state carries over."""

    def __init__(self, plant):
        self.plant = plant

    def reference_cycle(self, logic):
        answer = self.plant.reference_cycle(logic)
        if logic["en"] != 1:
            answer = dict(answer, fb_edges=[])
        return answer


class Probed:
    """A plant whose answers also carry its vctrl (attribute v2), for the trace."""

    def __init__(self, plant):
        self.plant = plant

    def reference_cycle(self, logic):
        answer = self.plant.reference_cycle(logic)
        vctrl = getattr(self.plant, "v2", None)
        if vctrl is not None:
            answer["vctrl"] = float(vctrl)
        return answer
