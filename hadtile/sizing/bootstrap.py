"""Bootstrapped switch on its schematic"""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hadtile import schematics
from hadtile.kit import model_card
from hadtile.markdown import relative, table
from hadtile.sizing.junction import DIFFUSION_UM, Switch, drain_capacitance
from hadtile.spice import SS_COLD, TT, Corner, fet_header

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "doc" / "bootstrap_sizing.md"
NETLIST = ROOT / schematics.BUILD / "bootstrap_switch.spice"
BUILD = Path("build") / "bootstrap"
CELL = "bootstrap_switch"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

CORNERS = (TT, SS_COLD, Corner("ss_hot", "ss", "high", 85.0),
           Corner("ff_cold", "ff", "low", -20.0), Corner("ff_hot", "ff", "low", 85.0))

# Device limits: any two terminals, and a junction forward
TERMINAL_LIMIT_V = 1.98
FORWARD_LIMIT_V = 0.3

# Bench: CLKS low for 45 ns, then high for 5 ns, every 50 ns; 50 ps edges.
# The first track phase fills the empty capacitor, so figures come from the later ones.
VDD = 1.8
PERIOD_NS = 50.0
TRACK_NS = 5.0
EDGE_NS = 0.05
PERIODS = 3
STEP_PS = 2
LOAD_F = 176.9e-15
LOW_V, HIGH_V = 0.09, 1.71  # full scale of one side
SINE_AMPLITUDE_V = 0.9 * (HIGH_V - LOW_V) / 2
SINE_HZ = 6e6
STEP_AT_NS = 70.0
CASES = {
    "in_0v": "DC 0",
    "in_1v8": "DC 1.8",
    "sine": f"SIN(0.9 {SINE_AMPLITUDE_V:.4g} {SINE_HZ:g})",
    "step_up": f"PWL(0 {LOW_V} {STEP_AT_NS}n {LOW_V} {STEP_AT_NS + 0.1:g}n {HIGH_V})",
    "step_down": f"PWL(0 {HIGH_V} {STEP_AT_NS}n {HIGH_V} {STEP_AT_NS + 0.1:g}n {LOW_V})",
}

# Settling and distortion: 32 coherent samples of a sine, 9 cycles, read 1 ns after each falling edge
SAMPLES = 32
CYCLES = 9
LSB_V = 12.7e-3
SETTLE_LSB = 0.25
THD_LIMIT_DBC = -55.0

