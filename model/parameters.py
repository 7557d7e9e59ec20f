"""Parameters of the sampled loop at one corner, and their measurement on the corner's blocks."""

import bisect
import dataclasses
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import constants

BANDS = constants.BANDS
CODES = constants.ICP_CODES
PRESETS = constants.PRESETS

# design values of the controller and of the delays, used where a table stands in for the blocks
DESIGN = {
    "r_ohm": 15.8e3,
    "r_boost_ohm": 0.65 * 15.8e3,
    "c1_f": 17e-12,
    "c2_f": 17e-12 / 20,
    "mismatch": 0.0,
    "leak_a": 0.0,
    "t_div_s": 0.6e-9,
    "t_reset_s": 0.2e-9,
    "kp": 1.75,
    "kd": 3.7,
    "tau_ota_s": 15e3 * 1e-12,
    "tau_d_s": 10e-9,
    "limit": 3.0,
    "window_hi_s": 1.0e-9,
    "window_lo_s": 1.0e-9,
    "tau_window_s": 1 / (2 * np.pi * 5e6),
    "steer_delay_s": 0.0,
    "steer_on_delay_s": 0.0,
    "t_strobe_s": 5e-9,
    "tau_steer_s": 50e-9,
}

# gain of each code over the measured code 1: pairs of 3 units, + 2 with bit 0, + 4 with bit 1
KP_SCALE = (3 / 5, 1.0, 7 / 5, 9 / 5)
KD_SCALE = (3 / 5, 1.0, 7 / 5, 9 / 5)
# window of each code over the measured code 1: 0.75, 1, 1.5 and 2 ns by the window string
WIN_SCALE = (0.75, 1.0, 1.5, 2.0)


class ParameterError(ValueError):
    pass


def straight(x, xs, ys):
    """np.interp of one value with the same arithmetic, without numpy's cost on a scalar (the plant asks for
    it several times a step): straight between the points, flat beyond them."""
    x = float(x)
    if x > xs[-1]:
        return float(ys[-1])
    if x < xs[0]:
        return float(ys[0])
    j = bisect.bisect_right(xs, x) - 1
    if j == len(xs) - 1 or x == xs[j]:
        return float(ys[j])
    slope = (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])
    return float(slope * (x - xs[j]) + ys[j])


