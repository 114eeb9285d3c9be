"""SAR logic schematic: generator, ports and device count"""

import re

import pytest

from hadtile import schematics
from hadtile.benches import sar_logic as bench
from hadtile.logic import sar_schematic

DAC_PLATES = ["B64HP", "B64LP", "B32HP", "B32LP", "B16HP", "B16LP", "B8P", "B4HP", "B4LP", "B2HP", "B2LP", "B1P",
              "B64HN", "B64LN", "B32HN", "B32LN", "B16HN", "B16LN", "B8N", "B4HN", "B4LN", "B2HN", "B2LN", "B1N"]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print("xschem netlist of sar_logic")
    return schematics.netlist("sar_logic", folder)


def test_committed_schematic_is_the_generators():
    assert (sar_schematic.SCHEMATIC.read_text() == sar_schematic.schematic_text()), \
        "rerun python3 -m hadtile.logic.sar_schematic"
    assert sar_schematic.SYMBOL.read_text() == sar_schematic.symbol_text()


def test_sar_logic_is_netlisted():
    assert "sar_logic" in schematics.SCHEMATICS


def test_ports(netlist):
    ports = bench.subcircuit(netlist, "sar_logic")
    print(ports)
    assert ports == ["CLKS", "VALID", "OUTP", "OUTN", "CLKC"] + DAC_PLATES + [f"D{bit}" for bit in range(7, -1, -1)] \
        + ["RDY", "VDD", "VREF", "VSS"]


def test_netlist_holds_every_device_of_the_schematic(netlist):
    expected = sar_schematic.device_count()
    found = bench.device_count(netlist)
    print(f"sar_logic: {found} devices netlisted, {expected} expected")
    assert found == expected == 514 + 4 * sar_schematic.DELAY_STAGES


def test_every_plate_has_one_driver_on_vref():
    drivers = [part for part in sar_schematic.instances() if part.cell == "plate_driver"]
    assert sorted(part.nodes["Y"] for part in drivers) == sorted(DAC_PLATES)
    assert all(part.nodes["VREF"] == "VREF" for part in drivers)


def test_every_register_clears_on_clks():
    flops = [part for part in sar_schematic.instances() if part.cell == "flip_flop"]
    print(f"{len(flops)} flip-flops")
    assert len(flops) == 8 + 15
    assert all(part.nodes["R"] == "CLKS" for part in flops)


def test_stage_count_sets_the_chain():
    for stages in (1, 3):
        chain = [part for part in sar_schematic.instances(stages) if part.name.startswith("xchain")]
        assert len(chain) == stages
        assert chain[0].nodes["A"] == "vclk" and chain[-1].nodes["Y"] == "valid_late"
    with pytest.raises(ValueError):
        sar_schematic.instances(0)


def test_stage_count_is_in_the_schematic_note():
    text = sar_schematic.schematic_text(3)
    assert re.search(r"3 delay_cell stage", text)
    assert len(re.findall(r"\{delay_cell\.sym\}", text)) == 4
