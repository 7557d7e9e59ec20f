"""Cases of the logic bench: mapid_ctrl in Icarus closed around a plant through model/cosim.py.

Each case runs in its own folder and returns rows (name, passed, detail). The band-table cases use the table
plant (counting only); the closed-loop cases use model.loop.Loop with Parameters.from_design, that is the
corner's band table and the design values of the other blocks.
"""

import math

import numpy as np

from logic_plants import BiasGated, Probed, ScriptedPlant, TablePlant, band_table, scaled_table, synthetic_table
from model import constants
from model import cosim
from model.cosim import ADDR, CTRL_BOOST_OFF, CTRL_ENABLE, CTRL_FORCED_BAND, CTRL_RELOCK, STATE
from model.cosim import STATUS_LOCK, STATUS_LOST, STATUS_NO_BAND, STATUS_REF_LOST

CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
CLOSE_CYCLES = 40 * constants.BAND_WINDOW + 4 * constants.TRIM_WINDOW + 2000
START_CYCLES = constants.BIAS_WAIT_CYCLES + CLOSE_CYCLES
LOCK_CYCLES = 4000
CLOSED_OR_PARKED = f"(cp_en == 1 and vcsel == 0) or state == {STATE['no_band']}"
TAP_INDEX = {"lo": 0, "t1": 2, "mid": 3, "t2": 4, "hi": 6}


def loop_plant(table):
    """model.loop.Loop on the band table and the design values of the other blocks."""
    from model.loop import Loop
    from model.parameters import Parameters
    return Loop(Parameters.from_design(table))


def start(ndiv, ctrl=CTRL_ENABLE):
    return [("reset", 4), ("write", ADDR["ndiv"], ndiv), ("write", ADDR["ctrl"], ctrl)]


def segment(trace, first, last):
    return slice(int(np.searchsorted(trace["cycle"], first)), int(np.searchsorted(trace["cycle"], last)))


def counting_violations(trace):
    """Cycles where boost_en is high or the filter is not held while the loop is open or a preset is forced."""
    counting = (trace["vcsel"] != 0) | (trace["cp_en"] != 1)
    bad = counting & ((trace["boost_en"] != 0) | (trace["hold"] != 1))
    return int(np.count_nonzero(bad[trace["rst_n"] == 1]))


# what the design's arithmetic gives from the table, independent of the logic's search

def table_count(table, band, tap, ndiv, window):
    return window * table["f_mhz"][band][TAP_INDEX[tap]] * 1e6 / (ndiv * constants.F_REF)


def reaching_bands(table, ndiv):
    target = ndiv * constants.F_REF / 1e6
    return [band for band, row in enumerate(table["f_mhz"]) if row[0] <= target <= row[-1]]


def trim_pairs(counts, window, margin=0.0, slack=0.0):
    """The preset pairs (lower, upper index into PRESETS) the trim takes its count step from, for counts at the
    five presets: the walk from VC_MID stops at the first count past the window (end presets included), and at
    an end preset the lock point's share f of the way from the inner preset picks the inner pair, VC_MID to the
    end or the outer pair (constants.TRIM_NEAR_INNER, TRIM_NEAR_BOTH). margin moves every count; a comparison
    within slack counts of its boundary gives both pairs."""
    upward = counts[2] + margin < window
    index = 2
    walked = [2]
    while True:
        nxt = index + 1 if upward else index - 1
        walked.append(nxt)
        if upward and (counts[nxt] + margin >= window or nxt == 4):
            break
        if not upward and (counts[nxt] + margin <= window or nxt == 0):
            break
        index = nxt
    outer = tuple(sorted(walked[-2:]))
    if len(walked) == 2:
        return [outer]
    inner = tuple(sorted(walked[:2]))
    both = tuple(sorted((walked[0], walked[2])))
    short = abs(window - (counts[walked[1]] + margin))
    step = abs(counts[walked[2]] - counts[walked[1]])
    pairs = []
    for near, pair in ((constants.TRIM_NEAR_INNER, inner), (constants.TRIM_NEAR_BOTH, both)):
        if near * short < step - slack * near:
            return pairs + [pair]
        if near * short < step + slack * near:
            pairs.append(pair)
    return pairs + [outer]


def trim_units(counts, pair):
    """(ICP_OFFSET_UNITS + code) wanted from the count step of a pair: TRIM_UNITS_SHARE * (tap step) / (count step)."""
    lower, upper = pair
    step = counts[upper] - counts[lower]
    share = constants.TAPS[constants.PRESETS[upper]] - constants.TAPS[constants.PRESETS[lower]]
    return constants.TRIM_UNITS_SHARE * share / step, step


def nearest_code(units):
    return min(max(math.ceil(units - constants.ICP_OFFSET_UNITS - 0.5), 0), constants.ICP_CODES - 1)


