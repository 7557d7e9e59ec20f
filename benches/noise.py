"""Bench noise: integrated jitter of the locked loop at one corner, from simulated sensitivities and device noise.

The oscillator, pump and filter are measured at the corner and the logic chooses the band and pump code for
N = 22 around them. The oscillator then runs as in the loop at that lock point with vctrl held by a source:
small charge kicks into its nodes give their impulse sensitivity functions (ISF), and .noise at bias points
along its cycle gives the ring's device noise. The V-I with the bias block, the pump with both switches on,
the loop filter and the switching nodes of the output and feedback paths come from .noise at their own bias
points. The model's closed loop at the corner, after the logic's trim, shapes each source. Every figure is an
estimate from .noise and simulated sensitivities; no noiseless transient is read as jitter.
"""

import json
import os
import re
import resource
import subprocess
import sys
import time
import traceback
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

NDIV = 22
F_REF = constants.F_REF
F_TARGET = NDIV * F_REF
T_TARGET = 1 / F_TARGET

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

def ring_deck(folder, ctx, divider, cycles, steps, ic, kicks="", saves=""):
    tmax = T_TARGET / steps
    p, s = divmod(NDIV, 2)
    fields = {"ROOT": ROOT, "VBP": f"{ctx['vbp']:.6f}", "VCTRL": f"{ctx['vctrl']:.6f}",
              "DIVIDER": divider, "KICKS": kicks, "IC": ic, "SAVE": saves,
              "TSTEP": f"{tmax / 2:.4g}", "TSTOP": f"{cycles * T_TARGET:.6g}", "TMAX": f"{tmax:.4g}",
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

def main():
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
    ctx = {"header": header, "netlist": netlist, "vdd": vdd}

    # the bias block's operating point and the res_xhigh_po resistances, beside the model's block decks
    keys, tests, reads = resistor_tests(netlist_text, ["vco_v2i", "bias", "outbuf", "divbuf"])
    prep = write_deck(folder / "prep", "noise_prep.sp", {"TESTS": tests, "READS": reads}, header, netlist)
    params, (prep_log,) = lock_parameters(folder, header, netlist, vdd, corner, [prep])
    ctx["vbp"] = nm.find_number(r"^vbp\s+(\S+)", prep_log, "vbp")
    resistances = {k: nm.find_number(rf"^resistor {k}\s+(\S+)", prep_log, f"resistor {k}") for k in keys.values()}
    if any(not 1 < r < 1e9 for r in resistances.values()):
        raise BenchError(f"res_xhigh_po resistances {resistances} out of reason")

    # codes from the logic around the measured blocks; the lock voltage from the band table
    result = cosim.calibrate(Loop(params), NDIV, folder / "logic")
    if result["no_band"] or not result["closed"]:
        raise BenchError(f"the logic closed no loop at N = {NDIV}: {result['events'][-3:]}")
    band, code = result["band"], result["icp"]
    vctrl = params.lock_vctrl(band, NDIV)
    if vctrl is None:
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz in the measured table")
    ctx.update(band=band, vctrl=vctrl)
    transfer_probe = phase_noise.loop_transfer(params, band, NDIV, code, [1e5])
    icp, kvco = transfer_probe[1], transfer_probe[2]
    print(f"blocks ({corner}, vdd {vdd:.3f} V): R {params.r_ohm / 1e3:.2f} kohm, C1 {params.c1_f * 1e12:.2f} pF, "
          f"C2 {params.c2_f * 1e12:.3f} pF, reset pulse {params.t_reset_s * 1e12:.0f} ps; vbp {ctx['vbp']:.4f} V")
    print(f"lock point N = {NDIV}: band {band}, pump code {code} ({icp * 1e6:.2f} uA), vctrl {vctrl:.4f} V from the "
          f"band table, K_VCO {kvco / 1e6:.0f} MHz/V ({(time.monotonic() - began) / 60:.1f} min)")

    # the oscillator from its start, then a short fine run that ends past a feedback edge
    settle = ring_deck(folder / "osc_settle", ctx, "divider", SETTLE_CYCLES, COARSE_STEPS,
                       f".ic v(ring1)=0 v(ring2)={0.6 * vdd:.4f} v(ring3)=0",
                       saves=".save v(ring1) v(fbclk)")
    run([settle])
    raw = measure.read_raw(settle / "run.raw")
    level1 = 0.5 * (raw["v(ring1)"].max() + raw["v(ring1)"].min())
    edges = rising(raw, "ring1", level1)
    fb = rising(raw, "fbclk", 0.5 * vdd)
    if edges.size < SETTLE_CYCLES - 10 or fb.size < 2:
        raise BenchError(f"the oscillator gave {edges.size} periods and {fb.size} feedback edges in "
                         f"{SETTLE_CYCLES} target periods")
    period = np.polyfit(np.arange(20), edges[-20:], 1)[0]
    end = raw["time"][-1]
    next_fb = fb[-1] + NDIV * period - end
    while next_fb < FINE_MIN_CYCLES * period:
        next_fb += NDIV * period
    fine_cycles = next_fb / T_TARGET + 3

    saves = ["ring1", "ring2", "ring3", "ictl", "clkout", "fbclk"]
    for name, (instance, ports) in LEAVES.items():
        leaf_ports, body = leaf(netlist_text, name)
        _, nets = nm.flatten(leaf_ports, body, {p: p for p in leaf_ports}, "t")
        for node in nets:
            if node in ("vdd", "vss"):
                continue
            saves.append(ports.get(node, node) if node in leaf_ports else f"{instance}.{node}")
    saves = sorted(set(saves))
    fine = ring_deck(folder / "osc_fine", ctx, "divider", fine_cycles, FINE_STEPS, state(settle),
                     saves=".save " + " ".join(f"v({node})" for node in saves))
    run([fine])
    record = measure.read_raw(fine / "run.raw")
    level1 = 0.5 * (record["v(ring1)"].max() + record["v(ring1)"].min())
    edges = rising(record, "ring1", level1)
    if edges.size < FINE_MIN_CYCLES:
        raise BenchError(f"{edges.size} periods in the fine run")
    period = float(np.polyfit(np.arange(6), edges[-6:], 1)[0])
    f_osc = 1 / period
    print(f"oscillator: {f_osc / 1e6:.2f} MHz at vctrl {vctrl:.4f} V ({(f_osc / F_TARGET - 1) * 100:+.2f} % from "
          f"{F_TARGET / 1e6:.0f} MHz), ictl {np.mean(record['v(ictl)']):.4f} V "
          f"({(time.monotonic() - began) / 60:.1f} min)")

    # kicks, continuing the fine run without the divider's counter
    plan = kick_plan()
    end = record["time"][-1]
    first = edges[-1] + (LEAD_CYCLES + 1) * period - end
    times = [first + (k * CYCLES_PER_KICK + phase) * period for k, (_, phase, _) in enumerate(plan)]
    kick_cycles = (times[-1] + CYCLES_PER_KICK * period) / T_TARGET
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
    points = write_deck(folder / "ring_points", "noise_points.sp", fields, header, netlist)

    # stationary sources: V-I with the bias block, pump, filter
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
    sources = write_deck(folder / "sources", "noise_sources.sp", fields, header, netlist)

    # the switching nodes of the output and feedback paths, each at its crossing in the fine run
    edge_deck, edge_points = edges_deck(folder / "edges", ctx, netlist_text, record, resistances, keys)

    run([kicks, points, sources, edge_deck])
    print(f"kicks, bias points and sources simulated ({(time.monotonic() - began) / 60:.1f} min)")
    summary = {"corner": corner, "band": band, "code": code, "vctrl": vctrl, "f_osc": f_osc, "period": period,
              "level": level1, "times": list(times), "plan": plan,
              "edges": {f"{name} {node}": value for (name, node), value in edge_points.items()}}
    (folder / "noise_run.json").write_text(json.dumps(summary, indent=1) + "\n")
    analyse(folder, began)


def analyse(folder, began):
    """Every figure from the run folder's simulations."""
    folder = Path(folder)
    record = json.loads((folder / "noise_run.json").read_text())
    params = Parameters.from_json(folder / "model_blocks" / "parameters.json")
    plan = [tuple(item) for item in record["plan"]]
    times, period, f_osc = np.array(record["times"]), record["period"], record["f_osc"]
    nodes = list(RING_NODES) + ["ictl"]
    unknown = set()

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
        print(f"isf {node}: {len(pick)} kicks, mean {np.mean(gamma[pick]) * 1e-12:+.4f}, rms "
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
            print(f"{group} {name}.{node}: {cap * 1e15:.1f} fF at {point['slope'] * 1e-9:.2f} V/ns ({drive * 1e6:.0f} uA; "
                  f"{current * 1e6:.0f} uA held), transition {window * 1e12:.1f} ps, "
                  f"{np.sqrt(0.5 * level * window) / drive * 1e15:.1f} fs a white edge")
        edge_spectra[group] = total
    if unknown:
        print("noise generators that ngspice gives as NaN, left out as its own total leaves them out: " +
              ", ".join(sorted({nm.device_of(name) + "." + name.rsplit(".", 1)[-1] for name in unknown})))

    report(folder, record["corner"], params, record["band"], record["code"], record["vctrl"], f_osc, f_noise,
           spectra, pump, filt, edge_spectra, linearity, len(plan), began, devices)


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


def report(folder, corner, params, band, code, vctrl, f_osc, f_noise, spectra, pump, filt, edge_spectra,
           linearity, kicks, began, devices):
    f = np.geomspace(BAND[0], BAND[1], 400)

    def on(values, grid=f_noise):
        return np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(values, 1e-300))))

    transfer, icp, kvco, _ = phase_noise.loop_transfer(params, band, NDIV, code, f)
    # the oscillator's spectra at the lock frequency, from the run's own frequency
    scale = (F_TARGET / f_osc) ** 2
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
    out = phase_noise.shaped(f, transfer, NDIV, F_REF, sources)
    total = sum(out.values())
    jitter = {name: phase_noise.jitter_s(f, s, F_TARGET, *BAND) for name, s in out.items()}
    jitter_total = phase_noise.jitter_s(f, total, F_TARGET, *BAND)

    free = scale * (spectra["ring"] + spectra["vi"])
    flicker = scale * (spectra["ring_flicker"] + spectra["vi_flicker"])
    def l_at(values, offset=1e6):
        return f"{float(np.interp(np.log(offset), np.log(f_noise), phase_noise.l_dbc(scale * values))):.1f}"

    l1m = float(np.interp(np.log(1e6), np.log(f_noise), phase_noise.l_dbc(free)))
    corner_hz = phase_noise.flicker_corner(f_noise, flicker, free - flicker)
    cpu = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (cpu.ru_utime + cpu.ru_stime + children.ru_utime + children.ru_stime) / 60

    np.savez(folder / "noise.npz", f=f, total=total, free=on(free), **{f"out_{k}": v for k, v in out.items()})
    plot(folder / f"phase_noise_{corner}.png", corner, f, out, total, on(free), jitter_total)

    print(f"estimates from .noise at {POINTS} bias points of the ring's cycle and at the bias points of the other "
          f"blocks, with the ISF of {kicks} kicks; N = {NDIV} (band {band}, pump code {code}, vctrl {vctrl:.4f} V), "
          f"the simulated lock point: the other N are not simulated within the bench's time")
    print("reference: a crystal of -135 dBc/Hz at 10 kHz falling as 1/f^2 onto -150 dBc/Hz (an assumption); "
          f"pump noise on {duty * 100:.2f} % of the cycle (the reset pulse)")
    print(f"free-running L(1 MHz) at {F_TARGET / 1e6:.0f} MHz: ring {l_at(spectra['ring'])} dBc/Hz, V-I and bias "
          f"{l_at(spectra['vi'])} dBc/Hz")
    ranked = []
    for group, members in devices.items():
        for device, s in members.items():
            shaped_device = phase_noise.shaped(f, transfer, NDIV, F_REF, {"d": ("oscillator", scale * on(s))})["d"]
            ranked.append((phase_noise.jitter_s(f, shaped_device, F_TARGET, *BAND), group, device))
    ranked.sort(reverse=True)
    print("largest devices of the oscillator, jitter in the loop: " +
          ", ".join(f"{device} ({group}) {value * 1e12:.3f} ps" for value, group, device in ranked[:8]))
    print("source jitter_ps share_pct (10 kHz to 25 MHz)")
    for name in out:
        print(f"{name} {jitter[name] * 1e12:.3f} {100 * jitter[name] ** 2 / jitter_total ** 2:.1f}")
    print(f"f_osc_mhz = {f_osc / 1e6:.2f}")
    print(f"isf_linearity_pct = {linearity:.2f}")
    print(f"l1m_dbc = {l1m:.2f}")
    print(f"l1m_ring_dbc = {l_at(spectra['ring'])}")
    print(f"flicker_corner_mhz = {corner_hz / 1e6:.3f}")
    for name in out:
        print(f"jitter_{name}_ps = {jitter[name] * 1e12:.4f}")
        print(f"share_{name}_pct = {100 * jitter[name] ** 2 / jitter_total ** 2:.2f}")
    print(f"cpu_min = {cpu_min:.2f}")
    print(f"wall_min = {(time.monotonic() - began) / 60:.2f}")
    print(f"jitter_ps = {jitter_total * 1e12:.3f}")


def plot(path, corner, f, out, total, free, jitter):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    axis.set_xlabel("offset from 1100 MHz (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"phase noise by source, {corner}, N = {NDIV}, estimate (noise bench, {label})", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.set_ylim(phase_noise.l_dbc(total).min() - 30, phase_noise.l_dbc(total).max() + 25)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--analyse":
            # the figures again from a run folder
            analyse(sys.argv[2], time.monotonic())
        else:
            main()
    except (BenchError, blocks.BlockError, cosim.CosimError, measure.MeasureError, phase_noise.NoiseError,
            ValueError) as error:
        traceback.print_exc()
        print(f"noise bench failed: {error}")
        sys.exit(1)
