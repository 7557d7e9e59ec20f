"""Bench speedup: the loop bench's lock run at one corner twice side by side, with boost and with boost held off."""

import sys
import threading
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
    folders = {name: corner.deck(name, codes["band"], codes["icp"], "mid", False, True, close, loop.REF_DELAY,
                                 loop.lock_cycles(close), boost=boost)
               for name, boost in (("boost", True), ("plain", False))}
    raws = {}
    failures = []

    def one(name):
        try:
            raws[name] = loop.lock_run(corner, folders[name], close, f"lock, {name}")
        except (loop.BenchError, measure.MeasureError) as error:
            failures.append(f"{name}: {error}")

    threads = [threading.Thread(target=one, args=(name,)) for name in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise loop.BenchError("; ".join(failures))
    times = {}
    for name, raw in raws.items():
        fb = loop.fb_edges(raw, corner.vdd)
        lock = measure.lock_time(fb, loop.NDIV, loop.F_TARGET, loop.LOCK_TOL_HZ, close, loop.LOCK_HOLD)
        if lock is None:
            raise loop.BenchError(f"{name}: not locked within the run")
        times[name] = lock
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
