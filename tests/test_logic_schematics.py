"""SAR logic schematics: ports, devices and sizes"""

import re

import pytest

from hadtile import schematics
from hadtile.spice import statements

PORTS = {
    "inverter_x1": ["A", "Y", "VDD", "VSS"],
    "inverter_x2": ["A", "Y", "VDD", "VSS"],
    "nand2": ["A", "B", "Y", "VDD", "VSS"],
    "nor2": ["A", "B", "Y", "VDD", "VSS"],
    "flip_flop": ["D", "CLK", "R", "Q", "VDD", "VSS"],
    "delay_cell": ["A", "Y", "VDD", "VSS"],
    "plate_driver": ["A", "Y", "VREF", "VSS"],
}

MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


@pytest.fixture(scope="module")
def netlists(logic_netlists):
    return logic_netlists


def devices(text):
    """Each device's name, terminals, model, W and L."""
    found = {}
    for line in statements(text):
        words = line.split()
        if not words[0].upper().startswith("XM"):
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        found[words[0]] = (words[1:5], words[5], float(values["w"]), float(values["l"]), int(values["m"]))
    return found


def test_every_logic_cell_is_netlisted():
    assert set(schematics.LOGIC_CELLS) == set(PORTS)
    assert set(schematics.LOGIC_CELLS) <= set(schematics.SCHEMATICS)


@pytest.mark.parametrize("cell", list(PORTS))
def test_ports_follow_the_library_order(netlists, cell):
    head = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlists[cell], re.M)
    assert head, f"no subcircuit {cell}"
    assert head.group(1).split() == PORTS[cell]


@pytest.mark.parametrize("cell", list(PORTS))
def test_netlist_holds_every_device_of_the_schematic(netlists, cell):
    schematic = (schematics.FOLDER / f"{cell}.sch").read_text()
    drawn = re.findall(r"^C \{sky130_fd_pr/([np]fet_01v8)\.sym\}", schematic, re.M)
    found = devices(netlists[cell])
    print(f"{cell}: {len(drawn)} drawn, {len(found)} netlisted")
    assert len(found) == len(drawn) > 0
    assert sorted(model for _, model, *_ in found.values()) == sorted(f"sky130_fd_pr__{kind}" for kind in drawn)


@pytest.mark.parametrize("cell", list(PORTS))
def test_devices_are_single_kit_fets_of_legal_size(netlists, cell):
    for name, (terminals, model, width, length, count) in devices(netlists[cell]).items():
        assert model in MODELS, name
        assert width >= 0.42 and length >= 0.15, name
        assert count == 1, name
        body = terminals[3]
        assert body == ("VSS" if model.endswith("nfet_01v8") else ("VREF" if cell == "plate_driver" else "VDD")), name


def test_inverter_x2_doubles_inverter_x1(netlists):
    single = devices(netlists["inverter_x1"])
    double = devices(netlists["inverter_x2"])
    assert {name: 2 * entry[2] for name, entry in single.items()} == {name: entry[2] for name, entry in double.items()}


def test_device_counts(netlists):
    counts = {cell: len(devices(text)) for cell, text in netlists.items()}
    print(counts)
    assert counts == {"inverter_x1": 2, "inverter_x2": 2, "nand2": 4, "nor2": 4, "flip_flop": 18,
                      "delay_cell": 4, "plate_driver": 2}
