"""Capacitor DAC hand sizing"""

from __future__ import annotations

import argparse
import functools
import math
import sys
from pathlib import Path

from hadtile import extraction
from hadtile.benches.sar import SUB_ARRAY_RATIO, sar_dnl, side_nets
from hadtile.kit import mim_mismatch
from hadtile.primitives import capacitors
from hadtile.sizing.capacitor_report import render
from hadtile.sizing.junction import Switch, drain_capacitance
from hadtile.sizing.mismatch import (CARRY_CODES, MISMATCH_BUDGET_LSB, UNIT_UM, dnl_sigma, monte_carlo_dnl,
                                     simulated_units, unit_moves, unit_sigma, width_moves, within_budget)
from hadtile.sizing.network import (DEVICE_LIMIT_V, RESET_NS, RESET_SWITCH, Network, bridge_figures,
                                    bridge_node_capacitance, msb_node_capacitance, network, reset_switch,
                                    residual_limit, residual_peak, side_model, sides_of, single_unit_ratio,
                                    worst, worst_bridge_dnl)
from hadtile.sizing.wiring import (UNIT_NETLIST, extracted_wiring_by_bit, fringe_experiment, hand_wiring_by_bit,
                                   spread_figures, unit_wiring)
from hadtile.spice import (BOLTZMANN, DAC_NETLIST, FF_HOT, LSB_V, NOISE_KELVIN, SS_COLD, TT, VCM, VDD, Bench, Corner,
                           result_line, run_ngspice)

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "doc" / "capacitor_sizing.md"

RATIO_CORNERS = (TT, SS_COLD, FF_HOT)


# Reset switch

def drain_bench(switch: Switch, drain_v: float) -> Bench:
    device = "m.xdr.m" + switch.model
    return Bench(
        "drain capacitance",
        [f"Vdr_drain dr_d 0 {drain_v:g}", f"Vdr_source dr_s 0 {drain_v:g}",
         switch.instance("Xdr", "dr_d", "0", "dr_s", "0")],
        ["op", f"let drain_c = @{device}[capbd] + @{device}[cgdo] + @{device}[cdd]",
         result_line("drain_c", "drain_c")],
        ["drain_c"],
    )


# kT/C noise

def ktc_noise(capacitance: float, kelvin: float = NOISE_KELVIN) -> dict[str, float]:
    single = math.sqrt(BOLTZMANN * kelvin / capacitance)
    return {"side_v": single, "differential_v": math.sqrt(2) * single,
            "differential_lsb": math.sqrt(2) * single / LSB_V}


NOISE_BAND = "dec 20 1k 10T"


def noise_bench(capacitance: float, switch: Switch = RESET_SWITCH) -> Bench:
    return Bench(
        "kT/C",
        [f"Vnz_in nz_in 0 dc {VCM:g} ac 1", f"Vnz_gate nz_gate 0 {VDD:g}",
         switch.instance("Xnz", "nz_top", "nz_gate", "nz_in", "0"), f"Cnz nz_top 0 {capacitance:.6e}",
         f"Vnr_in nr_in 0 dc {VCM:g} ac 1", "Rnr nr_top nr_in 1k", f"Cnr nr_top 0 {capacitance:.6e}"],
        [f"noise v(nz_top) Vnz_in {NOISE_BAND}", result_line("noise_switch", "onoise_total"),
         f"noise v(nr_top) Vnr_in {NOISE_BAND}", result_line("noise_resistor", "onoise_total")],
        ["noise_switch", "noise_resistor"],
    )


# Bridge capacitor

