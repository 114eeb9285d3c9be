"""DAC settling hand sizing against simulation"""

import math
import re
import shutil

import pytest

from hadtile import spice
from hadtile.benches import command
from hadtile.markdown import ROOT
from hadtile.sizing import settling

# A factor of 2 either way must fail
AGREEMENT = 1.3


@pytest.fixture(scope="module")
def found():
    print("settling figures: hand and chain at ss_cold and ss_hot, the slowest step at ss_cold")
    return settling.figures()


def agrees(hand, simulated):
    ratio = settling.agreement(hand, simulated)
    print(f"hand {hand:.4g}, ngspice {simulated:.4g}, ratio {ratio:.3f}")
    return 1 / AGREEMENT < ratio < AGREEMENT


def row(net, weight, edge, settle):
    return {"net": net, "weight": weight, "edge": edge, "settle_ns": settle, "tau_ns": settle / 7}


# hand figures

def test_a_step_just_inside_the_band_needs_no_settling():
    assert settling.settling_ns(0.2, 0.0499) == 0.0


def test_a_step_just_outside_the_band_needs_some():
    value = settling.settling_ns(0.2, 0.0501)
    print(f"0.0501 LSB settles in {value * 1e3:.3f} ps")
    assert value == pytest.approx(0.2 * math.log(0.0501 / 0.05))
    assert value > 0


def test_bit_64_settles_in_ln_1280_time_constants():
    assert settling.settling_ns(1.0, 64) == pytest.approx(math.log(1280))


@pytest.mark.parametrize("tau, step", [(0.0, 64), (-0.1, 64), (0.2, 0.0), (0.2, -1.0)])
def test_a_time_constant_or_step_that_is_not_positive_fails(tau, step):
    with pytest.raises(ValueError, match="positive"):
        settling.settling_ns(tau, step)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_unequal_bits_in_both_orders(order):
    rows = [row("B64LP", 64, "rise", 1.67), row("B32LP", 32, "rise", 0.79)][::order]
    assert settling.worst(rows)["net"] == "B64LP"
    bits = settling.bit_rows(rows)
    assert [bit["weight"] for bit in bits] == [64, 32]
    assert settling.worst([bit["worst"] for bit in bits])["net"] == "B64LP"


@pytest.mark.parametrize("order", [1, -1])
def test_slower_edge_of_a_bit_in_both_orders(order):
    rows = [row("B64HP", 64, "fall", 1.25), row("B64LP", 64, "rise", 1.67)][::order]
    bit = settling.bit_rows(rows)[0]
    assert set(bit["edges"]) == {"fall", "rise"}
    assert bit["worst"]["net"] == "B64LP"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no rows"):
        settling.worst([])


def test_plates_fall_on_h_halves_and_rise_elsewhere():
    plates = {plate.net: plate for plate in settling.plates(settling.extraction.load(spice.DAC_NETLIST), "nom")}
    print({net: f"{plate.edge} {plate.farads * 1e15:.1f} fF" for net, plate in plates.items()})
    assert len(plates) == 24
    assert (plates["B64HP"].edge, plates["B64LN"].edge, plates["B8P"].edge, plates["B1N"].edge) == \
        ("fall", "rise", "rise", "rise")
    assert plates["B4HP"].top == "TOPP" and plates["B4HN"].top == "TOPN"
    # the plan's 40 fF is the MiM to the top node; the net carries more
    assert 40e-15 < plates["B64HP"].farads < 80e-15


def test_cap_high_raises_only_the_mim_part():
    extracted = settling.extraction.load(spice.DAC_NETLIST)
    nominal = settling.net_capacitance(extracted, "B1P", "nom")
    high = settling.net_capacitance(extracted, "B1P", "high")
    unit = settling.extraction.mim_farads(2, 2)
    print(f"B1P {nominal * 1e15:.3f} fF nominal, {high * 1e15:.3f} fF at cap high")
    assert high - nominal == pytest.approx(settling.extraction.mim_farads(2, 2, "high") - unit, rel=1e-9)


def test_unknown_net_fails():
    with pytest.raises(ValueError, match="no port B128P"):
        settling.net_capacitance(settling.extraction.load(spice.DAC_NETLIST), "B128P", "nom")
    with pytest.raises(ValueError, match="no bottom plate"):
        settling.tracking_level("TOPP")


# delay chain and bit cycle

def test_stages_just_short_and_just_reaching():
    taps = [0.5, 1.0, 1.5, 2.0]
    assert settling.stages_for(1.5, taps) == 3
    assert settling.stages_for(1.5001, taps) == 4
    assert settling.stages_for(0.1, taps) == 1


def test_a_chain_too_short_fails():
    with pytest.raises(ValueError, match="short of"):
        settling.stages_for(2.1, [0.5, 1.0, 1.5, 2.0])
    with pytest.raises(ValueError, match="short of"):
        settling.stages_for(1.0, [])


def test_register_and_driver_add_to_the_settling():
    assert settling.needed_delay_ns(1.671, 347, 59) == pytest.approx(2.077)


def test_conversion_is_first_strobe_and_eight_cycles():
    cycle = settling.bit_cycle_ns(0.946, 2.5)
    assert cycle == pytest.approx(3.946)
    assert settling.conversion_ns(cycle) == pytest.approx(1.5 + 8 * 3.946)


