"""SAR logic hand figures"""

from __future__ import annotations

import math
from dataclasses import dataclass

from hadtile import spice
from hadtile.kit import model_card
from hadtile.sizing.junction import Switch, drain_capacitance
from hadtile.spice import VDD, Bench, Corner, result_line

EPSILON_0 = 8.8541878128e-12
DIFFUSION_UM = 0.29
FANOUT = 4
PLATE_LOAD_F = 40e-15
TRIODE_V = 0.05
SWEEP_STEP_V = 0.01


@dataclass(frozen=True)
class Inverter:
    """Widths of an inverter's nfet and pfet, both at the minimum length."""

    name: str
    nfet_um: float
    pfet_um: float
    length_um: float = 0.15


# Widths as drawn in xschem/inverter_x1.sch and xschem/plate_driver.sch
INVERTER_X1 = Inverter("inverter_x1", 0.42, 0.84)
PLATE_DRIVER = Inverter("plate_driver", 0.42, 1.26)


# On-resistance

def resistance_bench(cell: Inverter) -> Bench:
    """Each device fully on: the mean of V/I as its drain swings from the rail to mid-rail, and V/I at 50 mV."""
    tag = cell.name
    netlist = [f"V{tag}_vdd {tag}_vdd 0 {VDD:g}", f"V{tag}_n {tag}_dn 0 {VDD:g}", f"V{tag}_p {tag}_dp 0 0",
               f"X{tag}_n {tag}_dn {tag}_vdd 0 0 sky130_fd_pr__nfet_01v8 W={cell.nfet_um:g} L={cell.length_um:g}",
               f"X{tag}_p {tag}_dp 0 {tag}_vdd {tag}_vdd sky130_fd_pr__pfet_01v8 W={cell.pfet_um:g} "
               f"L={cell.length_um:g}"]
    # each figure is printed before its plot is dropped
    control = [f"dc V{tag}_n {VDD / 2:g} {VDD:g} {SWEEP_STEP_V:g}",
               f"let {tag}_nswitch = mean(v({tag}_dn) / abs(i(V{tag}_n)))",
               result_line(f"{tag}_nswitch", f"{tag}_nswitch"),
               "destroy all",
               f"dc V{tag}_p 0 {VDD / 2:g} {SWEEP_STEP_V:g}",
               f"let {tag}_pswitch = mean(({VDD:g} - v({tag}_dp)) / abs(i(V{tag}_p)))",
               result_line(f"{tag}_pswitch", f"{tag}_pswitch"), "destroy all",
               f"alter V{tag}_n dc = {TRIODE_V:g}", f"alter V{tag}_p dc = {VDD - TRIODE_V:g}", "op",
               f"let {tag}_ntriode = {TRIODE_V:g} / abs(i(V{tag}_n))", result_line(f"{tag}_ntriode", f"{tag}_ntriode"),
               f"let {tag}_ptriode = {TRIODE_V:g} / abs(i(V{tag}_p))", result_line(f"{tag}_ptriode", f"{tag}_ptriode"),
               "destroy all", f"alter V{tag}_n dc = {VDD:g}", f"alter V{tag}_p dc = 0"]
    keys = [f"{tag}_{kind}" for kind in ("nswitch", "pswitch", "ntriode", "ptriode")]
    return Bench(f"on-resistance of {tag}", netlist, control, keys)


def resistances(corner: Corner) -> dict[str, dict[str, float]]:
    """Switching and triode resistance of each device of both cells, in ohm."""
    cells = (INVERTER_X1, PLATE_DRIVER)
    found = spice.run_ngspice(f"logic_resistance_{corner.name}", corner, [resistance_bench(cell) for cell in cells],
                              spice.header_lines)
    return {cell.name: {kind: found[f"{cell.name}_{kind}"] for kind in ("nswitch", "pswitch", "ntriode", "ptriode")}
            for cell in cells}


# Capacitance

def device(kind: str, width_um: float, length_um: float) -> Switch:
    area = width_um * DIFFUSION_UM
    return Switch(width_um, length_um, area, 2 * (width_um + DIFFUSION_UM), f"sky130_fd_pr__{kind}_01v8")


def gate_capacitance(kind: str, width_um: float, length_um: float, process: str) -> float:
    """The channel at Cox W L, both overlaps and fringes, and the drain overlap again for the Miller effect."""
    card = model_card(f"sky130_fd_pr__{kind}_01v8", width_um, length_um, process)
    width = width_um * 1e-6 - 2 * card.get("dwc", 0.0)
    length = length_um * 1e-6 - 2 * card.get("dlc", 0.0)
    oxide = card["epsrox"] * EPSILON_0 / card["toxe"]
    overlap = card["cgso"] + 2 * card["cgdo"] + 2 * card.get("cf", 0.0)
    return oxide * width * length + overlap * width


def input_capacitance(cell: Inverter, process: str) -> float:
    return (gate_capacitance("nfet", cell.nfet_um, cell.length_um, process)
            + gate_capacitance("pfet", cell.pfet_um, cell.length_um, process))


def drain_load(cell: Inverter, corner: Corner) -> float:
    """Both drain junctions at half the rail, with their gate overlaps counted twice for the Miller effect."""
    total = 0.0
    for kind, width in (("nfet", cell.nfet_um), ("pfet", cell.pfet_um)):
        parts = drain_capacitance(device(kind, width, cell.length_um), VDD / 2, corner.process, corner.celsius)
        total += parts["total"] + parts["overlap"]
    return total


# Hand figures

def figures(corner: Corner = spice.SS_COLD) -> dict[str, float]:
    """Inverter delays into a fanout of four and the plate driver's time constant into 40 fF."""
    found = resistances(corner)
    inverter = found[INVERTER_X1.name]
    driver = found[PLATE_DRIVER.name]
    fanout = FANOUT * input_capacitance(INVERTER_X1, corner.process)
    load = fanout + drain_load(INVERTER_X1, corner)
    plate = PLATE_LOAD_F + drain_load(PLATE_DRIVER, corner)
    return {"inverter_load_ff": load * 1e15,
            "inverter_input_ff": input_capacitance(INVERTER_X1, corner.process) * 1e15,
            "inverter_nfet_ohm": inverter["nswitch"],
            "inverter_pfet_ohm": inverter["pswitch"],
            "inverter_fall_ps": math.log(2) * inverter["nswitch"] * load * 1e12,
            "inverter_rise_ps": math.log(2) * inverter["pswitch"] * load * 1e12,
            "driver_load_ff": plate * 1e15,
            "driver_nfet_ohm": driver["ntriode"],
            "driver_pfet_ohm": driver["ptriode"],
            "driver_tau_ns": max(driver["ntriode"], driver["ptriode"]) * plate * 1e9}


def main() -> int:
    for key, value in figures().items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
