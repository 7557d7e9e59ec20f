"""Bench speedup: the loop bench's lock run at one corner twice side by side, with boost and with boost held off."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402


def main():
    corner = loop.Corner()
    params = loop.measure_blocks(corner.folder)
    codes = loop.calibration(params, corner.folder / "logic")
    corner.codes = codes
    close = loop.REF_DELAY + loop.CLOSE_AT * loop.T_REF
    length = loop.CLOSE_AT + loop.LOCK_CYCLES
    folders = [corner.deck(name, codes["band"], codes["icp"], "mid", False, True, close, loop.REF_DELAY, length,
                           boost=boost) for name, boost in (("boost", True), ("plain", False))]
    times = {}
    for folder, raw in zip(folders, corner.run(folders)):
        fb = loop.fb_edges(raw, corner.vdd)
        lock = measure.lock_time(fb, loop.NDIV, loop.F_TARGET, loop.LOCK_TOL_HZ, close, loop.LOCK_CYCLES_AFTER)
        if lock is None:
            raise loop.BenchError(f"{folder.name}: not locked within the run")
        times[folder.name] = lock
    print(f"band {codes['band']}, pump code {codes['icp']}")
    print(f"lock_boost_us = {times['boost'] * 1e6:.3f}")
    print(f"lock_plain_us = {times['plain'] * 1e6:.3f}")
    print(f"speedup = {times['plain'] / times['boost']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, measure.MeasureError, loop.cosim.CosimError, ValueError) as error:
        print(f"speedup bench failed: {error}")
        sys.exit(1)
