"""Comparator schematic and hand sizing against simulation"""

import math
import re
import shutil
from dataclasses import replace
from statistics import NormalDist

import numpy as np
import pytest

from hadtile import spice
from hadtile.sizing import comparator
from hadtile.sizing.comparator import REPORT, figures, slowest_corner, timing_figures
from hadtile.sizing.comparator_decks import Search, threshold_bench, thresholds
from hadtile.sizing.comparator_hand import (conversion_time, drain_node, gate, integration_noise, latch_sensitivity,
                                            meets_conversion_limit, model_subcircuit, pair_sigma, scurve_sigma,
                                            threshold_sigma, within, worst_sample)
from hadtile.sizing.comparator_netlist import (DEVICES, NETLIST, check_netlist, device, finger_width, half_tail,
                                               netlist_errors, probed, read_netlist, without_nand)
from hadtile.sizing.comparator_plan import (CONVERSION_LIMIT_NS, DECISIONS, ENERGY_BUDGET_J, FIRST_STROBE_NS,
                                            LOOP_DELAY_NS, LSB_V, NOISE_TARGET_V, OUTPUT_LOAD_F, PLAN_DECISION_NS,
                                            POWER_BUDGET_W, SAMPLE_RATE, SAMPLES, SHIFT_LIMIT_LSB, VALID_LOAD_F,
                                            VCM_HIGH, VCM_LOW, VDD)
from hadtile.sizing.comparator_report import render
from hadtile import schematics, tech

INTERFACE = {
    "MT": ("nfet", 2, "TAIL CLK VSS VSS"), "M1": ("nfet", 4, "DP INP TAIL VSS"), "M2": ("nfet", 4, "DN INN TAIL VSS"),
    "M3": ("nfet", 2, "LATCHN LATCHP DP VSS"), "M4": ("nfet", 2, "LATCHP LATCHN DN VSS"),
    "M5": ("pfet", 2, "LATCHN LATCHP VDD VDD"), "M6": ("pfet", 2, "LATCHP LATCHN VDD VDD"),
    "M7": ("pfet", 1, "LATCHN CLK VDD VDD"), "M8": ("pfet", 1, "LATCHP CLK VDD VDD"),
    "M9": ("pfet", 1, "DP CLK VDD VDD"), "M10": ("pfet", 1, "DN CLK VDD VDD"),
    "M11": ("pfet", 1, "DONE LATCHP VDD VDD"), "M12": ("pfet", 1, "DONE LATCHN VDD VDD"),
    "M13": ("nfet", 1, "DONE LATCHP MID VSS"), "M14": ("nfet", 1, "MID LATCHN VSS VSS"),
    "M15": ("nfet", 1, "OUTP LATCHN VSS VSS"), "M16": ("nfet", 1, "OUTN LATCHP VSS VSS"),
    "M17": ("pfet", 2, "OUTP LATCHN VDD VDD"), "M18": ("pfet", 2, "OUTN LATCHP VDD VDD"),
    "M19": ("nfet", 1, "DONEB DONE VSS VSS"), "M20": ("pfet", 1, "DONEB DONE VDD VDD"),
    "M21": ("nfet", 2, "VALID DONEB VSS VSS"), "M22": ("pfet", 4, "VALID DONEB VDD VDD"),
}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return schematics.netlist("comparator", tmp_path_factory.mktemp("netlist"))


def edited(netlist, tmp_path, old, new):
    text = netlist.read_text()
    assert old in text, old
    path = tmp_path / "comparator.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# schematic and its netlist

def test_xschem_netlist_holds_the_interface(netlist):
    ports, instances = read_netlist(netlist)
    print(" ".join(ports), sorted(instances))
    assert ports == ("CLK", "INP", "INN", "OUTP", "OUTN", "VALID", "VDD", "VSS")
    assert set(instances) == set(INTERFACE)
    for name, (kind, fingers, nets) in INTERFACE.items():
        found = instances[name]
        assert found.model == f"sky130_fd_pr__{kind}_01v8", name
        assert " ".join(found.nets) == nets, name
        assert found.parameters["l"] == 0.15 and found.parameters["nf"] == 1, name
        assert found.parameters["mult"] == found.parameters["m"] == fingers, name
    assert netlist_errors(netlist) == []


