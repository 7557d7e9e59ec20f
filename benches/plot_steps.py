"""Both agreement steps of one loop bench run, model over transistors: python3 benches/plot_steps.py RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(run_folder, output):
    run = Path(run_folder)
    steps = np.load(run / "steps.npz")
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.4))
    for axis, name, scale, unit in ((axes[0], "phase", 1e12, "fb - ref (ps)"),
                                    (axes[1], "frequency", 1e-6, "N/T_fb (MHz)")):
        for source, style in (("transistors", "-"), ("model", "--")):
            times = steps[f"{source}_{name}_times"]
            values = steps[f"{source}_{name}_values"]
            # each record from its own step instant
            event = times[np.argmax(np.abs(np.diff(values)))] if values.size > 1 else 0.0
            keep = (times > event - 0.2e-6) & (times < event + 1.6e-6)
            axis.plot((times[keep] - event) * 1e6, values[keep] * scale, style, lw=0.9, label=source)
        axis.set_ylabel(unit)
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=8)
    axes[0].set_title(f"reference phase step, boost off ({run.name})", fontsize=9)
    axes[1].set_title(f"N 22 to 21, boost forced on by the write ({run.name})", fontsize=9)
    axes[1].set_xlabel("time after the step (us)")
    fig.tight_layout()
    fig.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