def expected_codes(table, band, ndiv):
    """Pump codes from the count step of the preset pair nearest the lock point (the end pair at an end). A
    count within a count or two of the window or of a pair boundary may fall on either side of it, and a count's
    own quantisation may move a code that lies near a rounding boundary, so every code those allow is returned."""
    window = constants.TRIM_WINDOW
    counts = [table_count(table, band, tap, ndiv, window) for tap in constants.PRESETS]
    codes = set()
    nominal = None
    for margin in (0.0, -1.5, 1.5):
        for pair in trim_pairs(counts, window, margin, slack=0.0 if margin == 0.0 else 2.0):
            units, step = trim_units(counts, pair)
            if step <= 0:
                codes.add(constants.ICP_CODES - 1)
                continue
            spread = units * 2.0 / step
            for shift in (0.0, -spread, spread):
                codes.add(nearest_code(units + shift))
            if nominal is None:
                nominal = (nearest_code(units), units)
    return nominal, codes


# N = 14 to 22 at each corner's band table, one simulation a corner

def case_band_table(corner, folder):
    table = band_table(corner)
    plant = TablePlant(table)
    script = [("reset", 4), ("write", ADDR["ctrl"], CTRL_ENABLE)]
    for ndiv in range(constants.NDIV_MIN, constants.NDIV_MAX + 1):
        script += [("mark", f"begin {ndiv}"), ("write", ADDR["ndiv"], ndiv),
                   ("write", ADDR["ctrl"], CTRL_ENABLE | CTRL_RELOCK), ("wait", 2),
                   ("until", CLOSED_OR_PARKED, START_CYCLES), ("wait", 300), ("mark", f"end {ndiv}"),
                   ("read", ADDR["status"], f"status {ndiv}")]
    result = cosim.run(plant, script, folder, name=f"bands_{corner}")
    trace = result["trace"]
    rows = []
    search_misses, trim_misses, target_misses, lock_misses, trim_notes = [], [], [], [], []
    chosen = {}
    for ndiv in range(constants.NDIV_MIN, constants.NDIV_MAX + 1):
        part = segment(trace, result["marks"][f"begin {ndiv}"], result["marks"][f"end {ndiv}"])
        band = int(trace["band"][part][-1])
        parked = bool(trace["state"][part][-1] == STATE["no_band"])
        status = result["reads"][f"status {ndiv}"]
        chosen[ndiv] = ("-" if parked else str(band), "-" if parked else str(int(trace["icp"][part][-1])))
        reach = reaching_bands(table, ndiv)
        target = ndiv * constants.F_REF / 1e6
        if not reach:
            nearest = 0 if target < table["f_mhz"][0][0] else constants.BANDS - 1
            if not (parked and status & STATUS_NO_BAND and band == nearest):
                search_misses.append(f"N={ndiv}: no band reaches {target:.0f} MHz, got band {band}, no-band {parked}")
            if np.any(trace["lock"][part] == 1):
                lock_misses.append(f"N={ndiv}: lock asserted with no band")
            continue
        if parked or band not in reach:
            search_misses.append(f"N={ndiv}: band {band} (no-band {parked}), bands reaching {target:.0f} MHz: {reach}")
            continue

        # counts aim at the window (DR-5): the chosen band's count at VC_MID against the table's
        counts = [c for c in cosim.counts_read({k: v[part] for k, v in trace.items()})
                  if c[1] == 2 and c[2] == band and c[3] == constants.VCSEL["mid"]]
        expected_mid = table_count(table, band, "mid", ndiv, constants.TRIM_WINDOW)
        if not counts or abs(counts[0][4] - expected_mid) > 2:
            target_misses.append(f"N={ndiv}: trim count at VC_MID {counts[0][4] if counts else None}, "
                                 f"table {expected_mid:.1f}")

        (code, units), allowed = expected_codes(table, band, ndiv)
        icp = int(trace["icp"][part][-1])
        if icp not in allowed:
            trim_misses.append(f"N={ndiv}: code {icp}, design arithmetic {code} ({units:.2f} units)")
        elif icp != code:
            trim_notes.append(f"N={ndiv} code {icp} for {code} at a count boundary")
        if not np.any(trace["lock"][part] == 1):
            lock_misses.append(f"N={ndiv}: no lock on the table plant")

    rows.append((f"band_search_{corner}", not search_misses, "; ".join(search_misses) or "reached or no-band"))
    rows.append((f"count_target_{corner}", not target_misses, "; ".join(target_misses) or "counts aim at W"))
    codes = " ".join(chosen[n][1] for n in sorted(chosen))
    bands = " ".join(chosen[n][0] for n in sorted(chosen))
    rows[0] = (rows[0][0], rows[0][1], f"{rows[0][2]}; bands {bands} for N = 14 to 22")
    rows.append((f"trim_code_{corner}", not trim_misses,
                 "; ".join(trim_misses + trim_notes + [f"codes {codes} for N = 14 to 22"])))
    rows.append((f"table_lock_{corner}", not lock_misses, "; ".join(lock_misses) or "locks where a band reaches"))
    bad = counting_violations(trace)
    rows.append((f"boost_low_counting_{corner}", bad == 0, f"{bad} cycles with boost or no hold while counting"))
    return rows


# a target outside every band: no-band, parked on the nearest band, no lock

