# ------------------------------------------------------------------
# netlist.py   leaf netlist parameters and drawable device sizes
# ------------------------------------------------------------------

import ast
import operator
import re
import sys
from pathlib import Path

from .costs import cpu_seconds

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN_UM = 2.0   # the kit's device generator: wmin = lmin = 2.00 um
MIM_MAX_UM = 30.0  # and wmax = lmax = 30.0 um
RES_MODEL = "sky130_fd_pr__res_high_po"
RES_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)   # the kit's models _0p35 .. _5p73 and its generator's cells

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    """A netlist that can't be read, or holds a device that can't be drawn."""


def symbol_params(sym_text):
    """The parameters of a symbol's template, in order, less its instance name."""
    match = re.search(r'(?s)template="(.*?)(?<!\\)"', sym_text)
    if not match:
        return []
    words = re.findall(r"(\w+)=(\S+)", match[1].replace("\n", " "))
    return [(key, value) for key, value in words if key.lower() != "name"]


# xschem writes a top cell's .subckt line with its pins only, so a leaf's symbol parameters
# (template="name=x1 cs_w=4") are appended here, as xschem writes them under a parent.
def add_params(spice_text, cell, params):
    """Append `key=value` for each parameter to the .subckt line of `cell`. Fails if there is no such line."""
    pattern = re.compile(rf"(?im)^(\.subckt[ \t]+{re.escape(cell)}(?:[ \t]+\S+)*)[ \t]*$")
    if not pattern.search(spice_text):
        raise NetlistError(f"the netlist has no .subckt {cell}")
    if not params:
        return spice_text
    extra = " ".join(f"{key}={value}" for key, value in params)
    return pattern.sub(lambda match: f"{match[1]} {extra}", spice_text, count=1)


def number(word):
    """A SPICE number ('2', '2.5u', '4e-6', '10f'), or None for anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Pow: operator.pow}


def evaluate(expression, scope):
    """The value of a parameter expression of numbers, names in scope and + - * / **."""
    text = expression.strip().strip("{}'\"").strip()
    plain = number(text)
    if plain is not None:
        return plain
    # SPICE numbers with a scale inside an expression: 2u -> (2e-06)
    text = re.sub(r"(?i)(?<![\w.])(\d+\.?\d*|\.\d+)(meg|[tgkmunpfa])\b", lambda m: f"({number(m[0])!r})", text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise NetlistError(f"can't read the expression {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise NetlistError(f"the expression {expression!r} names {node.id}, which has no value here")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.operand))
        raise NetlistError(f"can't evaluate the expression {expression!r}")

    return walk(tree)


def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def _params(words):
    return {key.lower(): value for key, value in (w.split("=", 1) for w in words if "=" in w)}


def read(texts):
    """Subcircuits {name: (param defaults, [element lines])} and the top-level element lines of some netlists."""
    subckts, top, inside = {}, [], None
    for text in texts:
        for line in _logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            first = words[0].lower()
            if first == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"a .subckt line with no name: {line!r}")
                inside = words[1].lower()
                subckts[inside] = (_params([w for w in words[2:] if w.lower() != "params:"]), [])
            elif first == ".ends":
                inside = None
            elif first[0] in "x":
                (subckts[inside][1] if inside else top).append(words)
    return subckts, top


def _instance_model(words):
    plain = [w for w in words[1:] if "=" not in w]
    if not plain:
        raise NetlistError(f"an instance with no model: {' '.join(words)!r}")
    return plain[-1].lower()


DRAWN = {MIM_MODEL: ("w", "l"), RES_MODEL: ("w",)}   # the sizes the kit draws at fixed values or limits


def device_sizes(texts, wanted=DRAWN):
    """{model: [(device, subcircuit, key, um)]} of the keys `wanted` {model: keys} of every instance of each
    model in these netlists, at its subcircuit's defaults and at each instance's own parameter values, read
    in one pass. Raises NetlistError where a size can't be read."""
    subckts, top = read(texts)
    # Every set of values a subcircuit is called with: its defaults, overridden by each instance line.
    calls = {name: [] for name in subckts}
    for words in top + [w for _, elements in subckts.values() for w in elements]:
        name = _instance_model(words)
        if name in calls:
            calls[name].append(_params(words[1:]))
    sizes = {model: [] for model in wanted}
    for name, (defaults, elements) in subckts.items():
        scopes = [dict(defaults)] + [{**defaults, **given} for given in calls[name]]
        for words in elements:
            model = _instance_model(words)
            if model not in wanted:
                continue
            keys = wanted[model]
            values = _params(words[1:])
            if not all(key in values for key in keys):
                raise NetlistError(f"{words[0]} in {name}: a {model} needs {' and '.join(k.upper() for k in keys)}")
            for scope_text in scopes:
                scope = {}
                for key, value in scope_text.items():  # a parameter may refer to an earlier one
                    try:
                        scope[key] = evaluate(value, scope)
                    except NetlistError:
                        pass
                for key in keys:
                    sizes[model].append((words[0], name, key.upper(), evaluate(values[key], scope)))  # the kit's devices take um
    return sizes