@dataclasses.dataclass
class Parameters:
    corner: str
    vdd: float
    f_ref: float
    taps: dict                  # preset -> share of vdd
    band_vctrl: list            # V, the points of each band's tuning curve
    band_f: list                # Hz, BANDS x points
    icp_codes: list             # the pump codes measured
    icp_vctrl: list             # V
    icp_up: list                # A, codes x points
    icp_dn: list                # A, codes x points
    icopy_a: list               # A, the pump's copy for the controller at each measured code (I_CP / 4 by design)
    leak_a: float               # A into vctrl with the pump off (negative: it discharges)
    r_ohm: float
    r_boost_vctrl: list         # V, the points of the filter's R with boost on
    r_boost_ohm: list           # ohm, R shunted while boost_en is high
    c1_f: float
    c2_f: float
    t_div_s: float              # VCO edge to FBCLK edge
    t_pfd_s: float              # input edge to UP or DN; the same on both sides
    t_reset_s: float            # width of the UP and DN overlap when the edges are aligned
    kp: float                   # gmP current over I_CP per reference period of mean error, kp code 1
    kd: float                   # gmD current over I_CP per period of the derivative's output, kd code 1
    tau_ota_s: float
    tau_d_s: float
    limit: float                # V/I bound over I_CP, sourcing into vctrl
    limit_sink: float           # the same, sinking
    vi_idle_vctrl: list         # V, the points of the V/I's idle current
    vi_idle_share: list         # the V/I's output current over I_CP at zero error, at each point
    window_hi_s: float          # steady mean error that sets comp_hi, ref leading, win code 1
    window_lo_s: float          # the same with fb leading (a magnitude)
    tau_window_s: float
    t_strobe_s: float
    tau_steer_s: float
    steer_delay_s: float        # boost_en falling to the start of the switch's transition
    steer_on_delay_s: float     # the same for boost_en rising
    sources: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        f = np.asarray(self.band_f, dtype=float)
        v = np.asarray(self.band_vctrl, dtype=float)
        if f.ndim != 2 or f.shape[0] != BANDS or f.shape[1] != v.size or v.size < 3:
            raise ParameterError(f"band table {f.shape} against {v.size} vctrl points, {BANDS} bands expected")
        if np.any(np.diff(v) <= 0) or np.any(np.diff(f, axis=1) <= 0) or np.any(f <= 0):
            raise ParameterError("every band must rise with vctrl over rising points")
        up = np.asarray(self.icp_up, dtype=float)
        dn = np.asarray(self.icp_dn, dtype=float)
        shape = (len(self.icp_codes), len(self.icp_vctrl))
        if up.shape != shape or dn.shape != shape or np.any(up <= 0) or np.any(dn <= 0):
            raise ParameterError(f"pump tables {up.shape}, {dn.shape} against codes x points {shape}")
        if len(self.icopy_a) != len(self.icp_codes) or min(self.icopy_a) <= 0:
            raise ParameterError(f"icopy {self.icopy_a} must hold a positive current for each pump code")
        if list(self.icp_codes) != sorted(set(self.icp_codes)) or len(self.icp_codes) < 2:
            raise ParameterError(f"pump codes {self.icp_codes} must rise, two at least")
        for name in ("vdd", "f_ref", "r_ohm", "c1_f", "c2_f", "tau_ota_s", "tau_d_s", "limit", "limit_sink",
                     "window_hi_s", "window_lo_s", "tau_window_s", "tau_steer_s"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} = {value} must be positive")
        for name in ("kp", "kd", "t_div_s", "t_pfd_s", "t_reset_s", "t_strobe_s", "steer_delay_s", "steer_on_delay_s"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ParameterError(f"{name} = {value} must not be negative")
        rb = np.asarray(self.r_boost_ohm, dtype=float)
        if rb.shape != (len(self.r_boost_vctrl),) or rb.size < 1 or np.any(rb <= 0) or np.any(rb > self.r_ohm) \
                or np.any(np.diff(self.r_boost_vctrl) <= 0):
            raise ParameterError(f"boost R {self.r_boost_ohm} at {self.r_boost_vctrl} V: positive, below R, "
                                 "over rising points")
        idle = np.asarray(self.vi_idle_share, dtype=float)
        if idle.shape != (len(self.vi_idle_vctrl),) or idle.size < 1 or not np.all(np.isfinite(idle)) \
                or np.any(np.abs(idle) >= min(self.limit, self.limit_sink)) or np.any(np.diff(self.vi_idle_vctrl) <= 0):
            raise ParameterError(f"V/I idle current {self.vi_idle_share} at {self.vi_idle_vctrl} V: finite, inside the bound, "
                                 "over rising points")
        if set(self.taps) != set(PRESETS):
            raise ParameterError(f"taps {sorted(self.taps)}, {PRESETS} expected")

    # json
    def to_json(self, path=None):
        text = json.dumps(dataclasses.asdict(self), indent=1) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text

    @classmethod
    def from_json(cls, source):
        text = Path(source).read_text() if isinstance(source, Path) or not str(source).lstrip().startswith("{") \
            else source
        try:
            record = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"parameters are not JSON: {error}") from None
        names = {field.name for field in dataclasses.fields(cls)}
        missing = names - set(record) - {"sources"}
        if missing or set(record) - names:
            raise ParameterError(f"parameter fields missing {sorted(missing)}, unknown {sorted(set(record) - names)}")
        return cls(**record)

    @classmethod
    def from_design(cls, table):
        """A band table (the vco bench's, as in tests/cases/band_tables) and the design values of every other
        block: the pump's code law (no mismatch, no leakage), the filter's drawn R, C1 and C2 and the
        controller's planned gains, pole, bound and windows."""
        if not isinstance(table, dict):
            table = json.loads(Path(table).read_text())
        try:
            vdd = float(table["vdd"])
            shares = [float(x) for x in table["vctrl_share_of_vdd"]]
            band_f = [[float(x) * 1e6 for x in row] for row in table["f_mhz"]]
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"band table lacks {error}") from None
        if len(shares) != 7:
            raise ParameterError(f"{len(shares)} vctrl points in the band table, 7 expected")
        taps = dict(zip(PRESETS, (shares[0], shares[2], shares[3], shares[4], shares[6])))
        codes = list(range(CODES))
        icp = [[constants.pump_current(code, vdd)] * 2 for code in codes]
        sources = {name: "design value" for name in DESIGN}
        sources["icp_up"] = sources["icp_dn"] = "the pump's code law in model/constants.py"
        sources["band_f"] = f"band table of corner {table.get('corner', '?')}"
        sources["taps"] = "band table's vctrl points"
        sources["vi_idle_share"] = "design value: no idle current"
        return cls(corner=str(table.get("corner", "design")), vdd=vdd, f_ref=float(constants.F_REF), taps=taps,
                   band_vctrl=[share * vdd for share in shares], band_f=band_f,
                   icp_codes=codes, icp_vctrl=[taps["lo"] * vdd, taps["hi"] * vdd], icp_up=icp, icp_dn=icp,
                   icopy_a=[row[0] / 4 for row in icp],
                   leak_a=DESIGN["leak_a"], r_ohm=DESIGN["r_ohm"], r_boost_vctrl=[taps["lo"] * vdd, taps["hi"] * vdd],
                   r_boost_ohm=[DESIGN["r_boost_ohm"]] * 2, c1_f=DESIGN["c1_f"], c2_f=DESIGN["c2_f"],
                   t_div_s=DESIGN["t_div_s"], t_pfd_s=0.0, t_reset_s=DESIGN["t_reset_s"],
                   kp=DESIGN["kp"], kd=DESIGN["kd"], tau_ota_s=DESIGN["tau_ota_s"], tau_d_s=DESIGN["tau_d_s"],
                   limit=DESIGN["limit"], limit_sink=DESIGN["limit"],
                   vi_idle_vctrl=[taps["lo"] * vdd, taps["hi"] * vdd], vi_idle_share=[0.0, 0.0], window_hi_s=DESIGN["window_hi_s"], window_lo_s=DESIGN["window_lo_s"],
                   tau_window_s=DESIGN["tau_window_s"], t_strobe_s=DESIGN["t_strobe_s"],
                   tau_steer_s=DESIGN["tau_steer_s"], steer_delay_s=DESIGN["steer_delay_s"],
                   steer_on_delay_s=DESIGN["steer_on_delay_s"], sources=sources)

    # oscillator
    def _curve(self, band):
        if not hasattr(self, "_curves"):
            self._curves = [PchipInterpolator(self.band_vctrl, row) for row in self.band_f]
        return self._curves[band]

    def frequency(self, band, vctrl):
        """Output frequency of a band; straight on from the end slopes outside the measured window."""
        v = np.asarray(vctrl, dtype=float)
        lo, hi = self.band_vctrl[0], self.band_vctrl[-1]
        curve = self._curve(band)
        inside = curve(np.clip(v, lo, hi))
        below = curve(lo) + curve.derivative()(lo) * (v - lo)
        above = curve(hi) + curve.derivative()(hi) * (v - hi)
        f = np.where(v < lo, below, np.where(v > hi, above, inside))
        return np.maximum(f, 0.05 * self.band_f[band][0])

    def kvco(self, band, vctrl):
        """Hz per volt at vctrl."""
        lo, hi = self.band_vctrl[0], self.band_vctrl[-1]
        return float(self._curve(band).derivative()(np.clip(vctrl, lo, hi)))

    def lock_vctrl(self, band, ndiv):
        """The vctrl at which the band gives ndiv times f_ref; None when the window does not reach it."""
        target = ndiv * self.f_ref
        row = self.band_f[band]
        if not row[0] <= target <= row[-1]:
            return None
        grid = np.linspace(self.band_vctrl[0], self.band_vctrl[-1], 2001)
        f = self._curve(band)(grid)
        return float(np.interp(target, f, grid))

    def step_target(self, band, ndiv):
        """The one-step change of N within a band: N + 1 where the band reaches it, else N - 1, else None."""
        for other in (ndiv + 1, ndiv - 1):
            if constants.NDIV_MIN <= other <= constants.NDIV_MAX and self.lock_vctrl(band, other) is not None:
                return other
        return None

    # filter
    def r_boost(self, vctrl):
        """The filter's R with boost on, straight between the measured points and flat beyond them."""
        return straight(vctrl, self.r_boost_vctrl, self.r_boost_ohm)

    # controller
    def vi_idle(self, vctrl):
        """The V/I's output current at zero error over I_CP, straight between the measured points, flat beyond."""
        return straight(vctrl, self.vi_idle_vctrl, self.vi_idle_share)

    # pump
    def pump(self, code, vctrl):
        """(I_up, I_dn) in A at a code and vctrl: straight between the measured codes and points."""
        codes = np.asarray(self.icp_codes, dtype=float)
        points = np.asarray(self.icp_vctrl, dtype=float)
        code = float(np.clip(code, codes[0], codes[-1]))
        result = []
        for table in (self.icp_up, self.icp_dn):
            table = np.asarray(table, dtype=float)
            at_points = [np.interp(code, codes, table[:, k]) for k in range(points.size)]
            result.append(float(np.interp(vctrl, points, at_points)))
        return tuple(result)

    def icp(self, code, vctrl):
        up, dn = self.pump(code, vctrl)
        return 0.5 * (up + dn)

    def icopy(self, code):
        """The controller's reference I_ref: four times the pump's copy, I_CP of the code by design."""
        code = float(np.clip(code, self.icp_codes[0], self.icp_codes[-1]))
        return 4 * float(np.interp(code, self.icp_codes, self.icopy_a))


