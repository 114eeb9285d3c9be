"""Sampling switch study"""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from hadtile import extraction, spice
from hadtile.benches import command, comparator, voltage_check, waveforms
from hadtile.benches.clock import CLOCK, transient
from hadtile.kit import model_card
from hadtile.markdown import table
from hadtile.spice import Corner, LSB_V, VCM, VDD

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "switches"
REPORT = ROOT / "doc" / "switches.md"
FIGURES = CASES / "figures.json"
BUILD = Path("build") / "switch_study"
GENERATED = ("by python3 -m hadtile.studies.switches (make switch-study) from the netlists in tests/cases/switches/, "
             "and read back by it to write doc/switches.md; do not edit")

# The study shares the machine, so no more ngspice runs than this at once
JOBS = 3

SWITCHES = ("cmos_switch", "bootstrap_switch")
CORNERS = (Corner("tt", "tt", "nom", 27.0), Corner("ss_cold", "ss", "high", -20.0),
           Corner("ss_hot", "ss", "high", 85.0), Corner("ff_cold", "ff", "low", -20.0),
           Corner("ff_hot", "ff", "low", 85.0))
NFET = "sky130_fd_pr__nfet_01v8"
LOAD_F = 176.9e-15
FULL_SCALE_V = 0.81
BUDGET_DBC = -55.0
SETTLE_LSB = 0.25

# On-resistance: a test current drawn from OUT while CLKS is high, the drop
# read 0.2 ns before CLKS falls
LEVELS_V = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7)
TEST_A = 10e-6
READ_BEFORE_NS = 0.2

# Coherent sine: 19 cycles in 64 samples at 20 MS/s is 5.94 MHz. Each held
# sample is read 1 ns after the sampling instant, before the first decision.
SAMPLES = 64
CYCLES = 19
AMPLITUDES = (0.3, 0.6, 0.9)
HOLD_READ_NS = 1.0
HARMONICS = range(2, 10)

# reltol 1e-3 left a THD floor of -80 dBc with an ideal sampler, 1e-5 one of -133 dBc
OPTIONS = "reltol=1e-5 vntol=1e-8 abstol=1e-14"
FLOOR_DBC = -120.0


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    view: str
    source: str

    @property
    def digest(self) -> str:
        return hashlib.sha256(self.path.read_bytes()).hexdigest()[:12]


@dataclass
class Result:
    """Figures of one switch at one corner."""

    resistance_ohm: dict[float, float]
    thd_dbc: dict[float, float]
    settle_ns: float
    error_lsb: float


# Netlists

def netlist(cell: str, folder: Path = CASES) -> Netlist:
    """The committed extraction of a switch if there is one, else its xschem netlist."""
    for view in ("extracted", "xschem"):
        path = Path(folder) / f"{cell}.{view}.spice"
        if path.is_file():
            first = path.read_text().splitlines()[0]
            if not first.startswith("* "):
                raise ValueError(f"{path}: the first line must say where the netlist came from")
            return Netlist(cell, path, view, first[2:].strip())
    raise FileNotFoundError(f"no netlist of {cell} in {folder}")


def input_nfet(path: Path, cell: str) -> tuple[float, float, int]:
    """Finger width, length and finger count of the nfet that CLKS switches between IN and OUT."""
    fingers = []
    for words in voltage_check.subcircuits(path)[cell].lines:
        positional = [word for word in words if "=" not in word]
        if positional[-1] != NFET or len(positional) != 6:
            continue
        drain, gate, source = positional[1:4]
        if gate == "CLKS" and {drain, source} == {"IN", "OUT"}:
            values = {key.lower(): extraction.number(value)
                      for key, value in (word.split("=", 1) for word in words if "=" in word)}
            fingers.append((values["w"], values["l"], int(values.get("m", 1) * values.get("nf", 1))))
    if not fingers:
        raise ValueError(f"{path}: no {NFET} from IN to OUT with its gate on CLKS")
    if len({(width, length) for width, length, _ in fingers}) > 1:
        raise ValueError(f"{path}: the input nfet's fingers differ in size")
    return fingers[0][0], fingers[0][1], sum(count for _, _, count in fingers)


def frequency_hz() -> float:
    return CYCLES / SAMPLES / (CLOCK.period_ns * 1e-9)


# Deck

