"""Block simulations for the model and noise benches, run through the sign-off's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no result."""


def environment():
    """Header, netlist and run folder given by the sign-off command."""
    names = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise SimulationError(f"{key} is not set; run this through signoff")
        names[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not names[key].is_file():
            raise SimulationError(f"{names[key]}: no such file")
    return names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"], names["SIGNOFF_DIR"]


def _inline(path, provided, seen):
    """Text of a deck with its includes expanded, leaving out every file that defines a cell the
    netlist already provides (with the leaf cells it includes in turn)."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            raise SimulationError(f"{path}: included file {match.group(1)} is missing")
        if target in seen:
            continue
        seen.add(target)
        defined = {name.lower() for name in SUBCKT.findall(target.read_text())}
        if defined & provided:
            continue
        lines.append(_inline(target, provided, seen))
    return "\n".join(lines)


def assemble(deck, header, netlist, params=None):
    """Run deck: title, the corner's header, the netlist, then the bench with its own copies of
    the netlist's cells left out; params replace the deck's .param lines of the same name."""
    deck = Path(deck)
    provided = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    body = _inline(deck, provided, {deck.resolve()}).splitlines()
    title, body = body[0], body[1:]
    params = dict(params or {})
    for index, line in enumerate(body):
        match = PARAM.match(line)
        if match and match.group(1) in params:
            body[index] = f".param {match.group(1)}={params.pop(match.group(1))}"
    if params:
        raise SimulationError(f"{deck}: no .param line for {', '.join(params)}")
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])


def run(deck, name, params=None):
    """Simulate one deck in its own subfolder of the run folder; returns the folder and the
    'name = value' figures that the deck printed."""
    header, netlist, folder = environment()
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(assemble(ROOT / deck, header, netlist, params))
    return folder, run_deck(path, folder, name)[1]


def run_deck(path, folder, name):
    # ngspice's notes on stderr can land inside a half-written echo line of stdout, so the two
    # streams go to files of their own and figures are read from stdout alone
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=err)
    text = (folder / f"{name}.log").read_text()
    notes = (folder / f"{name}.err").read_text()
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {result.returncode}, see {folder / name}.log and .err")
    fatal = [line for line in (text + "\n" + notes).splitlines()
             if re.search(r"\berror\b|timestep too small|singular matrix|aborted", line, re.IGNORECASE)]
    if fatal:
        raise SimulationError(f"{path}: {fatal[0].strip()}")
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}: unreadable figure line {line.strip()!r}") from None
    return folder, figures


def transfer(folder, column):
    """Summing-node difference and output difference of the two half sweeps outward from zero drive,
    joined, and the drive that balances the outputs."""
    up = measure.read_table(Path(folder) / f"transfer{column[-1]}_up.txt", ["v-sweep", column])
    down = measure.read_table(Path(folder) / f"transfer{column[-1]}_down.txt", ["v-sweep", column])
    drive = np.r_[down["v-sweep"][:0:-1], up["v-sweep"]]
    output = np.r_[down[column][:0:-1], up[column]]
    if np.any(np.diff(drive) <= 0):
        raise measure.MeasurementError(f"{folder}: the half sweeps of {column} do not join")
    rising = np.nonzero(np.diff(np.sign(output)) > 0)[0]
    if rising.size != 1:
        raise measure.MeasurementError(f"{folder}: {column} does not cross zero once")
    k = rising[0]
    balance = drive[k] - output[k] * (drive[k + 1] - drive[k]) / (output[k + 1] - output[k])
    return drive, output, float(balance)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def subckt_lines(text, name):
    """Device lines of one subcircuit, continuation lines joined; None when it is absent."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b(.*?)^\s*\.ends", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        return None
    return [line.strip() for line in match.group(1).splitlines()[1:] if line.strip() and not line.strip().startswith("*")]


def capacitors_in(lines):
    """(node, node, farads or (w, l, m) of a MIM device) for each capacitor of a subcircuit."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "cC" and len(words) >= 4:
            found.append((words[1], words[2], spice_number(words[3])))
        elif words[0][0] in "xX" and any(word.lower() == "cap_cmim" for word in words):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                size = (spice_number(params["w"]), spice_number(params["l"]), spice_number(params.get("m", "1")))
            except KeyError:
                raise SimulationError(f"cap_cmim without w or l: {line}") from None
            found.append((words[1], words[2], size))
    return found


def mim_values(sizes, name="capacitors"):
    """Capacitance of each MIM size at the corner, from an AC run of the kit's model."""
    sizes = sorted(set(sizes))
    lines = ["hokfilt model capacitors: each MIM size of the netlist at the corner"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"xc{index} n{index} 0 cap_cmim w={width:.6g} l={length:.6g}", f"v{index} n{index} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = -imag(i(v{index}))/(2*pi*1e6)", f'echo "mim{index}_f = $&c{index}"']
    lines += [".endc", ".end"]
    header, netlist, folder = environment()
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", *lines[1:], ""]))
    _, figures = run_deck(deck, folder, name)
    values = {}
    for index, size in enumerate(sizes):
        value = figures.get(f"mim{index}_f")
        if value is None or not value > 0:
            raise SimulationError(f"{deck}: no capacitance for MIM size {size}")
        values[size] = value
    return values


# nets of each integrator's capacitors, as seen from the positive island (summing and hold node);
# the negative island sees the same with p and n swapped
ROLES = {"inp": ("signal", 1), "inn": ("signal", -1), "fbp": ("feedback", 1), "fbn": ("feedback", -1),
         "outn": ("output", 1), "outp": ("output", -1)}
ISLANDS = {"p": ("sum_p", "hold_p"), "n": ("sum_n", "hold_n")}
SWAP = {"inp": "inn", "inn": "inp", "fbp": "fbn", "fbn": "fbp", "outp": "outn", "outn": "outp"}


def classify(devices, values):
    """Differential half-circuit capacitances of one integrator: CI (hold to output), CQ (summing
    node to output), the input and feedback capacitors, and the rest on the island. A capacitor to
    the other side's net counts against its class, and one between the two islands counts twice."""
    totals = {}
    for side, island in ISLANDS.items():
        other_island = ISLANDS["n" if side == "p" else "p"]
        sums = dict.fromkeys(("integrating", "lossy", "signal", "feedback", "parasitic"), 0.0)
        for first, second, value in devices:
            farads = values[value[:2]] * value[2] if isinstance(value, tuple) else value
            for node, far in ((first, second), (second, first)):
                if node not in island or far in island:
                    continue
                if far in other_island:
                    sums["parasitic"] += 2 * farads
                    continue
                role = ROLES.get(far if side == "p" else SWAP.get(far, far))
                if role is None:
                    sums["parasitic"] += farads
                elif role[0] == "output":
                    sums["integrating" if node.startswith("hold") else "lossy"] += role[1] * farads
                else:
                    sums[role[0]] += role[1] * farads
        totals[side] = sums
    return {name: 0.5 * (totals["p"][name] + totals["n"][name]) for name in totals["p"]}


def capacitors(netlist, integrator2=ROOT / "spice" / "integrator2.spice"):
    """Capacitances of both integrators, from the netlist that the run simulates (integrator 1
    drawn and extracted, or its schematic's caps1) and from integrator 2's wire estimates."""
    text = netlist.read_text()
    first = subckt_lines(text, "integrator1")
    if first is None:
        raise SimulationError(f"{netlist}: no integrator1")
    first = capacitors_in(first)
    if not any(isinstance(value, tuple) for _, _, value in first):
        caps1 = subckt_lines(text, "caps1")
        if caps1 is None:
            raise SimulationError(f"{netlist}: integrator1 has no MIM capacitors and caps1 is absent")
        first += capacitors_in(caps1)
    caps2 = subckt_lines(text, "caps2")
    wires2 = subckt_lines(integrator2.read_text(), "integrator2")
    if caps2 is None or wires2 is None:
        raise SimulationError("caps2 or integrator2 is missing")
    second = capacitors_in(caps2) + capacitors_in(wires2)
    sizes = [value[:2] for _, _, value in first + second if isinstance(value, tuple)]
    values = mim_values(sizes)
    return classify(first, values), classify(second, values)
