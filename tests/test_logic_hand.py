"""Hand figures of the logic cells against the bench, on the schematics at ss_cold"""

import re

import pytest

from hadtile import schematics, spice
from hadtile.benches import logic
from hadtile.sizing import logic as hand

# A factor of 2 either way must fail
AGREEMENT = 1.3


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print("xschem netlists of inverter_x1 and plate_driver")
    return {cell: schematics.netlist(cell, folder) for cell in ("inverter_x1", "plate_driver")}


@pytest.fixture(scope="module")
def bench(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    header = folder / "ss_cold.spice"
    header.write_text("\n".join(spice.header_lines(spice.SS_COLD)) + "\n")
    found = {}
    for cell, path in netlists.items():
        print(f"logic bench of {cell} at ss_cold")
        found[cell] = logic.measure(cell, header, path, folder / cell, netlists["inverter_x1"])
    return found


@pytest.fixture(scope="module")
def figures():
    print("hand figures at ss_cold")
    return hand.figures(spice.SS_COLD)


def agrees(estimate, measured):
    print(f"hand {estimate:.4g}, bench {measured:.4g}, ratio {estimate / measured:.3f}")
    return 1 / AGREEMENT < estimate / measured < AGREEMENT


@pytest.mark.parametrize("cell", [hand.INVERTER_X1, hand.PLATE_DRIVER])
def test_hand_widths_are_the_schematic_widths(netlists, cell):
    widths = {}
    for model, width in re.findall(r"sky130_fd_pr__([np]fet)_01v8 .*?W=(\S+)", netlists[cell.name].read_text()):
        widths[model] = float(width)
    assert widths == {"nfet": cell.nfet_um, "pfet": cell.pfet_um}


def test_inverter_fall_from_nfet_resistance(figures, bench):
    assert agrees(figures["inverter_fall_ps"], bench["inverter_x1"]["fall_ps"])


def test_inverter_rise_from_pfet_resistance(figures, bench):
    assert agrees(figures["inverter_rise_ps"], bench["inverter_x1"]["rise_ps"])


def test_driver_time_constant_from_resistance_and_plate_load(figures, bench):
    assert agrees(figures["driver_tau_ns"], bench["plate_driver"]["tau_ns"])
    assert figures["driver_tau_ns"] < 0.28


def test_a_factor_of_two_is_caught():
    assert not agrees(2.0, 1.0) and not agrees(1.0, 2.0)
