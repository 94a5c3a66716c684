"""Block checks that guard the design review's findings, judged at their worst corner."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import run

# bench: corners, then (figure, least, most) with None for no bound
GUARDS = {
    "clockgen": (["tt", "slow", "fast"], [("gap_ns", 0.7, None), ("early1_ns", 0.5, 2.0), ("early2_ns", 0.5, 2.0),
                                          ("cinj_fall_ns", 0.5, 2.0)]),
    "settling": (["tt", "slow", "fast"], [("int1_error_pct", -1.0, 1.0), ("int2_error_pct", -1.0, 1.0)]),
    "hold": (["fast"], [("int1_hold_loss_pct", None, 0.03), ("int2_hold_loss_pct", None, 0.03)]),
    "forced_start": (["slow"], [("int1_recover_us", None, 3.0), ("int2_recover_us", None, 3.0)]),
}

# the reference run of the settling check has phases four times as long
SLOW_PERIOD = "400n"


def settling_errors(fast, slow):
    """Error of each integrator's step at the 10 MHz sampling instant against a 2.5 MHz clock."""
    return {f"int{k}_error_pct": 100 * (fast[f"int{k}_step_mv"] - slow[f"int{k}_step_mv"]) / slow[f"int{k}_step_mv"]
            for k in (1, 2)}


def figures(bench, corner, folder):
    if bench != "settling":
        return run.run(bench, corner, folder / f"{bench}.{corner}")
    fast = run.run(bench, corner, folder / f"{bench}.{corner}")
    slow = run.run(bench, corner, folder / f"{bench}.{corner}.slow_clock", {"period": SLOW_PERIOD})
    return dict(fast, **settling_errors(fast, slow))


def worst(values, least, most):
    """The value furthest outside (or nearest to) its bounds."""
    if not values:
        raise ValueError("no values to judge")
    if least is not None and most is None:
        return min(values)
    if most is not None and least is None:
        return max(values)
    middle = 0.5 * (least + most)
    return max(values, key=lambda value: abs(value - middle))


def within(value, least, most):
    return (least is None or value >= least) and (most is None or value <= most)


def judge(results, bounds):
    """Lines of the verdict, and whether every figure held at every corner."""
    lines, held = [], True
    for figure, least, most in bounds:
        values = [found[figure] for found in results.values() if figure in found]
        if len(values) != len(results):
            lines.append(f"{figure}: missing at {len(results) - len(values)} corner(s) FAIL")
            held = False
            continue
        value = worst(values, least, most)
        good = within(value, least, most)
        held &= good
        bound = " ".join(part for part in (f">= {least:g}" if least is not None else "", f"<= {most:g}" if most is not None else "") if part)
        lines.append(f"{figure}: worst {value:.4g} ({bound}) {'pass' if good else 'FAIL'}")
    return lines, held


def listed_misses(pending):
    """Guard figures that signoff/pending lists as not met, as guards:BENCH:FIGURE rows."""
    if not Path(pending).is_file():
        return {}
    rows = re.findall(r"(?m)^guards:(\w+):(\w+)\s+(.+)$", Path(pending).read_text())
    return {(bench, figure): reason for bench, figure, reason in rows}


def check(bench, corners, folder, misses):
    """Print the figures and the verdict of one guard; False when a figure fails that is not listed."""
    results = {}
    for corner, found in corners.items():
        if isinstance(found, Exception):
            print(f"{bench} {corner}: FAIL: {found}")
            return False
        results[corner] = found
        print(f"{bench} {corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in found.items()))
    lines, _ = judge(results, GUARDS[bench][1])
    held = True
    for (figure, _, _), line in zip(GUARDS[bench][1], lines):
        if line.endswith("FAIL") and (bench, figure) in misses:
            line += f" (listed miss: {misses[bench, figure]})"
        elif line.endswith("FAIL"):
            held = False
        print(f"{bench} {line}")
    return held


def attempt(bench, corner, folder):
    try:
        return figures(bench, corner, folder)
    except run.RunError as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hokfilt.guards", description=__doc__)
    parser.add_argument("benches", nargs="*", default=list(GUARDS))
    parser.add_argument("--folder", default=str(run.ROOT / "build" / "guards"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in GUARDS]
    if unknown:
        parser.error(f"no guard bench {', '.join(unknown)}")
    misses = listed_misses(run.ROOT / "signoff" / "pending")

    folder = Path(args.folder)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(bench, corner): pool.submit(attempt, bench, corner, folder)
                   for bench in args.benches for corner in GUARDS[bench][0]}
    failed = [bench for bench in args.benches
              if not check(bench, {corner: futures[bench, corner].result() for corner in GUARDS[bench][0]}, folder, misses)]
    print(f"guards: {len(args.benches) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