def case_no_band(folder):
    rows = []
    for label, factor, ndiv, nearest, preset in (("above", 0.5, 22, 7, "hi"), ("below", 2.0, 14, 0, "lo")):
        table = scaled_table(band_table("tt"), factor)
        script = start(ndiv) + [("until", CLOSED_OR_PARKED, START_CYCLES), ("mark", "parked"), ("wait", 3000),
                                ("read", ADDR["status"], "status"), ("read", ADDR["band"], "band")]
        result = cosim.run(TablePlant(table), script, folder, name=f"no_band_{label}")
        trace = result["trace"]
        status = result["reads"]["status"]
        after = segment(trace, result["marks"]["parked"], trace["cycle"][-1] + 1)
        problems = []
        if not status & STATUS_NO_BAND:
            problems.append(f"STATUS {status:#04x} without no-band")
        if result["reads"]["band"] != nearest or np.any(trace["band"][after] != nearest):
            problems.append(f"band {result['reads']['band']}, nearest is {nearest}")
        if np.any(trace["vcsel"][after] != constants.VCSEL[preset]) or np.any(trace["cp_en"][after] != 0):
            problems.append("not parked at the end preset with the loop open")
        if np.any(trace["lock"] == 1) or status & STATUS_LOCK:
            problems.append("lock asserted")
        rows.append((f"no_band_{label}", not problems, "; ".join(problems) or f"parked on band {nearest}"))
    return rows


# NDIV outside 14 to 22 changes nothing but the error bit

def case_ndiv_range(folder):
    table = band_table("tt")
    script = start(18) + [("until", "lock == 1", START_CYCLES + LOCK_CYCLES), ("mark", "locked")]
    for value in (13, 23, 0, 255):
        script += [("write", ADDR["ndiv"], value), ("read", ADDR["ctrl"], f"ctrl {value}"),
                   ("read", ADDR["ndiv"], f"ndiv {value}")]
    script += [("wait", 100), ("mark", "end"), ("read", ADDR["status"], "status"),
               ("write", ADDR["ctrl"], CTRL_ENABLE | 0x80), ("read", ADDR["ctrl"], "cleared")]
    try:
        plant = loop_plant(table)
    except ImportError as error:
        return [("ndiv_out_of_range", False, f"model.loop.Loop is not there: {error}")]
    result = cosim.run(plant, script, folder, name="ndiv_range")
    trace = result["trace"]
    problems = []
    if "locked" not in result["marks"] or not np.any(trace["lock"] == 1):
        problems.append("no lock before the writes")
    else:
        after = segment(trace, result["marks"]["locked"], result["marks"]["end"])
        for value in (13, 23, 0, 255):
            if not result["reads"][f"ctrl {value}"] & 0x80:
                problems.append(f"NDIV {value}: no error bit")
            if result["reads"][f"ndiv {value}"] != 18:
                problems.append(f"NDIV {value}: register reads {result['reads'][f'ndiv {value}']}")
        if np.any(trace["p"][after] != 9) or np.any(trace["s"][after] != 0):
            problems.append("P or S moved")
        if np.any(trace["lock"][after] != 1) or np.any(trace["boost_en"][after] != 0):
            problems.append("lock dropped or boost forced by a refused write")
        if result["reads"]["status"] & STATUS_LOST:
            problems.append("lost-lock bit set")
        if result["reads"]["cleared"] & 0x80:
            problems.append("error bit not cleared")
    return [("ndiv_out_of_range", not problems, "; ".join(problems) or "13, 23, 0, 255 refused")]


# reference loss (DR-8), closed loop

def loss_seen(trace, stop, back, problems):
    """FBCLK edges from the first missing REF edge to lock and pump off while REF is stopped, -1 if never."""
    stopped = segment(trace, stop, back)
    lock = trace["lock"][stopped]
    cleared = np.flatnonzero(lock == 0)
    # FBCLK edges since the last REF edge, before each cycle's sample; two more for the monitor's synchroniser
    fb_cycles = np.cumsum(trace["n_edges"][stopped]) - trace["n_edges"][stopped]
    if not cleared.size or fb_cycles[cleared[0]] > constants.REF_LOSS_FB_CYCLES + 3:
        problems.append("lock not cleared within the monitor's FBCLK cycles")
    elif np.any(lock[cleared[0]:] != 0) or np.any(trace["cp_en"][stopped][cleared[0]:] != 0):
        problems.append("lock or pump back on with the reference stopped")
    return int(fb_cycles[cleared[0]]) if cleared.size else -1


