"""Preset codes from counts, by the logic's algorithms: band search at VC_MID and the pump trim."""

F_REF = 50e6

# ladder taps as fractions of VDD
TAPS = {"lo": 0.2222, "t1": 0.3889, "mid": 0.4722, "t2": 0.5556, "hi": 0.7222}
VCSEL = {"off": 0, "lo": 1, "t1": 2, "mid": 3, "t2": 4, "hi": 5}

BAND_WINDOW = 256
TRIM_WINDOW = 1024
BANDS = 8

# pump: I_CP = (11 + code) * 2 uA; the nominal loop wants 37 uA at the nominal slope
ICP_UNIT = 2e-6
ICP_OFFSET_UNITS = 11
ICP_CODES = 16
ICP_NOMINAL = 37e-6
# nominal count step between VC_MID and VC_T2 (or VC_T1) in a trim window:
# K_VCO/N = 0.33 f_ref per volt across 0.15 V at 1.8 V
DELTA_COUNT_NOMINAL = 0.33 * TRIM_WINDOW * 0.15


def count(f_out, ndiv, window):
    """FBCLK cycles in window reference cycles; on target it is window."""
    return window * f_out / (ndiv * F_REF)


def search_band(counts_at_mid, window=BAND_WINDOW):
    """Binary search for the band whose count at VC_MID is nearest the window.

    counts_at_mid[b] is the count of band b; counts rise with the band code.
    """
    if len(counts_at_mid) != BANDS:
        raise ValueError(f"{len(counts_at_mid)} band counts, {BANDS} expected")
    band = 0
    for bit in (4, 2, 1):
        if counts_at_mid[band | bit] <= window:
            band |= bit
    if counts_at_mid[band] < window and band + 1 < BANDS:
        below = window - counts_at_mid[band]
        above = counts_at_mid[band + 1] - window
        if above < below:
            band += 1
    return band


def reach_preset(count_at_mid, window=BAND_WINDOW):
    """The preset on the target's side, at which the chosen band is counted again."""
    return "hi" if count_at_mid < window else "lo"


def reach_band(band, count_at_preset, preset, window=BAND_WINDOW):
    """The chosen band, or its neighbour on the target's side when the target lies beyond the band's reach.

    Returns (band, reachable); reachable is False only when an end band cannot reach the target.
    """
    beyond = count_at_preset < window if preset == "hi" else count_at_preset > window
    if not beyond:
        return band, True
    neighbour = band + 1 if preset == "hi" else band - 1
    if 0 <= neighbour < BANDS:
        return neighbour, True
    return band, False


def trim_side(count_at_mid, window=TRIM_WINDOW):
    """The second preset of the trim: VC_T2 when the target lies above VC_MID, else VC_T1."""
    return "t2" if count_at_mid < window else "t1"


def trim_code(count_at_mid, count_at_side, side):
    """Pump code nearest to I_nominal * dc_nominal / dc, dc being the count step to the side preset."""
    delta = count_at_side - count_at_mid if side == "t2" else count_at_mid - count_at_side
    if delta <= 0:
        raise ValueError(f"count step {delta:.2f} is not positive: the band does not tune")
    current = ICP_NOMINAL * DELTA_COUNT_NOMINAL / delta
    code = round(current / ICP_UNIT) - ICP_OFFSET_UNITS
    return min(max(code, 0), ICP_CODES - 1)


def pump_current(code, vdd=1.8):
    return (ICP_OFFSET_UNITS + code) * ICP_UNIT * vdd / 1.8
