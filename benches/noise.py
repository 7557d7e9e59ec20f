"""Bench noise: integrated jitter of the locked loop at one corner, from simulated sensitivities and device noise.

The oscillator, pump and filter are measured once at the corner, and the logic chooses the band and pump code
for each lock point around them: N = 14 and N = 22, the ends of the range (`--points` takes others; the
sweep takes every N). At each lock point the oscillator then runs as in the loop with vctrl held by a source:
small charge kicks into its nodes give their impulse sensitivity functions (ISF), and .noise at bias points
along its cycle gives the ring's device noise. The V-I with the bias block, the pump with both switches on,
the loop filter and the switching nodes of the output and feedback paths come from .noise at their own bias
points there. The model's closed loop at the corner and N, after the logic's trim, shapes each source. The
lock points' decks run side by side; jitter_ps is the worst of them. Every figure is an estimate from .noise
and simulated sensitivities; no noiseless transient is read as jitter.
"""

import json
import os
import re
import resource
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import noise_measure as nm  # noqa: E402
from model import blocks, constants, cosim, phase_noise  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import DESIGN, Parameters  # noqa: E402

F_REF = constants.F_REF
# the lock points simulated: the ends of the range (700 and 1100 MHz); `--sweep` runs every N between them
LOCK_POINTS = (constants.NDIV_MIN, constants.NDIV_MAX)
# the specification's L(1 MHz) is read at 1100 MHz
L1M_NDIV = 22
# the N-dependent decks of all lock points side by side, this many at a time (two lock points: each its kicks
# and its bias points together)
POINT_PARALLEL = 4

# the oscillator runs: settling from the ring's start at 50 steps a period, a short run at 200 that holds a
# feedback edge and the cycle of the bias points, then the kicks at 200 (trap throughout)
SETTLE_CYCLES = 70
COARSE_STEPS = 50
FINE_STEPS = 200
FINE_MIN_CYCLES = 10
# kicks: 12 phases on each ring node, 6 on ictl, and one of the opposite sign that repeats the first (its
# linearity); each is followed by CYCLES_PER_KICK periods, of which SETTLE_EDGES settle
RING_NODES = ("ring1", "ring2", "ring3")
RING_PHASES = 12
ICTL_PHASES = 6
Q_RING = 5e-15
Q_ICTL = 10e-15
KICK_WIDTH = 10e-12
CYCLES_PER_KICK = 7
SETTLE_EDGES = 3
LEAD_CYCLES = 8
PHASE_OFFSET = 0.5 / (3 * RING_PHASES)
# bias points of the ring's cycle, and the frequencies of every .noise run
POINTS = 24
SWEEP = "dec 5 1e3 2e9"
# the jitter band of the specification, and the analysis grid
BAND = (10e3, 25e6)
# a path's last node crosses its own mid-swing within this of the edge read at vdd/2
EDGE_MARGIN = 50e-12
# the white level of a held node's noise current is read at this frequency
WHITE_AT = 100e6
# a held node's capacitance is read at this frequency
CAP_AT = 100e6
# switching nodes on the paths of the output edge (outbuf) and of the feedback edge (divider), in signal order
PATHS = {
    "buffer": [("outbuf", "a"), ("outbuf", "x1"), ("outbuf", "x2"), ("outbuf", "x3"), ("outbuf", "out")],
    "divider": [("divbuf", "g"), ("divbuf", "o1"), ("divbuf", "o2"), ("divbuf", "out"),
                ("prescaler23", "y1"), ("prescaler23", "a"), ("prescaler23", "ao"), ("prescaler23", "out"),
                ("pcounter", "tcb"), ("pcounter", "fb")],
}
# each leaf of those paths in the oscillator run: its instance and its ports' nets there
LEAVES = {
    "outbuf": ("xout", {"in": "ring1", "out": "clkout"}),
    "divbuf": ("xdiv.xbuf", {"in": "ring2", "out": "xdiv.clk"}),
    "prescaler23": ("xdiv.xpre", {"in": "xdiv.clk", "mc": "xdiv.mc", "out": "xdiv.pclk"}),
    "pcounter": ("xdiv.xcnt", {"in": "xdiv.pclk", "p3": "p3", "p2": "p2", "p1": "p1", "p0": "p0", "s": "s",
                               "mc": "xdiv.mc", "fb": "fbclk"}),
}
TAGS = {"outbuf": "ob", "divbuf": "db", "prescaler23": "ps", "pcounter": "pc", "vco_v2i": "vi", "bias": "bs"}
XHIGH = re.compile(r"sky130_fd_pr__res_xhigh_po")
# an operating point that no stepping reached, or a step control that gave up, voids a run without an error line
BAD_RUN = re.compile(r"source stepping failed|timestep too small", re.IGNORECASE)

LABELS = {"vi": "V-I and bias", "buffer": "output buffer", "reference": "reference (assumed)"}


class BenchError(RuntimeError):
    pass


# decks

def write_deck(folder, template, fields, header, netlist):
    text = (ROOT / "benches" / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template}: fields {sorted(set(left))} not filled")
    return blocks.write_deck(Path(folder), text, header, netlist)


def run(folders, parallel=blocks.PARALLEL):
    """The decks' ngspice runs, parallel side by side, one thread each; a failed operating point fails them
    too."""
    logs = blocks.run_decks(folders, parallel)
    for folder, log in zip(folders, logs):
        if BAD_RUN.search(log):
            raise BenchError(f"ngspice in {folder}: {BAD_RUN.search(log).group(0)}")
    return logs


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# the blocks the loop's transfer needs: the model's own decks for the oscillator, pump, filter and vctrl's load
# (the controller is off in lock and takes its design values; it plays no part in the codes either)