PORTS = ("CLKS", "CLKSB", "IN", "OUT", "VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width_um: float
    length_um: float
    fingers: int


@dataclass(frozen=True)
class Stress:
    gate_source: float
    gate_drain: float
    drain_source: float
    forward: float

    @property
    def terminals(self) -> float:
        return max(self.gate_source, self.gate_drain, self.drain_source)


# Netlist

def subcircuit(text: str) -> tuple[list[str], list[Device]]:
    """The lines of the switch's subcircuit and its devices.

    Magic's extraction names internal nets in lower case and adds wiring
    capacitors, so net names are taken in upper case and C lines are kept.
    """
    text = text.replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {CELL}")
    if tuple(match.group(1).split()) != PORTS:
        raise ValueError(f"{CELL} ports are {match.group(1).split()}, not {list(PORTS)}")
    found, kept = [], []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() == "C" and len(words) >= 4:
            kept.append(" ".join([words[0], words[1].upper(), words[2].upper()] + words[3:]))
            continue
        if len(words) < 6 or words[5] not in (NFET, PFET):
            raise ValueError(f"unexpected line in {CELL}: {line}")
        terminals = [net.upper() for net in words[1:5]]
        values = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
        found.append(Device(words[0].removeprefix("X"), "nfet" if words[5] == NFET else "pfet", *terminals,
                            float(values["w"]), float(values["l"]), int(values.get("m", 1))))
        kept.append(" ".join([words[0]] + terminals + words[5:]))
    if not found:
        raise ValueError(f"{CELL} holds no device")
    return [f".subckt {CELL} {' '.join(PORTS)}"] + kept + [f".ends {CELL}"], found


def nets(devices: list[Device]) -> list[str]:
    return list(dict.fromkeys(net for device in devices
                              for net in (device.drain, device.gate, device.source, device.body)))


# Bench

def clocks() -> list[str]:
    delay = PERIOD_NS - TRACK_NS - EDGE_NS
    shape = f"{delay:g}n {EDGE_NS:g}n {EDGE_NS:g}n {TRACK_NS - EDGE_NS:g}n {PERIOD_NS:g}n"
    return [f"Vclks CLKS 0 PULSE(0 {VDD} {shape})", f"Vclksb CLKSB 0 PULSE({VDD} 0 {shape})"]


def deck(lines: list[str], devices: list[Device], corner: Corner, source: str, stop_ns: float, name: str) -> str:
    probes = [f"v({net})" if net in PORTS else f"v(x1.{net})" for net in nets(devices) if net != "VSS"]
    body = [f"* {name} at {corner.name}"] + fet_header(corner) + lines + clocks() + [
        f"Vin IN 0 {source}", f"Vdd VDD 0 {VDD}", "Vss VSS 0 0", f"Cload OUT 0 {LOAD_F:g}",
        f"X1 {' '.join(PORTS)} {CELL}",
        ".control", "set num_threads=1", "option klu", f"tran {STEP_PS}p {stop_ns:g}n",
        f"wrdata {name}.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(body) + "\n"


def read_waves(path: Path, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and every probe of a wrdata file; a short or garbled file is an error."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise RuntimeError(f"{path}: {data.shape[1]} columns for {len(names)} probes")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: a value is not finite")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    waves["VSS"] = np.zeros(data.shape[0])
    return data[:, 0], waves


def simulate(lines: list[str], devices: list[Device], corner: Corner, case: str, source: str,
             stop_ns: float = PERIODS * PERIOD_NS) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    name = f"{case}_{corner.name}"
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cir").write_text(deck(lines, devices, corner, source, stop_ns, name))
    (folder / f"{name}.dat").unlink(missing_ok=True)
    print(f"ngspice {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {folder / name}.log")
    return read_waves(folder / f"{name}.dat", [net for net in nets(devices) if net != "VSS"])


# Device voltages

def stress(device: Device, waves: dict[str, np.ndarray]) -> Stress:
    """The largest magnitude of each terminal pair, and the largest forward bias of a junction."""
    drain, gate, source, body = (waves[net] for net in (device.drain, device.gate, device.source, device.body))
    # an nfet's junctions open when the body rises above drain or source, a pfet's when they rise above it
    if device.model == "nfet":
        forward = max(np.max(body - drain), np.max(body - source))
    else:
        forward = max(np.max(drain - body), np.max(source - body))
    return Stress(float(np.max(np.abs(gate - source))), float(np.max(np.abs(gate - drain))),
                  float(np.max(np.abs(drain - source))), float(forward))


def worst(stresses: dict[str, Stress]) -> tuple[str, float, str, float]:
    """The device with the largest terminal voltage and the one with the largest forward bias."""
    if not stresses:
        raise ValueError("no device to judge")
    terminals = max(stresses, key=lambda name: stresses[name].terminals)
    forward = max(stresses, key=lambda name: stresses[name].forward)
    return terminals, stresses[terminals].terminals, forward, stresses[forward].forward


def violations(stresses: dict[str, Stress]) -> list[str]:
    found = []
    for name, value in stresses.items():
        if value.terminals > TERMINAL_LIMIT_V:
            found.append(f"{name} {value.terminals:.3f} V between terminals")
        if value.forward > FORWARD_LIMIT_V:
            found.append(f"{name} junction forward by {value.forward:.3f} V")
    return found


# Figures of a run

def at(time: np.ndarray, wave: np.ndarray, seconds: float) -> float:
    return float(np.interp(seconds, time, wave))


def overdrive(time: np.ndarray, waves: dict[str, np.ndarray]) -> float:
    """GATE - IN just before the last track phase ends."""
    end = PERIODS * PERIOD_NS * 1e-9 - 2 * EDGE_NS * 1e-9
    return at(time, waves["GATE"] - waves["IN"], end)


def settling_error(time: np.ndarray, waves: dict[str, np.ndarray], target: float) -> float:
    """OUT less the input just before the track phase after the step ends."""
    end = PERIODS * PERIOD_NS * 1e-9 - PERIOD_NS * 1e-9 - 2 * EDGE_NS * 1e-9
    return at(time, waves["OUT"], end) - target


def thd_dbc(samples: np.ndarray, cycles: int = CYCLES) -> float:
    """Harmonics 2 to 5 against the fundamental of coherent samples."""
    count = len(samples)
    if count < 8 or not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{count} samples of {cycles} cycles are not coherent")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    bins = [min(h * cycles % count, count - h * cycles % count) for h in range(2, 6)]
    return float(20 * np.log10(math.sqrt(sum(spectrum[index] ** 2 for index in bins)) / spectrum[cycles]))


def sampled(time: np.ndarray, waves: dict[str, np.ndarray], count: int) -> np.ndarray:
    """OUT 1 ns after each falling edge of CLKS, from the second one on."""
    return np.array([at(time, waves["OUT"], ((index + 2) * PERIOD_NS + 1.0) * 1e-9) for index in range(count)])


# Charge sharing by hand

def oxide(model: str, width_um: float, length_um: float) -> tuple[float, dict]:
    card = model_card(model, width_um, length_um, "tt")
    return card["epsrox"] * 8.8541878128e-12 / card["toxe"], card


def channel_f(device: Device) -> float:
    """Gate to channel capacitance of all fingers."""
    cox, card = oxide(PFET if device.model == "pfet" else NFET, device.width_um, device.length_um)
    return device.fingers * cox * device.width_um * 1e-6 * (device.length_um * 1e-6 - 2 * card["dlc"])


def gate_f(device: Device) -> float:
    """Channel and both overlaps with their fringes."""
    _, card = oxide(PFET if device.model == "pfet" else NFET, device.width_um, device.length_um)
    edges = 2 * (card["cgso"] + card["cf"]) * device.width_um * 1e-6 * device.fingers
    return channel_f(device) + edges


def junction_f(device: Device) -> float:
    model = PFET if device.model == "pfet" else NFET
    switch = Switch(device.width_um, device.length_um, DIFFUSION_UM * device.width_um,
                           2 * (device.width_um + DIFFUSION_UM), model)
    return device.fingers * drain_capacitance(switch, VDD / 2)["total"]


def hand_charge_sharing(devices: list[Device]) -> dict[str, float]:
    """Boost and gate-node capacitance, and the overdrive with IN at 0 V.

    The boost capacitor is the channel of the device with its gate on TOP and
    both ends on BOTTOM. The gate node takes every gate on GATE and every
    diffusion on GATE. The diode from GATE lifts UPPER to one threshold
    (the card's vth0) below GATE, so the diffusions on UPPER draw their share
    of the charge from GATE too.
    """
    boost = [device for device in devices if device.gate == "TOP" and device.drain == device.source == "BOTTOM"]
    diode = [device for device in devices if device.drain == device.gate == "GATE"]
    if len(boost) != 1 or len(diode) != 1:
        raise ValueError("the switch needs one boost capacitor from TOP to BOTTOM and one diode from GATE")
    capacitor = channel_f(boost[0])
    gates = sum(gate_f(device) for device in devices if device.gate == "GATE")
    diffusions = sum(junction_f(device) for device in devices
                     for net in (device.drain, device.source) if net == "GATE")
    threshold = oxide(NFET, diode[0].width_um, diode[0].length_um)[1]["vth0"]
    upper = sum(junction_f(device) for device in devices
                for net in (device.drain, device.source) if net == diode[0].source)
    load = gates + diffusions + upper * (1 - threshold / VDD)
    return {"boost_f": capacitor, "gate_f": load, "overdrive_v": VDD * capacitor / (capacitor + load),
            "loss_v": VDD * load / (capacitor + load)}


# Runs

def voltage_run(lines: list[str], devices: list[Device], corner: Corner, case: str) -> dict:
    time, waves = simulate(lines, devices, corner, case, CASES[case])
    stresses = {device.name: stress(device, waves) for device in devices}
    terminal_device, terminal_v, forward_device, forward_v = worst(stresses)
    result = {"corner": corner.name, "case": case, "terminal_device": terminal_device, "terminal_v": terminal_v,
              "forward_device": forward_device, "forward_v": forward_v, "violations": violations(stresses),
              "overdrive_v": overdrive(time, waves), "gate_v": float(np.max(waves["GATE"]))}
    if case == "step_up":
        result["settling_lsb"] = settling_error(time, waves, HIGH_V) / LSB_V
    return result


def distortion_run(lines: list[str], devices: list[Device], corner: Corner) -> dict:
    frequency = CYCLES / SAMPLES / (PERIOD_NS * 1e-9)
    source = f"SIN(0.9 {SINE_AMPLITUDE_V:.4g} {frequency:g})"
    time, waves = simulate(lines, devices, corner, "thd", source, (SAMPLES + 2) * PERIOD_NS)
    return {"corner": corner.name, "thd_dbc": thd_dbc(sampled(time, waves, SAMPLES)), "frequency_hz": frequency}


def run_all(netlist: Path = NETLIST, threads: int = 2) -> dict:
    """Every corner and case on a netlist; the hand figures always come from the schematic's."""
    lines, devices = subcircuit(Path(netlist).read_text())
    jobs = [(corner, case) for corner in CORNERS for case in CASES]
    with ThreadPoolExecutor(threads) as pool:
        voltages = list(pool.map(lambda job: voltage_run(lines, devices, *job), jobs))
        distortion = list(pool.map(lambda corner: distortion_run(lines, devices, corner), CORNERS))
    return {"devices": devices, "voltages": voltages, "distortion": distortion, "netlist": Path(netlist),
            "hand": hand_charge_sharing(subcircuit(NETLIST.read_text())[1])}


# Report

def render(found: dict) -> str:
    voltages, hand = found["voltages"], found["hand"]
    simulated = next(run for run in voltages if run["corner"] == TT.name and run["case"] == "in_0v")
    loss = VDD - simulated["overdrive_v"]
    lines = [
        "# Bootstrapped switch sizing (generated by `python3 -m hadtile.sizing.bootstrap`)", "",
        f"This report is written from {relative(found['netlist'])}, and from the sky130A models under $PDK_ROOT. "
        "The schematic's netlist is the one that xschem writes from xschem/bootstrap_switch.sch. Do not edit "
        "the report by hand. Rerun the generator after every change to the schematic, and commit the result "
        "with the change.", "",
        f"Each run drives CLKS low for {PERIOD_NS - TRACK_NS:g} ns and high for {TRACK_NS:g} ns, {PERIODS} periods, "
        f"with {EDGE_NS * 1e3:g} ps edges and CLKSB its complement, into {LOAD_F * 1e15:.1f} fF on OUT. "
        f"The sine is {SINE_AMPLITUDE_V:.3f} V around 0.9 V at {SINE_HZ / 1e6:g} MHz, and the steps go between "
        f"{LOW_V} and {HIGH_V} V at {STEP_AT_NS:g} ns, in the hold phase. The limits are {TERMINAL_LIMIT_V} V "
        f"between any two of gate, drain and source and {FORWARD_LIMIT_V} V forward on a junction.", "",
        "## Device voltages", "",
    ]
    rows = [[run["corner"], run["case"], f"{run['terminal_device']} {run['terminal_v']:.3f}",
             f"{run['forward_device']} {run['forward_v']:.3f}", f"{run['gate_v']:.3f}", f"{run['overdrive_v']:.3f}",
             "none" if not run["violations"] else "; ".join(run["violations"])] for run in voltages]
    lines += table(["Corner", "Case", "Largest terminal V", "Largest forward V", "GATE peak (V)",
                    "GATE - IN (V)", "Over a limit"], rows)
    settling = [run for run in voltages if "settling_lsb" in run]
    lines += ["", "## Settling and distortion", "",
              f"The settling error is OUT less {HIGH_V} V at the end of the track phase after the step_up case's "
              f"step. The distortion comes from {SAMPLES} samples of {CYCLES} cycles "
              f"({found['distortion'][0]['frequency_hz'] / 1e6:.3f} MHz), read 1 ns after each falling edge, "
              f"harmonics 2 to 5, against {THD_LIMIT_DBC:g} dBc.", ""]
    rows = [[run["corner"], f"{step['settling_lsb']:+.4f}", f"{run['thd_dbc']:.1f}"]
            for run, step in zip(found["distortion"], settling)]
    lines += table(["Corner", "Settling error (LSB)", "THD (dBc)"], rows)
    lines += ["", "## Charge sharing", "",
              "With IN at 0 V the boost capacitor, charged to VDD while CLKS is low, shares its charge with the "
              "gate node, so the overdrive is VDD x Cb / (Cb + Cg).", ""]
    lines += table(["Figure", "Hand", "ngspice, tt, in_0v"], [
        ["Cb, channel of M2", f"{hand['boost_f'] * 1e15:.1f} fF", ""],
        ["Cg, gates and diffusions on GATE, and UPPER's share", f"{hand['gate_f'] * 1e15:.1f} fF", ""],
        ["GATE - IN", f"{hand['overdrive_v']:.3f} V", f"{simulated['overdrive_v']:.3f} V"],
        ["Loss against VDD", f"{hand['loss_v'] * 1e3:.1f} mV", f"{loss * 1e3:.1f} mV"],
    ])
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Device voltages, settling and distortion of the bootstrapped switch")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    found = run_all(args.netlist)
    args.report.write_text(render(found))
    print(f"report: {args.report}")
    failed = [f"{run['corner']} {run['case']}: {problem}" for run in found["voltages"] for problem in run["violations"]]
    failed += [f"{run['corner']}: THD {run['thd_dbc']:.1f} dBc" for run in found["distortion"]
               if run["thd_dbc"] > THD_LIMIT_DBC]
    failed += [f"{run['corner']}: settling {run['settling_lsb']:+.3f} LSB" for run in found["voltages"]
               if abs(run.get("settling_lsb", 0.0)) > SETTLE_LSB]
    for line in failed:
        print(f"FAIL {line}")
    print(f"bootstrap sizing: {len(found['voltages'])} voltage runs, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
