"""Constants shared by the logic (logic/mapid_pkg.sv is generated from this file) and the model."""

import math

F_REF = 50e6
NDIV_MIN = 14
NDIV_MAX = 22
BANDS = 8

# ladder taps as shares of VDD, and the vcsel code of each preset
TAPS = {"lo": 0.2222, "t1": 0.3889, "mid": 0.4722, "t2": 0.5556, "hi": 0.7222}
VCSEL = {"off": 0, "lo": 1, "t1": 2, "mid": 3, "t2": 4, "hi": 5}
PRESETS = ("lo", "t1", "mid", "t2", "hi")

# counting windows in reference cycles; on target the count is the window
BAND_WINDOW_LOG2 = 8
TRIM_WINDOW_LOG2 = 12
LOCK_WINDOW_LOG2 = 5
BAND_WINDOW = 2 ** BAND_WINDOW_LOG2
TRIM_WINDOW = 2 ** TRIM_WINDOW_LOG2
LOCK_WINDOW = 2 ** LOCK_WINDOW_LOG2

# pump code law: I_CP = (8 + code) * 2.5 uA * VDD / 1.8 at the nominal res_high_po sheet resistance (a unit
# is iref/4, which follows VDD/R; 8 units always on)
ICP_UNIT = 2.5e-6
ICP_OFFSET_UNITS = 8
ICP_CODES = 16
ICP_VDD_NOMINAL = 1.8

# trim: the nominal loop wants I_0 at the nominal count slope dc_0/dV_0 of a trim window
# (K_VCO/N = 0.33 f_ref per volt at 1.8 V); I_0 centres the codes of the four corners' oscillators in 2..13
TRIM_I0 = 36e-6
TRIM_SLOPE_NOMINAL = 0.33 * TRIM_WINDOW

# the pump current and the ladder both scale with VDD, so the trim works in shares of VDD:
# (ICP_OFFSET_UNITS + code) = TRIM_UNITS_SHARE * (tap_b - tap_a) / (count_b - count_a)
TRIM_UNITS_SHARE = TRIM_I0 / ICP_UNIT * TRIM_SLOPE_NOMINAL * ICP_VDD_NOMINAL

# preset pairs the trim may take its count step from: the neighbours, then VC_MID to each end preset
TRIM_PAIRS = (("lo", "t1"), ("t1", "mid"), ("mid", "t2"), ("t2", "hi"), ("lo", "mid"), ("mid", "hi"))
# a lock point between the inner and the end preset, a share f of the way, takes the inner pair below
# f = 1/TRIM_NEAR_INNER, VC_MID to the end preset below f = 1/TRIM_NEAR_BOTH and the outer pair beyond
TRIM_NEAR_INNER = 3
TRIM_NEAR_BOTH = 2

# V-I base filter settling after the bias starts, worst of the vco_settle bench over the corners (ss_hot);
# the bias wait keeps 20 % above it
VI_SETTLING_S = 180e-6
BIAS_WAIT_CYCLES = math.ceil(round(1.2 * VI_SETTLING_S * F_REF, 6))

# vctrl settling at a preset before a count starts
PRESET_SETTLE_CYCLES = 32

# boost: forced hold and release after consecutive in-window cycles
BOOST_HOLD_CYCLES = 16
BOOST_RELEASE_CYCLES = 3

# lock qualification and loss
LOCK_GOOD_WINDOWS = 4
LOCK_COUNT_TOLERANCE = 1
LOCK_COMP_LOW_CYCLES = 64
WINDOW_PERSIST_CYCLES = 128
REF_LOSS_FB_CYCLES = 4

# count width: twice the trim window and then some, for the fastest band at the lowest N
COUNT_BITS = 14

# register reset values
KP_DEFAULT = 1
KD_DEFAULT = 1
WIN_DEFAULT = 1
ICP_DEFAULT = 7
NDIV_DEFAULT = 22


def pump_current(code, vdd=ICP_VDD_NOMINAL):
    return (ICP_OFFSET_UNITS + code) * ICP_UNIT * vdd / ICP_VDD_NOMINAL


def count(f_out, ndiv, window):
    """FBCLK cycles in window reference cycles; on target it is the window."""
    return window * f_out / (ndiv * F_REF)
