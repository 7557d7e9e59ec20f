"""Logic bench: the package against its constants, the boost FSM's testbench, the reset test, synthesis, and the
cocotb cases of mapid_ctrl closed around the plants (benches/logic_cases.py). Prints a line a case and
failures = N; an RTL simulation has no corner."""

import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model.cosim import SOURCES  # noqa: E402

WORKERS = 2


def run(command, log, expect=None):
    """A tool run: passes when it exits with 0 and, where given, prints the expected line."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        return False, f"{command[0]} did not run: {error}"
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return False, f"{command[0]} exit {result.returncode}: {' | '.join(last)}"
    if expect and expect not in result.stdout:
        return False, f"no '{expect}' in the output"
    return True, "passed"


def static_checks(folder):
    rows = []
    sources = [str(ROOT / "logic" / name) for name in SOURCES]
    ok, detail = run([sys.executable, "logic/make_pkg.py", "--check"], folder / "package.log")
    rows.append(("package_matches_constants", ok, detail))

    ok, detail = run(["iverilog", "-g2012", "-o", str(folder / "boost_fsm_tb.vvp"), "logic/boost_fsm.sv",
                      "tests/logic/boost_fsm_tb.sv"], folder / "boost_fsm_tb.build.log")
    if ok:
        ok, detail = run(["vvp", "-n", str(folder / "boost_fsm_tb.vvp")], folder / "boost_fsm_tb.log",
                         "PASS boost_fsm")
    rows.append(("boost_fsm_testbench", ok, detail))

    ok, detail = run(["iverilog", "-g2012", "-o", str(folder / "reset_tb.vvp"), *sources,
                      "tests/logic/mapid_ctrl_reset_tb.sv"], folder / "reset_tb.build.log")
    if ok:
        ok, detail = run(["vvp", "-n", str(folder / "reset_tb.vvp")], folder / "reset_tb.log",
                         "PASS mapid_ctrl reset")
    rows.append(("reset_no_unknown_output", ok, detail))

    ok, detail = run(["yosys", "-q", "-l", str(folder / "synth.log"), "logic/synth.ys"], folder / "synth.out")
    rows.append(("synthesis", ok, detail if not ok else "no error, latch or undriven net"))
    return rows


def cosim_case(case, folder):
    import logic_cases
    return logic_cases.run_case(case, folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rows = static_checks(folder)

    import logic_cases
    crashed = False
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = []
        for case in logic_cases.CASES:
            label = case[0] if case[1] is None else f"{case[0]}_{case[1]}"
            futures.append((label, pool.submit(cosim_case, case, folder / "cases" / label)))
        for label, future in futures:
            try:
                rows += future.result()
            except Exception as error:
                rows.append((label, False, f"{type(error).__name__}: {error}"))
                crashed = True

    failures = 0
    for name, passed, detail in rows:
        print(f"case {name}: {'pass' if passed else 'FAIL'}: {detail}")
        failures += not passed
    print(f"cases = {len(rows)}")
    print(f"failures = {failures}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
