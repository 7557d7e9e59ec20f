"""Figures of the behavioural loop run: lock time, boost hand-over, final control voltage."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

VDD = 1.8
F_REF = 50e6
NDIV = 22
LOCK_TOL_HZ = 500e3
START = 5e-9


def main(run_dir):
    raw = measure.read_raw(Path(run_dir) / "loop_behavioural.raw")
    t = raw["time"]
    fb = measure.crossings(t, raw["v(fbclk)"], VDD / 2)
    boost = raw["v(boost)"]
    lock = measure.lock_time(fb, NDIV, NDIV * F_REF, LOCK_TOL_HZ, START, min_cycles_after=50)
    if lock is None:
        print("not locked: the last 50 cycles are not all within 500 kHz")
        return 1
    on = measure.crossings(t, boost, VDD / 2, rising=True)
    off = measure.crossings(t, boost, VDD / 2, rising=False)
    ref = measure.crossings(t, raw["v(ref)"], VDD / 2)
    late = fb[fb > t[-1] - 1e-6]
    print(f"lock_time_us = {lock * 1e6:.3f}")
    print(f"boost_on_count = {on.size}")
    print(f"boost_release_us = {(off[-1] - START) * 1e6:.3f}" if off.size else "boost never released")
    print(f"vctrl_final_v = {np.mean(raw['v(vctrl)'][t > t[-1] - 1e-6]):.4f}")
    print(f"phase_error_ps = {measure.static_phase_error(ref, late, 1 / F_REF, late[0], late[-1]) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
