#!/usr/bin/env python3
"""Device counts and an area estimate from the devices of each block netlist in spice/."""

import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf")
TOP = "stophop"

# layout factors
MOS_FACTOR = 3.0  # the kit's standard cells take 2.0 to 3.6 times their gate and diffusion (sg13g2_buf_8 to inv_1)
MOSCAP_FACTOR = 1.1  # the fingers of a MOS capacitor share one active, so only a tap ring and a space are added
MIM_FACTOR = 1.1  # the space between MIM cells and their TopMetal1 feeds, beyond the Metal5 enclosure
RESISTOR_FACTOR = 2.2  # the kit's smallest rppd cell has 1.48 um2 of pSD around 0.68 um2 of poly
HBT_FOOTPRINT = 6.7 * 7.11  # um2, the kit's npn13G2 cell at Nx=1 in sg13g2_pr.gds, collector ring included

# kit geometry
MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_END = 0.34  # um, z1 of the MOS models, diffusion length at either end of a device
MOS_INNER = 0.38  # um, z2 of the MOS models, diffusion length between two fingers
MOS_WMIN = 0.15  # um, wmin of the MOS models, the narrowest finger the diffusion is taken for
MIM_ENCLOSURE = 0.6  # um, Metal5 enclosure of MIM on every side (MIM.c)
RPPD_HEADS = 0.86  # um, lhead of rppd in resistors_mod.lib, both contact heads together
RPPD_KAPPA = 1.85  # kappa of rppd, for the length of a bend
RPPD_PS = 0.18  # um, ps of rppd, the space between the legs of a bend
KIT_PARAMS = {
    "mos": {"w", "l", "ng", "m", "rfmode", "trise", "mm_ok", "pre_layout", "as", "ad", "ps", "pd"},
    "cap_cmim": {"w", "l", "m", "mm_ok", "ic"},
    "rppd": {"w", "l", "b", "m", "ps", "trise", "mm_ok", "sw_et"},
    "npn13g2": {"nx", "ny", "selft", "dtemp", "sw_nqs"},
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
PLAIN = re.compile(rf"^[+-]?{NUMBER}(meg|mil|[tgkmunpfa])?$")
IN_EXPRESSION = re.compile(rf"(?<![\w.])({NUMBER})(meg|mil|[tgkmunpfa])?(?![\w.])")
OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.Pow: operator.pow,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": lambda x: x**0.5}


class NetlistError(ValueError):
    pass


@dataclass
class Line:
    text: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    body: list = field(default_factory=list)


@dataclass
class Tally:
    mos: int = 0
    moscap: int = 0
    resistor: int = 0
    mim: int = 0
    hbt: int = 0
    ideal: int = 0
    mos_gate: float = 0.0  # um2, W x L
    mos_active: float = 0.0  # um2, gate and diffusion
    moscap_gate: float = 0.0
    moscap_active: float = 0.0
    mim_drawn: float = 0.0  # um2, w x l
    mim_cell: float = 0.0  # um2, with the Metal5 enclosure
    resistor_drawn: float = 0.0  # um2, strip and heads
    hbt_area: float = 0.0

    @property
    def devices(self):
        return self.mos + self.moscap + self.resistor + self.mim + self.hbt

    @property
    def area(self):
        """Estimate in um2."""
        return (
            self.mos_active * MOS_FACTOR
            + self.moscap_active * MOSCAP_FACTOR
            + self.mim_cell * MIM_FACTOR
            + self.resistor_drawn * RESISTOR_FACTOR
            + self.hbt_area
        )


def value(text, scope, where):
    """One parameter value: a number with a SPICE scale suffix or a {} or '' expression."""
    text = text.strip()
    if PLAIN.match(text):
        return plain(text)
    if len(text) > 1 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        return expression(text[1:-1], scope, where)
    raise NetlistError(f"{where}: cannot read the value {text!r}")


def plain(text):
    match = PLAIN.match(text)
    suffix = match.group(1)
    number = text[: len(text) - len(suffix)] if suffix else text
    return float(number) * (SCALE[suffix] if suffix else 1.0)


def expression(text, scope, where):
    source = IN_EXPRESSION.sub(lambda match: repr(plain(match.group(0))), text.strip())
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: cannot read the expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise NetlistError(f"{where}: {node.id} is not a parameter here")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS and not node.keywords:
            return FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args])
        raise NetlistError(f"{where}: cannot evaluate {text!r}")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise NetlistError(f"{where}: division by zero in {text!r}") from None