def ratio_bench(path: Path, extracted: extraction.Extraction, sides: list[Network]) -> Bench:
    """Step one single LSB-side unit, then one single MSB-side unit, on each side in turn."""
    node = lambda net: f"rt_{net.lower()}"
    nets = sides[0].nets
    netlist = [f".include {Path(path).resolve()}", f"Vrt_vcm {node(nets.vcm)} 0 {VCM:g}"]
    steps, control, keys = {}, [f"tran 2p {4 * len(sides) + 4}n"], []
    for index, side in enumerate(sides):
        start = 1 + 4 * index
        steps[side.nets.lsb_single] = start
        steps[side.nets.msb_single] = start + 2
        top = f"v({node(side.nets.top)})"
        control += [f"meas tran rt{index}_a find {top} at={start - 0.1:g}n",
                    f"meas tran rt{index}_b find {top} at={start + 1.9:g}n",
                    f"meas tran rt{index}_c find {top} at={start + 3.9:g}n",
                    f"let ratio{index} = (rt{index}_b - rt{index}_a) / (rt{index}_c - rt{index}_b)",
                    result_line(f"ratio{index}", f"ratio{index}")]
        keys.append(f"ratio{index}")
        # keep both floating nodes near VCM for the operating point
        netlist += [f"Rrt_top{index} {node(side.nets.top)} {node(nets.vcm)} 1G",
                    f"Rrt_bridge{index} {node(side.nets.bridge)} {node(nets.vcm)} 1G"]
        if side.switch is None:
            netlist.append(RESET_SWITCH.instance(f"Xrt_switch{index}", node(side.nets.bridge), "0",
                                                 node(nets.vcm), "0"))

    bits = {net for side in sides for net in side.nets.msb_bits + side.nets.lsb_bits}
    tops = {net for side in sides for net in (side.nets.top, side.nets.bridge)}
    ports = []
    for port in extracted.ports:
        if port == nets.ground or port == nets.reset:
            ports.append("0")
        elif port in bits or port in tops or port == nets.vcm:
            ports.append(node(port))
        else:
            raise ValueError(f"{path}: port {port} is not a net of the DAC")
        if port in steps:
            time = steps[port]
            netlist.append(f"Vrt_{port.lower()} {node(port)} 0 pwl(0 0 {time:g}n 0 {time + 0.01:g}n 1)")
        elif port in bits:
            netlist.append(f"Vrt_{port.lower()} {node(port)} 0 0")
    netlist.append(f"Xrt {' '.join(ports)} {extracted.name}")
    return Bench("bridge ratio", netlist, control, keys)


# Reset of the bridge node

def reset_bench(capacitance: float, switch: Switch) -> Bench:
    return Bench(
        "bridge reset",
        [f"Vrs_gate rs_gate 0 {VDD:g}", f"Vrs_vcm rs_vcm 0 {VCM:g}",
         switch.instance("Xrs", "rs_bridge", "rs_gate", "rs_vcm", "0"),
         f"Crs rs_bridge 0 {capacitance:.6e}", f".ic v(rs_bridge)={DEVICE_LIMIT_V:g}"],
        [f"tran 1p {RESET_NS:g}n", "meas tran rs_start find v(rs_bridge) at=0",
         f"meas tran rs_end find v(rs_bridge) at={RESET_NS:g}n",
         result_line("reset_start", "rs_start"), result_line("reset_end", "rs_end")],
        ["reset_start", "reset_end"],
    )


# Simulation runs

def sides_in(path: Path) -> list[Network]:
    extracted = extraction.load(path)
    return [network(extracted, nets) for nets in sides_of(extracted)]


@functools.cache
def corner_run(corner: Corner, path: Path) -> dict[str, float]:
    """Every bench of one corner in a single ngspice run."""
    extracted = extraction.load(path)
    sides = [network(extracted, nets) for nets in sides_of(extracted)]
    benches = [ratio_bench(path, extracted, sides)]
    if corner == TT:
        drain = [drain_capacitance(reset_switch(side), VCM)["total"] for side in sides]
        smallest = min(msb_node_capacitance(side, value) for side, value in zip(sides, drain))
        benches += [drain_bench(reset_switch(sides[0]), VCM), noise_bench(smallest)]
    if corner == SS_COLD:
        largest = max(bridge_node_capacitance(side, corner.cap) for side in sides)
        benches.append(reset_bench(largest, reset_switch(sides[0])))
    return run_ngspice(corner.name, corner, benches)


# Figures

def unit_figures(count: int = 400) -> dict:
    units = simulated_units(count)
    _, growth = extraction.mim_parameters("nom")
    return {"coefficient": mim_mismatch(), "growth": growth, "hand": unit_sigma(),
            "count": count, "mean": float(units.mean()), "sigma": float(units.std(ddof=1) / units.mean())}


def dnl_figures(sigma_u: float) -> dict:
    simulated = monte_carlo_dnl(sigma_u)
    rows = {}
    for code in CARRY_CODES:
        moves = {"msb": 0, "lsb": 0}
        for (weight, direction), _ in width_moves(code).items():
            moves["msb" if weight >= SUB_ARRAY_RATIO else "lsb"] += sum(unit_moves(weight, direction).values())
        rows[code] = {**moves, "hand": dnl_sigma(code, sigma_u),
                      "simulated": float(simulated[code].std(ddof=1)), "mean": float(simulated[code].mean())}
    arrays = len(next(iter(simulated.values())))
    three_sigma = 3 * max(row["hand"] for row in rows.values())
    msb_only = 3 * sigma_u * SUB_ARRAY_RATIO * math.sqrt(max(row["msb"] for row in rows.values()))
    return {"rows": rows, "arrays": arrays, "three_sigma": three_sigma, "msb_only": msb_only,
            "within": within_budget(three_sigma, MISMATCH_BUDGET_LSB)}