def case_reference_loss(folder):
    table = band_table("tt")
    script = start(20) + [("until", "lock == 1", START_CYCLES + LOCK_CYCLES), ("mark", "locked"), ("wait", 50),
                          ("mark", "stop"), ("ref_stop", 40, ADDR["status"], "status stopped"), ("mark", "back"),
                          ("until", "lock == 1", LOCK_CYCLES), ("mark", "relocked"),
                          ("read", ADDR["status"], "status after")]
    try:
        plant = loop_plant(table)
    except ImportError as error:
        return [("reference_loss", False, f"model.loop.Loop is not there: {error}")]
    result = cosim.run(plant, script, folder, name="reference_loss")
    trace = result["trace"]
    marks = result["marks"]
    problems = []
    if "locked" not in marks or not np.any(trace["lock"] == 1):
        return [("reference_loss", False, "no lock before the reference stopped")]
    after_edges = loss_seen(trace, marks["stop"], marks["back"], problems)
    if not result["reads"].get("status stopped", 0) & STATUS_REF_LOST:
        problems.append("ref-lost not readable while stopped")
    after = result["reads"].get("status after", 0)
    if not after & STATUS_REF_LOST or not after & STATUS_LOST:
        problems.append(f"sticky bits after return {after:#04x}")
    if "relocked" not in marks or not np.any(trace["lock"][segment(trace, marks["back"], trace["cycle"][-1] + 1)]):
        problems.append("no relock after the reference returned")
    return [("reference_loss", not problems, "; ".join(problems) or
             f"lock and pump off {after_edges} FBCLK cycles after the first missing REF edge, ref-lost read "
             "while stopped, lost-lock and ref-lost sticky, relocked")]


# reset with FBCLK stopped, as before the divider runs: the FBCLK domain's reset is asserted without an FBCLK
# edge (refmon's flag up when it comes) and released on FBCLK once the ring runs, and the monitor sees a loss
# as before

def case_reset_fbclk_stopped(folder):
    table = band_table("tt")
    relock = [("write", ADDR["ndiv"], 20), ("write", ADDR["ctrl"], CTRL_ENABLE),
              ("until", "lock == 1", START_CYCLES + LOCK_CYCLES)]
    script = [("reset", 4), ("mark", "released"), ("wait", 20), ("read", ADDR["status"], "status released")]
    script += relock + [("mark", "locked"), ("wait", 50), ("ref_stop", 40), ("mark", "reset"), ("reset", 4),
                        ("mark", "released again"), ("wait", 20), ("read", ADDR["status"], "status after reset")]
    script += relock + [("mark", "relocked"), ("wait", 50), ("mark", "stop"),
                        ("ref_stop", 40, ADDR["status"], "status stopped"), ("mark", "back"),
                        ("until", "lock == 1", LOCK_CYCLES), ("mark", "back locked")]
    try:
        plant = BiasGated(loop_plant(table))
    except ImportError as error:
        return [("reset_fbclk_stopped", False, f"model.loop.Loop is not there: {error}")]
    result = cosim.run(plant, script, folder, name="reset_fbclk_stopped")
    trace = result["trace"]
    marks = result["marks"]
    reads = result["reads"]
    problems = []
    for first, last in ((0, marks["released"] + 20), (marks["reset"], marks["released again"] + 20)):
        part = segment(trace, first, last)
        if np.any(trace["n_edges"][part] != 0) or np.any(trace["en"][part] != 0):
            problems.append(f"FBCLK or en not stopped in cycles {first} to {last}")
    for label in ("locked", "relocked", "back locked"):
        if label not in marks or not np.any(trace["lock"][segment(trace, marks[label] - 1, marks[label] + 1)] == 1):
            problems.append(f"no lock at {label}")
    for label in ("status released", "status after reset"):
        if reads.get(label, -1) != 0:
            problems.append(f"{label} {reads.get(label, -1):#04x}, not 0")
    last_stopped = int(np.searchsorted(trace["cycle"], marks["reset"])) - 1
    if not trace["status"][last_stopped] & STATUS_REF_LOST or trace["cp_en"][last_stopped] != 0:
        problems.append("ref-lost not up, or the pump on, when the reset came")
    during = segment(trace, marks["reset"], marks["released again"])
    for name in ("cp_en", "lock"):
        if np.any(trace[name][during] != 0):
            problems.append(f"{name} not low in reset")
    if np.any(trace["status"][during] & STATUS_REF_LOST):
        problems.append("ref-lost still up in reset with FBCLK stopped")
    after_edges = loss_seen(trace, marks["stop"], marks["back"], problems)
    if not reads.get("status stopped", 0) & STATUS_REF_LOST:
        problems.append("ref-lost not readable while stopped")
    return [("reset_fbclk_stopped", not problems, "; ".join(problems) or
             "FBCLK stopped through both resets; ref-lost cleared by the reset without an FBCLK edge; locked "
             f"after each; lock and pump off {after_edges} FBCLK cycles after the first missing REF edge")]


# reset in the middle of the search