def switch_lines(path: Path, cell: str, name: str, source: str, output: str) -> list[str]:
    nodes = {"CLKS": "clks", "CLKSB": "clksb", "IN": source, "OUT": output, "VDD": "vdd", "VSS": "0"}
    return [comparator.instance(path, cell, name, nodes), f"C{name[1:]} {output} 0 {LOAD_F:g}"]


def resistance_case(path: Path, cell: str) -> tuple[list[str], list[str]]:
    lines, nodes = [], []
    for index, level in enumerate(LEVELS_V):
        lines.append(f"Vr{index} r{index}_in 0 {level:g}")
        lines += switch_lines(path, cell, f"Xr{index}", f"r{index}_in", f"r{index}_out")
        # draws TEST_A out of OUT while CLKS is high and nothing while it is low
        lines.append(f"Gr{index} r{index}_out 0 clks 0 {TEST_A / VDD:.6g}")
        nodes += [f"r{index}_in", f"r{index}_out"]
    return lines, nodes


def sine_case(path: Path, cell: str) -> tuple[list[str], list[str]]:
    lines, nodes = [], []
    for index, amplitude in enumerate(AMPLITUDES):
        peak = amplitude * FULL_SCALE_V
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"Vs{index}{side} s{index}_in{side} 0 sin({VCM:g} {sign * peak:.6g} {frequency_hz():.9g})")
            lines += switch_lines(path, cell, f"Xs{index}{side}", f"s{index}_in{side}", f"s{index}_out{side}")
            nodes.append(f"s{index}_out{side}")
    return lines, nodes


def step_points(start: float, end: float) -> list[tuple[float, float]]:
    """A full-scale step in the hold phase before the first and the second measured tracking phase."""
    points = [(0.0, start)]
    for period in range(2):
        at = CLOCK.sample_ns(period) + CLOCK.hold_ns / 2
        points += [(at, points[-1][1]), (at + CLOCK.edge_ns, end if points[-1][1] == start else start)]
    return points


def step_case(path: Path, cell: str) -> tuple[list[str], list[str]]:
    lines, nodes = [], []
    for side, start, end in (("p", VCM - FULL_SCALE_V, VCM + FULL_SCALE_V),
                             ("n", VCM + FULL_SCALE_V, VCM - FULL_SCALE_V)):
        points = " ".join(f"{time:.4f}n {value:g}" for time, value in step_points(start, end))
        lines.append(f"Vt{side} t_in{side} 0 pwl({points})")
        lines += switch_lines(path, cell, f"Xt{side}", f"t_in{side}", f"t_out{side}")
        nodes += [f"t_in{side}", f"t_out{side}"]
    return lines, nodes


