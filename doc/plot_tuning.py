"""Tuning curves of every band from the vco bench's run logs: python3 doc/plot_tuning.py RUN_FOLDER OUT.png"""

import re
import sys
from pathlib import Path

HEADER = "tuning, MHz; vctrl as fractions of vdd:"


class TuningError(Exception):
    pass


def read_tuning(text, name="run.log"):
    """The last tuning table in a vco bench log: (vctrl as shares of VDD, [MHz of band 0, band 1, ...])."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith(HEADER)]
    if not starts:
        raise TuningError(f"{name}: no line '{HEADER}'")
    start = starts[-1]
    shares = numbers(lines[start][len(HEADER):], name, start + 1)
    if len(shares) < 2 or sorted(shares) != shares:
        raise TuningError(f"{name}, line {start + 1}: vctrl points {shares} are not rising")
    bands = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        match = re.fullmatch(r"band (\d+): (.*)", line.strip())
        if not match:
            break
        if int(match[1]) != len(bands):
            raise TuningError(f"{name}, line {number}: band {match[1]} where band {len(bands)} was expected")
        frequencies = numbers(match[2], name, number)
        if len(frequencies) != len(shares):
            raise TuningError(f"{name}, line {number}: {len(frequencies)} frequencies for {len(shares)} vctrl points")
        bands.append(frequencies)
    if len(bands) < 2:
        raise TuningError(f"{name}, line {start + 2}: the tuning table has {len(bands)} bands")
    return shares, bands


def numbers(text, name, number):
    try:
        values = [float(word) for word in text.split()]
    except ValueError:
        raise TuningError(f"{name}, line {number}: not a list of numbers: {text.strip()!r}") from None
    if not values or any(value != value or abs(value) == float("inf") for value in values):
        raise TuningError(f"{name}, line {number}: not a list of finite numbers: {text.strip()!r}")
    return values


def plot(curves, output, band_range=None, title=""):
    """curves: {corner: (vdd, shares, bands)}, one panel a corner."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = min(2, len(curves))
    rows = (len(curves) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(3.2 * columns, 2.6 * rows), squeeze=False, sharey=True)
    for axis in axes.flat[len(curves):]:
        axis.set_visible(False)
    for axis, (corner, (vdd, shares, bands)) in zip(axes.flat, curves.items()):
        if band_range:
            axis.axhspan(*band_range, color="0.9", lw=0)
        for index, frequencies in enumerate(bands):
            axis.plot([share * vdd for share in shares], frequencies, ".-", ms=3, lw=0.8, label=str(index))
        axis.set_title(f"{corner}, VDD = {vdd:g} V", fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.set_ylabel("f_out (MHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
    axes.flat[0].legend(title="band", fontsize=6, title_fontsize=6, ncol=2, loc="upper left")
    if title:
        figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(run_folder, output, limits="signoff/mapid.limits.toml"):
    import tomllib

    vdd = {corner["name"]: corner["vdd"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    folders = sorted(path for path in (Path(run_folder) / "spec" / "vco").glob("*") if (path / "run.log").is_file())
    if not folders:
        raise TuningError(f"{run_folder}: no spec/vco/CORNER/run.log")
    curves = {}
    for folder in folders:
        if folder.name not in vdd:
            raise TuningError(f"{folder}: corner {folder.name} is not in {limits}")
        shares, bands = read_tuning((folder / "run.log").read_text(errors="replace"), str(folder / "run.log"))
        curves[folder.name] = (vdd[folder.name], shares, bands)
    plot(curves, output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