def case_reset_mid_sequence(folder):
    table = band_table("tt")
    script = start(18) + [("until", f"state == {STATE['search']}", START_CYCLES), ("wait", 300),
                          ("mark", "reset"), ("reset", 3), ("mark", "released")]
    script += [("write", ADDR["ndiv"], 18), ("write", ADDR["ctrl"], CTRL_ENABLE),
               ("until", CLOSED_OR_PARKED, START_CYCLES), ("mark", "closed")]
    result = cosim.run(TablePlant(table), script, folder, name="reset_mid_sequence")
    clean = cosim.calibrate(TablePlant(table), 18, folder, name="reset_reference")
    trace = result["trace"]
    marks = result["marks"]
    during = segment(trace, marks["reset"] + 1, marks["released"])
    problems = []
    for name, value in (("state", 0), ("en", 0), ("cp_en", 0), ("vcsel", 0), ("boost_en", 0), ("lock", 0),
                        ("icp", constants.ICP_DEFAULT), ("band", 0)):
        if np.any(trace[name][during] != value):
            problems.append(f"{name} not at its reset value")
    if trace["band"][-1] != clean["band"] or trace["icp"][-1] != clean["icp"] or trace["cp_en"][-1] != 1:
        problems.append(f"after reset band {trace['band'][-1]} code {trace['icp'][-1]}, "
                        f"clean run band {clean['band']} code {clean['icp']}")
    return [("reset_mid_sequence", not problems, "; ".join(problems) or "reset values, then the clean result")]


# writes while the sequencer runs

def case_writes_while_running(folder):
    table = band_table("tt")
    script = start(22) + [("until", f"state == {STATE['search']}", START_CYCLES), ("wait", 100),
                          ("write", ADDR["kpkd"], 0b1110), ("write", ADDR["win"], 3), ("mark", "codes"),
                          ("wait", 200), ("write", ADDR["ndiv"], 16), ("mark", "ndiv"),
                          ("until", f"state == {STATE['trim']}", CLOSE_CYCLES), ("wait", 50),
                          ("write", ADDR["icp"], 2), ("mark", "icp"),
                          ("until", CLOSED_OR_PARKED, CLOSE_CYCLES), ("mark", "closed"), ("wait", 400),
                          ("write", ADDR["band"], 1), ("wait", 20), ("mark", "end")]
    result = cosim.run(TablePlant(table), script, folder, name="writes_while_running")
    clean = cosim.calibrate(TablePlant(table), 16, folder, name="writes_reference")
    trace = result["trace"]
    marks = result["marks"]
    problems = []
    later = segment(trace, marks["codes"] + 1, marks["end"])
    if np.any(trace["kp"][later] != 2) or np.any(trace["kd"][later] != 3) or np.any(trace["win"][later] != 3):
        problems.append("kp, kd or win did not follow their writes")
    if trace["band"][-1] != clean["band"] or trace["icp"][-1] != clean["icp"]:
        problems.append(f"after an NDIV write in the search: band {trace['band'][-1]} code {trace['icp'][-1]}, "
                        f"N = 16 alone gives band {clean['band']} code {clean['icp']}")
    searched = trace["state"][segment(trace, marks["ndiv"] + 2, marks["icp"])]
    if not np.any(searched == STATE["search"]):
        problems.append("no new search after the NDIV write")
    if trace["band"][-1] == 1 and clean["band"] != 1:
        problems.append("a BAND write moved the band outside forced-band mode")
    return [("writes_while_running", not problems, "; ".join(problems) or "codes follow, NDIV restarts the search")]


# a forced band 20 MHz off target never locks (DR-10), closed loop

def case_forced_band_off_target(folder):
    table = band_table("tt")
    band, ndiv = forced_off_target(table)
    target = ndiv * constants.F_REF / 1e6
    row = table["f_mhz"][band]
    offset = row[0] - target if row[0] > target else target - row[-1]
    script = [("reset", 4), ("write", ADDR["band"], band), ("write", ADDR["ndiv"], ndiv),
              ("write", ADDR["ctrl"], CTRL_ENABLE | CTRL_FORCED_BAND),
              ("until", CLOSED_OR_PARKED, START_CYCLES), ("mark", "closed"), ("wait", LOCK_CYCLES),
              ("read", ADDR["status"], "status")]
    try:
        plant = loop_plant(table)
    except ImportError as error:
        return [("forced_band_off_target", False, f"model.loop.Loop is not there: {error}")]
    result = cosim.run(plant, script, folder, name="forced_band")
    trace = result["trace"]
    problems = []
    if "closed" not in result["marks"] or not np.any(trace["cp_en"] == 1):
        problems.append("the loop never closed")
    if np.any(trace["band"][trace["rst_n"] == 1][10:] != band):
        problems.append("band moved from the forced band")
    if np.any(trace["lock"] == 1):
        problems.append("lock asserted")
    if np.any(trace["state"] == STATE["search"]):
        problems.append("searched in forced-band mode")
    return [("forced_band_off_target", not problems,
             "; ".join(problems) or f"band {band}, N = {ndiv}, {offset:.1f} MHz off, no lock")]


def forced_off_target(table):
    """The band and N whose target lies nearest 20 MHz outside the band's window."""
    best = None
    for band, row in enumerate(table["f_mhz"]):
        for ndiv in range(constants.NDIV_MIN, constants.NDIV_MAX + 1):
            target = ndiv * constants.F_REF / 1e6
            offset = row[0] - target if target < row[0] else target - row[-1] if target > row[-1] else None
            if offset is not None and offset >= 15 and (best is None or abs(offset - 20) < best[0]):
                best = (abs(offset - 20), band, ndiv)
    return best[1], best[2]