def test_device_table_sizes():
    widths = {entry.name: (entry.fingers, entry.width_um) for entry in DEVICES}
    print(widths)
    assert widths["M1"] == widths["M2"] == (4, 2.0)
    assert widths["M3"] == widths["M4"] == (2, 2.0)
    assert widths["M5"] == widths["M6"] == (2, 1.0)
    assert widths["MT"] == (2, 2.0)
    assert all(widths[name] == (1, 1.0) for name in ("M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14"))
    assert widths["M15"] == widths["M16"] == (1, 1.0)
    assert widths["M17"] == widths["M18"] == (2, 1.0)
    assert widths["M19"] == widths["M20"] == (1, 0.84)
    assert widths["M21"] == (2, 0.84) and widths["M22"] == (4, 0.84)


@pytest.mark.parametrize("old, new, message", [
    ("XM3 LATCHN LATCHP DP VSS", "XM3 LATCHN LATCHN DP VSS", "M3 connects LATCHN LATCHN DP VSS"),
    ("XM15 OUTP LATCHN VSS VSS", "XM15 OUTP LATCHP VSS VSS", "M15 connects OUTP LATCHP VSS VSS"),
    ("XM22 VALID DONEB VDD VDD", "XM22 VALID DONE VDD VDD", "M22 connects VALID DONE VDD VDD"),
    ("L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0\n+ mult=4 m=4",
     "L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0\n+ mult=4 m=2", "has m=2.0"),
    ("XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2", "XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1",
     "MT has w=1.0"),
    ("XM14 MID LATCHN VSS VSS sky130_fd_pr__nfet_01v8", "XM14 MID LATCHN VSS VSS sky130_fd_pr__pfet_01v8", "M14 is a"),
    ("XM9 ", "XM99 ", "M99 is not in the device table"),
    ("OUTP OUTN VALID VDD VSS\n", "OUTN OUTP VALID VDD VSS\n", "ports"),
])
def test_netlist_check_finds_each_difference(netlist, tmp_path, old, new, message):
    path = edited(netlist, tmp_path, old, new)
    errors = netlist_errors(path)
    print(errors)
    assert any(message in error for error in errors)
    with pytest.raises(ValueError, match=re.escape(message)):
        check_netlist(path)


def test_missing_device_fails(netlist, tmp_path):
    lines = netlist.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("XM10 "))
    path = tmp_path / "comparator.spice"
    path.write_text("\n".join(lines[:index] + lines[index + 2:]) + "\n")
    assert "M10 is missing" in netlist_errors(path)


def test_garbled_netlist_fails(netlist, tmp_path):
    with pytest.raises(ValueError, match="garbled parameter"):
        read_netlist(edited(netlist, tmp_path, " ad=0.58 ", " ad= "))
    with pytest.raises(ValueError, match="nets, not 4"):
        read_netlist(edited(netlist, tmp_path, "XMT TAIL CLK VSS VSS", "XMT TAIL CLK VSS"))
    truncated = tmp_path / "truncated.spice"
    truncated.write_text(netlist.read_text().replace(".ends", ""))
    with pytest.raises(ValueError, match="no complete subcircuit"):
        read_netlist(truncated)
    with pytest.raises(FileNotFoundError, match="run make"):
        check_netlist(tmp_path / "absent.spice")


def test_unknown_symbol_fails(tmp_path):
    shutil.copy(schematics.FOLDER / "comparator.sym", tmp_path)
    text = (schematics.FOLDER / "comparator.sch").read_text()
    (tmp_path / "comparator.sch").write_text(text.replace("sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/pfet_nothere.sym", 1))
    with pytest.raises(RuntimeError, match="symbols not found"):
        schematics.netlist("comparator", tmp_path / "out", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="comparator.sch"):
        schematics.netlist("comparator", tmp_path / "out", tmp_path)


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setattr(tech, "KIT", "nokit")
    with pytest.raises(RuntimeError, match="nokit"):
        schematics.xschemrc()
    with pytest.raises(RuntimeError, match="nokit"):
        spice.fet_header(spice.TT)