def logical_lines(path):
    """Lower-case lines with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        text = re.split(r";|\s\$|^\$", text, maxsplit=1)[0].strip().lower()
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1].text += " " + text[1:].strip()
            continue
        lines.append(Line(text, f"{Path(path).name}:{number}"))
    return lines


def split(text):
    """Tokens with the spaces around '=' and inside braces closed up."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, depth, current = [], 0, ""
    for character in text:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def positional_and_params(tokens, where):
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"{where}: broken parameter {token!r}")
            params[key] = text
        elif params:
            raise NetlistError(f"{where}: {token!r} after the parameters")
        else:
            positional.append(token)
    return positional, params


def read_netlists(paths):
    """Subcircuits of every file, by name."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no netlist {path}")
        current = None
        for line in logical_lines(path):
            tokens = split(line.text)
            card = tokens[0]
            if card == ".subckt":
                if current is not None:
                    raise NetlistError(f"{line.where}: .subckt inside {current.name}")
                positional, params = positional_and_params(tokens[1:], line.where)
                if params.pop("params:", None) is not None or not positional:
                    raise NetlistError(f"{line.where}: cannot read the .subckt line")
                name = positional[0]
                if name in subckts:
                    raise NetlistError(f"{line.where}: {name} is defined twice")
                current = Subckt(name, positional[1:], params)
                subckts[name] = current
            elif card == ".ends":
                if current is None:
                    raise NetlistError(f"{line.where}: .ends with no .subckt")
                current = None
            elif card in (".ic", ".end"):
                continue
            elif current is None:
                raise NetlistError(f"{line.where}: {card} outside a subcircuit")
            elif card == ".param" or card[0] in "xrcl":
                current.body.append(line)
            else:
                raise NetlistError(f"{line.where}: no rule for {card!r}")
        if current is not None:
            raise NetlistError(f"{path.name}: {current.name} has no .ends")
    return subckts


def expand(subckts, name, nets=None, params=None, path="", tally=None, depth=0):
    """Walks the hierarchy under one subcircuit and adds up its devices."""
    if name not in subckts:
        raise NetlistError(f"no subcircuit {name}")
    if depth > 50:
        raise NetlistError(f"{name} instantiates itself")
    subckt = subckts[name]
    tally = Tally() if tally is None else tally
    nets = {port: port for port in subckt.ports} if nets is None else nets
    scope = {}
    for key, text in subckt.defaults.items():
        scope[key] = value(text, scope, f"{name} defaults")
    scope.update(params or {})

    def net(node):
        return nets.get(node, node if node in ("0", "gnd") else f"{path}{node}")

    for line in subckt.body:
        tokens = split(line.text)
        if tokens[0] == ".param":
            _, assigned = positional_and_params(tokens[1:], line.where)
            for key, text in assigned.items():
                scope[key] = value(text, scope, line.where)
            continue
        positional, texts = positional_and_params(tokens, line.where)
        kind = positional[0][0]
        if kind in "rcl":
            if len(positional) != 4:
                raise NetlistError(f"{line.where}: {positional[0]} needs two nodes and a value")
            value(positional[3], scope, line.where)
            tally.ideal += 1
            continue
        if len(positional) < 3:
            raise NetlistError(f"{line.where}: {positional[0]} has no nodes")
        instance, nodes, target = positional[0], positional[1:-1], positional[-1]
        values = {key: value(text, scope, line.where) for key, text in texts.items()}
        if target in subckts:
            if "m" in values:
                # ngspice 45 puts this m in place of the m of every device below,
                # instead of multiplying them, so we refuse it rather than guess.
                raise NetlistError(f"{line.where}: m on the subcircuit instance {instance}, put it on the devices")
            inner = subckts[target]
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{line.where}: {instance} gives {len(nodes)} nodes to {target}, which has {len(inner.ports)}")
            unknown = set(values) - set(inner.defaults)
            if unknown:
                raise NetlistError(f"{line.where}: {target} has no parameter {', '.join(sorted(unknown))}")
            mapping = {port: net(node) for port, node in zip(inner.ports, nodes)}
            expand(subckts, target, mapping, values, f"{path}{instance}.", tally, depth + 1)
        else:
            device(tally, target, [net(node) for node in nodes], values, line.where)
    return tally


def device(tally, model, nodes, values, where):
    """Adds one kit device."""

    def need(*keys):
        for key in keys:
            if key not in values:
                raise NetlistError(f"{where}: {model} without {key}")
            if values[key] <= 0:
                raise NetlistError(f"{where}: {model} with {key} = {values[key]:g}")

    def check(kind, count):
        if len(nodes) != count:
            raise NetlistError(f"{where}: {model} takes {count} nodes, not {len(nodes)}")
        unknown = set(values) - KIT_PARAMS[kind]
        if unknown:
            raise NetlistError(f"{where}: {model} has no parameter {', '.join(sorted(unknown))}")

    multiplier = values.get("m", 1.0)
    if multiplier != int(multiplier) or multiplier < 1:
        raise NetlistError(f"{where}: m = {multiplier:g} is not a whole count")
    multiplier = int(multiplier)

    if model in MOS_DEVICES:
        check("mos", 4)
        need("w", "l")
        fingers = values.get("ng", 1.0)
        if fingers != int(fingers) or fingers < 1:
            raise NetlistError(f"{where}: ng = {fingers:g} is not a whole count")
        # w is the total width of the ng fingers in the kit's model
        width, length = values["w"] * 1e6, values["l"] * 1e6
        gate = width * length * multiplier
        finger = max(width / fingers, MOS_WMIN)
        active = gate + finger * (2 * MOS_END + (fingers - 1) * MOS_INNER) * multiplier
        drain, _, source, _ = nodes
        if drain == source:
            tally.moscap += multiplier
            tally.moscap_gate += gate
            tally.moscap_active += active
        else:
            tally.mos += multiplier
            tally.mos_gate += gate
            tally.mos_active += active
    elif model == "cap_cmim":
        check("cap_cmim", 2)
        need("w", "l")
        width, length = values["w"] * 1e6, values["l"] * 1e6
        tally.mim += multiplier
        tally.mim_drawn += width * length * multiplier
        tally.mim_cell += (width + 2 * MIM_ENCLOSURE) * (length + 2 * MIM_ENCLOSURE) * multiplier
    elif model == "rppd":
        check("rppd", 3)
        need("w", "l")
        bends = values.get("b", 0.0)
        if bends != int(bends) or bends < 0:
            raise NetlistError(f"{where}: b = {bends:g} is not a count of bends")
        width = values["w"] * 1e6
        spacing = values.get("ps", RPPD_PS * 1e-6) * 1e6
        length = (bends + 1) * values["l"] * 1e6 + (2 / RPPD_KAPPA * width + spacing) * bends
        tally.resistor += multiplier
        tally.resistor_drawn += width * (length + RPPD_HEADS) * multiplier
    elif model == "npn13g2":
        check("npn13g2", 4)
        if values.get("nx", 1.0) != 1 or values.get("ny", 1.0) != 1:
            raise NetlistError(f"{where}: npn13G2 footprint known for Nx = 1 only")
        tally.hbt += multiplier
        tally.hbt_area += HBT_FOOTPRINT * multiplier
    else:
        raise NetlistError(f"{where}: {model} is neither a subcircuit here nor a kit device with an area rule")


def block_tally(spice, block):
    return expand(read_netlists([Path(spice) / f"{block}.sp"]), block)


def total_tally(spice, blocks=BLOCKS, top=TOP):
    paths = [Path(spice) / f"{name}.sp" for name in (top, *blocks)]
    return expand(read_netlists(paths), top)


def table(rows, total):
    head = ["Block", "MOS", "MOS caps", "Resistors", "MIM caps", "HBTs", "Area (mm2)", "MOS caps' area (mm2)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, tally in [*rows, ("total", total)]:
        if tally.devices:
            area = f"{tally.area * 1e-6:.4f}"
            share = f"{tally.moscap_active * MOSCAP_FACTOR * 1e-6:.4f}" if tally.moscap else ""
        else:
            area, share = "not estimated", ""
        counts = [tally.mos, tally.moscap, tally.resistor, tally.mim, tally.hbt]
        lines.append("| " + " | ".join([name, *map(str, counts), area, share]) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of the block netlists")
    args = parser.parse_args(argv)

    try:
        rows = [(block, block_tally(args.spice, block)) for block in BLOCKS]
        total = total_tally(args.spice)
    except (OSError, NetlistError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(table(rows, total))
    print()
    print(
        "Area is an estimate from the devices, not from a layout. "
        f"MOS: gate W x L and the kit's diffusion ({MOS_END:g} um at the ends, {MOS_INNER:g} um between fingers), "
        f"times {MOS_FACTOR:g}, or {MOSCAP_FACTOR:g} for MOS capacitors (drain tied to source). "
        f"MIM: w x l with {MIM_ENCLOSURE:g} um of Metal5 around, times {MIM_FACTOR:g}. "
        f"rppd: w x (length + {RPPD_HEADS:g} um of heads), times {RESISTOR_FACTOR:g}. "
        f"npn13G2: {HBT_FOOTPRINT:.1f} um2 each."
    )
    print(f"Not devices and not counted: {total.ideal} ideal R, L and C elements (wire estimates and the coil's model).")
    for block, tally in rows:
        if not tally.devices:
            print(f"{block}: an ideal model with no geometry, so its footprint is not estimated.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