# lock after a one-step N change (R2-4), closed loop

def case_one_step(folder):
    table = band_table("tt")
    first, band = one_step_pair(table)
    script = start(first) + [("until", "lock == 1", START_CYCLES + LOCK_CYCLES), ("mark", "locked"),
                             ("wait", 100), ("write", ADDR["ndiv"], first + 1), ("mark", "write"), ("wait", 4),
                             ("until", "lock == 1", LOCK_CYCLES), ("mark", "relocked"), ("wait", 20),
                             ("read", ADDR["status"], "status")]
    try:
        plant = loop_plant(table)
    except ImportError as error:
        return [("one_step_relock", False, f"model.loop.Loop is not there: {error}")]
    result = cosim.run(plant, script, folder, name="one_step")
    trace = result["trace"]
    marks = result["marks"]
    problems = []
    if "locked" not in marks or not np.any(trace["lock"] == 1):
        return [("one_step_relock", False, f"no first lock at N = {first}")]
    # the write is taken at the edge that starts cycle "write"; the sequencer acts one edge later
    after = segment(trace, marks["write"] + 2, marks["write"] + 5)
    if np.any(trace["lock"][after] != 0):
        problems.append("lock still asserted after the NDIV write")
    forced = trace["boost_en"][segment(trace, marks["write"] + 2, marks["write"] + 2 + constants.BOOST_HOLD_CYCLES)]
    if not np.all(forced == 1):
        problems.append(f"boost not held {constants.BOOST_HOLD_CYCLES} cycles after the write")
    if result["reads"]["status"] & STATUS_LOST:
        problems.append("lost-lock sticky bit set by the write")
    relocked = trace["lock"][segment(trace, marks["write"] + 4, trace["cycle"][-1] + 1)]
    if not np.any(relocked == 1):
        problems.append("no lock after the change")
    else:
        detail_time = (marks["relocked"] - marks["write"]) / constants.F_REF * 1e6
    if np.any(trace["state"][segment(trace, marks["write"], trace["cycle"][-1] + 1)] == STATE["search"]):
        problems.append("a one-step change started a search")
    rows = [("one_step_relock", not problems,
             "; ".join(problems) or f"N = {first} to {first + 1} in band {band}: cleared, boosted, "
                                    f"lock asserted again after {detail_time:.2f} us")]

    # the same run seen for DR-4 and DR-5: the model's own curves at the presets give the code
    bad = counting_violations(trace)
    rows.append(("boost_low_counting_loop", bad == 0, f"{bad} cycles with boost or no hold while counting"))
    closed = np.flatnonzero(trace["cp_en"] == 1)
    chosen = int(trace["band"][closed[0]]) if closed.size else -1
    icp = int(trace["icp"][closed[0]]) if closed.size else -1
    (code, units), allowed = expected_codes(table, chosen, first) if closed.size else ((None, 0.0), set())
    rows.append(("trim_code_loop", icp in allowed,
                 f"band {chosen} at N = {first}: code {icp}, design arithmetic {code} ({units:.2f} units)"))
    return rows


def one_step_pair(table):
    """N and N + 1 reached by the same band, both well inside the window."""
    for ndiv in range(constants.NDIV_MIN, constants.NDIV_MAX):
        for band, row in enumerate(table["f_mhz"]):
            lo, hi = row[1], row[5]
            if lo <= ndiv * 50 <= hi and lo <= (ndiv + 1) * 50 <= hi:
                return ndiv, band
    raise ValueError("no band holds a one-step change")


# an acquisition overshoot past VC_HI does not restart the search (R2-2)