# variants of the netlist

def test_half_tail_halves_only_the_tail(netlist):
    text = half_tail(netlist.read_text())
    tail = next(line for line in text.splitlines() if line.startswith("XMT "))
    print(tail)
    assert text.startswith(".subckt comparator_half_tail ")
    assert " mult=1 " in tail + " " and tail.endswith(" m=1")
    # m=4 on M1, M2 and M22; m=2 on M3 to M6, M17, M18 and M21
    assert text.count(" m=4") == 3 and text.count(" m=2") == 7


def test_finger_width_scales_the_diffusion(netlist):
    text = finger_width(netlist.read_text(), ("M3", "M4"), 1.0, "narrow")
    latch = [line for line in text.splitlines() if line.startswith(("XM3 ", "XM4 "))]
    print(latch)
    assert len(latch) == 2
    assert all(" W=1 " in line and " ad=0.29 " in line and " pd=2.58 " in line and " m=2" in line for line in latch)


def test_probe_sources_sit_on_the_gates(netlist):
    text = probed(netlist.read_text(), ("M3",))
    assert "Vprobe_M3 probe_M3 LATCHP dc {dM3}" in text
    assert "XM3 LATCHN probe_M3 DP VSS" in text
    assert text.splitlines()[0].endswith("dM3=0")
    with pytest.raises(ValueError, match="no device M99"):
        probed(netlist.read_text(), ("M99",))


def test_without_nand_drops_four_devices(netlist):
    text = without_nand(netlist.read_text())
    assert not re.search(r"^XM1[1-4] ", text, re.M)
    assert "Rno_nand DONE VSS 1G" in text
    assert re.search(r"^XM19 DONEB DONE ", text, re.M)


# process kit

def test_fet_header_reads_only_the_fet_parts_of_the_section():
    header = spice.fet_header(spice.SS_COLD)
    print("\n".join(header))
    assert any(line.endswith("continuous/models_fet.spice") for line in header)
    assert any(line.endswith("parameters_fet_ss.spice") for line in header)
    assert header[-2].endswith("parameters_cap_high.spice")
    assert not any("corners/" in line or "models_bjt" in line for line in header)
    with pytest.raises(ValueError, match="no section"):
        spice.fet_header(spice.Corner("nokit", "nokit", "nom", 27.0))


def test_pelgrom_sigma_against_the_kit_formula():
    for name in ("MT", "M1", "M3", "M5", "M7"):
        entry = device(name)
        length, width, fingers = entry.length_um, entry.width_um, entry.fingers
        if entry.kind == "nfet":
            factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
            expected = 3.356e-3 * factor / math.sqrt(length * width * fingers)
        else:
            expected = 5.856e-3 / math.sqrt(length * width * fingers)
        print(f"{name}: {threshold_sigma(entry) * 1e3:.3f} mV, formula {expected * 1e3:.3f} mV")
        assert threshold_sigma(entry) == pytest.approx(expected, rel=1e-6)
    assert pair_sigma("M1") == pytest.approx(math.sqrt(2) * threshold_sigma(device("M1")))


def test_missing_model_card_fails(tmp_path, monkeypatch):
    folder = tmp_path / tech.KIT / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_fet.spice").write_text(".subckt sky130_fd_pr__pfet_01v8 d g s b mult=1\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="no subcircuit sky130_fd_pr__nfet_01v8"):
        model_subcircuit.__wrapped__("sky130_fd_pr__nfet_01v8")
    with pytest.raises(FileNotFoundError, match="sky130.lib.spice"):
        spice.fet_header(spice.TT)


def test_width_without_a_model_bin_fails():
    narrow = replace(device("M1"), width_um=0.2)
    with pytest.raises(ValueError, match="no bin"):
        gate(narrow, on=True)


def test_drain_capacitance_of_the_input_pair_by_hand():
    parts = drain_node(0.8)
    print({name: f"{value * 1e15:.3f} fF" for name, value in parts.items()})
    assert set(parts) == {"M1", "M3", "M9"}
    # four 2 um fingers of M1 against two of M3: twice the junction
    assert parts["M1"] == pytest.approx(2 * parts["M3"])
    assert 5e-15 < sum(parts.values()) < 15e-15


