"""Capacitor DAC hand sizing against simulation"""

import math
import subprocess

import numpy as np
import pytest

from hadtile import extraction, kit, spice, tech
from hadtile.benches import sar
from hadtile.sizing import capacitor as sizing
from hadtile.sizing import capacitor_report, junction, mismatch, network, wiring
from hadtile.primitives import capacitors

FIXTURE = capacitor_report.STAND_IN
SIDE = sar.BRIDGE7[0]


@pytest.fixture(scope="module")
def side():
    return sizing.sides_in(FIXTURE)[0]


# nets and the unit-move model

def test_stand_in_nets_are_the_arrays_bits():
    units = capacitors.bridge_units()
    assert set(SIDE.msb_bits + SIDE.lsb_bits) == set(capacitors.BRIDGE_BITS)
    for weight, count in sar.SWITCHED_BITS:
        nets = [net for w, high, low in SIDE.bits if w == weight for net in (high, low) if net]
        assert all(units[net][1] == count for net in nets), (weight, nets)
    assert sum(count for _, count in units.values()) + 1 == mismatch.UNITS_PER_SIDE


def test_dac_nets_carry_the_side_suffix():
    positive, negative = sar.DAC
    print(positive.msb_bits, negative.lsb_bits)
    assert (positive.top, positive.bridge, positive.msb_single, positive.lsb_single) == ("TOPP", "BRIDGEP", "B8P", "B1P")
    assert negative.lsb_bits == ["B4HN", "B4LN", "B2HN", "B2LN", "B1N"]


def test_move_counts_at_the_carry_codes():
    for code, msb, lsb in ((127, 15, 7), (128, 15, 7), (63, 7, 7), (64, 7, 7)):
        moves = {"msb": 0, "lsb": 0}
        for (weight, direction), _ in mismatch.width_moves(code).items():
            moves["msb" if weight >= 8 else "lsb"] += sum(mismatch.unit_moves(weight, direction).values())
        print(code, moves)
        assert moves == {"msb": msb, "lsb": lsb}


# 1. unit mismatch

def test_unit_sigma_hand():
    sigma = mismatch.unit_sigma()
    print(f"sigma_u {sigma * 100:.4f} % = 4.7e-3 / 2.15")
    assert sigma == pytest.approx(4.7e-3 / 2.15, rel=1e-6)


@pytest.mark.ngspice
def test_unit_sigma_against_ngspice():
    units = mismatch.simulated_units()
    simulated = units.std(ddof=1) / units.mean()
    print(f"{len(units)} units: sigma {simulated * 100:.4f} % against {mismatch.unit_sigma() * 100:.4f} %")
    # 400 samples hold the sample sigma to about 4 %; 15 % still catches a factor of 2
    assert simulated == pytest.approx(mismatch.unit_sigma(), rel=0.15)
    assert units.mean() == pytest.approx(extraction.mim_farads(2, 2), rel=0.002)


# 2. DNL from unit mismatch

def test_dnl_sigma_against_sar_monte_carlo():
    sigma_u = mismatch.unit_sigma()
    simulated = mismatch.monte_carlo_dnl(sigma_u)
    for code in mismatch.CARRY_CODES:
        hand = mismatch.dnl_sigma(code, sigma_u)
        sample = simulated[code].std(ddof=1)
        print(f"code {code}: hand {hand:.4f} LSB, SAR loop {sample:.4f} LSB over {len(simulated[code])} arrays")
        # 2000 arrays hold the sample sigma to about 2 %
        assert sample == pytest.approx(hand, rel=0.10)
        assert abs(simulated[code].mean()) < 3 * sample / math.sqrt(len(simulated[code]))


def test_mismatch_budget_just_exceeded_fails():
    # unit sigma at which 3 sigma at code 127 meets the budget exactly
    limit = mismatch.MISMATCH_BUDGET_LSB / (3 * mismatch.dnl_sigma(127, 1.0))
    print(f"budget met up to sigma_u {limit * 100:.4f} %")
    assert mismatch.within_budget(3 * mismatch.dnl_sigma(127, limit * 0.999), mismatch.MISMATCH_BUDGET_LSB)
    assert not mismatch.within_budget(3 * mismatch.dnl_sigma(127, limit * 1.001), mismatch.MISMATCH_BUDGET_LSB)
    assert not mismatch.within_budget(-0.2001, 0.20)