def deck(header: Path, switch: Netlist, full: bool = True) -> str:
    """Every case of one switch in one run; without full, the on-resistance alone over one period."""
    lines = [f"* switch study: {switch.cell} ({switch.view})", f".include {Path(header).resolve()}",
             f".include {switch.path.resolve()}", f".options {OPTIONS}", f"Vdd vdd 0 {VDD:g}"]
    lines += CLOCK.sources()
    saved = []
    for case in [resistance_case] + ([sine_case, step_case] if full else []):
        more, nodes = case(switch.path, switch.cell)
        lines += more
        saved += nodes
    lines += [".control", "set num_threads=1", f"save {' '.join(f'v({node})' for node in saved)}",
              transient(CLOCK.stop_ns(SAMPLES if full else 1)), "write switch_study.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures

def resistances(waves: waveforms.Waves) -> dict[float, float]:
    """On-resistance at each input level, in ohms."""
    at = (CLOCK.fall_ns(1) - READ_BEFORE_NS) * 1e-9
    found = {}
    for index, level in enumerate(LEVELS_V):
        drop = float(np.interp(at, waves.time, waves.voltage(f"r{index}_in") - waves.voltage(f"r{index}_out")))
        if not drop > 0:
            raise ValueError(f"no drop across the switch at {level:g} V: {drop:g} V")
        found[level] = drop / TEST_A
    return found


def held(waves: waveforms.Waves, positive: str, negative: str, count: int = SAMPLES) -> np.ndarray:
    """Differential held value of the first count measured samples."""
    times = np.array([CLOCK.sample_ns(period) + HOLD_READ_NS for period in range(1, count + 1)]) * 1e-9
    if times[-1] > waves.time[-1]:
        raise ValueError(f"the run ends at {waves.time[-1] * 1e9:.1f} ns, before sample {count}")
    return np.interp(times, waves.time, waves.voltage(positive) - waves.voltage(negative))


def harmonic_bin(order: int, cycles: int = CYCLES, samples: int = SAMPLES) -> int:
    """FFT bin of a harmonic after folding."""
    place = order * cycles % samples
    return min(place, samples - place)


def thd(values: np.ndarray, cycles: int = CYCLES) -> float:
    """THD of a coherently sampled sine in dBc, from harmonics 2 to 9."""
    values = np.asarray(values, dtype=float)
    samples = len(values)
    if samples < 16 or samples % 2 or math.gcd(cycles, samples) != 1 or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")
    if not np.all(np.isfinite(values)):
        raise ValueError("samples that are not finite")
    bins = {harmonic_bin(order, cycles, samples) for order in HARMONICS}
    if len(bins) < len(HARMONICS):
        raise ValueError(f"two harmonics of {cycles} cycles in {samples} samples fold into one bin")
    power = np.abs(np.fft.rfft(values)) ** 2
    if not power[cycles] > 0:
        raise ValueError("no fundamental")
    return float(10 * math.log10(sum(power[index] for index in bins) / power[cycles]))


def settled(time: np.ndarray, error: np.ndarray, start: float) -> float:
    """Time from start after which |error| stays within SETTLE_LSB; infinite if it never does."""
    outside = np.nonzero(np.abs(error) > SETTLE_LSB)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        return math.inf
    # the crossing between the last point outside and the first inside
    before, after = abs(error[last]), abs(error[last + 1])
    crossing = time[last] + (time[last + 1] - time[last]) * (before - SETTLE_LSB) / (before - after)
    return float(crossing - start)


def settling(waves: waveforms.Waves) -> tuple[float, float]:
    """Settling time after the CLKS rise and error at the CLKS fall, the worse of the two step directions."""
    times, errors = [], []
    for period in (1, 2):
        start = (CLOCK.rise_ns(period) + CLOCK.edge_ns / 2) * 1e-9
        end = CLOCK.fall_ns(period) * 1e-9
        inside = (waves.time >= start) & (waves.time <= end)
        if inside.sum() < 2:
            raise ValueError(f"no points in tracking phase {period}")
        error = ((waves.voltage("t_outp") - waves.voltage("t_outn"))
                 - (waves.voltage("t_inp") - waves.voltage("t_inn"))) / LSB_V
        times.append(settled(waves.time[inside], error[inside], start) * 1e9)
        errors.append(float(np.interp(end, waves.time, error)))
    return max(times), max(errors, key=abs)


def figures(waves: waveforms.Waves, full: bool = True) -> Result:
    if not full:
        return Result(resistances(waves), {}, math.nan, math.nan)
    distortion = {amplitude: thd(held(waves, f"s{index}_outp", f"s{index}_outn"))
                  for index, amplitude in enumerate(AMPLITUDES)}
    return Result(resistances(waves), distortion, *settling(waves))


def run(switch: Netlist, corner: Corner, folder: Path = BUILD, full: bool = True) -> Result:
    place = Path(folder) / f"{switch.cell}_{corner.name}"
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text("\n".join(spice.header_lines(corner)) + "\n")
    print(f"ngspice {switch.cell}_{corner.name} on the {switch.view} netlist"
          f"{'' if full else ', on-resistance only'}", flush=True)
    began = time.monotonic()
    command.ngspice(deck(header, switch, full), place, "switch_study")
    print(f"ngspice {switch.cell}_{corner.name} done after {time.monotonic() - began:.0f} s", flush=True)
    return figures(waveforms.read(place / "switch_study.raw"), full)


# Hand figure

def hand_resistance(width_um: float, length_um: float, gate_v: float, level_v: float,
                    process: str = "tt") -> float:
    """Triode resistance of one nfet finger at a small drain-source voltage, from its BSIM4 bin.

    The threshold is vth0 with the body effect of k1 (scaled by lpeb) and k2,
    the mobility u0 with the vertical-field terms of mobmod 0, and rdsw is in
    series. Temperature terms are left out, so the figure holds near tnom.
    """
    card = model_card(NFET, width_um, length_um, process)
    if card.get("mobmod", 0) != 0:
        raise ValueError(f"the {NFET} bin has mobmod {card['mobmod']:g}; the hand figure needs mobmod 0")
    thermal = 1.380649e-23 * (card["tnom"] + 273.15) / 1.602176634e-19
    surface = 0.4 + thermal * math.log(card["ndep"] / 1.45e10) + card.get("phin", 0.0)
    width = width_um * 1e-6 - 2 * card["wint"]
    length = length_um * 1e-6 - 2 * card["lint"]
    body = card["k1"] * (math.sqrt(surface + level_v) - math.sqrt(surface)) * math.sqrt(1 + card["lpeb"] / length)
    threshold = card["vth0"] + body - card["k2"] * level_v
    drive = gate_v - level_v - threshold
    if not drive > 0:
        raise ValueError(f"the nfet is off: gate {gate_v:g} V, source {level_v:g} V, threshold {threshold:.3f} V")
    oxide = card.get("epsrox", 3.9) * 8.854e-12 / card["toxe"]
    field = (gate_v - level_v + threshold) / card["toxe"]
    mobility = card["u0"] / (1 + (card["ua"] - card["uc"] * level_v) * field + card["ub"] * field ** 2)
    return length / (mobility * oxide * width * drive) + card.get("rdsw", 0.0) / (width * 1e6)


def hand_switch(switch: Netlist, level_v: float = LEVELS_V[0]) -> float:
    """The input nfet's fingers in parallel at a level where a transmission gate's pfet is off."""
    width, length, count = input_nfet(switch.path, switch.cell)
    return hand_resistance(width, length, VDD, level_v) / count


# Runs

@dataclass
class Study:
    """Every corner of one switch, the date of its runs and the netlist they ran on."""

    switch: Netlist
    date: str
    results: dict[str, Result]


def run_date(switch: Netlist, folder: Path = BUILD) -> str:
    """UTC date of the newest waveform file of a switch's runs."""
    stamps = [(Path(folder) / f"{switch.cell}_{corner.name}" / "switch_study.raw").stat().st_mtime
              for corner in CORNERS]
    return datetime.fromtimestamp(max(stamps), timezone.utc).date().isoformat()


def reread(switch: Netlist, corner: Corner, folder: Path = BUILD) -> Result:
    """Figures of an earlier run, whose deck must be the one that this code writes now."""
    place = Path(folder) / f"{switch.cell}_{corner.name}"
    written = place / "switch_study.cir"
    if not written.is_file() or written.read_text() != deck(place / "header.spice", switch):
        raise ValueError(f"{place} holds no run of the current deck; run the study without --reread")
    print(f"reading {place / 'switch_study.raw'}", flush=True)
    return figures(waveforms.read(place / "switch_study.raw"))


def simulate(cells: list[str], folder: Path = BUILD, again: bool = True, jobs: int = JOBS,
             runner=run) -> dict[str, Study]:
    """Every corner of the given switches, at most jobs runs at once, in the order of SWITCHES and CORNERS."""
    if not 1 <= jobs <= JOBS:
        raise ValueError(f"the study runs 1 to {JOBS} ngspice runs at once, not {jobs}")
    switches = {cell: netlist(cell) for cell in cells}
    step = runner if again else reread
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        pending = {(cell, corner.name): pool.submit(step, switch, corner, folder)
                   for cell, switch in switches.items() for corner in CORNERS}
        found = {cell: Study(switch, "", {corner.name: pending[cell, corner.name].result() for corner in CORNERS})
                 for cell, switch in switches.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    for study in found.values():
        study.date = run_date(study.switch, folder)
    return found


# Figures file

def result_data(result: Result) -> dict:
    return {"resistance_ohm": {f"{level:g}": value for level, value in result.resistance_ohm.items()},
            "thd_dbc": {f"{amplitude:g}": value for amplitude, value in result.thd_dbc.items()},
            "settle_ns": None if math.isinf(result.settle_ns) else result.settle_ns,
            "error_lsb": result.error_lsb}


def result_from(data: dict, where: str) -> Result:
    """A Result from its figures file entry; every level, amplitude and figure must be there."""
    try:
        resistance = {level: float(data["resistance_ohm"][f"{level:g}"]) for level in LEVELS_V}
        distortion = {amplitude: float(data["thd_dbc"][f"{amplitude:g}"]) for amplitude in AMPLITUDES}
        settle = math.inf if data["settle_ns"] is None else float(data["settle_ns"])
        error = float(data["error_lsb"])
    except (KeyError, TypeError, ValueError) as missing:
        raise ValueError(f"{where}: missing or garbled figure {missing}") from None
    if not all(math.isfinite(value) for value in [*resistance.values(), *distortion.values(), error]):
        raise ValueError(f"{where}: a figure that is not finite")
    return Result(resistance, distortion, settle, error)


def figures_data(record: dict[str, Study]) -> dict:
    return {"generated": GENERATED, "switches": {cell: {
        "netlist": str(study.switch.path.relative_to(ROOT)), "view": study.switch.view,
        "source": study.switch.source, "digest": study.switch.digest, "date": study.date,
        "runs": {f"{cell}_{name}": result_data(result) for name, result in study.results.items()}}
        for cell, study in record.items()}}


def save(record: dict[str, Study], path: Path = FIGURES) -> None:
    path.write_text(json.dumps(figures_data(record), indent=1) + "\n")


def load(cells: list[str], path: Path = FIGURES, folder: Path = CASES) -> dict[str, Study]:
    """The committed figures of the given switches, which must have been made on their netlists as they are."""
    if not cells:
        return {}
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"no readable figures file {path}: {error}") from None
    if not isinstance(data, dict) or next(iter(data), None) != "generated" or not isinstance(data.get("switches"), dict):
        raise ValueError(f"{path} is not a figures file of the switch study")
    found = {}
    for cell in cells:
        entry = data["switches"].get(cell)
        if not isinstance(entry, dict) or not isinstance(entry.get("runs"), dict):
            raise ValueError(f"{path} holds no figures of {cell}; run make switch-study")
        switch = netlist(cell, folder)
        if entry.get("digest") != switch.digest:
            raise ValueError(f"{path}: the figures of {cell} were made on another netlist than "
                             f"{switch.path.name}; rerun it with --switch {cell}")
        results = {}
        for corner in CORNERS:
            name = f"{cell}_{corner.name}"
            if name not in entry["runs"]:
                raise ValueError(f"{path}: no run {name}")
            results[corner.name] = result_from(entry["runs"][name], f"{path} {name}")
        found[cell] = Study(switch, str(entry.get("date", "")), results)
    return found


def collect(only: str | None = None, folder: Path = BUILD, again: bool = True, jobs: int = JOBS,
            path: Path = FIGURES, runner=run) -> dict[str, Study]:
    """Every switch's figures, rerunning only one switch when asked and reading the other's from the file."""
    if only is not None and only not in SWITCHES:
        raise ValueError(f"no switch {only}; the study knows {', '.join(SWITCHES)}")
    rerun = [cell for cell in SWITCHES if only in (None, cell)]
    kept = load([cell for cell in SWITCHES if cell not in rerun], path)
    fresh = simulate(rerun, folder, again, jobs, runner)
    return {cell: fresh[cell] if cell in fresh else kept[cell] for cell in SWITCHES}


# Budget and choice

def worst(values: dict[str, float], order: list[str]) -> tuple[str, float]:
    """Key and value of the largest; ties go to the key that comes first in order."""
    if not values:
        raise ValueError("nothing to compare")
    return max(sorted(values.items(), key=lambda item: order.index(item[0])), key=lambda item: item[1])


def worst_thd(results: dict[str, Result]) -> tuple[str, float]:
    """Corner and THD of the worst corner at the largest amplitude."""
    return worst({corner: result.thd_dbc[AMPLITUDES[-1]] for corner, result in results.items()},
                 [corner.name for corner in CORNERS])


def thd_failures(results: dict[str, Result]) -> list[str]:
    """Corners whose THD at the largest amplitude is above the budget."""
    return [name for name, result in results.items() if not result.thd_dbc[AMPLITUDES[-1]] <= BUDGET_DBC]


def settling_failures(results: dict[str, Result]) -> list[str]:
    """Corners where the step has not settled by the sampling instant, a whole tracking phase after the rise."""
    return [name for name, result in results.items() if not result.settle_ns <= CLOCK.track_ns]


def chosen(worsts: dict[str, tuple[str, float]]) -> tuple[str | None, str]:
    """The switch for the converter from each switch's worst THD, and the reason."""
    meeting = sorted((cell for cell, (_, value) in worsts.items() if value <= BUDGET_DBC),
                     key=lambda cell: (worsts[cell][1], cell))
    if not meeting:
        best = min(worsts, key=lambda cell: (worsts[cell][1], cell))
        return None, (f"Neither switch meets the budget. The better one, {best}, reaches "
                      f"{worsts[best][1]:.1f} dBc at {worsts[best][0]}.")
    pick = meeting[0]
    reason = (f"{pick} is chosen for the converter, because it meets the budget at every corner with "
              f"{worsts[pick][1]:.1f} dBc at worst ({pick}_{worsts[pick][0]})")
    others = [cell for cell in worsts if cell != pick]
    for cell in others:
        value = worsts[cell][1]
        verdict = "also meets it" if value <= BUDGET_DBC else "misses it"
        reason += f", while {cell} {verdict} with {value:.1f} dBc ({cell}_{worsts[cell][0]})"
    return pick, reason + "."


# Report

def shown(value: float, digits: int) -> str:
    return "not settled" if math.isinf(value) else f"{value:.{digits}f}"


def listed(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def design_text(record: dict[str, Study]) -> list[str]:
    return [
        "# Sampling switches (generated by `python3 -m hadtile.studies.switches`)", "",
        f"Each switch connects one converter input to the MSB node of one DAC side, {LOAD_F * 1e15:.1f} fF, while "
        f"CLKS is high, {CLOCK.track_ns:g} ns in every {CLOCK.period_ns:g} ns period (20 MS/s). The testbench "
        f"drives one switch a side, and the differential held value is what the converter sees. Every run starts "
        f"with CLKS low for {CLOCK.hold_ns:g} ns and one dummy conversion, so that a bootstrap capacitor is "
        f"charged, and is measured from the next tracking phase at {CLOCK.measure_ns:g} ns. The corners are those "
        f"of signoff: tt at 27 C, ss with cap high and ff with cap low, each at -20 and 85 C.", "",
        "A run is named SWITCH_CORNER, and its deck, log and waveforms are left in build/switch_study/SWITCH_CORNER/. "
        "Every figure below comes from the run named in its column or beside it, on the netlist and date given "
        "here.", ""] + table(
        ["Switch", "Netlist", "View", "From", "SHA-256 (first 12)", "Runs on"],
        [[cell, str(study.switch.path.relative_to(ROOT)), study.switch.view, study.switch.source,
          study.switch.digest, study.date] for cell, study in record.items()]) + [""]


def choice_text(record: dict[str, Study]) -> list[str]:
    worsts = {cell: worst_thd(study.results) for cell, study in record.items()}
    _, reason = chosen(worsts)
    rows, failures = [], []
    for cell, study in record.items():
        corner, value = worsts[cell]
        slowest = worst({name: result.settle_ns for name, result in study.results.items()}, list(study.results))
        thd_failed, settling_failed = thd_failures(study.results), settling_failures(study.results)
        rows.append([cell, f"THD at {AMPLITUDES[-1]:g} FS, {BUDGET_DBC:g} dBc or less",
                     f"{value:.1f} dBc ({cell}_{corner})",
                     listed([f"{cell}_{name}" for name in thd_failed]) if thd_failed else "none"])
        rows.append([cell, f"Settled to {SETTLE_LSB:g} LSB within the {CLOCK.track_ns:g} ns track",
                     f"{shown(slowest[1], 2)} ns ({cell}_{slowest[0]})",
                     listed([f"{cell}_{name}" for name in settling_failed]) if settling_failed else "none"])
        for row, failed in (("THD row", thd_failed), ("settling row", settling_failed)):
            if failed:
                failures.append(f"{cell} fails the {row} at {listed(failed)}.")
    verdict = " ".join(failures) if failures else "Both switches meet every row of the budget."
    return (["## Choice", "",
             f"The budget is a THD of {BUDGET_DBC:g} dBc or less at {frequency_hz() / 1e6:.2f} MHz and "
             f"{AMPLITUDES[-1]:g} of full scale, and a full-scale step settled to {SETTLE_LSB:g} LSB by the end of "
             f"tracking, at every corner. {reason} {verdict}", ""]
            + table(["Switch", "Budget row", "Worst (run)", "Fails in"], rows) + [""])


def switch_text(cell: str, study: Study) -> list[str]:
    results = study.results
    runs = [f"{cell}_{name}" for name in results]
    rows = [[f"On-resistance at {level:g} V (ohm)"] + [f"{result.resistance_ohm[level]:.0f}"
                                                       for result in results.values()] for level in LEVELS_V]
    rows += [[f"THD at {amplitude:g} FS (dBc)"] + [f"{result.thd_dbc[amplitude]:.1f}" for result in results.values()]
             for amplitude in AMPLITUDES]
    rows.append([f"Full-scale step, settled to {SETTLE_LSB:g} LSB (ns)"]
                + [shown(result.settle_ns, 2) for result in results.values()])
    rows.append(["Error at the end of tracking (LSB)"] + [f"{result.error_lsb:+.1e}" for result in results.values()])
    return [f"## {cell}", "", f"These runs used {study.switch.path.relative_to(ROOT)} ({study.switch.view}) "
            f"on {study.date}.", ""] + table(["Figure"] + runs, rows) + [""]


def method_text(record: dict[str, Study]) -> list[str]:
    study = record[SWITCHES[0]]
    switch = study.switch
    width, length, count = input_nfet(switch.path, switch.cell)
    simulated = study.results[CORNERS[0].name].resistance_ohm[LEVELS_V[0]]
    hand = hand_switch(switch)
    return [
        "## Method", "",
        f"The on-resistance is the drop across the switch while a {TEST_A * 1e6:g} uA test current is drawn from "
        f"OUT, read {READ_BEFORE_NS:g} ns before CLKS falls, with the input held at each level. The THD comes from "
        f"a coherent FFT (numpy) of {SAMPLES} held samples of a {CYCLES}-cycle sine, each read "
        f"{HOLD_READ_NS:g} ns after the sampling instant, with harmonics 2 to 9 folded into their bins. The step "
        f"goes from {-2 * FULL_SCALE_V:.2f} V to {2 * FULL_SCALE_V:+.2f} V differential in the hold phase, and "
        f"back in the next one. Its settling time runs from the 50 % point of the CLKS rise to the last time the "
        f"differential output is more than {SETTLE_LSB:g} LSB ({SETTLE_LSB * LSB_V * 1e3:.2f} mV) from the input, "
        f"and its error is read as CLKS starts to fall. The worse direction is given. ngspice runs with "
        f"{OPTIONS}. With an ideal sampler in place of the switch the same deck gives a THD below "
        f"{FLOOR_DBC:g} dBc (tests/test_switch_study.py).", "",
        f"At {LEVELS_V[0]:g} V the pfet of {switch.cell} is off, so its {count} nfet fingers of "
        f"{width:g}/{length:g} um carry the current alone. The hand figure from the BSIM4 bin of {NFET} at tt "
        f"(vth0 with the body effect, u0 with its vertical-field terms, and rdsw) is "
        f"{hand:.1f} ohm, against {simulated:.1f} ohm in run {switch.cell}_tt. The tests hold the two within "
        f"30 %.", ""]


def rerun_text() -> list[str]:
    return [
        "## Rerunning", "",
        "When both switches change, run `make switch-study-fixtures` to extract them into tests/cases/switches/, "
        "each with a first line that says where it came from. Then run `make switch-study`, which reruns every "
        f"corner of both switches, {JOBS} ngspice runs at a time, and rewrites tests/cases/switches/figures.json "
        "and this report. Commit the netlists, the figures file and the report together.", "",
        "When one switch changes, for example after the bootstrap_switch is redrawn, renew its netlist alone "
        "with `make switch-study-fixtures STUDY_SWITCHES=bootstrap_switch` and run "
        "`python3 -m hadtile.studies.switches --switch bootstrap_switch`. The other switch's figures are then read "
        "from tests/cases/switches/figures.json, and the study refuses to keep them if that switch's netlist "
        "file has changed in any byte since they were made. To rewrite the figures and the report from the waveforms of the last runs in build/switch_study/ without ngspice, "
        "add `--reread`.", ""]


def render(record: dict[str, Study]) -> str:
    lines = design_text(record) + choice_text(record)
    for cell, study in record.items():
        lines += switch_text(cell, study)
    lines += method_text(record) + rerun_text()
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="On-resistance, THD and settling of the sampling switches")
    parser.add_argument("--switch", choices=SWITCHES,
                        help="rerun this switch alone and keep the other's figures from the figures file")
    parser.add_argument("--reread", action="store_true",
                        help="read the figures from the waveforms of the last runs in build/switch_study/")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, 1 to {JOBS}")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        record = collect(arguments.switch, again=not arguments.reread, jobs=arguments.jobs)
        text = render(record)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"switch_study: {error}", file=sys.stderr)
        return 1
    save(record)
    REPORT.write_text(text)
    print(f"wrote {FIGURES.relative_to(ROOT)} and {REPORT.relative_to(ROOT)} after {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
