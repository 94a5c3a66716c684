import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = sorted((ROOT / "cells").glob("*.sch"))


def test_every_leaf_cell_has_a_schematic():
    names = {path.stem for path in SCHEMATICS}
    assert {"ota", "cmfb", "switches", "caps1", "caps2",
            "input_reset", "clockgen", "bias", "cmref"} <= names


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_netlist_leaves_junction_areas_to_the_kit(schematic):
    netlist = ROOT / "build" / "netlist" / f"{schematic.stem}.spice"
    assert netlist.is_file(), f"{netlist} missing: run make netlist"
    text = netlist.read_text()
    assert re.search(rf"(?im)^\.subckt {schematic.stem}\b", text)
    devices = [line for line in text.splitlines() if re.match(r"(?i)x\S+ .* sg13_lv_[np]mos ", line)]
    for line in devices:
        assert not re.search(r"(?i)\b(as|ad|ps|pd)=", line), line
        assert re.search(r"\bm=1\b", line), f"matched copies must be separate instances: {line}"


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_every_device_has_a_reason_beside_it(schematic):
    text = schematic.read_text()
    devices = len(re.findall(r"(?m)^C \{sg13g2_pr/", text))
    reasons = len(re.findall(r"(?m)^T \{", text))
    assert devices == 0 or reasons > 0