# 3. kT/C

def test_ktc_of_one_picofarad():
    noise = sizing.ktc_noise(1e-12)
    print(f"1 pF at 300 K: {noise['side_v'] * 1e6:.2f} uV")
    assert noise["side_v"] == pytest.approx(64.36e-6, rel=1e-3)
    assert noise["differential_v"] == pytest.approx(math.sqrt(2) * noise["side_v"])


@pytest.mark.ngspice
def test_ktc_against_noise_analysis(side):
    drain = junction.drain_capacitance(network.RESET_SWITCH, spice.VCM)["total"]
    hand = sizing.ktc_noise(network.msb_node_capacitance(side, drain))["side_v"]
    run = sizing.corner_run(spice.TT, FIXTURE)
    print(f"sqrt(kT/C) {hand * 1e3:.4f} mV, switch {run['noise_switch'] * 1e3:.4f} mV, "
          f"resistor {run['noise_resistor'] * 1e3:.4f} mV")
    # the kit's switch noise is about 10 % low; a factor of 2 in C would be 41 %
    assert run["noise_switch"] == pytest.approx(hand, rel=0.15)
    assert run["noise_resistor"] == pytest.approx(hand, rel=0.02)


# 4. unit wiring

def test_fringe_rule_against_magic():
    for label, row in wiring.fringe_experiment().items():
        print(f"{label}: Magic {row['magic'] * 1e15:.4f} fF, hand {row['hand'] * 1e15:.4f} fF")
        assert row["hand"] == pytest.approx(row["magic"], rel=0.01), label
    rows = wiring.fringe_experiment()
    assert rows["met4 1 x 1 um on a capm"]["devices"] == 1
    assert rows["met4 1 x 1 um on a capm"]["magic"] == rows["met4 1 x 1 um"]["magic"]


def test_unit_wiring_against_extraction(side):
    hand = wiring.hand_wiring_by_bit(capacitors.bridge_sites())
    extracted = wiring.extracted_wiring_by_bit(side)
    for net, value in extracted.items():
        print(f"{net}: hand {hand[net] * 1e15:.3f} fF, extracted {value * 1e15:.3f} fF a unit")
        # the wiring is about 0.8 fF a unit; 15 % catches half or double of it
        assert hand[net] == pytest.approx(value, rel=0.15), net
    units = side.bit_units
    mean = lambda values: sum(values[net] * units[net] for net in units) / sum(units.values())
    assert mean(hand) == pytest.approx(mean(extracted), rel=0.05)


# 5. bridge