def case_overshoot(folder):
    table = band_table("tt")
    rows = []
    short = range(100, 100 + constants.WINDOW_PERSIST_CYCLES - 28)
    long = range(1000, 1000 + constants.WINDOW_PERSIST_CYCLES + 20)
    plant = ScriptedPlant(table, vc_high=list(short) + list(long))
    script = start(18) + [("until", CLOSED_OR_PARKED, START_CYCLES), ("mark", "closed"), ("wait", 1300)]
    result = cosim.run(plant, script, folder, name="overshoot_scripted")
    trace = result["trace"]
    closed = trace["closed_for"]
    problems = []
    if np.any(trace["state"][(closed >= 0) & (closed < 1000)] == STATE["search"]):
        problems.append(f"search restarted by {len(short)} cycles above VC_HI")
    if not np.any(trace["state"][segment(trace, result["marks"]["closed"] + 1000, trace["cycle"][-1] + 1)]
                  == STATE["search"]):
        problems.append(f"no new search after {len(long)} cycles above VC_HI")
    rows.append(("overshoot_scripted", not problems, "; ".join(problems) or
                 f"{len(short)} cycles above VC_HI kept the band, {len(long)} started a search"))

    # closed loop: a one-step change up to a lock point just under VC_HI, so that the step's overshoot
    # crosses it; band 3 alone reaches N = 17 and 18, so the search lands there
    table = near_top_table(OVERSHOOT_MARGIN_V)
    script = start(17) + [("until", "lock == 1", START_CYCLES + LOCK_CYCLES), ("mark", "locked"), ("wait", 100),
                          ("write", ADDR["ndiv"], 18), ("mark", "write"), ("wait", 4),
                          ("until", "lock == 1", LOCK_CYCLES), ("mark", "relocked"), ("wait", 200)]
    try:
        plant = Probed(loop_plant(table))
    except ImportError as error:
        rows.append(("overshoot_closed_loop", False, f"model.loop.Loop is not there: {error}"))
        return rows
    result = cosim.run(plant, script, folder, name="overshoot_loop")
    trace = result["trace"]
    if "locked" not in result["marks"] or not np.any(trace["lock"] == 1):
        rows.append(("overshoot_closed_loop", False, "no first lock at N = 17"))
        return rows
    after = segment(trace, result["marks"]["write"], trace["cycle"][-1] + 1)
    high = int(np.count_nonzero(trace["vc_high"][after]))
    peak = (np.nanmax(trace["vctrl"][after]) - constants.TAPS["hi"] * table["vdd"]) * 1e3
    problems = []
    if high == 0:
        problems.append(f"vctrl stayed under VC_HI (peak {peak:.2f} mV above it), so the case shows nothing")
    if np.any(trace["state"][after] == STATE["search"]):
        problems.append("search restarted after the step")
    if not np.any(trace["lock"][segment(trace, result["marks"]["write"] + 4, trace["cycle"][-1] + 1)] == 1):
        problems.append("no lock after the step")
    rows.append(("overshoot_closed_loop", not problems,
                 "; ".join(problems) or f"N = 17 to 18, lock point {OVERSHOOT_MARGIN_V * 1e3:.1f} mV under VC_HI: "
                                        f"{high} cycles above it (peak {peak:.2f} mV), locked again without a search"))
    return rows


OVERSHOOT_MARGIN_V = 0.5e-3


def near_top_table(margin_v):
    """Bands as synthetic_table gives them, band 3 reaching 900 MHz margin_v under VC_HI at 1.8 V and 850 MHz
    inside the window, no other band reaching either."""
    share = constants.TAPS["hi"] - margin_v / 1.8
    slope = 0.411
    mid = 900.0 / (1 + slope * (share - constants.TAPS["mid"]))
    return synthetic_table([560, 620, 700, mid, 1010, 1150, 1300, 1450], slope_per_share=slope)


# a lower band that cannot reach the target gives way to its neighbour (R2-1)

def case_reach_neighbour(folder):
    table = synthetic_table([550, 620, 710, 808, 1002, 1150, 1300, 1450])
    result = cosim.calibrate(TablePlant(table), 18, folder, name="reach_neighbour")
    mid = [c for c in result["counts"] if c[1] == 1 and c[3] == constants.VCSEL["mid"]]
    nearest_at_mid = min(mid, key=lambda c: abs(c[4] - constants.BAND_WINDOW))[2] if mid else None
    ok = result["band"] == 4 and not result["no_band"] and nearest_at_mid == 3
    return [("reach_neighbour", ok, f"nearest at VC_MID band {nearest_at_mid}, chosen band {result['band']}, "
             f"no-band {result['no_band']} (band 3 ends at 891 MHz, target 900 MHz)")]


# boost released only after three cycles inside the window, and held 16 after a forced start

def case_boost_release(folder):
    table = band_table("tt")
    settle = 400
    pattern = {settle: 1, settle + 40: 1, settle + 43: 1, settle + 80: 1}
    high = sorted(pattern)
    plant = ScriptedPlant(table, comp_hi=high)
    script = start(18) + [("until", CLOSED_OR_PARKED, START_CYCLES), ("mark", "closed"), ("wait", settle + 100)]
    result = cosim.run(plant, script, folder, name="boost_release")
    trace = result["trace"]
    closed = trace["closed_for"]
    boost = trace["boost_en"]
    problems = []

    # comp_hi of the cycle closed_for == k is taken at the rising edge that ends it, so boost_en of that
    # comparator decision shows in the next cycle's sample
    def on_after(offset, cycles):
        found = np.flatnonzero(closed == offset)
        if not found.size or found[0] + cycles >= len(boost):
            return [-1] * cycles
        return [int(b) for b in boost[found[0] + 1:found[0] + 1 + cycles]]

    # forced at the close: on for the hold at least
    first = np.flatnonzero(closed == 0)
    if not first.size or not np.all(boost[first[0] + 1:first[0] + constants.BOOST_HOLD_CYCLES] == 1):
        problems.append(f"boost not held {constants.BOOST_HOLD_CYCLES} cycles at the close")
    # on through the three cycles inside the window that follow comp_hi, off after them
    for start_at in (settle, settle + 43, settle + 80):
        seen = on_after(start_at, 4)
        if seen != [1, 1, 1, 0]:
            problems.append(f"after comp_hi at +{start_at}: boost {seen}, expected [1, 1, 1, 0]")
    restarted = on_after(settle + 40, 4)
    if restarted != [1, 1, 1, 1]:
        problems.append(f"a second comp_hi inside the count did not restart it: {restarted}")
    return [("boost_release_three", not problems, "; ".join(problems) or "off after three cycles inside")]


