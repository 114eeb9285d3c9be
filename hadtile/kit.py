"""Process kit files and parameters"""

from __future__ import annotations

import functools
import math
import re
from pathlib import Path

from hadtile import tech


def kit_file(*parts: str) -> Path:
    path = tech.pdk_root().joinpath("libs.tech", *parts)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing from the process kit")
    return path


def spice_assignments(text: str) -> dict[str, str]:
    """Expression text of every .param assignment in a SPICE file."""
    statements: list[str] = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    found = {}
    for statement in statements:
        if not statement.lower().startswith(".param"):
            continue
        body = statement[len(".param"):]
        names = list(re.finditer(r"([A-Za-z_]\w*)\s*=(?!=)", body))
        for index, match in enumerate(names):
            end = names[index + 1].start() if index + 1 < len(names) else len(body)
            found[match.group(1)] = body[match.end():end].strip()
    return found


# Corner switches as the kit's library sections set them, mismatch and process spread off
KIT_SWITCHES = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0,
                "MC_PR_SWITCH": 0.0, "MC_MM_SWITCH": 0.0}


class KitParameters(dict):
    """Kit .param values, evaluated on first use."""

    functions = {"GAUSS": lambda *args: 0.0, "AGAUSS": lambda *args: 0.0, "EXP": math.exp,
                 "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "abs": abs,
                 "min": min, "max": max}

    def __init__(self, expressions: dict[str, str]):
        super().__init__(KIT_SWITCHES)
        self.expressions = expressions

    def __missing__(self, name: str) -> float:
        if name in self.functions:
            return self.functions[name]
        if name not in self.expressions:
            raise KeyError(f"the kit defines no parameter {name}")
        self[name] = evaluate(self.expressions[name], self)
        return self[name]


def evaluate(expression: str, names: dict) -> float:
    text = expression.replace("{", "(").replace("}", ")").replace("^", "**")
    if not re.fullmatch(r"[\w\s.+\-*/(),]*", text):
        raise ValueError(f"unreadable kit expression {expression!r}")
    try:
        return float(eval(text, {"__builtins__": {}}, names))
    except NameError as error:
        raise KeyError(str(error)) from None


@functools.cache
def kit_parameters(process: str) -> KitParameters:
    expressions = {}
    for name in (f"parameters_fet_{process}.spice", "models_global.spice"):
        expressions.update(spice_assignments(kit_file("combined", "continuous", name).read_text()))
    return KitParameters(expressions)


# MOS model cards and MiM mismatch

def mim_mismatch() -> float:
    """Relative MiM mismatch coefficient sw_mm_cmim, in um."""
    path = kit_file("combined", "continuous", "models_global.spice")
    found = spice_assignments(path.read_text())
    if "sw_mm_cmim" not in found:
        raise ValueError(f"{path}: no sw_mm_cmim found")
    return evaluate(found["sw_mm_cmim"], {})


@functools.cache
def model_cards(model: str) -> list[dict[str, str]]:
    """Parameter text of every bin of a kit MOS model."""
    path = kit_file("combined", "continuous", "models_fet.spice")
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, re.M)
    if not start:
        raise ValueError(f"{path}: no subcircuit {model}")
    end = text.index("\n.ends", start.end())
    cards = []
    for card in re.split(r"^\.model\s+\S+\s+[np]mos\s*$", text[start.end():end], flags=re.M)[1:]:
        joined = " ".join(line[1:] for line in card.splitlines() if line.startswith("+"))
        cards.append(dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", joined)))
    if not cards:
        raise ValueError(f"{path}: {model} holds no model card")
    return cards


def model_card(model: str, width_um: float, length_um: float, process: str) -> dict[str, float]:
    """The bin of a kit MOS model that holds W and L, evaluated at a process corner."""
    names = kit_parameters(process)
    # 0.42 * 1e-6 falls just under the 4.2e-7 edge of the narrowest bin, so the
    # size is raised by one part in 1e9 before it is placed in a bin
    width, length = width_um * 1e-6 * (1 + 1e-9), length_um * 1e-6 * (1 + 1e-9)
    for card in model_cards(model):
        bounds = [evaluate(card[key], names) for key in ("lmin", "lmax", "wmin", "wmax")]
        if bounds[0] <= length < bounds[1] and bounds[2] <= width < bounds[3]:
            values = {}
            for key, text in card.items():
                try:
                    values[key] = evaluate(text, names)
                except KeyError:
                    # bin parameters that need the instance (such as rsh) are not used here
                    continue
            return values
    raise ValueError(f"{model} has no bin for W = {width_um} um, L = {length_um} um")
