import functools
import math
import re

import sympy

from wilgm import kit as kit_facts
from wilgm.ngspice import logical_lines

GAUSS = re.compile(r"AGAUSS\(\s*0\s*,\s*1(?:\.0)?\s*,\s*1\s*\)", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


class MismatchError(Exception):
    pass


@functools.cache
def _globals(kit):
    path = kit_facts.combined(kit) / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None
    values = {}
    for line in logical_lines(text):
        for name, value in ASSIGNMENT.findall(line):
            if name.lower().startswith("sw_mm_vth0_"):
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    raise MismatchError(f"{path}: {name} = {value} is not a number") from None
    if not values:
        raise MismatchError(f"{path}: no sw_mm_vth0_ parameters")
    return values


@functools.cache
def _subckt(model, kit):
    path = kit_facts.combined(kit) / "continuous" / "models_fet.spice"
    try:
        lines = logical_lines(path.read_text())
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None
    name = f"sky130_fd_pr__{model}"
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MismatchError(f"{path}: {len(starts)} subcircuits {name}")
    parameters = {}
    for line in lines[starts[0]:]:
        if line.lower().startswith(".ends"):
            break
        if line.lower().startswith((".param", ".subckt")) or line[:1].upper() == "M":
            for key, value in ASSIGNMENT.findall(line):
                parameters[key.lower()] = value.strip("{}'")
    if "delvto" not in parameters:
        raise MismatchError(f"{path}: {name} has no delvto")
    return parameters


@functools.cache
def vth_sigma(model, w, l, kit=kit_facts.KIT):
    """Standard deviation (V) of one finger's threshold shift from the kit's mismatch terms, mismatch_factor 1."""
    parameters = _subckt(model, kit)
    defined = _globals(kit)
    gauss = sympy.Symbol("gauss")

    def expand(text, depth=0):
        if depth > 5:
            raise MismatchError(f"{model}: delvto nests too deep")
        text = GAUSS.sub("gauss", text)
        names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"gauss", "sqrt"}
        substitutions = {}
        for name in names:
            key = name.lower()
            if key in ("w", "l"):
                substitutions[name] = {"w": w, "l": l}[key]
            elif key in ("mult", "mismatch_factor", "mc_mm_switch"):
                substitutions[name] = 1
            elif key in defined:
                substitutions[name] = defined[key]
            elif key in parameters and key.startswith("swx_"):
                substitutions[name] = expand(parameters[key], depth + 1)
            else:
                # corner and process shifts do not move with the mismatch draw
                substitutions[name] = 0
        try:
            expression = sympy.sympify(text, locals={"gauss": gauss, "sqrt": sympy.sqrt})
        except (sympy.SympifyError, SyntaxError, TypeError) as error:
            raise MismatchError(f"{model}: cannot read {text!r} ({error})") from None
        return expression.subs({sympy.Symbol(name): value for name, value in substitutions.items()})

    expression = expand(parameters["delvto"])
    sigma = sympy.diff(expression, gauss).subs(gauss, 0)
    try:
        value = float(sigma)
    except TypeError:
        raise MismatchError(f"{model}: delvto's mismatch term is not a number ({sigma})") from None
    if not (math.isfinite(value) and value > 0):
        raise MismatchError(f"{model}: no mismatch term in delvto")
    return value
