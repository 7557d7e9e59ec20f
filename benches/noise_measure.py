"""Measurements of the noise bench: kick responses and the ISF, noise generators of a .noise run, leaf netlists
flattened so that every node can be held, and the crossings of an edge's path."""

import re

import numpy as np

from measure import MeasureError, crossings


# kick responses and the impulse sensitivity function

def kick_shifts(edges, kicks, settle, lead=4, fit_min=3):
    """Change of the edge timeline at each kick, in s (later edges: positive).

    edges: rising crossings of one ring node; kicks: kick times, rising. After each kick the edges settle for
    settle edges and are then fitted by a line in the edge index up to the next kick; the last lead edges before
    the first kick give the line before it. Each kick's shift is the difference of the lines that follow and
    precede it, at the kick.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise MeasureError("kick_shifts: the edges must be finite and rising")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0) or not np.all(np.isfinite(kicks)):
        raise MeasureError("kick_shifts: the kicks must be finite and rising")
    index = np.arange(edges.size)

    def line(first, last):
        keep = (index >= first) & (edges < last)
        if np.count_nonzero(keep) < fit_min:
            raise MeasureError(f"kick_shifts: {np.count_nonzero(keep)} edges before {last:.6g} s to fit, "
                               f"{fit_min} needed")
        return np.polyfit(index[keep], edges[keep], 1)

    bounds = list(kicks[1:]) + [np.inf]
    before = line(np.searchsorted(edges, kicks[0]) - lead, kicks[0])
    shifts = []
    for kick, bound in zip(kicks, bounds):
        start = np.searchsorted(edges, kick)
        if start + settle + fit_min > edges.size:
            raise MeasureError(f"kick_shifts: too few edges after the kick at {kick:.6g} s")
        after = line(start + settle, bound)
        # the fractional edge index at the kick, on the line before it
        at = (kick - before[1]) / before[0]
        shifts.append(np.polyval(after, at) - np.polyval(before, at))
        before = after
    return np.array(shifts)


def kick_phases(edges, kicks):
    """Phase of each kick in the cycle, 0 to 1, from the rising edge before it to the next one."""
    edges = np.asarray(edges, dtype=float)
    out = []
    for kick in np.asarray(kicks, dtype=float):
        k = np.searchsorted(edges, kick) - 1
        if k < 0 or k + 1 >= edges.size:
            raise MeasureError(f"kick_phases: the kick at {kick:.6g} s lies outside the edges")
        out.append((kick - edges[k]) / (edges[k + 1] - edges[k]))
    return np.array(out)


def isf(shifts, charges, period):
    """rad of phase advance per C into the node: -2 pi shift / (T q)."""
    charges = np.asarray(charges, dtype=float)
    if np.any(charges == 0) or period <= 0:
        raise MeasureError("isf: every kick needs a charge and the period must be positive")
    return -2 * np.pi * np.asarray(shifts, dtype=float) / (period * charges)


def periodic(phases, values, at):
    """Straight lines between samples of a periodic function of phase (0 to 1), at the phases asked for."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.size != values.size or np.unique(np.round(phases, 9)).size != phases.size:
        raise MeasureError("periodic: two or more samples at distinct phases are needed")
    order = np.argsort(phases)
    x = np.concatenate((phases[order][-1:] - 1, phases[order], phases[order][:1] + 1))
    y = np.concatenate((values[order][-1:], values[order], values[order][:1]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


# .noise runs

def noise_generators(raw, unknown=None):
    """{generator: amplitude (A or V per sqrt(Hz))} of a .noise spectrum run with per-device output, and its
    frequencies. Only the leaves of ngspice's names count: a device's own total is the sum of its generators.

    A generator that ngspice returns as NaN at every frequency (BSIM4's channel noise in deep triode, as a
    switch with a fraction of a mV across it) is left out of ngspice's own total too; it is left out here as
    well and its name added to unknown, which the caller prints. The rest must add up to ngspice's total.
    """
    vectors = {}
    for name, values in raw.items():
        clean = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        vectors[clean] = values
    if "frequency" not in vectors:
        raise MeasureError("noise_generators: no frequency vector")
    f = np.abs(vectors.pop("frequency"))
    names = sorted(name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum")
    if not names or "onoise_spectrum" not in vectors:
        raise MeasureError("noise_generators: no per-device output noise (run .noise with points per summary)")
    leaves = {}
    for k, name in enumerate(names):
        if k + 1 < len(names) and names[k + 1].startswith(name) and names[k + 1][len(name)] in "._":
            continue
        values = np.asarray(vectors[name], dtype=float)
        if values.shape == f.shape and np.all(np.isnan(values)) and unknown is not None:
            unknown.add(name)
            continue
        if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasureError(f"noise_generators: {name} is not a density over the frequencies")
        leaves[name] = values
    total = np.sqrt(sum(v ** 2 for v in leaves.values()))
    if not np.allclose(total, vectors["onoise_spectrum"], rtol=1e-3, atol=0):
        raise MeasureError("noise_generators: the generators do not add up to the output noise")
    return f, leaves


def is_flicker(generator):
    return generator.endswith("1overf")


def device_of(generator):
    """The instance path of a generator, as 'xring.xmp1' (kit devices) or 'xlf.xr1.r1'."""
    body = generator[len("onoise"):].lstrip("._")
    parts = body.split(".")
    if parts and len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(p for p in parts if not p.startswith("msky130") and not p.startswith("sky130")
                    and p not in ("id", "1overf", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb",
                                  "igs", "igd", "igb"))


def node_signs(amplitudes, share=0.05):
    """Sign of a generator's current at each forced node: + where it is largest, - at the other nodes that
    carry at least share of that, 0 elsewhere (a channel's current leaves one terminal and enters the other).

    amplitudes[k, j, n]: density at bias point k, node j, frequency n.
    """
    a = np.asarray(amplitudes, dtype=float)
    size = np.sqrt(np.mean(a ** 2, axis=(0, 2)))
    if not np.any(size > 0):
        return np.zeros(a.shape[1])
    top = int(np.argmax(size))
    signs = np.where(size >= share * size[top], -1.0, 0.0)
    signs[top] = 1.0
    return signs


# leaf netlists held node by node

def subckt(text, name):
    """(ports, element lines) of .subckt name in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise MeasureError(f"subckt: {len(start)} definitions of {name}")
    ports = lines[start[0]].split()[2:]
    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        if not line or line.startswith("*"):
            continue
        if line.startswith("."):
            raise MeasureError(f"subckt: {name} holds a control line: {line[:40]}")
        body.append(line)
    raise MeasureError(f"subckt: {name} has no .ends")


def words_of(line):
    """Whitespace-separated words, with quoted and braced expressions kept whole."""
    return re.findall(r"(?:[^\s'{]+|'[^']*'|\{[^}]*\})+", line)


def element_nodes(line):
    """(name, nodes, rest) of an element line: R, C, L, D, V, I take two nodes, M four, X up to its subcircuit."""
    words = words_of(line)
    kind = words[0][0].lower()
    if kind in "rcldvi":
        count = 2
    elif kind == "m":
        count = 4
    elif kind == "x":
        plain = [k for k, w in enumerate(words) if "=" not in w]
        count = plain[-1] - 1
        if count < 1:
            raise MeasureError(f"element_nodes: no nodes in {line[:40]}")
    else:
        raise MeasureError(f"element_nodes: element {words[0]} not handled")
    if len(words) < count + 2:
        raise MeasureError(f"element_nodes: {line[:40]} is too short")
    return words[0], words[1:count + 1], words[count + 1:]


def flatten(ports, body, connect, tag):
    """Element lines of a leaf at the top level: ports become the nets in connect, internal nodes tag_node, and
    each element's name ends in _tag. Returns (lines, {leaf node: top net})."""
    if set(connect) != set(ports):
        raise MeasureError(f"flatten: ports {ports} against connections {sorted(connect)}")
    nets = {port: connect[port] for port in ports}
    lines = []
    for line in body:
        name, nodes, rest = element_nodes(line)
        top = []
        for node in nodes:
            if node not in nets:
                nets[node] = f"{tag}_{node}"
            top.append(nets[node])
        lines.append(" ".join([f"{name}_{tag}"] + top + rest))
    return lines, nets


# the path of an edge

def chain_crossings(t, waves, path, edge_time, tolerance=2e-9):
    """Crossings of each node of a path, from the last node back: each node's last crossing (either way) of
    its mid-swing before its successor's, the last node's at edge_time.

    waves: node -> samples over t; path: nodes in signal order. Returns node -> (time, slope V/s, swing V).
    """
    t = np.asarray(t, dtype=float)
    out = {}
    limit = edge_time + 1e-15
    for node in reversed(path):
        v = np.asarray(waves[node], dtype=float)
        high, low = np.max(v), np.min(v)
        swing = high - low
        if swing <= 0:
            raise MeasureError(f"chain_crossings: {node} does not move")
        level = 0.5 * (high + low)
        times = np.sort(np.concatenate((crossings(t, v, level, True), crossings(t, v, level, False))))
        times = times[times <= limit]
        if times.size == 0 or limit - times[-1] > tolerance:
            raise MeasureError(f"chain_crossings: {node} has no crossing within {tolerance * 1e9:.1f} ns before "
                               f"{limit:.6g} s")
        at = times[-1]
        k = int(np.clip(np.searchsorted(t, at), 1, t.size - 1))
        slope = (v[k] - v[k - 1]) / (t[k] - t[k - 1])
        out[node] = (float(at), float(abs(slope)), float(swing))
        limit = at
    return out


def interpolated(t, waves, at):
    """Each wave's value at time at."""
    return {node: float(np.interp(at, t, values)) for node, values in waves.items()}


def find_number(pattern, text, what):
    found = re.search(pattern, text, re.M)
    if not found:
        raise MeasureError(f"{what} not found in the log")
    return float(found.group(1))


# lock points

def worst(figures):
    """(key, value) of the largest of figures (key -> value), a worst over lock points; on a tie the first key
    in sorted order. Every value must be a finite number, none negative, and at least one given."""
    if not isinstance(figures, dict) or not figures:
        raise MeasureError("worst: no figures")
    values = {}
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise MeasureError(f"worst: {key} is not a number ({value!r})")
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"worst: {key} is {value}")
        values[key] = float(value)
    key = max(sorted(values), key=lambda k: values[k])
    return key, values[key]


def lock_points(text, low, high):
    """The N of a list such as '14,22' or a range '14-22', each within low to high, rising, none twice."""
    found = re.fullmatch(r"\s*(\d+)\s*-\s*(\d+)\s*", text)
    if found:
        first, last = int(found.group(1)), int(found.group(2))
        if first > last:
            raise MeasureError(f"lock_points: the range {text!r} falls")
        points = list(range(first, last + 1))
    else:
        words = [word.strip() for word in text.split(",")]
        if not words or not all(re.fullmatch(r"\d+", word) for word in words):
            raise MeasureError(f"lock_points: {text!r} is neither a list of N nor a range")
        points = [int(word) for word in words]
    if any(not low <= n <= high for n in points):
        raise MeasureError(f"lock_points: {text!r} leaves {low} to {high}")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise MeasureError(f"lock_points: {text!r} is not rising with each N once")
    return points