@pytest.mark.ngspice
def test_drain_capacitance_against_op():
    hand = junction.drain_capacitance(network.RESET_SWITCH, spice.VCM)
    simulated = sizing.corner_run(spice.TT, FIXTURE)["drain_c"]
    print({name: f"{value * 1e15:.4f} fF" for name, value in hand.items()}, f"op {simulated * 1e15:.4f} fF")
    assert hand["total"] == pytest.approx(simulated, rel=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", sizing.RATIO_CORNERS, ids=lambda corner: corner.name)
def test_bridge_ratio_against_ngspice(side, corner):
    hand = network.single_unit_ratio(side, corner)
    simulated = sizing.corner_run(corner, FIXTURE)["ratio0"]
    print(f"{corner.name}: ratio hand {hand:.5f}, ngspice {simulated:.5f}; "
          f"errors {network.ratio_error(hand) * 100:+.2f} % and {network.ratio_error(simulated) * 100:+.2f} %")
    assert simulated == pytest.approx(hand, rel=0.002)
    assert network.ratio_error(simulated) == pytest.approx(network.ratio_error(hand), rel=0.05)


def test_bridge_one_step_past_the_tolerance():
    unit, parasitic = 10e-15, 15e-15
    needed = network.bridge_needed(unit, unit, parasitic)
    assert needed == pytest.approx(unit + parasitic / 7)
    # smallest change of Cb that moves the DNL at multiples of 16 to the budget
    slope = (network.ratio_error(network.bridge_ratio(unit, unit, needed * 1.001, parasitic))) / (needed * 0.001)
    step = network.BRIDGE_BUDGET_LSB / 7 / slope
    for factor, sign, within in ((1.01, 1, False), (-1.01, -1, False), (0.99, 1, True), (-0.99, -1, True)):
        error = network.ratio_error(network.bridge_ratio(unit, unit, needed + factor * step, parasitic))
        _, dnl = network.worst_bridge_dnl({"P": error, "N": error})
        print(f"Cb {(needed + factor * step) * 1e15:.4f} fF: error {error * 100:+.4f} %, DNL {dnl:+.4f} LSB")
        assert math.copysign(1, error) == sign
        assert math.copysign(1, dnl) == -sign
        assert mismatch.within_budget(dnl, network.BRIDGE_BUDGET_LSB) == within


def test_worst_bridge_dnl_does_not_depend_on_the_side_order():
    for first, second in ((0.01, -0.004), (-0.02, 0.003), (0.005, 0.012)):
        forward = network.worst_bridge_dnl({"P": first, "N": second})
        backward = network.worst_bridge_dnl({"P": second, "N": first})
        print(first, second, forward, backward)
        assert abs(forward[1]) == pytest.approx(abs(backward[1]))
        assert abs(forward[1]) == pytest.approx(max(abs(4 * first + 3 * second), abs(3 * first + 4 * second)))


def test_worst_is_picked_in_either_order():
    forward = network.worst({"TOPP": 0.3, "TOPN": -0.5})
    backward = network.worst({"TOPP": -0.5, "TOPN": 0.3})
    print(forward, backward)
    assert forward == ("TOPN", -0.5) and backward == ("TOPP", -0.5)


def test_equal_bridge_errors_give_minus_seven_at_multiples_of_16():
    dnl = network.bridge_dnl({"P": -0.01, "N": -0.01})
    for code in (15, 16, 127, 128, 240):
        assert dnl[code] == pytest.approx(0.07), code
    for code in (8, 24, 7, 23):
        assert dnl[code] == pytest.approx(-0.01), code


def test_sar_loop_agrees_with_the_bridge_hand_figure():
    unit = extraction.mim_farads(2, 2)
    sides = []
    for nets in sar.DAC:
        units = np.full((1, mismatch.UNITS_PER_SIDE), unit)
        side = mismatch.unit_side(units, nets)
        side.bridge_ground = np.array([14e-15])
        sides.append(side)
    error = network.ratio_error(network.bridge_ratio(unit, unit, unit, 14e-15))
    loop = sar.sar_dnl([15, 16, 8], *sides)
    print(f"ratio error {error * 100:+.3f} %, SAR loop DNL", {code: float(value[0]) for code, value in loop.items()})
    assert loop[15][0] == pytest.approx(-7 * error, rel=0.05)
    assert loop[8][0] == pytest.approx(error, rel=0.10)


# 6. reset of the bridge node

def test_reset_residual_limit():
    limit = network.residual_limit()
    print(f"largest residual {limit:.4f}")
    assert limit == pytest.approx(1 - 0.92 / 1.08)
    assert network.residual_peak(limit * 0.99) < network.DEVICE_LIMIT_V
    assert network.residual_peak(limit * 1.01) > network.DEVICE_LIMIT_V
    with pytest.raises(ValueError, match="outside"):
        network.residual_peak(1.0)


@pytest.mark.ngspice
def test_reset_against_ngspice():
    run = sizing.corner_run(spice.SS_COLD, FIXTURE)
    residual = (run["reset_end"] - spice.VCM) / (run["reset_start"] - spice.VCM)
    print(f"after {network.RESET_NS} ns: {run['reset_end']:.5f} V, residual {residual:.2e}")
    assert run["reset_start"] == pytest.approx(network.DEVICE_LIMIT_V, abs=1e-3)
    assert 0 <= residual < network.residual_limit()
    assert network.residual_peak(residual) <= network.DEVICE_LIMIT_V


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.sides_in(tmp_path / "absent.spice")


def test_garbled_netlist_fails(tmp_path):
    lines = FIXTURE.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("C"))
    lines[index] = " ".join(lines[index].split()[:3])
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled capacitor"):
        sizing.sides_in(netlist)


