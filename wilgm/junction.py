import argparse
import ast
import functools
import math
import operator
import re

from wilgm.kit import KIT, KitError, model_library

MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn"
SUBSTRATE_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2dn"  # deep n-well to substrate
REQUIRED = ("cj", "mj", "pb", "cjsw", "mjsw", "php", "tlevc", "cta", "ctp", "tpb", "tphp")
DEFAULTS = {"fc": 0.5, "fcs": 0.5, "tm1": 0.0, "tm2": 0.0, "tnom": 27.0}
OVERLAP = ("lm", "lp", "wm", "wp")
REFERENCE_C = 27.0  # ngspice REFTEMP, used by tlevc=1 whatever tnom says

_ASSIGNMENT = re.compile(r"(?:^|(?<=\s))(\w+)\s*=(?!=)")
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow}
# Random draws return their mean, so they are only valid where MC_PR_SWITCH is zero
_FUNCTIONS = {"gauss": lambda mean, *rest: mean, "agauss": lambda mean, *rest: mean,
              "exp": math.exp, "log": math.log, "sqrt": math.sqrt, "abs": abs}


# DECK READING

def _logical_lines(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1].append((f"{path.name}:{number}", line[1:]))
        else:
            lines.append([(f"{path.name}:{number}", line)])
    return lines


def _assignments(fragments, header):
    text, origins = "", []
    for index, (where, part) in enumerate(fragments):
        if index == 0:
            part = " ".join(part.split()[header:])
        origins.append((len(text), where))
        text += part + " "

    def origin(offset):
        return [where for start, where in origins if start <= offset][-1]

    matches = list(_ASSIGNMENT.finditer(text))
    if not matches or text[:matches[0].start()].strip():
        raise KitError(f"{fragments[0][0]}: cannot parse {text.strip()!r}")
    pairs = {}
    for match, following in zip(matches, matches[1:] + [None]):
        where = origin(match.start())
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise KitError(f"{where}: no value for {match.group(1)!r}")
        pairs[match.group(1).lower()] = (value, where)
    return pairs


@functools.lru_cache(maxsize=None)
def _read_deck(path, stamp, subckt):
    params, body, depth, inside = {}, [], 0, False
    for fragments in _logical_lines(path):
        words = fragments[0][1].split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            inside = depth == 1 and len(words) > 1 and words[1] == subckt
        elif keyword == ".ends":
            depth -= 1
            inside = False
        elif inside:
            body.append(fragments)
        elif depth == 0 and keyword == ".param":
            params.update(_assignments(fragments, 1))
    return params, body


def _deck(path, model=MODEL):
    if not path.is_file():
        raise KitError(f"model file missing: {path}")
    stat = path.stat()
    return _read_deck(path, (stat.st_mtime_ns, stat.st_size), model)


def _section(library, process):
    params, includes, inside = {}, [], False
    for fragments in _logical_lines(library):
        words = fragments[0][1].split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == process:
            inside = True
        elif keyword == ".endl" and inside:
            return params, includes
        elif inside and keyword == ".param":
            params.update(_assignments(fragments, 1))
        elif inside and keyword == ".include" and len(words) == 2:
            includes.append(library.parent / words[1].strip("\"'"))
    raise KitError(f"process {process!r} has no complete section in {library}")


# EXPRESSIONS

def _evaluate(text, lookup, where):
    source = text.replace("{", "(").replace("}", ")").replace("'", " ").strip().lower()
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: cannot parse expression {text!r}") from None
    return _node(tree.body, lookup, where)


def _node(node, lookup, where):
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name):
        return lookup(node.id, where)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _node(node.operand, lookup, where)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_node(node.left, lookup, where), _node(node.right, lookup, where))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
            and node.func.id in _FUNCTIONS and not node.keywords):
        return float(_FUNCTIONS[node.func.id](*(_node(item, lookup, where) for item in node.args)))
    raise KitError(f"{where}: cannot evaluate {ast.unparse(node)!r}")


class _Scope:
    def __init__(self, definitions):
        self.definitions = definitions
        self.values = {}
        self.pending = set()

    def __call__(self, name, where):
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            raise KitError(f"{where}: unknown parameter {name!r}")
        if name in self.pending:
            raise KitError(f"{where}: parameter {name!r} depends on itself")
        self.pending.add(name)
        text, origin = self.definitions[name]
        self.values[name] = _evaluate(text, self, origin)
        self.pending.discard(name)
        return self.values[name]


# MODEL CARD

