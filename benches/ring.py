"""ring bench: the drawn ring's highest band at the V-I's current at vc_hi -> fmax_mhz (row ring_range_high).

Writes the deck (header, the ring's netlist, the V-I and bias schematics, benches/ring.sp), runs ngspice in
$SIGNOFF_DIR and counts the rising mid-swing crossings of out2 after the first SKIP cycles. RING_STOP_NS sets
another transient length (the cost run); the ngspice log keeps its rusage.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossings, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = [ROOT / "build/cells/vco_v2i.spice", ROOT / "build/cells/bias.spice"]
SKIP = 8  # cycles of start-up
LEAST = 12  # counted cycles


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set: run this bench through signoff")
    for path in SCHEMATICS:
        if not path.exists():
            fail(f"{path} is missing: run make netlist first")
    stop_ns = float(os.environ.get("RING_STOP_NS", "30"))
    title, _, body = (ROOT / "benches/ring.sp").read_text().partition("\n")
    body = body.replace("let tstop = 30e-9", f"let tstop = {stop_ns:g}e-9")
    includes = "".join(f".include {path}\n" for path in [header, netlist, *SCHEMATICS])
    (folder / "ring_run.sp").write_text(f"{title}\n{includes}{body}")
    (folder / "ring.raw").unlink(missing_ok=True)
    log = folder / "ring_run.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", "ring_run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or not (folder / "ring.raw").exists() or re.search(r"(?im)^\s*error", text):
        fail(f"ngspice failed; see {log}")
    raw = read_raw(folder / "ring.raw")
    t, out2, ictl = raw["time"], raw["v(out2)"], raw["v(ictl)"]
    edges = crossings(t, out2, 0.5 * float(np.mean(ictl[t > t[-1] / 2])))
    if edges.size < SKIP + LEAST + 1:
        fail(f"{edges.size} rising edges of out2 in {stop_ns:g} ns, fewer than {SKIP + LEAST + 1}")
    counted = edges[SKIP:]
    f_hz = (counted.size - 1) / (counted[-1] - counted[0])
    half = counted.size // 2
    early = half / (counted[half] - counted[0])
    late = (counted.size - 1 - half) / (counted[-1] - counted[half])
    window = t >= counted[0]
    supply = float(np.mean(ictl[window]))
    taps = re.search(r"vc_hi tap: (\S+) of vdd", text)
    cpu = re.search(r"(?im)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\S+)", text)
    print(f"vc_hi at {float(taps[1]):.4f} of vdd, band 7: {counted.size - 1} cycles counted from "
          f"{counted[0] * 1e9:.2f} ns, halves {early / 1e6:.1f} and {late / 1e6:.1f} MHz, ring supply {supply * 1e3:.0f} mV")
    if cpu and points:
        print(f"cost: {stop_ns:g} ns transient in {float(cpu[1]):.2f} s of analysis, {points[1]} time points")
    print(f"fmax_mhz = {f_hz / 1e6:.2f}")


if __name__ == "__main__":
    main()