def test_netlist_without_dac_nets_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\nC1 A B 1f\n.ends other\n")
    with pytest.raises(ValueError, match="name neither"):
        sizing.sides_in(netlist)


def test_missing_bit_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(FIXTURE.read_text().replace(" B1 VSS\n", " VSS\n", 1))
    with pytest.raises(ValueError, match="no port B1"):
        sizing.sides_in(netlist)


def test_unknown_port_fails_the_ratio_bench(tmp_path):
    netlist = tmp_path / "extra.spice"
    netlist.write_text(FIXTURE.read_text().replace(" B1 VSS\n", " B1 VSS EXTRA\n", 1))
    extracted = extraction.load(netlist)
    with pytest.raises(ValueError, match="EXTRA"):
        sizing.ratio_bench(netlist, extracted, [network.network(extracted, SIDE)])


def test_dac_netlist_reads_both_sides_and_their_switches(tmp_path):
    text = FIXTURE.read_text()
    body = [line for line in text.splitlines() if line[:1] in "XC"]
    renamed = []
    for suffix in "PN":
        names = {net: net + suffix for net in SIDE.msb_bits + SIDE.lsb_bits + [SIDE.top, SIDE.bridge]}
        for line in body:
            words = line.split()
            words[0] += suffix
            words[1:3] = [names.get(word, word) for word in words[1:3]]
            renamed.append(" ".join(words))
        renamed.append(f"X9{suffix} BRIDGE{suffix} RESET VCM VSS sky130_fd_pr__nfet_01v8 "
                       "ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15")
    ports = [net for side in sar.DAC for net in [side.top, side.bridge] + side.msb_bits + side.lsb_bits]
    netlist = tmp_path / "dac.spice"
    netlist.write_text(f".subckt dac {' '.join(ports)} VCM RESET VSS untied_substrate\n"
                       + "\n".join(renamed) + "\n.ends dac\n")
    with pytest.raises(ValueError, match="untied_substrate"):
        sizing.ratio_bench(netlist, extraction.load(netlist), sizing.sides_in(netlist))
    netlist.write_text(netlist.read_text().replace(" VCM RESET VSS untied_substrate\n", " VCM RESET VSS\n"))
    sides = sizing.sides_in(netlist)
    print([side.nets.top for side in sides], [side.switch for side in sides])
    assert [side.nets.top for side in sides] == ["TOPP", "TOPN"]
    assert all(side.switch == network.RESET_SWITCH for side in sides)
    bench = sizing.ratio_bench(netlist, extraction.load(netlist), sides)
    assert not any("Xrt_switch" in line for line in bench.netlist)
    assert bench.keys == ["ratio0", "ratio1"]


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setattr(tech, "KIT", "nokit")
    with pytest.raises(RuntimeError, match="nokit"):
        mismatch.unit_sigma()


def test_garbled_kit_file_fails(tmp_path, monkeypatch):
    folder = tmp_path / tech.KIT / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(".param\n+ sw_mm_cvpp = 9.000e-03\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="no sw_mm_cmim"):
        kit.mim_mismatch()
    with pytest.raises(FileNotFoundError, match="sky130.lib.spice"):
        spice.corner_header(spice.TT)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="ngspice"):
        spice.run_ngspice("no_tool", spice.TT, [sizing.drain_bench(network.RESET_SWITCH, spice.VCM)])


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="magic"):
        wiring.fringe_experiment.__wrapped__()


