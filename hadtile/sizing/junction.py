"""Drain junction of a one-finger switch"""

from __future__ import annotations

from dataclasses import dataclass

from hadtile import devices, extraction
from hadtile.kit import model_card
from hadtile.primitives import switches
from hadtile.spice import TT

# One-finger drain diffusion as the kit's xschem symbols default it: 0.29 um long
DIFFUSION_UM = 0.29


@dataclass(frozen=True)
class Switch:
    width_um: float = switches.WIDTH_UM
    length_um: float = switches.LENGTH_UM
    drain_area_um2: float = switches.WIDTH_UM * DIFFUSION_UM
    drain_perimeter_um: float = 2 * (switches.WIDTH_UM + DIFFUSION_UM)
    model: str = devices.NFET_MODEL

    @classmethod
    def of(cls, device: extraction.Mos) -> "Switch":
        values = device.parameters
        if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
            raise ValueError(f"{device.name}: the drain capacitance figure holds for one finger only")
        for key in ("ad", "pd"):
            if key not in values:
                raise ValueError(f"{device.name}: no {key} in the extracted device")
        return cls(values["w"], values["l"], values["ad"], values["pd"], device.model)

    def instance(self, name: str, drain: str, gate: str, source: str, body: str) -> str:
        return (f"{name} {drain} {gate} {source} {body} {self.model} w={self.width_um:g} l={self.length_um:g} "
                f"ad={self.drain_area_um2:g} as={self.drain_area_um2:g} "
                f"pd={self.drain_perimeter_um:g} ps={self.drain_perimeter_um:g}")


def drain_capacitance(switch: Switch, drain_v: float, process: str = "tt",
                      celsius: float = TT.celsius) -> dict[str, float]:
    """Drain capacitance of an off NMOS (gate and body at 0 V) from its BSIM4 card, in F."""
    card = model_card(switch.model, switch.width_um, switch.length_um, process)

    def get(name: str) -> float:
        # drain values default to the source ones in BSIM4
        for key in (name.replace("*", "d"), name.replace("*", "s")):
            if key in card:
                return card[key]
        raise KeyError(f"{switch.model} card has no {name.replace('*', 's')}")

    warm = celsius - card["tnom"]
    width = switch.width_um * 1e-6
    parts = {}
    for part, area, cj, mj, pb, tcj, tpb in (
        ("bottom", switch.drain_area_um2 * 1e-12, "cj*", "mj*", "pb*", "tcj", "tpb"),
        # the card's perimeter includes the gate edge, which has its own value
        ("sidewall", (switch.drain_perimeter_um - switch.width_um) * 1e-6, "cjsw*", "mjsw*", "pbsw*", "tcjsw", "tpbsw"),
        ("gate edge", width, "cjswg*", "mjswg*", "pbswg*", "tcjswg", "tpbswg"),
    ):
        scale = get(cj) * (1 + card.get(tcj, 0.0) * warm)
        built_in = get(pb) - card.get(tpb, 0.0) * warm
        parts[part] = area * scale * (1 + drain_v / built_in) ** -get(mj)
    weff_cv = width - 2 * card.get("dwc", 0.0)
    parts["overlap"] = (card["cgdo"] + card.get("cf", 0.0)) * weff_cv
    parts["total"] = sum(parts.values())
    return parts