def measure(folder, header=None, netlist=None, vdd=None, corner=None):
    """Parameters from the corner's block decks, run in folder/model_blocks; header, netlist, vdd and corner
    default to signoff's environment."""
    import os

    from model import blocks

    try:
        header = Path(header or os.environ["SIGNOFF_HEADER"])
        netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        corner = corner or os.environ.get("SIGNOFF_CORNER", "unknown")
    except KeyError as missing:
        raise ParameterError(f"{missing} is not set: give the header, netlist and vdd or run through signoff") \
            from None
    for path in (header, netlist):
        if not path.exists():
            raise ParameterError(f"{path} does not exist")

    root = Path(folder).resolve() / "model_blocks"
    decks = blocks.write_all(root, header.resolve(), netlist.resolve())
    control = decks["control"]
    # the oscillator's parts first: they are the longest decks
    logs = blocks.run_decks(decks["vco"] + [control, decks["pump"], decks["load"]])
    vco_logs, (control_log, pump_log, load_log) = logs[:-3], logs[-3:]

    taps, band_vctrl, band_f = blocks.parse_vco("".join(vco_logs), vdd)
    # the pump's tables from its deck, lf's figures from the load deck
    pumped = blocks.parse_pump(pump_log + load_log)
    # vctrl's own capacitance: lf's C2, the pump's output and the blocks that read vctrl
    c_vctrl = pumped["c2"] + pumped["c_pump"] + blocks.parse_load(load_log)
    # the V/I's bound and idle current are operating points of the load deck
    ctrl = blocks.parse_control(load_log, control / "control.txt", vdd)

    # the pump's points are the design shares; the ladder's own taps may differ slightly
    icp_vctrl = [constants.TAPS[name] * vdd for name in blocks.PUMP_PRESETS]
    sources = {"band_f": "model_blocks/vco_01, vco_23, vco_45 and vco_67: the bands at the bias ladder's taps "
                         "and midpoints",
               "taps": "model_blocks/vco_01: the bias ladder's operating point",
               "icp_up": "model_blocks/pump: codes 0, 7, 15 at VC_LO, VC_MID, VC_HI, straight between",
               "icp_dn": "model_blocks/pump",
               "icopy_a": "model_blocks/pump: icopy into an equal 4/1 device at VC_MID", "leak_a": "model_blocks/pump: cp_en low, worst of codes and taps",
               "r_ohm": "model_blocks/load: lf admittance at 100 MHz", "c1_f": "model_blocks/load: lf at 1 kHz",
               "r_boost_ohm": "model_blocks/load: lf admittance at 100 MHz with boost_en high, at VC_LO, VC_MID, VC_HI",
               "c2_f": "model_blocks/load: lf at 100 MHz, plus model_blocks/pump: the pump's output there and model_blocks/load: "
                       "the oscillator's V-I, vcmon and vcforce on vctrl", "t_reset_s": "model_blocks/pump: up and dn widths, aligned",
               "t_pfd_s": "model_blocks/pump: ref to up", "t_div_s": "design value (not measured)",
               "kp": "model_blocks/control: fit of the V/I current", "kd": "model_blocks/control: fit",
               "tau_ota_s": "model_blocks/control: fit", "tau_d_s": "model_blocks/control: fit",
               "tau_steer_s": "model_blocks/control: fit of the release", "limit": "model_blocks/load: V/I with vpd at vdd",
               "limit_sink": "model_blocks/load: V/I with vpd at 0",
               "window_hi_s": "model_blocks/control: latch sign change, ref leading",
               "window_lo_s": "model_blocks/control: latch sign change, fb leading",
               "t_strobe_s": "model_blocks/control: strobe clock after ref",
               "tau_window_s": "model_blocks/control: lag of the latch inputs behind the model's k_p x + k_d y",
               "steer_delay_s": "model_blocks/control: fit of the release",
               "steer_on_delay_s": "model_blocks/control: fit of the turn-on",
               "vi_idle_share": "model_blocks/load: V/I at zero input with its output at VC_LO, VC_MID, VC_HI, "
                                "plus model_blocks/control: the fit's offset",
               "controller_fit": {k: ctrl[k] for k in ("kp_steady", "offset_a", "fit_rms")}}
    params = Parameters(corner=corner, vdd=vdd, f_ref=float(constants.F_REF), taps=taps, band_vctrl=band_vctrl,
                        band_f=band_f, icp_codes=list(blocks.PUMP_CODES), icp_vctrl=icp_vctrl,
                        icp_up=pumped["up"].tolist(), icp_dn=pumped["dn"].tolist(),
                        icopy_a=pumped["icopy"].tolist(), leak_a=pumped["leak"],
                        r_ohm=pumped["r"], r_boost_vctrl=[x * vdd for x in pumped["r_boost_shares"]],
                        r_boost_ohm=pumped["r_boost"], c1_f=pumped["c1"], c2_f=c_vctrl, t_div_s=DESIGN["t_div_s"],
                        t_pfd_s=pumped["t_pfd"], t_reset_s=pumped["t_reset"], kp=ctrl["kp"], kd=ctrl["kd"],
                        tau_ota_s=ctrl["tau_ota"], tau_d_s=ctrl["tau_d"], limit=ctrl["limit"],
                        limit_sink=ctrl["limit_sink"], vi_idle_vctrl=ctrl["idle_vctrl"], vi_idle_share=ctrl["idle"],
                        window_hi_s=ctrl["window_hi"], window_lo_s=ctrl["window_lo"],
                        tau_window_s=ctrl["tau_window"], t_strobe_s=ctrl["t_strobe"],
                        tau_steer_s=ctrl["tau_steer"], steer_delay_s=ctrl["steer_delay"],
                        steer_on_delay_s=ctrl["steer_on_delay"], sources=sources)
    params.to_json(root / "parameters.json")
    return params