# boost-off mode holds boost low even when forced

def case_boost_off_mode(folder):
    table = band_table("tt")
    plant = ScriptedPlant(table, comp_hi=[300, 301])
    script = start(18, CTRL_ENABLE | CTRL_BOOST_OFF) + [("until", CLOSED_OR_PARKED, START_CYCLES),
                                                        ("wait", 400), ("write", ADDR["ndiv"], 19), ("wait", 50)]
    result = cosim.run(plant, script, folder, name="boost_off_mode")
    on = int(np.count_nonzero(result["trace"]["boost_en"]))
    return [("boost_off_mode", on == 0, f"{on} cycles with boost_en high in boost-off mode")]


# the trim's pair nearest the lock point, on forced bands whose gain bends towards the end presets

# each band's frequency over VC_MID's at the seven points: the outer steps have 0.58 of the inner slope
TRIM_BEND = (0.8669, 0.905, 0.9386, 1.0, 1.0614, 1.098, 1.1331)
# (VC_MID frequency in MHz for 900 MHz at N = 18, the pair the lock point asks for): bracketed next to
# VC_MID, then f = 0.2, 0.42 and 0.75 of the way from the inner to the end preset, downward and upward
TRIM_ZONES = ((927.8, (1, 2)), (973.7, (1, 2)), (990.6, (0, 2)), (1017.2, (0, 1)),
              (873.8, (2, 3)), (836.7, (2, 3)), (824.5, (2, 4)), (807.0, (3, 4)))


def trim_zone_table():
    return {"corner": "trim zones", "vdd": 1.8, "vctrl_share_of_vdd": [0.2222, 0.3056, 0.3889, 0.4722, 0.5556,
                                                                         0.6389, 0.7222],
            "f_mhz": [[round(mid * rel, 3) for rel in TRIM_BEND] for mid, _ in TRIM_ZONES]}


def case_trim_pairs(folder):
    ndiv = 18
    table = trim_zone_table()
    script = [("reset", 4), ("write", ADDR["ndiv"], ndiv)]
    for band in range(len(TRIM_ZONES)):
        ctrl = CTRL_ENABLE | CTRL_FORCED_BAND | (CTRL_RELOCK if band else 0)
        script += [("mark", f"begin {band}"), ("write", ADDR["band"], band), ("write", ADDR["ctrl"], ctrl),
                   ("wait", 2), ("until", "cp_en == 1 and vcsel == 0", START_CYCLES), ("mark", f"end {band}"),
                   ("wait", 1)]
    result = cosim.run(TablePlant(table), script, folder, name="trim_pairs")
    trace = result["trace"]
    window = constants.TRIM_WINDOW
    problems, codes = [], []
    for band, (_, pair) in enumerate(TRIM_ZONES):
        counts = [table_count(table, band, tap, ndiv, window) for tap in constants.PRESETS]
        pairs = trim_pairs(counts, window)
        if pairs != [pair]:
            problems.append(f"band {band}: the table asks for {pairs}, the case for {pair}")
            continue
        (code, units), allowed = expected_codes(table, band, ndiv)
        others = {nearest_code(trim_units(counts, other)[0]) for other in ((1, 2), (0, 2), (0, 1)) + ((2, 3), (2, 4), (3, 4))
                  if other != pair and (other[0] < 2) == (pair[0] < 2)}
        if allowed & others:
            problems.append(f"band {band}: codes {sorted(allowed)} do not tell {pair} from the other pairs "
                            f"({sorted(others)})")
        part = segment(trace, result["marks"][f"begin {band}"], result["marks"][f"end {band}"] + 1)
        icp = int(trace["icp"][part][-1]) if "end " + str(band) in result["marks"] else -1
        codes.append(str(icp))
        if icp not in allowed:
            problems.append(f"band {band}: code {icp}, pair {pair} gives {code} ({units:.2f} units)")
    return [("trim_pairs", not problems,
             "; ".join(problems) or f"codes {' '.join(codes)} from the pairs nearest the lock point")]


CASES = [("band_table", corner) for corner in CORNERS] + [
    ("no_band", None), ("ndiv_range", None), ("reference_loss", None), ("reset_fbclk_stopped", None),
    ("reset_mid_sequence", None), ("writes_while_running", None), ("forced_band_off_target", None),
    ("one_step", None), ("overshoot", None), ("reach_neighbour", None), ("boost_release", None),
    ("boost_off_mode", None), ("trim_pairs", None)]


def run_case(case, folder):
    name, argument = case
    function = globals()[f"case_{name}"]
    label = name if argument is None else f"{name}_{argument}"
    try:
        return function(argument, folder) if argument is not None else function(folder)
    except Exception as error:
        return [(label, False, f"{type(error).__name__}: {error}")]
