"""SKY130 layers and rules"""

from __future__ import annotations

import math
import os
import re
from pathlib import Path

KIT = "sky130A"

# Layout database unit and drawing grid, in nm
DBU_UM = 0.001
GRID_NM = 5

# GDS layer and datatype
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.label": (72, 5),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# Rule values in um, named as the kit's rules. Where Magic's full deck is
# stricter than KLayout's, Magic's value is taken and the name says so.
RULES: dict[str, float] = {
    # diffusion, tap and implants
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "psd.5b": 0.125,
    "nsd.5a": 0.125,
    # poly
    "poly.1a": 0.15,
    "poly.5": 0.055,
    # local interconnect and contacts
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.4": 0.03,
    "m1.5": 0.06,
    # metal 1 and via
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    # metal 2 and via2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,
    "via2.5": 0.085,
    # metal 3 and via3
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,
    "m3.6": 0.24,
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    # metal 4
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,
    "m4.4a": 0.24,
    # via4 and metal 5
    "via4.1": 0.8,
    "via4.2": 0.8,
    "via4.4": 0.19,
    "m5.1": 1.6,
    "m5.2": 1.6,
    "m5.3": 0.31,
    "m5.4": 4.0,
    # MiM capacitor
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.8.magic": 0.1,
    "capm.11.magic": 1.34,
    # n-well and n-tap
    "difftap.8": 0.18,
    "difftap.10": 0.18,
    "nsd.1": 0.38,
    "nsd.2": 0.38,
    "nsd.5b": 0.125,
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    # poly contacts to diffusion and tap
    "licon.9": 0.11,
    "licon.14": 0.19,
    # deep n-well and its n-well edge (nwell.6 as the KLayout deck names it, the rest as Magic does)
    "dnwell.2": 3.0,
    "dnwell.3": 6.3,
    "nwell.5a": 0.4,
    "nwell.6": 1.03,
    "nwell.7": 4.5,
    "difftap.9": 0.34,
    "difftap.11": 0.13,
}


def rule(name: str) -> float:
    """Rule value in um, by the kit's rule name."""
    if name not in RULES:
        raise KeyError(f"no rule named {name!r} in hadtile.tech")
    return RULES[name]


def nm(value_um: float) -> int:
    """Database units (nm) of a length in um."""
    return int(round(value_um / DBU_UM))


def on_grid(value_nm: int) -> bool:
    return value_nm % GRID_NM == 0


def size_nm(value_um: float, what: str) -> int:
    """A positive size in um, as nm on the drawing grid; ValueError otherwise."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{what} must be a number of um, not {value_um!r}")
    if not math.isfinite(value_um) or value_um <= 0:
        raise ValueError(f"{what} must be a positive size in um, not {value_um}")
    value_nm = nm(value_um)
    if abs(value_nm - value_um / DBU_UM) > 1e-6 or not on_grid(value_nm):
        raise ValueError(f"{what} {value_um} um is off the {GRID_NM} nm grid")
    return value_nm


def cell_name(name: str) -> str:
    """A cell and subcircuit name: letters, digits and underscores."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise ValueError(f"cell name {name!r} is not a plain identifier")
    return name


def snap_up(value_nm: int) -> int:
    """Round a length up to the drawing grid."""
    return -(-value_nm // GRID_NM) * GRID_NM


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"process kit {KIT} not found under {root}")
    return path


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