def lock_parameters(folder, header, netlist, vdd, corner, extra):
    root = Path(folder) / "model_blocks"
    decks = blocks.write_all(root, header, netlist)
    vco = decks["vco"]
    # all side by side: the oscillator's parts set the bench's longest chain (the codes, then the ring's runs)
    folders = vco + [decks["pump"], decks["load"]] + list(extra)
    logs = run(folders, parallel=len(folders))
    vco_logs, (pump_log, load_log) = logs[:len(vco)], logs[len(vco):len(vco) + 2]
    taps, band_vctrl, band_f = blocks.parse_vco("".join(vco_logs), vdd)
    # the pump's tables from its deck, lf's figures from the load deck
    pumped = blocks.parse_pump(pump_log + load_log)
    c_vctrl = pumped["c2"] + pumped["c_pump"] + blocks.parse_load(load_log)
    controller = {name: DESIGN[name] for name in ("kp", "kd", "tau_ota_s", "tau_d_s", "window_hi_s", "window_lo_s",
                                                  "tau_window_s", "t_strobe_s", "tau_steer_s", "steer_delay_s",
                                                  "steer_on_delay_s")}
    sources = {"band_f": "model_blocks/vco_01 to vco_67", "icp_up": "model_blocks/pump", "r_ohm": "model_blocks/load",
               "c2_f": "model_blocks/pump and load", "controller": "design values: boost is off in lock"}
    params = Parameters(corner=corner, vdd=vdd, f_ref=float(F_REF), taps=taps, band_vctrl=band_vctrl, band_f=band_f,
                        icp_codes=list(blocks.PUMP_CODES),
                        icp_vctrl=[constants.TAPS[name] * vdd for name in blocks.PUMP_PRESETS],
                        icp_up=pumped["up"].tolist(), icp_dn=pumped["dn"].tolist(), icopy_a=pumped["icopy"].tolist(),
                        leak_a=pumped["leak"], r_ohm=pumped["r"],
                        r_boost_vctrl=[x * vdd for x in pumped["r_boost_shares"]], r_boost_ohm=pumped["r_boost"],
                        c1_f=pumped["c1"], c2_f=c_vctrl, t_div_s=DESIGN["t_div_s"], t_pfd_s=pumped["t_pfd"],
                        t_reset_s=pumped["t_reset"], limit=DESIGN["limit"], limit_sink=DESIGN["limit"],
                        vi_idle_vctrl=[taps["lo"] * vdd, taps["hi"] * vdd], vi_idle_share=[0.0, 0.0],
                        sources=sources, **controller)
    params.to_json(root / "parameters.json")
    return params, logs[len(vco) + 2:]


# leaves held node by node

def leaf(netlist_text, name):
    ports, body = nm.subckt(netlist_text, name)
    return ports, body


def xhigh_elements(body):
    """(element, first node, second node, words) of each res_xhigh_po in a leaf's body."""
    out = []
    for line in body:
        if XHIGH.search(line):
            element, nodes, rest = nm.element_nodes(line)
            out.append((element, nodes[0], nodes[1], rest))
    return out


def resistor_tests(netlist_text, names):
    """Test instances of every res_xhigh_po geometry in the leaves named: (key -> index, deck lines, reads)."""
    keys = {}
    for name in names:
        _, body = leaf(netlist_text, name)
        for _, _, _, rest in xhigh_elements(body):
            keys.setdefault(" ".join(rest), len(keys))
    tests = [f"it{k} 0 t{k} dc 1u\nxt{k} t{k} 0 0 {key}" for key, k in keys.items()]
    reads = [f"let r{k} = v(t{k})/1e-6\necho \"resistor {k} $&r{k}\"" for k in keys.values()]
    return keys, "\n".join(tests), "\n".join(reads)


def held_leaf(netlist_text, name, connect, tag, resistances, keys):
    """A leaf flattened at the top level, with noisy twins for its res_xhigh_po bodies."""
    ports, body = leaf(netlist_text, name)
    lines, nets = nm.flatten(ports, body, connect, tag)
    for element, a, b, rest in xhigh_elements(body):
        r = resistances[keys[" ".join(rest)]]
        na, nb = nets[a], nets[b]
        lines.append(f"rn_{element}_{tag} {na} {nb} {r:.6g}")
        lines.append(f"rm_{element}_{tag} {na} {nb} {-r:.6g} noisy=0")
    return lines, nets


# the oscillator runs

def f_target(ndiv):
    return ndiv * F_REF


def ring_deck(folder, ctx, divider, cycles, steps, ic, kicks="", saves=""):
    """The oscillator at ctx's lock point: band, vctrl and the divider's P and S of its N."""
    period = 1 / f_target(ctx["ndiv"])
    tmax = period / steps
    p, s = divmod(ctx["ndiv"], 2)
    fields = {"ROOT": ROOT, "VBP": f"{ctx['vbp']:.6f}", "VCTRL": f"{ctx['vctrl']:.6f}",
              "DIVIDER": divider, "KICKS": kicks, "IC": ic, "SAVE": saves,
              "TSTEP": f"{tmax / 2:.4g}", "TSTOP": f"{cycles * period:.6g}", "TMAX": f"{tmax:.4g}",
              "S": f"{s * ctx['vdd']}"}
    for k, bit in zip((2, 1, 0), bits(ctx["band"], 3)):
        fields[f"B{k}"] = f"{bit * ctx['vdd']}"
    for k, bit in zip((3, 2, 1, 0), bits(p, 4)):
        fields[f"P{k}"] = f"{bit * ctx['vdd']}"
    return write_deck(folder, "noise_ring.sp", fields, ctx["header"], ctx["netlist"])


