"""Comparator and kickback benches"""

import math
from pathlib import Path

import pytest

from hadtile.benches import comparator as bench
from hadtile import schematics, spice
from hadtile.benches import command as benches
from hadtile.benches import kickback as kickback_bench
from hadtile.sizing import capacitor as sizing, junction, network
from hadtile.spice import LSB_V, VDD

# Mismatch sample whose offset lies near 12 mV at both common modes
SEED = 6


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("xschem netlist of the comparator")
    return schematics.netlist("comparator", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def headers(tmp_path_factory):
    folder = tmp_path_factory.mktemp("headers")
    paths = {}
    for name, lines in (("tt", spice.header_lines(spice.TT)), ("seed", spice.header_lines(spice.TT, SEED))):
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text("\n".join(lines) + "\n")
    return paths


@pytest.fixture(scope="module")
def tt_run(headers, netlist, tmp_path_factory):
    print("comparator bench on the schematic at tt")
    return bench.measure(headers["tt"], netlist, tmp_path_factory.mktemp("tt"))


@pytest.fixture(scope="module")
def seed_run(headers, netlist, tmp_path_factory):
    print(f"comparator bench on the schematic at tt, sample {SEED}")
    return bench.measure(headers["seed"], netlist, tmp_path_factory.mktemp("seed"))


def printed(found: dict[str, float]) -> str:
    return "".join(f"bench {name} {value:g}\n" for name, value in found.items())


def some_values(**changes) -> dict[str, float]:
    found = {"below_0": -1.8, "above_0": 1.8, "offset_0": 1e-3, "noise_0": 2e-3,
             "below_1": -1.8, "above_1": 1.8, "offset_1": 1.5e-3, "noise_1": 3e-3}
    found.update(changes)
    return found


# Reading ngspice's output

def test_every_printed_figure_is_read():
    text = "Note: simulation\n" + printed(some_values())
    assert bench.values(text, bench.wanted() + ["noise_0", "noise_1"]) == some_values()


def test_a_missing_figure_fails():
    found = some_values()
    del found["offset_1"]
    with pytest.raises(ValueError, match="printed no offset_1"):
        bench.values(printed(found), bench.wanted())


@pytest.mark.parametrize("value, match", [("nan", "not finite"), ("-inf", "not finite"),
                                          ("1.0e-3x", "unreadable"), ("", "unreadable")])
def test_a_garbled_figure_fails(value, match):
    text = printed(some_values()).replace("bench noise_1 0.003", f"bench noise_1 {value}")
    with pytest.raises(ValueError, match=match):
        bench.values(text, ["noise_1"])


@pytest.mark.parametrize("text, match", [("RESULT tt_integration 4.6e-11\n", None),
                                         ("RESULT tt_integration nan\n", "not finite"),
                                         ("RESULT tt_integration 4.6e-11x\n", "tt_integration as '4.6e-11x', which is unreadable"),
                                         ("RESULT tt_band 1e10\n", "printed no tt_integration")])
def test_integration_time_is_read_or_refused(text, match):
    if match is None:
        assert spice.read_results(text, ["tt_integration"]) == {"tt_integration": 4.6e-11}
    else:
        with pytest.raises(ValueError, match=match):
            spice.read_results(text, ["tt_integration"])


@pytest.mark.parametrize("integration, refused", [(1e-12 * 0.999, True), (1e-12 * 1.001, False),
                                                  (1e-9 * 0.999, False), (1e-9 * 1.001, True)])
def test_band_from_the_integration_time(integration, refused):
    if refused:
        with pytest.raises(ValueError, match="not between"):
            bench.band(integration)
    else:
        assert bench.band(integration) == pytest.approx(0.5 / integration)


# Noise

def test_noise_is_the_larger_of_the_two_in_both_orders():
    first = bench.figures(some_values(noise_0=2e-3, noise_1=3e-3))
    second = bench.figures(some_values(noise_0=3e-3, noise_1=2e-3))
    for result in (first, second):
        assert result["noise_lsb"] == pytest.approx(3e-3 / LSB_V)
    assert first["noise_low_mv"] == pytest.approx(2.0)
    assert second["noise_low_mv"] == pytest.approx(3.0)


def test_a_noise_that_is_not_positive_is_refused():
    with pytest.raises(ValueError, match="not positive"):
        bench.figures(some_values(noise_0=0.0))


def test_noise_of_two_resistors_against_the_hand_figure(tmp_path):
    # a 1 kOhm resistor from each input to its held drain node: sqrt(8 k T R) over the band
    netlist = tmp_path / "resistors.spice"
    netlist.write_text(".subckt comparator CLK INP INN OUTP OUTN VALID VDD VSS\n"
                       "R1 INP dp 1k\nR2 INN dn 1k\nR3 CLK VSS 1meg\nR4 VALID VSS 1meg\nR5 VDD VSS 1meg\n"
                       "R6 OUTP VSS 1meg\nR7 OUTN VSS 1meg\nR8 latchp VSS 1meg\nR9 latchn VSS 1meg\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f".option temp={spice.TT.celsius:g}\n")
    upper = 1e10
    text = benches.ngspice(bench.static_deck(header, netlist, upper), tmp_path, "resistors")
    result = bench.noise_figures(bench.values(text, ["noise_0", "noise_1"]))
    hand = math.sqrt(8 * spice.BOLTZMANN * spice.NOISE_KELVIN * 1e3 * (upper - bench.NOISE_START_HZ))
    print(f"noise {result['noise_low_mv']:.5f} mV, hand {hand * 1e3:.5f} mV")
    assert result["noise_low_mv"] == pytest.approx(hand * 1e3, rel=0.01)
    assert result["noise_lsb"] == pytest.approx(hand / LSB_V, rel=0.01)


# Loads and held nodes

def test_every_deck_loads_the_buffers_as_the_logic_does(headers, netlist):
    decks = {"offset": bench.deck(headers["tt"], netlist),
             "static": bench.static_deck(headers["tt"], netlist, 1e10),
             "kickback": kickback_bench.deck(headers["tt"], netlist, kickback_bench.DAC)}
    expected = {"offset": [""], "static": ["0", "1"], "kickback": [""]}
    for name, text in decks.items():
        print(f"{name} deck:", [line for line in text.splitlines() if line.startswith("Cload")])
        for suffix in expected[name]:
            assert f"Cloadp{suffix} outp{suffix} 0 1.5e-14" in text.splitlines()
            assert f"Cloadn{suffix} outn{suffix} 0 1.5e-14" in text.splitlines()
            assert f"Cloadv{suffix} valid{suffix} 0 7e-14" in text.splitlines()


def test_timing_deck_loads_the_buffers_as_the_logic_does(headers, netlist):
    text = bench.timing_deck(headers["tt"], netlist)
    for line in ("Cttp ttoutp 0 1.5e-14", "Cttn ttoutn 0 1.5e-14", "Cttv ttvalid 0 7e-14"):
        assert line in text.splitlines(), line


def test_static_deck_holds_the_latch_nodes_and_leaves_the_outputs_free(headers, netlist):
    lines = bench.static_deck(headers["tt"], netlist, 1e10).splitlines()
    for level in ("0", "1"):
        for node in ("dp", "dn", "latchp", "latchn"):
            assert f"Ls{level}{node} xs{level}.{node} vdd 1e+06" in lines, node
    assert not [line for line in lines if line.startswith("L") and ("outp" in line or "outn" in line)]


# Offset

def test_offset_shift_is_absolute_in_both_orders():
    for low, high in ((1e-3, 3e-3), (3e-3, 1e-3), (-3e-3, -1e-3), (-1e-3, -3e-3), (1e-3, -1e-3)):
        result = bench.figures(some_values(offset_0=low, offset_1=high))
        assert result["offset_shift_lsb"] == pytest.approx(abs(high - low) / LSB_V)
        assert result["offset_low_mv"] == pytest.approx(low * 1e3)
        assert result["offset_high_mv"] == pytest.approx(high * 1e3)


@pytest.mark.parametrize("below, above, refused", [
    (-VDD, -VDD, True), (VDD, VDD, True), (VDD, -VDD, True),
    (-VDD, VDD / 2 * 0.999, True), (-VDD / 2 * 0.999, VDD, True),
    (-VDD / 2 * 1.001, VDD / 2 * 1.001, False)])
def test_the_ends_must_give_full_and_opposite_decisions(below, above, refused):
    found = some_values(below_0=below, above_0=above)
    if refused:
        with pytest.raises(ValueError, match="does not bracket the offset at the low common mode"):
            bench.figures(found)
    else:
        bench.figures(found)


@pytest.mark.ngspice
@pytest.mark.parametrize("scale, refused", [(0.995, True), (1.005, False)])
def test_bisection_with_the_offset_just_outside_and_just_inside_the_bracket(
        headers, netlist, seed_run, tmp_path, monkeypatch, scale, refused):
    # the larger offset of the sample sets the bracket; two halvings are enough to reach the check
    largest = max(abs(seed_run["offset_low_mv"]), abs(seed_run["offset_high_mv"])) * 1e-3
    monkeypatch.setattr(bench, "BRACKET_V", largest * scale)
    monkeypatch.setattr(bench, "HALVINGS", 2)
    print(f"bracket {largest * scale * 1e3:.4f} mV against an offset of {largest * 1e3:.4f} mV")
    if refused:
        with pytest.raises(ValueError, match="does not bracket the offset"):
            bench.measure(headers["seed"], netlist, tmp_path)
    else:
        bench.measure(headers["seed"], netlist, tmp_path)


# Second method: a slow ramp over the differential input, strobed once a nanosecond
RAMP_PERIOD_PS = 1000
RAMP_RISE_PS = 305
RAMP_WIDTH_PS = 380
RAMP_READ_PS = 700
RAMP_FROM_V = 0.0
RAMP_TO_V = 0.02
RAMP_STROBES = 100


def ramp_deck(header: Path, netlist: Path) -> str:
    stop = RAMP_STROBES * RAMP_PERIOD_PS
    lines = ["* comparator offset by a slow ramp",
             f".include {header}", f".include {netlist}",
             f"Vd vd 0 pwl(0 {RAMP_FROM_V:g} {stop}p {RAMP_TO_V:g})"]
    lines += bench.inputs(bench.COMMON_MODES_V[0])
    lines += [f"Vclk clk 0 dc 0 pulse(0 {VDD:g} {RAMP_RISE_PS}p {bench.EDGE_PS}p {bench.EDGE_PS}p "
              f"{RAMP_WIDTH_PS}p {RAMP_PERIOD_PS}p)",
              bench.instance(netlist, bench.CELL, "Xc", bench.comparator_nodes())]
    lines += bench.loads() + [".control", "set num_threads=1"]
    for level, common_mode in enumerate(bench.COMMON_MODES_V):
        lines += [f"alter Vcm dc = {common_mode:g}", f"tran 10p {stop}p 0 40p",
                  "linearize v(outp) v(outn)", "let out = v(outp) - v(outn)"]
        for strobe in range(RAMP_STROBES):
            lines += [f"let decision = out[{(strobe * RAMP_PERIOD_PS + RAMP_READ_PS) // 10}]",
                      f'echo "bench ramp_{level}_{strobe} $&decision"']
        lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_input(strobe: int) -> float:
    """The ramp's value at the end of the strobe's rising edge."""
    time = strobe * RAMP_PERIOD_PS + RAMP_RISE_PS + bench.EDGE_PS
    return RAMP_FROM_V + (RAMP_TO_V - RAMP_FROM_V) * time / (RAMP_STROBES * RAMP_PERIOD_PS)


@pytest.mark.ngspice
def test_bisection_against_a_slow_ramp(headers, netlist, seed_run, tmp_path):
    text = benches.ngspice(ramp_deck(headers["seed"], netlist), tmp_path, "ramp")
    names = [f"ramp_{level}_{strobe}" for level in range(2) for strobe in range(RAMP_STROBES)]
    found = bench.values(text, names)
    step = (RAMP_TO_V - RAMP_FROM_V) / RAMP_STROBES
    for level, name in enumerate(bench.LEVELS):
        ones = [found[f"ramp_{level}_{strobe}"] > 0 for strobe in range(RAMP_STROBES)]
        flips = [strobe for strobe in range(1, RAMP_STROBES) if ones[strobe] != ones[strobe - 1]]
        assert len(flips) == 1 and not ones[0] and ones[-1], flips
        ramp = (ramp_input(flips[0] - 1) + ramp_input(flips[0])) / 2
        searched = seed_run[f"offset_{name}_mv"] * 1e-3
        print(f"{name} common mode: ramp {ramp * 1e3:.3f} mV, bisection {searched * 1e3:.3f} mV")
        # half a ramp step of quantisation and as much again for the ramp's slope
        assert searched == pytest.approx(ramp, abs=step)
        assert abs(searched) > 20 * step


# Bench command

def test_a_missing_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    code = bench.main(["--header", str(header), "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    assert code != 0
    assert "no netlist file" in capsys.readouterr().err


def test_a_netlist_without_the_comparator_ports_is_refused(tmp_path, headers, netlist, capsys):
    broken = tmp_path / "comparator.spice"
    broken.write_text(netlist.read_text().replace(" VALID VDD VSS", " VDD VSS", 1))
    code = bench.main(["--header", str(headers["tt"]), "--netlist", str(broken), "--folder", str(tmp_path)])
    assert code != 0
    assert "lacks the ports VALID" in capsys.readouterr().err


def test_a_netlist_without_its_end_is_refused(tmp_path, netlist):
    broken = tmp_path / "comparator.spice"
    broken.write_text(netlist.read_text().replace(".ends", ""))
    with pytest.raises(ValueError, match="no .ends"):
        bench.subcircuit(broken, bench.CELL)


def test_a_netlist_of_another_cell_is_refused(tmp_path, netlist):
    broken = tmp_path / "comparator.spice"
    broken.write_text(netlist.read_text().replace(".subckt comparator", ".subckt other"))
    with pytest.raises(ValueError, match="no subcircuit comparator"):
        bench.subcircuit(broken, bench.CELL)


@pytest.mark.ngspice
def test_an_unknown_device_fails_in_ngspice(tmp_path, headers, netlist, capsys):
    broken = tmp_path / "comparator.spice"
    broken.write_text(netlist.read_text().replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_nokit", 1))
    code = bench.main(["--header", str(headers["tt"]), "--netlist", str(broken), "--folder", str(tmp_path)])
    assert code != 0
    assert "ngspice" in capsys.readouterr().err


def test_ports_are_tied_by_name_in_any_order(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator VSS OUTN INP VDD CLK VALID INN OUTP\n.ends\n")
    assert bench.instance(netlist, bench.CELL, "Xc", bench.comparator_nodes()) == "Xc 0 outn inp vdd clk valid inn outp comparator"


def test_header_of_a_sample_turns_mismatch_on():
    nominal, sample = spice.header_lines(spice.TT), spice.header_lines(spice.TT, 7)
    assert ".param MC_MM_SWITCH=0" in nominal and ".param MC_MM_SWITCH=1" in sample
    assert nominal[-1].endswith("seed=1") and sample[-1].endswith("seed=7")
    for line in sample:
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file(), line
    assert any("parameters_cap_high" in line for line in spice.header_lines(spice.SS_COLD))


def test_header_of_an_unknown_section_is_refused():
    with pytest.raises(ValueError, match="no section nokit"):
        spice.header_lines(spice.Corner("nokit", "nokit", "nom", 27.0))


@pytest.mark.ngspice
def test_bench_figures_at_tt(tt_run):
    print(" ".join(f"{key}={value:.4g}" for key, value in tt_run.items()))
    assert set(tt_run) == {"lsb_mv", "noise_low_mv", "noise_high_mv", "noise_lsb", "offset_low_mv",
                           "offset_high_mv", "offset_shift_lsb", "decision_ns", "integration_ps", "noise_band_ghz"}
    assert tt_run["noise_lsb"] == pytest.approx(max(tt_run["noise_low_mv"], tt_run["noise_high_mv"]) / (LSB_V * 1e3))


def test_bench_noise_against_the_sizing_report(tt_run):
    # the same static case and band as doc/comparator_sizing.md, on the same schematic
    from hadtile.sizing.comparator import static_run
    report = static_run()
    for level, name in enumerate(bench.LEVELS):
        tag = ("slo", "shi")[level]
        print(f"{name}: bench {tt_run[f'noise_{name}_mv']:.4f} mV, report {report[f'{tag}_noise'] * 1e3:.4f} mV")
        assert tt_run[f"noise_{name}_mv"] * 1e-3 == pytest.approx(report[f"{tag}_noise"], rel=0.05)


# Kickback

def test_the_largest_kick_either_sign_in_both_orders():
    assert kickback_bench.largest({"a": 1e-6, "b": -3e-6}) == ("b", -3e-6)
    assert kickback_bench.largest({"b": -3e-6, "a": 1e-6}) == ("b", -3e-6)
    assert kickback_bench.largest({"a": 3e-6, "b": -1e-6}) == ("a", 3e-6)


def kicks(**changes) -> dict[str, float]:
    found = {name: 0.0 for name in kickback_bench.wanted()}
    for key in found:
        if key.startswith("decided_"):
            found[key] = VDD if key.endswith("_0") else -VDD
    found.update(changes)
    return found


def test_kickback_is_the_largest_magnitude_in_lsb():
    result = kickback_bench.figures(kicks(kick_0_0=1e-5, kick_1_1=-4e-5, peak_1_0=2e-3))
    assert result["kickback_lsb"] == pytest.approx(4e-5 / LSB_V)
    assert result["kick_high_minus_mv"] == pytest.approx(-0.04)
    assert result["kick_peak_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("decided, refused", [(VDD / 2 * 0.999, True), (VDD / 2 * 1.001, False)])
def test_a_strobe_that_does_not_decide_is_refused(decided, refused):
    found = kicks(decided_1_0=decided)
    if refused:
        with pytest.raises(ValueError, match="did not decide"):
            kickback_bench.figures(found)
    else:
        kickback_bench.figures(found)


def test_kickback_missing_dac_fails(tmp_path, headers, netlist, capsys):
    code = kickback_bench.main(["--header", str(headers["tt"]), "--netlist", str(netlist),
                                "--folder", str(tmp_path), "--dac", str(tmp_path / "none.spice")])
    assert code != 0
    assert "no dac file" in capsys.readouterr().err


@pytest.mark.ngspice
def test_kickback_at_tt(headers, netlist, tmp_path):
    result = kickback_bench.measure(headers["tt"], netlist, kickback_bench.DAC, tmp_path)
    print(" ".join(f"{key}={value:.4g}" for key, value in result.items()))
    assert 0 <= result["kickback_lsb"] * LSB_V * 1e3 < result["kick_peak_mv"]


@pytest.mark.ngspice
def test_kickback_reads_an_injected_charge_against_the_hand_figure(headers, netlist, tmp_path):
    # 1 fC into TOPP while CLK is low, against the MSB node's capacitance of the
    # hand model; the comparator's own input adds a few fF that the model lacks
    charge = 1e-15
    injection = [f"Ik 0 inp pulse(0 1u 2500p 10p 10p 990p {100 * kickback_bench.CYCLE_PS}p)"]
    result = kickback_bench.figures(kickback_bench.values(
        benches.ngspice(kickback_bench.deck(headers["tt"], netlist, kickback_bench.DAC, injection),
                           tmp_path, "kickback"), kickback_bench.wanted()))
    sides = sizing.sides_in(kickback_bench.DAC)
    drain = junction.drain_capacitance(network.reset_switch(sides[0]), spice.VCM)["total"]
    hand = charge / network.msb_node_capacitance(sides[0], drain)
    for key in ("kick_low_plus_mv", "kick_low_minus_mv", "kick_high_plus_mv", "kick_high_minus_mv"):
        print(f"{key}: {result[key]:.4f} mV, hand {hand * 1e3:.4f} mV")
        assert result[key] * 1e-3 == pytest.approx(hand, rel=0.1)
    assert result["kickback_lsb"] == pytest.approx(hand / LSB_V, rel=0.1)
