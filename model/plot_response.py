"""Closed-loop response at each corner's widest and narrowest N, from the model bench's run folders."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/mapid.sim.model/spec/model")
    parser.add_argument("--out", default="doc/model_response.png")
    parser.add_argument("--label", required=True, help="the run that made the figure, printed in its title")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner, colour in zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:orange")):
        folder = Path(args.runs) / corner
        rows = json.loads((folder / "model_rows.json").read_text())["rows"]
        for pick, style in ((max, "-"), (min, "--")):
            row = pick(rows, key=lambda r: r["bw"])
            data = np.load(folder / f"n{row['ndiv']}" / "response.npz")
            axis.semilogx(data["f"] / 1e6, 20 * np.log10(np.abs(data["transfer"])), style, color=colour, lw=1.2,
                          label=f"{corner} N={row['ndiv']}: {row['bw'] / 1e6:.2f} MHz, {row['peaking']:.2f} dB")
    axis.axhline(-3, color="grey", lw=0.6)
    axis.set_xlim(0.05, 20)
    axis.set_ylim(-20, 5)
    axis.set_xlabel("offset from the carrier, MHz")
    axis.set_ylabel("closed loop, dB")
    axis.set_title(f"model, boost off, widest and narrowest N\n{args.label}", fontsize=7)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
