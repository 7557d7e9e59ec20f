"""Lock transient plot from the loop bench's lock run: vctrl, per-cycle frequency, boost_en."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NDIV = 22


def main(run_folder, output, vdd=1.8):
    raw = measure.read_raw(Path(run_folder) / "run.raw")
    t = raw["time"] * 1e6
    fb = measure.crossings(raw["time"], raw["v(fbclk)"], vdd / 2)
    freqs, ends = measure.cycle_frequencies(fb, NDIV)

    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].plot(t, raw["v(vctrl)"], lw=0.6)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(ends * 1e6, freqs / 1e6, ".-", ms=3, lw=0.6)
    axes[1].axhspan(1099.5, 1100.5, color="0.85")
    axes[1].set_ylim(1060, 1160)
    axes[1].set_ylabel("N/T_fb (MHz)")
    axes[2].plot(t, raw["v(boost_en)"], lw=0.8)
    axes[2].set_ylabel("boost_en (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, lw=0.3)
    fig.suptitle("MAPID transistor loop, tt, N = 22: lock run of the loop bench", fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