# hand formulas

def test_integration_noise_formula():
    kt = spice.BOLTZMANN * 300.0
    noise = integration_noise(10.0, 10e-15, 0.8, 300.0, 1.0)
    assert noise["thermal"] ** 2 == pytest.approx(4 * kt / (10.0 * 10e-15 * 0.8))
    assert noise["sampled"] ** 2 == pytest.approx(2 * kt / 10e-15 / 64.0)
    assert noise["total"] ** 2 == pytest.approx(noise["thermal"] ** 2 + noise["sampled"] ** 2)
    assert latch_sensitivity(10.0, 0.8) == pytest.approx(0.125)


def test_conversion_time_just_past_the_limit_fails():
    limit = (CONVERSION_LIMIT_NS - FIRST_STROBE_NS) / DECISIONS - LOOP_DELAY_NS
    print(f"decisions up to {limit:.4f} ns meet {CONVERSION_LIMIT_NS} ns")
    assert conversion_time(limit) == pytest.approx(CONVERSION_LIMIT_NS)
    assert meets_conversion_limit(conversion_time(limit - 1e-6))
    assert not meets_conversion_limit(conversion_time(limit + 1e-6))
    assert not meets_conversion_limit(45.001)
    assert conversion_time(PLAN_DECISION_NS) == pytest.approx(37.5)
    with pytest.raises(ValueError, match="not positive"):
        conversion_time(0.0)


def test_shift_just_past_the_limit_fails():
    limit = SHIFT_LIMIT_LSB * LSB_V
    assert within(limit * 0.999, limit) and within(-limit * 0.999, limit)
    assert not within(limit * 1.001, limit) and not within(-limit * 1.001, limit)


def test_worst_sample_in_either_order():
    assert worst_sample(np.array([0.3e-3, -0.5e-3])) == (1, -0.5e-3)
    assert worst_sample(np.array([-0.5e-3, 0.3e-3])) == (0, -0.5e-3)


def test_scurve_sigma_inverts_the_normal():
    sigma, offset, strobes = 0.5e-3, -0.1e-3, 10000
    levels = (0.5e-3, -0.5e-3)
    ones = tuple(round(strobes * NormalDist(offset, sigma).cdf(level)) for level in levels)
    print(ones, scurve_sigma(levels, ones, strobes))
    assert scurve_sigma(levels, ones, strobes) == pytest.approx(sigma, rel=0.01)
    for bad in ((0, 50), (100, 50), (50, 50)):
        with pytest.raises(ValueError):
            scurve_sigma(levels, bad, 100)


def test_slowest_corner_in_either_order():
    fast, slow = {"half": {"conversion": 34.9}}, {"half": {"conversion": 35.5}}
    assert slowest_corner({"ss_cold": slow, "ss_hot": fast}) == "ss_cold"
    assert slowest_corner({"ss_hot": slow, "ss_cold": fast}) == "ss_hot"


def test_swapped_sense_fails(monkeypatch):
    def fake(corner, *, path=NETLIST):
        return {"full_decision": 0.4e-9, "full_sense": 1.8, "half_decision": 0.5e-9, "half_sense": 0.0}
    monkeypatch.setattr(comparator, "slow_run", fake)
    with pytest.raises(ValueError, match="OUTP is not high for INP above INN"):
        timing_figures(NETLIST)


def test_missing_xschem_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="xschem"):
        schematics.netlist("comparator", tmp_path / "out")


def test_threshold_on_its_bracket_edge_fails():
    search = Search(half_low=40e-3, steps_low=12, half_high=2.5e-3, steps_high=8)
    values = {"x_atlow0": 1e-3, "x_athigh0": 1.2e-3, "x_atlow1": -2e-3, "x_athigh1": -2.1e-3}
    low, high = thresholds(values, "x", 2, search)
    assert list(high - low) == pytest.approx([0.2e-3, -0.1e-3])
    for key, value in (("x_atlow1", 40e-3 - 1e-6), ("x_athigh0", 1e-3 + 2.5e-3 - 1e-6)):
        with pytest.raises(ValueError, match="outside its bracket"):
            thresholds({**values, key: value}, "x", 2, search)


