"""Run a hokfilt bench in ngspice at one corner of the specification, outside sign-off."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hokfilt.limits.toml"
TOP = ROOT / "spice" / "hokfilt.spice"
MODEL_LIBS = [("cornerMOSlv.lib", "mos_{process}"), ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}")]
POSTS = {"response", "thd", "offset", "startup", "settling", "forced_start"}


class RunError(RuntimeError):
    """A simulation that did not give its figures."""


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner):
    models = kit() / "libs.tech" / "ngspice" / "models"
    choice = {"process": corner["process"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".lib {models / name} {section.format(**choice)}" for name, section in MODEL_LIBS]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def spiceinit():
    return "\n".join(f"osdi '{path}'" for path in sorted((kit() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))) + "\n"


def deck_body(deck):
    """The deck less its title and .end, with its includes made absolute."""
    lines = deck.read_text().splitlines()[1:]

    def absolute(match):
        return f"{match[1]}{(deck.parent / match[2]).resolve()}"

    body = [re.sub(r"^(\.include\s+)(\S+)", absolute, line, flags=re.I) for line in lines]
    return [line for line in body if line.strip().lower() != ".end"]


def figures(text):
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[match[1]] = float(match[2])
    return found


def run(bench, corner_name, folder, params=None):
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        deck = ROOT / "benches" / "blocks" / f"{bench}.sp"
    if not deck.is_file():
        raise RunError(f"no deck for bench {bench}")
    corner = corners()[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{bench} at {corner_name}", *header(corner), f".include {TOP}", *deck_body(deck)]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    (folder / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    (folder / ".spiceinit").write_text(spiceinit())

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", result.stdout + result.stderr):
        raise RunError(f"{bench} at {corner_name}: ngspice failed, see {folder / 'run.log'}")
    found = figures(result.stdout)

    if bench in POSTS:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_CORNER=corner_name)
        post = subprocess.run([sys.executable, "-m", "hokfilt.post", bench], cwd=ROOT, env=environment, capture_output=True, text=True)
        if post.returncode != 0:
            raise RunError(f"{bench} at {corner_name}: {post.stderr.strip()}")
        found.update(figures(post.stdout))
    if not found:
        raise RunError(f"{bench} at {corner_name}: no figure printed, see {folder / 'run.log'}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hokfilt.run", description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--folder", default=str(ROOT / "build" / "runs"))
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)

    def attempt(bench):
        try:
            return run(bench, args.corner, Path(args.folder) / f"{bench}.{args.corner}", params)
        except RunError as error:
            return error

    with ThreadPoolExecutor(max_workers=len(args.benches)) as pool:
        outcomes = list(pool.map(attempt, args.benches))
    failed = 0
    for bench, found in zip(args.benches, outcomes):
        if isinstance(found, RunError):
            print(f"{bench} {args.corner}: FAILED: {found}")
            failed += 1
        else:
            print(f"{bench} {args.corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in found.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