def noise_figures(path: Path) -> dict:
    sides = sides_in(path)
    rows = []
    for side in sides:
        drain = drain_capacitance(reset_switch(side), VCM)["total"]
        bits = side.bits()
        lsb_node = sum(bits[net] for net in side.nets.lsb_bits) + side.bridge_ground + drain
        total = msb_node_capacitance(side, drain)
        rows.append({"side": side.nets.top, "msb": sum(bits[net] for net in side.nets.msb_bits),
                     "top_ground": side.top_ground, "bridge": side.bridge(), "lsb_node": lsb_node,
                     "total": total, **ktc_noise(total)})
    smallest = min(rows, key=lambda row: row["total"])
    run = corner_run(TT, path)
    return {"rows": rows, "worst": smallest, "switch": run["noise_switch"], "resistor": run["noise_resistor"]}


def wiring_figures(path: Path = DAC_NETLIST) -> dict:
    side = sides_in(path)[0]
    bare = side_nets()
    names = dict(zip(bare.msb_bits + bare.lsb_bits, side.nets.msb_bits + side.nets.lsb_bits))
    hand = {names[net]: value for net, value in hand_wiring_by_bit(capacitors.bridge_sites()).items()
            if net in names}
    extracted = extracted_wiring_by_bit(side)
    units = side.bit_units
    mean = lambda values: sum(values[net] * units[net] for net in units) / sum(units.values())
    return {"experiments": fringe_experiment(), "terms": unit_wiring(), "terms_both": unit_wiring((-1, 1)),
            "hand": hand, "extracted": extracted, "units": units,
            "hand_mean": mean(hand), "extracted_mean": mean(extracted), "model": extraction.mim_farads(UNIT_UM, UNIT_UM)}


def bridge_section(path: Path) -> dict:
    sides = sides_in(path)
    caps = {}
    for cap in ("nom", "high", "low"):
        rows = [bridge_figures(side, cap) for side in sides]
        errors = {"P": rows[0]["error"], "N": rows[-1]["error"]}
        code, dnl = worst_bridge_dnl(errors)
        caps[cap] = {"rows": rows, "sides": [side.nets.top for side in sides], "code": code, "dnl": dnl}

    switch = reset_switch(sides[0])
    drain = drain_capacitance(switch, VCM)
    ratios = []
    for corner in RATIO_CORNERS:
        run = corner_run(corner, path)
        for index, side in enumerate(sides):
            ratios.append({"corner": corner, "side": side.nets.top, "hand": single_unit_ratio(side, corner),
                           "simulated": run[f"ratio{index}"]})

    nominal = [side_model(side, drain=drain["total"]) for side in sides]
    loop = sar_dnl(list(range(1, 255)), nominal[0], nominal[-1])
    loop_code, loop_dnl = worst({code: float(values[0]) for code, values in loop.items()})
    return {"caps": caps, "switch": switch, "extracted_switch": sides[0].switch is not None,
            "drain": drain, "drain_simulated": corner_run(TT, path)["drain_c"],
            "ratios": ratios, "loop_code": loop_code, "loop_dnl": loop_dnl}


def reset_figures(path: Path) -> dict:
    sides = sides_in(path)
    run = corner_run(SS_COLD, path)
    residual = (run["reset_end"] - VCM) / (run["reset_start"] - VCM)
    return {"capacitance": max(bridge_node_capacitance(side, SS_COLD.cap) for side in sides),
            "limit": residual_limit(), "start": run["reset_start"], "end": run["reset_end"],
            "residual": residual, "peak": residual_peak(max(residual, 0.0))}


def figures(path: Path = DAC_NETLIST, units: Path = UNIT_NETLIST) -> dict:
    path = Path(path).resolve()
    unit = unit_figures()
    return {"netlist": path, "unit": unit, "dnl": dnl_figures(unit["hand"]), "noise": noise_figures(path),
            "wiring": wiring_figures(path), "spread": spread_figures(units), "bridge": bridge_section(path),
            "reset": reset_figures(path)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Hand sizing of the capacitor DAC, checked against simulation")
    parser.add_argument("--netlist", type=Path, default=DAC_NETLIST, help="extracted DAC netlist")
    parser.add_argument("--units", type=Path, default=UNIT_NETLIST, help="extracted unit study")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    text = render(figures(args.netlist, args.units))
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
