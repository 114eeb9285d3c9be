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