STATE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def state(folder, drop=()):
    """wrnodev's node voltages as .ic lines, leaving out the nodes under the prefixes in drop."""
    path = Path(folder) / "state.ic"
    if not path.exists():
        raise BenchError(f"{folder}: no state was written")
    lines = []
    for line in path.read_text().splitlines():
        found = STATE_LINE.match(line)
        if not found:
            continue
        node, value = found.group(1).lower(), float(found.group(2))
        if not np.isfinite(value):
            raise BenchError(f"{folder}: {node} is not finite in the state")
        if node in ("vdd", "vbp", "vctrl", "band2", "band1", "band0", "p3", "p2", "p1", "p0", "s"):
            continue
        if any(node.startswith(prefix) for prefix in drop):
            continue
        lines.append(f".ic v({node})={value:.8g}")
    if len(lines) < 10:
        raise BenchError(f"{folder}: only {len(lines)} nodes in the state")
    return "\n".join(lines)


def rising(raw, node, level):
    return measure.crossings(raw["time"], raw[f"v({node})"], level)


def kick_plan():
    """(node, phase, charge) of each kick in order: the ring nodes take turns, ictl every other turn; the signs
    alternate, so that the edges' drift stays within a few ps of the plan."""
    plan = []
    for i in range(RING_PHASES):
        for j, node in enumerate(RING_NODES):
            plan.append((node, (i + j / 3) / RING_PHASES + PHASE_OFFSET, Q_RING))
        if i % 2 == 0:
            plan.append(("ictl", (i // 2 + 0.5) / ICTL_PHASES + PHASE_OFFSET, Q_ICTL))
    plan = [(node, phase, charge * (-1) ** k) for k, (node, phase, charge) in enumerate(plan)]
    plan.append((plan[0][0], plan[0][1], -plan[0][2]))
    return plan


def kick_sources(plan, times):
    by_node = {}
    for (node, _, charge), t in zip(plan, times):
        peak = 2 * charge / KICK_WIDTH
        by_node.setdefault(node, []).append((t - KICK_WIDTH / 2, t, t + KICK_WIDTH / 2, peak))
    lines = []
    for node, kicks in by_node.items():
        points = ["0 0"]
        for start, middle, stop, peak in kicks:
            points += [f"{start:.12g} 0", f"{middle:.12g} {peak:.6g}", f"{stop:.12g} 0"]
        lines.append(f"ik_{node} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines)


# the bench

def lock_codes(params, points, folder):
    """Band, pump code and lock voltage of each N from the logic's band search and trim around the measured
    blocks (each N from reset, as the IP calibrates after a reset with that N written), side by side."""
    def one(ndiv):
        return cosim.calibrate(Loop(params), ndiv, folder / f"logic_n{ndiv}")

    with ThreadPoolExecutor(max_workers=min(POINT_PARALLEL, len(points))) as pool:
        results = dict(zip(points, pool.map(one, points)))
    out = {}
    for ndiv, result in results.items():
        if result["no_band"] or not result["closed"]:
            raise BenchError(f"the logic closed no loop at N = {ndiv}: {result['events'][-3:]}")
        band, code = result["band"], result["icp"]
        vctrl = params.lock_vctrl(band, ndiv)
        if vctrl is None:
            raise BenchError(f"band {band} does not reach {f_target(ndiv) / 1e6:.0f} MHz in the measured table")
        out[ndiv] = {"band": band, "code": code, "vctrl": vctrl}
    return out


def settled(ctx):
    """The settling run's period and the length of the fine run that ends past a feedback edge."""
    ndiv, vdd = ctx["ndiv"], ctx["vdd"]
    raw = measure.read_raw(ctx["folder"] / "osc_settle" / "run.raw")
    level1 = 0.5 * (raw["v(ring1)"].max() + raw["v(ring1)"].min())
    edges = rising(raw, "ring1", level1)
    fb = rising(raw, "fbclk", 0.5 * vdd)
    if edges.size < SETTLE_CYCLES - 10 or fb.size < 2:
        raise BenchError(f"N = {ndiv}: the oscillator gave {edges.size} periods and {fb.size} feedback edges in "
                         f"{SETTLE_CYCLES} target periods")
    period = np.polyfit(np.arange(20), edges[-20:], 1)[0]
    end = raw["time"][-1]
    next_fb = fb[-1] + ndiv * period - end
    while next_fb < FINE_MIN_CYCLES * period:
        next_fb += ndiv * period
    return next_fb * f_target(ndiv) + 3


def fine_saves(netlist_text):
    saves = ["ring1", "ring2", "ring3", "ictl", "clkout", "fbclk"]
    for name, (instance, ports) in LEAVES.items():
        leaf_ports, body = leaf(netlist_text, name)
        _, nets = nm.flatten(leaf_ports, body, {p: p for p in leaf_ports}, "t")
        for node in nets:
            if node in ("vdd", "vss"):
                continue
            saves.append(ports.get(node, node) if node in leaf_ports else f"{instance}.{node}")
    return sorted(set(saves))


def point_decks(ctx, netlist_text, resistances, keys, began):
    """From ctx's fine run: the kick run, the ring's bias points, the stationary sources and the edges, and the
    lock point's record. Returns (decks, record)."""
    folder, ndiv, vdd, band, code, vctrl = (ctx[k] for k in ("folder", "ndiv", "vdd", "band", "code", "vctrl"))
    fine = folder / "osc_fine"
    record = measure.read_raw(fine / "run.raw")
    level1 = 0.5 * (record["v(ring1)"].max() + record["v(ring1)"].min())
    edges = rising(record, "ring1", level1)
    if edges.size < FINE_MIN_CYCLES:
        raise BenchError(f"N = {ndiv}: {edges.size} periods in the fine run")
    period = float(np.polyfit(np.arange(6), edges[-6:], 1)[0])
    f_osc = 1 / period
    print(f"oscillator at N {ndiv}: {f_osc / 1e6:.2f} MHz at vctrl {vctrl:.4f} V "
          f"({(f_osc / f_target(ndiv) - 1) * 100:+.2f} % from {f_target(ndiv) / 1e6:.0f} MHz), ictl "
          f"{np.mean(record['v(ictl)']):.4f} V ({(time.monotonic() - began) / 60:.1f} min)")

    # kicks, continuing the fine run without the divider's counter
    plan = kick_plan()
    end = record["time"][-1]
    first = edges[-1] + (LEAD_CYCLES + 1) * period - end
    times = [first + (k * CYCLES_PER_KICK + phase) * period for k, (_, phase, _) in enumerate(plan)]
    kick_cycles = (times[-1] + CYCLES_PER_KICK * period) * f_target(ndiv)
    kicks = ring_deck(folder / "osc_kicks", ctx, "divider_front", kick_cycles, FINE_STEPS,
                      state(fine, drop=("xdiv.xcnt.", "xdiv.mc")), kicks=kick_sources(plan, times),
                      saves=".save v(ring1) v(ictl)")

    # the ring's noise at bias points of the cycle of the fine run
    start = edges[-2]
    at = start + np.arange(POINTS) * period / POINTS
    nodes = list(RING_NODES) + ["ictl"]
    held = {node: np.interp(at, record["time"], record[f"v({node})"]) for node in nodes}
    senses = {"ring1": "s1", "ring2": "s2", "ring3": "s3", "ictl": "si"}
    forcing = {"ring1": "vf1", "ring2": "vf2", "ring3": "vf3", "ictl": "vfi"}
    control = []
    for k in range(POINTS):
        control += [f"alter {forcing[node]} = {held[node][k]:.6f}" for node in nodes]
        for node in nodes:
            control += [f"noise v({senses[node]}) vdum {SWEEP} 1", "setplot noise1", f"write p{k:02d}_{node}.raw",
                        "destroy all"]
    fields = {"POINTS": "\n".join(control)}
    for k, bit in zip((2, 1, 0), bits(band, 3)):
        fields[f"B{k}"] = f"{bit * vdd}"
    points = write_deck(folder / "ring_points", "noise_points.sp", fields, ctx["header"], ctx["netlist"])

    # stationary sources at the lock point: V-I with the bias block, pump, filter
    bias_lines, _ = held_leaf(netlist_text, "bias", {p: p if p != "vss" else "0" for p in leaf(netlist_text, "bias")[0]},
                              TAGS["bias"], resistances, keys)
    vi_ports = leaf(netlist_text, "vco_v2i")[0]
    vi_lines, _ = held_leaf(netlist_text, "vco_v2i", dict(zip(vi_ports, ["vctrl_v", "ictl", "vbp", "vdd", "0"])),
                            TAGS["vco_v2i"], resistances, keys)
    ictl_mean = float(np.mean(record["v(ictl)"][record["time"] > start]))
    fields = {"BIAS": "\n".join(bias_lines), "VI": "\n".join(vi_lines), "VCTRL": f"{vctrl:.6f}",
              "ICTL": f"{ictl_mean:.6f}", "SWEEP": SWEEP}
    for k, bit in zip((3, 2, 1, 0), bits(code, 4)):
        fields[f"I{k}"] = f"{bit * vdd}"
    sources = write_deck(folder / "sources", "noise_sources.sp", fields, ctx["header"], ctx["netlist"])

    # the switching nodes of the output and feedback paths, each at its crossing in the fine run
    edge_deck, edge_points = edges_deck(folder / "edges", ctx, netlist_text, record, resistances, keys)
    summary = {"ndiv": ndiv, "band": band, "code": code, "vctrl": vctrl, "f_osc": f_osc, "period": period,
               "level": level1, "times": list(times), "plan": plan,
               "edges": {f"{name} {node}": value for (name, node), value in edge_points.items()}}
    return [kicks, points, sources, edge_deck], summary


def main(points, sweep_table=None):
    sys.stdout.reconfigure(line_buffering=True)
    began = time.monotonic()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    netlist_text = netlist.read_text()

    # the bias block's operating point and the res_xhigh_po resistances, beside the model's block decks: these
    # and the blocks do not depend on N and are measured once
    keys, tests, reads = resistor_tests(netlist_text, ["vco_v2i", "bias", "outbuf", "divbuf"])
    prep = write_deck(folder / "prep", "noise_prep.sp", {"TESTS": tests, "READS": reads}, header, netlist)
    params, (prep_log,) = lock_parameters(folder, header, netlist, vdd, corner, [prep])
    vbp = nm.find_number(r"^vbp\s+(\S+)", prep_log, "vbp")
    resistances = {k: nm.find_number(rf"^resistor {k}\s+(\S+)", prep_log, f"resistor {k}") for k in keys.values()}
    if any(not 1 < r < 1e9 for r in resistances.values()):
        raise BenchError(f"res_xhigh_po resistances {resistances} out of reason")
    print(f"blocks ({corner}, vdd {vdd:.3f} V): R {params.r_ohm / 1e3:.2f} kohm, C1 {params.c1_f * 1e12:.2f} pF, "
          f"C2 {params.c2_f * 1e12:.3f} pF, reset pulse {params.t_reset_s * 1e12:.0f} ps; vbp {vbp:.4f} V "
          f"({(time.monotonic() - began) / 60:.1f} min)")

    # codes from the logic around the measured blocks for each N; the lock voltage from the band table
    codes = lock_codes(params, points, folder)
    contexts = []
    for ndiv in points:
        ctx = {"header": header, "netlist": netlist, "vdd": vdd, "vbp": vbp, "ndiv": ndiv,
               "folder": folder / f"n{ndiv}", **codes[ndiv]}
        _, icp, kvco, _ = phase_noise.loop_transfer(params, ctx["band"], ndiv, ctx["code"], [1e5])
        print(f"lock point N {ndiv}: band {ctx['band']}, pump code {ctx['code']} ({icp * 1e6:.2f} uA), vctrl "
              f"{ctx['vctrl']:.4f} V from the band table, K_VCO {kvco / 1e6:.0f} MHz/V")
        contexts.append(ctx)
    print(f"codes of {len(points)} lock points ({(time.monotonic() - began) / 60:.1f} min)")
    parallel = min(POINT_PARALLEL, 4 * len(points))

    # each oscillator from its start, then a short fine run that ends past a feedback edge: all N side by side
    settles = [ring_deck(ctx["folder"] / "osc_settle", ctx, "divider", SETTLE_CYCLES, COARSE_STEPS,
                         f".ic v(ring1)=0 v(ring2)={0.6 * vdd:.4f} v(ring3)=0", saves=".save v(ring1) v(fbclk)")
               for ctx in contexts]
    run(settles, parallel)
    saves = ".save " + " ".join(f"v({node})" for node in fine_saves(netlist_text))
    fines = [ring_deck(ctx["folder"] / "osc_fine", ctx, "divider", settled(ctx), FINE_STEPS,
                       state(ctx["folder"] / "osc_settle"), saves=saves) for ctx in contexts]
    run(fines, parallel)

    # kicks, bias points, sources and edges of every N; the kick runs, the longest, first
    decks, summaries = [], []
    for ctx in contexts:
        made, summary = point_decks(ctx, netlist_text, resistances, keys, began)
        decks.append(made)
        summaries.append(summary)
    run([deck for stage in zip(*decks) for deck in stage], parallel)
    print(f"kicks, bias points and sources simulated ({(time.monotonic() - began) / 60:.1f} min)")
    for ctx, summary in zip(contexts, summaries):
        (ctx["folder"] / "noise_run.json").write_text(json.dumps(summary, indent=1) + "\n")
    (folder / "noise_run.json").write_text(json.dumps({"corner": corner, "points": list(points)}, indent=1) + "\n")
    analyse(folder, began, sweep_table)

def analyse(folder, began, sweep_table=None):
    """Every figure from the run folder's simulations: each lock point's, and the worst of them."""
    folder = Path(folder)
    top = json.loads((folder / "noise_run.json").read_text())
    corner, points = top["corner"], [int(n) for n in top["points"]]
    params = Parameters.from_json(folder / "model_blocks" / "parameters.json")
    unknown = set()
    results = {ndiv: analyse_point(folder / f"n{ndiv}", params, unknown) for ndiv in points}
    if unknown:
        print("noise generators that ngspice gives as NaN, left out as its own total leaves them out: " +
              ", ".join(sorted({nm.device_of(name) + "." + name.rsplit(".", 1)[-1] for name in unknown})))
    worst_n, worst = nm.worst({ndiv: result["jitter_s"] for ndiv, result in results.items()})
    cpu = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (cpu.ru_utime + cpu.ru_stime + children.ru_utime + children.ru_stime) / 60

    top_result = results[worst_n]
    np.savez(folder / "noise.npz", f=top_result["f"], total=top_result["total"], free=top_result["free"],
             ndiv=worst_n, **{f"out_{k}": v for k, v in top_result["out"].items()})
    plot(folder / f"phase_noise_{corner}.png", corner, worst_n, top_result)

    print(f"estimates from .noise at {POINTS} bias points of the ring's cycle and at the bias points of the other "
          f"blocks, with the ISF of {top_result['kicks']} kicks at each lock point; lock points simulated: N = "
          + ", ".join(str(n) for n in points) + f"; the worst is N {worst_n}")
    print("reference: a crystal of -135 dBc/Hz at 10 kHz falling as 1/f^2 onto -150 dBc/Hz (an assumption)")
    for ndiv, result in results.items():
        for name, value in result["figures"]:
            print(f"{name.format(n=f'_n{ndiv}')} = {value}")
    if L1M_NDIV in results:
        # the oscillator's figures of the specification, at 1100 MHz
        for name, value in results[L1M_NDIV]["figures"]:
            if name.startswith(("l1m", "flicker_corner")):
                print(f"{name.format(n='')} = {value}")
    _, linearity = nm.worst({ndiv: result["linearity"] for ndiv, result in results.items()})
    print(f"isf_linearity_pct = {linearity:.2f}")
    print(f"worst_ndiv = {worst_n}")
    print(f"cpu_min = {cpu_min:.2f}")
    print(f"wall_min = {(time.monotonic() - began) / 60:.2f}")
    if sweep_table is not None:
        write_sweep(sweep_table, corner, results, worst_n)
    print(f"jitter_ps = {worst * 1e12:.3f}")


def write_sweep(path, corner, results, worst_n):
    """The sweep's table: each N's lock point and jitter by source, in ps rms."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(next(iter(results.values()))["jitter"])
    lines = [f"Noise bench at every N, corner {corner} (`make noise-sweep`); jitter in ps rms, 10 kHz to 25 MHz; "
             f"worst N = {worst_n}", "",
             "| N | f_out (MHz) | band | code | vctrl (V) | f_osc (MHz) | total | " + " | ".join(names) + " |",
             "|---|---|---|---|---|---|---|" + "---|" * len(names)]
    for ndiv, result in results.items():
        lines.append(f"| {ndiv} | {f_target(ndiv) / 1e6:.0f} | {result['band']} | {result['code']} | "
                     f"{result['vctrl']:.4f} | {result['f_osc'] / 1e6:.2f} | {result['jitter_s'] * 1e12:.3f} | " +
                     " | ".join(f"{result['jitter'][name] * 1e12:.3f}" for name in names) + " |")
    path.write_text("\n".join(lines) + "\n")
    print(f"sweep table written to {path}")


def analyse_point(folder, params, unknown):
    """One lock point's figures from its run folder's simulations."""
    folder = Path(folder)
    record = json.loads((folder / "noise_run.json").read_text())
    ndiv = int(record["ndiv"])
    plan = [tuple(item) for item in record["plan"]]
    times, period, f_osc = np.array(record["times"]), record["period"], record["f_osc"]
    nodes = list(RING_NODES) + ["ictl"]

    # ISF of each node from the kicks; the last kick repeats the first with the other sign
    after = measure.read_raw(folder / "osc_kicks" / "run.raw")
    k_edges = rising(after, "ring1", record["level"])
    shifts = nm.kick_shifts(k_edges, times, SETTLE_EDGES)
    phases = nm.kick_phases(k_edges, times)
    charges = np.array([q for _, _, q in plan])
    gamma = nm.isf(shifts, charges, period)
    isf = {}
    for node in nodes:
        pick = [k for k, (n, _, _) in enumerate(plan[:-1]) if n == node]
        isf[node] = (phases[pick], gamma[pick])
        print(f"isf at N {ndiv}, {node}: {len(pick)} kicks, mean {np.mean(gamma[pick]) * 1e-12:+.4f}, rms "
              f"{np.sqrt(np.mean(gamma[pick] ** 2)) * 1e-12:.4f}, peak {np.max(np.abs(gamma[pick])) * 1e-12:.4f} "
              "rad/pC")
    repeated = nm.periodic(*isf[plan[-1][0]], phases[-1:])[0]
    linearity = abs(gamma[-1] / repeated - 1) * 100
    at_points = np.arange(POINTS) / POINTS
    gamma_points = np.column_stack([nm.periodic(*isf[node], at_points) for node in nodes])
    np.savez(folder / "isf.npz", phases=phases, gamma=gamma, nodes=np.array([n for n, _, _ in plan]))

    # the ring's generators at the bias points
    f_noise = None
    amplitude = {}
    for k in range(POINTS):
        for j, node in enumerate(nodes):
            f, gens = nm.noise_generators(measure.read_raw(folder / "ring_points" / f"p{k:02d}_{node}.raw"),
                                          unknown)
            if f_noise is not None and not np.allclose(f, f_noise):
                raise BenchError("the bias points' frequencies differ")
            f_noise = f
            for name, values in gens.items():
                amplitude.setdefault(name, np.zeros((POINTS, len(nodes), f.size)))[k, j] = values
    spectra = {"ring": np.zeros(f_noise.size), "ring_flicker": np.zeros(f_noise.size)}
    devices = {"ring": {}, "vi": {}}
    for name, a in amplitude.items():
        signs = nm.node_signs(a)
        if not np.any(signs):
            continue
        s = phase_noise.oscillator(f_noise, gamma_points * signs, a, f_osc)
        spectra["ring"] += s
        devices["ring"][nm.device_of(name)] = devices["ring"].get(nm.device_of(name), 0) + s
        if nm.is_flicker(name):
            spectra["ring_flicker"] += s

    # V-I and bias: a stationary current into ictl
    f, gens = nm.noise_generators(measure.read_raw(folder / "sources" / "vi.raw"), unknown)
    if not np.allclose(f, f_noise):
        raise BenchError("the V-I's frequencies differ from the ring's")
    spectra["vi"] = np.zeros(f.size)
    spectra["vi_flicker"] = np.zeros(f.size)
    ictl_gamma = gamma_points[:, [nodes.index("ictl")]]
    for name, values in gens.items():
        s = phase_noise.oscillator(f, ictl_gamma, np.tile(values, (POINTS, 1, 1)), f_osc)
        spectra["vi"] += s
        devices["vi"][nm.device_of(name)] = devices["vi"].get(nm.device_of(name), 0) + s
        if nm.is_flicker(name):
            spectra["vi_flicker"] += s
    pump = spectrum_parts(folder / "sources" / "pump.raw", f_noise, unknown)
    filt = spectrum_parts(folder / "sources" / "filter.raw", f_noise, unknown)

    # edges of the buffer and the divider
    edge_logs = (folder / "edges" / "run.log").read_text(errors="replace")
    edge_spectra = {}
    for group, path in PATHS.items():
        rate = f_osc if group == "buffer" else F_REF
        total = np.zeros(f_noise.size)
        for name, node in path:
            point = record["edges"][f"{name} {node}"]
            current = abs(nm.find_number(rf"^drive {TAGS[name]} {re.escape(node)}\s+(\S+)", edge_logs,
                                         f"drive of {name} {node}"))
            cap = nm.find_number(rf"^cap {TAGS[name]} {re.escape(node)}\s+(\S+)", edge_logs, f"capacitance of {name} {node}")
            if not 0 < cap < 10e-12:
                raise BenchError(f"{name}.{node}: capacitance {cap:.3g} F out of reason")
            # the charge that moves the crossing: the node's capacitance times its slope
            drive = cap * point["slope"]
            white, flicker = spectrum_parts(folder / "edges" / f"e_{TAGS[name]}_{node}.raw", f_noise, unknown)
            window = point["swing"] / point["slope"]
            level = float(np.exp(np.interp(np.log(WHITE_AT), np.log(f_noise), np.log(np.maximum(white, 1e-300)))))
            total += phase_noise.edge_jitter(f_noise, level, flicker, drive, window, rate)
            print(f"N {ndiv}, {group} {name}.{node}: {cap * 1e15:.1f} fF at {point['slope'] * 1e-9:.2f} V/ns "
                  f"({drive * 1e6:.0f} uA; {current * 1e6:.0f} uA held), transition {window * 1e12:.1f} ps, "
                  f"{np.sqrt(0.5 * level * window) / drive * 1e15:.1f} fs a white edge")
        edge_spectra[group] = total

    return point_result(params, ndiv, record["band"], record["code"], record["vctrl"], f_osc, f_noise, spectra,
                        pump, filt, edge_spectra, linearity, len(plan), devices)


def spectrum_parts(path, f_grid=None, unknown=None):
    """(white, flicker) current densities squared of a .noise run, on its own frequencies or on f_grid."""
    f, gens = nm.noise_generators(measure.read_raw(path), unknown)
    white = sum(v ** 2 for name, v in gens.items() if not nm.is_flicker(name))
    flicker = sum(v ** 2 for name, v in gens.items() if nm.is_flicker(name))
    if f_grid is not None:
        if not np.allclose(f, f_grid):
            raise BenchError(f"{path}: frequencies differ from the other runs")
    return np.asarray(white, dtype=float) + 0 * f, np.asarray(flicker, dtype=float) + 0 * f


def edges_deck(folder, ctx, netlist_text, record, resistances, keys):
    """The path leaves connected as in the loop, with their wire loads, and every net of them held; for each path
    node, all nets at their values in the record at the instant that node crosses its mid-swing."""
    vdd = ctx["vdd"]
    t = record["time"]
    fb = rising(record, "fbclk", 0.5 * vdd)
    out = rising(record, "clkout", 0.5 * vdd)
    if fb.size == 0 or out.size == 0:
        raise BenchError("the fine run holds no feedback or output edge")
    lines, recorded, net_of = [], {}, {}
    for name, (instance, ports) in LEAVES.items():
        leaf_ports, _ = leaf(netlist_text, name)
        connect = {p: ("vdd" if p == "vdd" else "0" if p == "vss" else ports.get(p, p).replace(".", "_"))
                   for p in leaf_ports}
        body, nets = held_leaf(netlist_text, name, connect, TAGS[name], resistances, keys)
        lines += body
        for node, net in nets.items():
            if net in ("vdd", "0"):
                continue
            recorded[net] = ports.get(node, node) if node in leaf_ports else f"{instance}.{node}"
            net_of[(name, node)] = net
    lines += [f"vf_{net} {net} 0 0" for net in recorded]
    # the loads between the leaves, as in mapid_core and the divider
    lines += ["cout clkout 0 100f", "cw_fb fbclk 0 5f", "cw_clk xdiv_clk 0 2f", "cw_mc xdiv_mc 0 2f",
              "cw_pclk xdiv_pclk 0 2f"]
    points = {}
    control = []
    for group, path in PATHS.items():
        edge = (out if group == "buffer" else fb)[-1]
        waves = {key: record[f"v({recorded[net_of[key]]})"] for key in path}
        crossed = nm.chain_crossings(t, waves, path, edge + EDGE_MARGIN)
        for name, node in path:
            when, slope, swing = crossed[(name, node)]
            points[(name, node)] = {"time": when, "slope": slope, "swing": swing}
            values = nm.interpolated(t, {net: record[f"v({name_there})"] for net, name_there in recorded.items()}, when)
            net = net_of[(name, node)]
            lines.append(f"hs_{net} s_{net} 0 vf_{net} 1")
            control += [f"alter vf_{held} = {value:.6f}" for held, value in values.items()]
            control += ["op", f"let d = i(vf_{net})", f"echo \"drive {TAGS[name]} {node} $&d\"", "destroy all",
                        f"alter @vf_{net}[acmag] = 1", f"ac lin 1 {CAP_AT:g} {CAP_AT:g}",
                        f"let c = -imag(i(vf_{net}))/(2*pi*{CAP_AT:g})", f"echo \"cap {TAGS[name]} {node} $&c\"",
                        f"alter @vf_{net}[acmag] = 0", "destroy all",
                        f"noise v(s_{net}) vdum {SWEEP} 1", "setplot noise1", f"write e_{TAGS[name]}_{node}.raw",
                        "destroy all"]
    deck = write_deck(folder, "noise_edges.sp", {"LEAVES": "\n".join(lines), "POINTS": "\n".join(control)},
                      ctx["header"], ctx["netlist"])
    return deck, points


def point_result(params, ndiv, band, code, vctrl, f_osc, f_noise, spectra, pump, filt, edge_spectra, linearity,
                 kicks, devices):
    """One lock point through the model's loop at that N: its lines printed, and its figures (names with {n}
    where the lock point's suffix goes) and spectra returned."""
    f = np.geomspace(BAND[0], BAND[1], 400)
    carrier = f_target(ndiv)

    def on(values, grid=f_noise):
        return np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(values, 1e-300))))

    transfer, icp, kvco, _ = phase_noise.loop_transfer(params, band, ndiv, code, f)
    # the oscillator's spectra at the lock frequency, from the run's own frequency
    scale = (carrier / f_osc) ** 2
    duty = params.t_reset_s * F_REF
    pump_noise = phase_noise.gated(f, f_noise, pump[0] + pump[1], duty, F_REF)
    sources = {
        "ring": ("oscillator", scale * on(spectra["ring"])),
        "vi": ("oscillator", scale * on(spectra["vi"])),
        "pump": ("current", pump_noise, icp),
        "filter": ("current", on(filt[0] + filt[1]), icp),
        "divider": ("feedback", on(edge_spectra["divider"])),
        "buffer": ("output", on(edge_spectra["buffer"])),
        "reference": ("input", phase_noise.reference(f)),
    }
    out = phase_noise.shaped(f, transfer, ndiv, F_REF, sources)
    total = sum(out.values())
    jitter = {name: phase_noise.jitter_s(f, s, carrier, *BAND) for name, s in out.items()}
    jitter_total = phase_noise.jitter_s(f, total, carrier, *BAND)

    free = scale * (spectra["ring"] + spectra["vi"])
    flicker = scale * (spectra["ring_flicker"] + spectra["vi_flicker"])

    def l_at(values, offset=1e6):
        return f"{float(np.interp(np.log(offset), np.log(f_noise), phase_noise.l_dbc(scale * values))):.2f}"

    l1m = float(np.interp(np.log(1e6), np.log(f_noise), phase_noise.l_dbc(free)))
    corner_hz = phase_noise.flicker_corner(f_noise, flicker, free - flicker)

    print(f"N {ndiv} ({carrier / 1e6:.0f} MHz): band {band}, pump code {code} ({icp * 1e6:.2f} uA), vctrl "
          f"{vctrl:.4f} V, K_VCO {kvco / 1e6:.0f} MHz/V; pump noise on {duty * 100:.2f} % of the cycle (the reset "
          "pulse)")
    print(f"N {ndiv}: free-running L(1 MHz) at {carrier / 1e6:.0f} MHz: ring {l_at(spectra['ring'])} dBc/Hz, "
          f"V-I and bias {l_at(spectra['vi'])} dBc/Hz")
    ranked = []
    for group, members in devices.items():
        for device, s in members.items():
            shaped_device = phase_noise.shaped(f, transfer, ndiv, F_REF, {"d": ("oscillator", scale * on(s))})["d"]
            ranked.append((phase_noise.jitter_s(f, shaped_device, carrier, *BAND), group, device))
    ranked.sort(reverse=True)
    print(f"N {ndiv}: largest devices of the oscillator, jitter in the loop: " +
          ", ".join(f"{device} ({group}) {value * 1e12:.3f} ps" for value, group, device in ranked[:8]))
    print(f"N {ndiv}: source jitter_ps share_pct (10 kHz to 25 MHz)")
    for name in out:
        print(f"{name} {jitter[name] * 1e12:.3f} {100 * jitter[name] ** 2 / jitter_total ** 2:.1f}")
    figures = [("f_osc{n}_mhz", f"{f_osc / 1e6:.2f}"), ("isf_linearity{n}_pct", f"{linearity:.2f}"),
               ("l1m{n}_dbc", f"{l1m:.2f}"), ("l1m_ring{n}_dbc", l_at(spectra["ring"])),
               ("flicker_corner{n}_mhz", f"{corner_hz / 1e6:.3f}"), ("band{n}", f"{band}"), ("code{n}", f"{code}")]
    for name in out:
        figures.append((f"jitter_{name}{{n}}_ps", f"{jitter[name] * 1e12:.4f}"))
        figures.append((f"share_{name}{{n}}_pct", f"{100 * jitter[name] ** 2 / jitter_total ** 2:.2f}"))
    figures.append(("jitter{n}_ps", f"{jitter_total * 1e12:.3f}"))
    return {"figures": figures, "jitter_s": jitter_total, "jitter": jitter, "linearity": linearity, "f": f,
            "out": out, "total": total, "free": on(free), "kicks": kicks, "band": band, "code": code,
            "vctrl": vctrl, "f_osc": f_osc}


def plot(path, corner, ndiv, result):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, out, total, free, jitter = result["f"], result["out"], result["total"], result["free"], result["jitter_s"]
    try:
        label = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                               text=True, timeout=10).stdout.strip() or "no git"
    except (OSError, subprocess.TimeoutExpired):
        label = "no git"
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, s in out.items():
        axis.semilogx(f, phase_noise.l_dbc(s), lw=1.0, label=LABELS.get(name, name))
    axis.semilogx(f, phase_noise.l_dbc(total), "k", lw=1.6, label=f"total, {jitter * 1e12:.2f} ps rms")
    axis.semilogx(f, phase_noise.l_dbc(free), "k:", lw=1.0, label="oscillator alone (ring, V-I)")
    axis.set_xlabel(f"offset from {f_target(ndiv) / 1e6:.0f} MHz (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"phase noise by source, {corner}, N {ndiv} (the worst lock point), estimate (noise bench, "
                   f"{label})", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    axis.set_ylim(phase_noise.l_dbc(total).min() - 30, phase_noise.l_dbc(total).max() + 25)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

def arguments(argv):
    import argparse

    parser = argparse.ArgumentParser(description="The noise bench (run it through signoff).")
    parser.add_argument("--analyse", metavar="FOLDER", help="the figures again from a run folder")
    parser.add_argument("--points", default=",".join(str(n) for n in LOCK_POINTS),
                        help="lock points to simulate: a list '14,22' or a range '14-22' (default: the ends)")
    parser.add_argument("--table", metavar="FOLDER",
                        help="also write the table of every lock point to FOLDER/noise_sweep_CORNER.md (relative "
                             "to the project's root)")
    args = parser.parse_args(argv)
    points = nm.lock_points(args.points, constants.NDIV_MIN, constants.NDIV_MAX)
    return args, points


if __name__ == "__main__":
    try:
        options, lock_points = arguments(sys.argv[1:])
        table = None
        if options.table:
            table = ROOT / options.table / f"noise_sweep_{os.environ.get('SIGNOFF_CORNER', 'unknown')}.md"
        if options.analyse:
            analyse(options.analyse, time.monotonic(), table)
        else:
            main(lock_points, table)
    except (BenchError, blocks.BlockError, cosim.CosimError, measure.MeasureError, phase_noise.NoiseError,
            ValueError) as error:
        traceback.print_exc()
        print(f"noise bench failed: {error}")
        sys.exit(1)