def _model_card(body, model=MODEL):
    instance = [fragments[0][1].split() for fragments in body if fragments[0][1][0] in "dD"]
    if len(instance) != 1 or len(instance[0]) < 4:
        raise KitError(f"{model}: expected one diode line, found {len(instance)}")
    name = instance[0][3].lower()
    for fragments in body:
        where, line = fragments[0]
        words = line.split()
        if words[0].lower() == ".model" and len(words) >= 3 and words[1].lower() == name:
            if words[2].lower() != "d":
                raise KitError(f"{where}: model {name!r} is not a diode")
            return _assignments(fragments, 3)
    raise KitError(f"{model}: no .model card named {name!r}")


def parameters(process="tt", kit=KIT, model=MODEL):
    library = model_library(kit)
    section, includes = _section(library, process)
    definitions, body = {}, []
    for path in includes:
        params, found = _deck(path, model)
        definitions.update(params)
        body = body or found
    definitions.update(section)
    if not body:
        raise KitError(f"{model} not found in the {process!r} section of {library}")
    scope = _Scope(definitions)
    if scope("mc_pr_switch", library.name) != 0:
        raise KitError(f"process {process!r} draws random parameters, which is not handled")

    card = _model_card(body, model)
    if "tref" in card and "tnom" not in card:
        card["tnom"] = card["tref"]
    values = dict(DEFAULTS)
    for name in REQUIRED + tuple(DEFAULTS) + OVERLAP:
        if name in card:
            values[name] = _evaluate(card[name][0], scope, card[name][1])
    missing = [name for name in REQUIRED if name not in card]
    if missing:
        raise KitError(f"{model} ({process}) gives no {', '.join(missing)}")
    if any(values.get(name, 0.0) for name in OVERLAP):
        raise KitError(f"{model} ({process}) has level 3 overlap capacitance, which is not handled")
    return values


# CAPACITANCE

def pocket_capacitance(area_um2, perimeter_um, reverse_v, process="tt", temp_c=27.0, kit=KIT, model=MODEL,
                       values=None):
    """values, the model's parameters() where the caller holds them, saves reading the kit again."""
    if not math.isfinite(reverse_v):
        raise ValueError(f"reverse bias must be finite, got {reverse_v}")
    bottom, pb, mj, sidewall, php, mjsw, limit = pocket_terms(area_um2, perimeter_um, process, temp_c, kit, model,
                                                              values)
    forward = -reverse_v
    if forward >= limit:
        raise ValueError(f"forward bias {forward:g} V is at or past the depletion limit {limit:.4g} V")
    return bottom * (1 - forward / pb) ** -mj + sidewall * (1 - forward / php) ** -mjsw


def pocket_terms(area_um2, perimeter_um, process="tt", temp_c=27.0, kit=KIT, model=MODEL, values=None):
    """(bottom F, pb V, mj, sidewall F, php V, mjsw, forward limit V) at the temperature: at a reverse bias VR the
    capacitance is bottom (1 + VR/pb)^-mj + sidewall (1 + VR/php)^-mjsw."""
    for name, value in (("area", area_um2), ("perimeter", perimeter_um), ("temperature", temp_c)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}")
    if area_um2 < 0 or perimeter_um < 0:
        raise ValueError(f"area and perimeter must not be negative ({area_um2}, {perimeter_um})")

    name = model
    model = parameters(process, kit, name) if values is None else values
    if model["tlevc"] != 1:
        raise KitError(f"{name} uses tlevc={model['tlevc']:g}, only tlevc=1 is handled")

    # Kit cards fold the um scaling into CJ and CJSW, so area is in um2 and perimeter in um
    rise = temp_c - REFERENCE_C
    drift = temp_c - model["tnom"]
    cj = model["cj"] * (1 + model["cta"] * rise)
    cjsw = model["cjsw"] * (1 + model["ctp"] * rise)
    pb = model["pb"] - model["tpb"] * rise
    php = model["php"] - model["tphp"] * rise
    mj = model["mj"] * (1 + model["tm1"] * drift + model["tm2"] * drift * drift)
    if min(cj, cjsw, pb, php) <= 0:
        raise ValueError(f"{temp_c} C is outside the range of the {process} junction model")
    limit = min(model["fc"] * pb, model["fcs"] * php)
    return area_um2 * cj, pb, mj, perimeter_um * cjsw, php, model["mjsw"], limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="pw2dn pocket junction capacitance")
    parser.add_argument("--area", type=float, required=True, help="p-well area, um2")
    parser.add_argument("--perimeter", type=float, required=True, help="p-well perimeter, um")
    parser.add_argument("--reverse", type=float, required=True, help="deep n-well above p-well, V")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0, help="C")
    options = parser.parse_args(argv)
    try:
        value = pocket_capacitance(options.area, options.perimeter, options.reverse,
                                   options.process, options.temp)
    except (KitError, ValueError) as error:
        parser.exit(1, f"error: {error}\n")
    print(f"{value:.6e}")


if __name__ == "__main__":
    main()