def test_threshold_bench_reads_every_comparator():
    bench = threshold_bench("t", [("comparator", "")] * 3, read_pairs=True)
    assert len([line for line in bench.netlist if line.startswith("Xt")]) == 3
    assert bench.keys.count("t_atlow2") == 1 and "t_dvtm3_2" in bench.keys
    assert sum(line.startswith("tran ") for line in bench.control) == 2


# against simulation

@pytest.fixture(scope="module")
def found():
    return figures()


@pytest.mark.ngspice
def test_integration_time_against_transient(found):
    noise = found["noise"]
    print(f"T hand {noise['time_hand'] * 1e12:.1f} ps, transient {noise['time_sim'] * 1e12:.1f} ps")
    assert noise["time_sim"] == pytest.approx(noise["time_hand"], rel=0.3)


@pytest.mark.ngspice
def test_noise_hand_against_noise_analysis(found):
    for vcm, row in found["noise"]["rows"].items():
        print(f"VCM {vcm}: hand {row['hand']['total'] * 1e3:.3f} mV, .noise {row['noise'] * 1e3:.3f} mV")
        # the kit's excess channel noise and flicker noise put .noise 10 to 20 % above the hand figure
        assert row["hand"]["total"] == pytest.approx(row["noise"], rel=0.3)
        assert row["noise"] < NOISE_TARGET_V
    balanced = found["noise"]["balanced"]
    print(f"balanced latch: Vds of M1 {balanced['vds'] * 1e3:.1f} mV, .noise {balanced['noise'] * 1e3:.2f} mV")
    # at the balanced point the input pair is in triode, far from the decision's bias
    assert balanced["vds"] < 0.1 and balanced["noise"] > 5 * found["noise"]["rows"][VCM_LOW]["noise"]


@pytest.mark.ngspice
def test_scurve_against_noise_analysis(found):
    noise = found["noise"]
    print(f"S-curve {noise['scurve'] * 1e3:.3f} mV from {noise['ones']} of {noise['strobes']}, "
          f".noise {noise['amplitude'] * 1e3:.3f} mV")
    # 120 strobes at each input hold the estimate to about 10 %
    assert noise["scurve"] == pytest.approx(noise["amplitude"], rel=0.35)


@pytest.mark.ngspice
def test_pelgrom_against_samples(found):
    for name, pair in found["offset"]["pairs"].items():
        print(f"{name}: hand {pair['hand'] * 1e3:.2f} mV, {SAMPLES} samples {pair['simulated'] * 1e3:.2f} mV")
        # 30 samples hold a sigma to about 13 %
        assert pair["simulated"] == pytest.approx(pair["hand"], rel=0.4)


@pytest.mark.ngspice
def test_latch_weight_against_probe(found):
    offset = found["offset"]
    for index, vcm in enumerate((VCM_LOW, VCM_HIGH)):
        hand, simulated = offset["hand"][vcm]["M3"], abs(offset["simulated"]["M3"][index])
        print(f"VCM {vcm}: weight of M3 hand {hand:.4f}, probe {simulated:.4f}")
        assert hand == pytest.approx(simulated, rel=0.15)
    assert abs(offset["simulated"]["M1"][0]) == pytest.approx(1.0, abs=0.01)
    # a source that lifts M1's gate acts as a lower threshold of M1, so the comparator trips at a lower INP
    assert offset["simulated"]["M1"][0] < 0 and offset["simulated"]["M3"][0] < 0


@pytest.mark.ngspice
def test_offset_hand_against_samples(found):
    offset = found["offset"]
    print(f"offset sigma hand {offset['offset_hand'] * 1e3:.2f} mV, samples {offset['offset_sim'] * 1e3:.2f} mV")
    assert offset["offset_sim"] == pytest.approx(offset["offset_hand"], rel=0.35)