def mim_sides(texts):
    """(device, subcircuit, side, um) of every MIM side, at each subcircuit's defaults and each instance's values."""
    return device_sizes(texts, {MIM_MODEL: DRAWN[MIM_MODEL]})[MIM_MODEL]


def res_widths(texts):
    """(device, subcircuit, "W", um) of every res_high_po, at each subcircuit's defaults and each instance's values."""
    return device_sizes(texts, {RES_MODEL: DRAWN[RES_MODEL]})[RES_MODEL]


# ngspice's generic res_high_po takes any width, and Magic's DRC checks only the minimum, but the kit
# makes the device at five widths alone.
def odd_widths(widths):
    """The res_high_po widths among res_widths' that are not one of the kit's five, one line each."""
    return sorted({f"{device} in {name}: W = {size:g} um, not one of the kit's res_high_po widths "
                   f"({', '.join(f'{w:g}' for w in RES_WIDTHS_UM)} um)"
                   for device, name, _, size in widths
                   if not any(abs(size - w) < 1e-6 for w in RES_WIDTHS_UM)})


# The kit's device generator draws cap_mim_m3_1 from 2 um to 30 um a side, while ngspice
# simulates any size without a word.
def undrawable(sides):
    """The sides among mim_sides' that the kit can't draw, one line each."""
    return sorted({f"{device} in {name}: {side} = {size:g} um, outside the kit's drawable {MIM_MIN_UM:g} to {MIM_MAX_UM:g} um"
                   for device, name, side, size in sides
                   if size < MIM_MIN_UM - 1e-9 or size > MIM_MAX_UM + 1e-9})


def check_mims(texts):
    """The MIMs of these netlists that can't be drawn, one line each; raises NetlistError where a size can't be read."""
    return undrawable(mim_sides(texts))


def _read_all(paths):
    missing = [str(p) for p in paths if not p.exists()]
    if missing:
        raise NetlistError(f"no such netlist: {', '.join(missing)}")
    return [p.read_text() for p in paths]


def main(argv):
    if len(argv) >= 3 and argv[0] == "params":
        sym, spice = Path(argv[1]), Path(argv[2])
        cell = spice.stem
        text = spice.read_text()
        params = symbol_params(sym.read_text()) if sym.exists() else []
        spice.write_text(add_params(text, cell, params))
        return 0
    if len(argv) >= 2 and argv[0] in ("mim", "figures"):
        try:
            texts = _read_all([Path(p) for p in argv[1:]])
            found = device_sizes(texts)
            sides, widths = found[MIM_MODEL], found[RES_MODEL]
        except NetlistError as error:
            print(f"mim check: {error}", file=sys.stderr)
            return 1
        if not sides or not widths:
            print(f"mim check: these netlists hold {len(sides)} MIM sides and {len(widths)} res_high_po widths; "
                  "with none of either there is nothing to judge", file=sys.stderr)
            return 1
        findings, odd = undrawable(sides), odd_widths(widths)
        if argv[0] == "figures":  # the bench mims: rows mim_smallest_side, mim_largest_side, res_high_po_widths
            print(f"mim_sides = {len(sides)}")
            print(f"smallest_mim_um = {min(size for *_, size in sides):g}")
            print(f"largest_mim_um = {max(size for *_, size in sides):g}")
            print(f"undrawable_mims = {len(findings)}")
            print(f"res_widths = {len(widths)}")
            print(f"odd_res_widths = {len(odd)}")
            print(f"sizes = {len(sides) + len(widths)}")
            print(f"cpu_s = {cpu_seconds():.1f}")
            return 0
        for line in findings + odd:
            print(f"mim check: {line}", file=sys.stderr)
        print(f"mim check: {len(findings)} undrawable MIM(s) of {len(sides)} MIM sides and {len(odd)} odd res_high_po "
              f"width(s) of {len(widths)} in {len(texts)} netlist(s)")
        return 1 if findings or odd else 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