def test_agreement_of_a_figure_that_is_not_positive_fails():
    with pytest.raises(ValueError, match="positive"):
        settling.agreement(0.2, 0.0)


def test_a_factor_of_two_is_caught():
    assert not agrees(2.0, 1.0) and not agrees(1.0, 2.0)


def test_cell_figures_are_those_of_the_reports():
    logic = (ROOT / "doc" / "logic_cells.md").read_text()
    benches = (ROOT / "doc" / "benches.md").read_text()
    for corner in ("ss_cold", "ss_hot"):
        flop = re.search(rf"^\| {corner} \| (\d+) \|", logic, re.M)
        comparator = re.search(rf"^\| {corner} \| [^|]+ \| [^|]+ \| [^|]+ \| ([\d.]+) \|$", benches, re.M)
        print(corner, flop and flop.group(1), comparator and comparator.group(1))
        assert flop and int(flop.group(1)) == settling.CLOCK_TO_Q_PS[corner]
        assert comparator and float(comparator.group(1)) == settling.DECISION_NS[corner]
    driver = re.search(r"^\| plate_driver \| [^|]+ \| (\d+) / (\d+) \|", logic, re.M)
    assert driver and max(int(driver.group(1)), int(driver.group(2))) == settling.DRIVER_DELAY_PS["ss_cold"]
    slowest = re.search(r"slowest plate_driver edge into its fanout (\d+) ps", logic)
    assert slowest and int(slowest.group(1)) == settling.DRIVER_DELAY_PS["ss_hot"]


# missing or garbled inputs

def test_missing_dac_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        settling.figures(dac=tmp_path / "dac.spice")


def test_garbled_dac_netlist_fails(tmp_path):
    path = tmp_path / "dac.spice"
    path.write_text(spice.DAC_NETLIST.read_text().replace("Cw", "Qw", 1))
    with pytest.raises(ValueError, match="unparsed line"):
        settling.figures(dac=path)


def test_dac_without_a_plate_fails(tmp_path):
    path = tmp_path / "dac.spice"
    path.write_text(spice.DAC_NETLIST.read_text().replace(" B64LP ", " B64XP ", 1))
    with pytest.raises(ValueError, match="B64LP"):
        settling.figures(dac=path)


def test_missing_driver_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        settling.figures(driver=tmp_path / "plate_driver.spice")


def test_driver_without_devices_fails(tmp_path):
    path = tmp_path / "plate_driver.spice"
    text = settling.DRIVER_NETLIST.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X")) + "\n")
    with pytest.raises(ValueError, match="holds no nfet_01v8 or pfet_01v8"):
        settling.figures(driver=path)


def test_driver_of_other_widths_fails(tmp_path):
    path = tmp_path / "plate_driver.spice"
    path.write_text(settling.DRIVER_NETLIST.read_text().replace("w=0.42", "w=0.84"))
    with pytest.raises(ValueError, match="hand figures take"):
        settling.figures(driver=path)


def test_missing_delay_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        settling.figures(delay=tmp_path / "delay_cell.spice")


def test_ngspice_that_prints_nothing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(settling, "FOLDER", tmp_path)
    monkeypatch.setattr(command, "ngspice", lambda text, folder, name: "no results\n")
    with pytest.raises(ValueError, match="printed no"):
        settling.run("empty", spice.SS_COLD, [settling.chain_bench(settling.DELAY_NETLIST, 1)])


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(settling, "FOLDER", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="ngspice"):
        settling.run("no_tool", spice.SS_COLD, [settling.chain_bench(settling.DELAY_NETLIST, 1)])


# against ngspice, one transient of the slowest step

@pytest.mark.ngspice
def test_hand_time_constant_against_ngspice(found):
    slowest = found["corners"]["ss_cold"]["worst"]
    print(f"{slowest['net']} at ss_cold")
    assert agrees(slowest["tau_ns"], found["simulated"]["tau_ns"])


@pytest.mark.ngspice
def test_hand_settling_against_ngspice(found):
    slowest = found["corners"]["ss_cold"]["worst"]
    print(f"{slowest['net']} at ss_cold")
    assert agrees(slowest["settle_ns"], found["simulated"]["settle_ns"])


@pytest.mark.ngspice
def test_slowest_step_is_a_half_of_bit_64(found):
    for name, corner in found["corners"].items():
        print(name, corner["worst"]["net"], f"{corner['worst']['tau_ns']:.3f} ns")
        assert corner["worst"]["weight"] == 64
        assert corner["worst"]["tau_ns"] <= settling.PLAN_TAU_NS


@pytest.mark.ngspice
def test_chain_covers_both_corners(found):
    for name, corner in found["corners"].items():
        print(f"{name}: chain {corner['chain_ns']:.3f} ns, needed {corner['needed_ns']:.3f} ns")
        assert corner["chain_ns"] >= corner["needed_ns"]
    assert found["corners"]["ss_cold"]["chain_ns"] >= found["simulated_need_ns"]


@pytest.mark.ngspice
def test_committed_report_is_current(found):
    committed = settling.REPORT.read_text()
    assert committed.splitlines()[0] == "# DAC settling sizing (generated by `make settling-sizing`)"
    for heading in ("## Time constants", "## Delay chain", "## Bit cycle and conversion time",
                    "## Comparison with simulation"):
        assert heading in committed, heading
    assert settling.render(found) == committed, "doc/settling_sizing.md is stale: run make settling-sizing"