@pytest.mark.ngspice
def test_shift_against_samples(found):
    offset = found["offset"]
    hand_change = offset["hand"][VCM_HIGH]["M3"] - offset["hand"][VCM_LOW]["M3"]
    simulated_change = abs(offset["simulated"]["M3"][1]) - abs(offset["simulated"]["M3"][0])
    print(f"latch weight change hand {hand_change:+.4f}, probe {simulated_change:+.4f}; shift sigma estimate "
          f"{offset['shift_estimate'] * 1e3:.3f} mV, samples {offset['shift_std'] * 1e3:.3f} mV")
    assert offset["shift_std"] == pytest.approx(offset["shift_estimate"], rel=0.45)
    # the hand change leaves out the tail's discharge and comes out at about 0.6 of the probe's
    assert 0.45 < hand_change / simulated_change < 1.0


@pytest.mark.ngspice
def test_shift_within_the_row(found):
    offset = found["offset"]
    limit = SHIFT_LIMIT_LSB * LSB_V
    print(f"largest shift {offset['worst'] * 1e3:.3f} mV of {limit * 1e3:.3f} mV")
    assert within(offset["worst"], limit)


@pytest.mark.ngspice
def test_offset_without_mismatch_comes_from_the_nand(found):
    offset = found["offset"]
    print("with NAND", offset["systematic"], "without", offset["without_nand"])
    assert max(abs(value) for value in offset["without_nand"]) < 20e-6
    assert offset["systematic"][0] < -50e-6


@pytest.mark.ngspice
def test_energy_hand_against_transient(found):
    energy = found["energy"]
    print(f"energy hand {energy['hand'] * 1e15:.1f} fJ, transient {energy['simulated'] * 1e15:.1f} fJ")
    assert energy["hand"] == pytest.approx(energy["simulated"], rel=0.3)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="hadtile:miss:comparator_energy_loaded the transient counts the charge of the "
                   "SAR logic's 85 fF on OUTP and VALID, 508 fJ a decision against 0.36 pJ")
def test_energy_within_budget(found):
    energy = found["energy"]
    print(f"transient {energy['simulated'] * 1e15:.1f} fJ, {energy['power'] * 1e6:.1f} uW")
    assert energy["simulated"] < ENERGY_BUDGET_J
    assert energy["power"] < POWER_BUDGET_W


@pytest.mark.ngspice
def test_energy_less_the_logic_loads_within_budget(found):
    energy = found["energy"]
    loads = (OUTPUT_LOAD_F + VALID_LOAD_F) * VDD * VDD
    print(f"transient {energy['simulated'] * 1e15:.1f} fJ, of which the loads {loads * 1e15:.1f} fJ")
    assert energy["load_power"] == pytest.approx(loads * DECISIONS * SAMPLE_RATE)
    assert 0 < energy["simulated"] - loads < ENERGY_BUDGET_J
    assert 0 < energy["power"] - energy["load_power"] < POWER_BUDGET_W


@pytest.mark.ngspice
def test_tail_half_width_is_slower_but_not_caught(found):
    timing = found["timing"]
    for corner, row in timing["rows"].items():
        print(corner, row)
        assert row["half"]["decision"] > row["full"]["decision"]
        assert meets_conversion_limit(row["full"]["conversion"])
    assert timing["caught"] is False


@pytest.mark.ngspice
def test_committed_report_is_current(found):
    # trnoise does not repeat from one run to the next, so the S-curve's figures are left out
    def masked(text):
        text = re.sub(r"^\| S-curve with trnoise.*$", "| S-curve |", text, flags=re.M)
        return re.sub(r"\(\d+ and \d+ high\)", "(counts)", text)

    committed = REPORT.read_text()
    assert committed.splitlines()[0].startswith("# Comparator sizing (generated by `python3 -m hadtile.sizing.comparator`)")
    for heading in ("## Input-referred noise", "## Offset", "## Offset shift between the decision common modes",
                    "## Decision and conversion time at ss", "## Energy, power and kickback"):
        assert heading in committed, heading
    assert masked(render(found)) == masked(committed), \
        "doc/comparator_sizing.md is stale: run python3 -m hadtile.sizing.comparator"