@pytest.mark.parametrize("returncode, stdout, message", [
    (1, "RESULT drain_c 5e-15\n", "exited with 1"),
    (0, "nothing printed\n", "printed no drain_c"),
    (0, "RESULT drain_c nan\n", "not finite"),
])
def test_failed_ngspice_run_fails(monkeypatch, returncode, stdout, message):
    fake = lambda *args, **kwargs: subprocess.CompletedProcess(args, returncode, stdout, "")
    monkeypatch.setattr(subprocess, "run", fake)
    with pytest.raises(RuntimeError, match=message):
        spice.run_ngspice("failed", spice.TT, [sizing.drain_bench(network.RESET_SWITCH, spice.VCM)])


# report

@pytest.mark.ngspice
def test_committed_report_is_current():
    text = capacitor_report.render(sizing.figures())
    committed = sizing.REPORT.read_text()
    for heading in ("# Capacitor DAC sizing", "## Unit mismatch", "## DNL from unit mismatch", "## kT/C noise",
                    "## Unit wiring", "## Unit spread", "## Bridge capacitor", "## Reset of the bridge node"):
        assert heading in committed, heading
    assert committed.splitlines()[2].startswith("Generated by `python3 -m hadtile.sizing.capacitor` from "
                                                "tests/cases/dac.extracted.spice")
    assert text == committed, "doc/capacitor_sizing.md is stale: run python3 -m hadtile.sizing.capacitor"


# unit spread

def test_unit_study_reads_every_unit():
    units = wiring.extracted_units(wiring.UNIT_NETLIST)
    print(f"{len(units)} units, {sum(u['top'] == 'BRIDGE' for u in units.values())} on the bridge node")
    assert len(units) == 22
    assert all(9.245e-15 < unit["value"] < 9.245e-15 * 1.12 for unit in units.values())


def test_unit_study_missing_a_unit_fails(tmp_path):
    text = wiring.UNIT_NETLIST.read_text()
    port = next(word for word in text.split() if word.startswith("U1_"))
    netlist = tmp_path / "short.spice"
    netlist.write_text(text.replace(f" {port} ", " ", 1))
    with pytest.raises(ValueError):
        wiring.extracted_units(netlist)


def test_missing_pair_study_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring.pair_units((tmp_path / "absent.spice", wiring.PAIR_NETLISTS[1]))


def test_pair_study_without_unit_a_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other TOP B VSS\nC1 TOP B 1f\n.ends other\n")
    with pytest.raises(ValueError, match="no unit A"):
        wiring.pair_units((netlist, wiring.PAIR_NETLISTS[1]))


@pytest.mark.parametrize("row, expected", [
    ([capacitors.Unit("TOP", "A"), capacitors.Unit("TOP", "B")], {0: 2.0, 1: 1.0}),
    ([capacitors.Unit("TOP", "B"), capacitors.Unit("TOP", "A")], {0: 2.0, 1: 1.0}),
    ([capacitors.Unit("BRIDGE", "A"), capacitors.Unit("TOP", "B")], {0: 1.0, 1: 1.0}),
    ([capacitors.Unit("TOP", "A"), None], {0: 1.0}),
])
def test_pair_model_counts_only_a_same_node_neighbour_on_the_right(row, expected):
    found = wiring.paired_units([row], alone=1.0, beside=2.0)
    assert {column: value for (_, column), value in found.items()} == expected


@pytest.mark.xfail(strict=True, reason="hadtile:miss:pair_model_range, with the edge stub the pair model "
                   "gives 26 of the MSB block's 85 aF; the first MSB column is highest for another reason")
def test_pair_model_against_the_unit_study():
    spread = wiring.spread_figures()
    print(f"pair study: alone {spread['alone'] * 1e15:.3f} fF, beside {spread['beside'] * 1e15:.3f} fF")
    assert spread["beside"] > spread["alone"]
    for top, block in spread["blocks"].items():
        print(f"{top}: range {block['range'] * 1e18:.0f} aF, pair model {block['paired_range'] * 1e18:.0f} aF, "
              f"worst error {block['paired_error'] * 1e18:+.0f} aF")
        assert 0.5 < block["paired_range"] / block["range"] < 2.0, top
        assert abs(block["paired_error"]) < 0.1e-15, top
