#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a flat Magic extraction back into multi-finger devices."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_\w+_[np]mos")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALES[match[2]]


def node(name):
    return re.sub(r"[^\w]", "_", name)


def lines_of(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))
    return lines


def parse(text):
    """(name, ports, devices, capacitors) of the one .subckt in a flat netlist."""
    name, ports, devices, capacitors, ended = None, [], [], [], False
    for number_, line in lines_of(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if name is not None:
                raise NetlistError(f"line {number_}: a second .subckt in a flat netlist")
            name, ports = words[1], [node(word) for word in words[2:]]
        elif key == ".ends":
            ended = True
        elif key.startswith(".") or name is None or ended:
            raise NetlistError(f"line {number_}: unexpected line: {line}")
        elif key[0] == "c" and len(words) == 4:
            capacitors.append((words[0], node(words[1]), node(words[2]), number(words[3])))
        elif key[0] == "x":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2 or any(not value for value in params.values()):
                raise NetlistError(f"line {number_}: unexpected line: {line}")
            devices.append({"name": words[0], "nodes": [node(word) for word in plain[:-1]], "model": plain[-1],
                            "params": params})
        else:
            raise NetlistError(f"line {number_}: unexpected line: {line}")
    if name is None or not ended:
        raise NetlistError("no complete .subckt")
    return name, ports, devices, capacitors


def finger(device):
    """The merge key and the sizes of one MOS finger, drain and source in a fixed order."""
    if len(device["nodes"]) != 4:
        raise NetlistError(f"{device['name']}: a MOS needs four nodes")
    params = dict(device["params"])
    missing = [key for key in ("w", "l", *SUMMED) if key not in params]
    if missing:
        raise NetlistError(f"{device['name']}: no {', '.join(missing)}")
    sizes = {key: number(params.pop(key)) for key in ("w", *SUMMED)}
    drain, gate, source, body = device["nodes"]
    if source < drain:
        drain, source = source, drain
        sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
    key = (device["model"], drain, gate, source, body, number(params.pop("l")), sizes["w"], tuple(sorted(params.items())))
    return key, sizes


def merge(devices):
    """Devices with the parallel fingers of each MOS merged and its dummies dropped, in order of first finger."""
    merged, others, dummies = {}, [], 0
    for device in devices:
        if not MOS.fullmatch(device["model"]):
            others.append(device)
            continue
        if len(set(device["nodes"])) == 1:
            dummies += 1
            continue
        key, sizes = finger(device)
        if key in merged:
            entry = merged[key]
            entry["ng"] += 1
            for name in SUMMED:
                entry[name] += sizes[name]
        else:
            merged[key] = {"name": device["name"], "ng": 1, **sizes}
    return merged, others, dummies


def ground_small(capacitors, ground, share):
    """Capacitors with each small coupling moved to ground at both of its nets.

    A capacitor between two nets, neither of them ground, that is under share of
    each net's total capacitance, goes to ground at both nets with its whole value,
    as it loads either net when the other one stands still. The capacitors of a net
    to ground are then summed into one. Every net keeps its total capacitance, and
    the simulator's matrix loses the off-diagonal terms of the small couplings.
    """
    if not 0 <= share < 1:
        raise NetlistError(f"coupling share {share} is not in [0, 1)")
    total = {}
    for _, first, second, farads in capacitors:
        for one in (first, second):
            total[one] = total.get(one, 0.0) + farads
    kept, grounded = [], {}
    for label, first, second, farads in capacitors:
        if ground in (first, second):
            other = second if first == ground else first
            if other != ground:
                grounded[other] = grounded.get(other, 0.0) + farads
        elif farads < share * total[first] and farads < share * total[second]:
            for one in (first, second):
                grounded[one] = grounded.get(one, 0.0) + farads
        else:
            kept.append((label, first, second, farads))
    kept += [(f"Cground{index}", one, ground, farads) for index, (one, farads) in enumerate(sorted(grounded.items()))]
    return kept


def text(name, ports, merged, others, capacitors, tie):
    out = [f"* {name}, extracted by Magic, parallel fingers merged", f".subckt {name} {' '.join(ports)}"]
    for (model, drain, gate, source, body, length, width, rest), entry in merged.items():
        extra = "".join(f" {key}={value}" for key, value in rest)
        out.append(f"{entry['name']} {drain} {gate} {source} {body} {model} w={width * entry['ng'] * 1e6:.6g}u "
                   f"l={length * 1e6:.6g}u ng={entry['ng']} ad={entry['ad'] * 1e12:.6g}p as={entry['as'] * 1e12:.6g}p "
                   f"pd={entry['pd'] * 1e6:.6g}u ps={entry['ps'] * 1e6:.6g}u{extra}")
    for device in others:
        values = " ".join(f"{key}={value}" for key, value in device["params"].items())
        out.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {values}".rstrip())
    for label, first, second, farads in sorted(capacitors, key=lambda entry: (min(entry[1:3]), max(entry[1:3]))):
        out.append(f"{label} {first} {second} {farads * 1e15:.6g}f")

    # Metal that touches only capacitors gets a DC path, which ngspice needs.
    wired = set(ports) | {one for key in merged for one in key[1:5]} | {one for device in others for one in device["nodes"]}
    loose = sorted({one for _, first, second, _ in capacitors for one in (first, second)} - wired - {"0"})
    out += [f"Rfloat{index} {one} {tie} 1e15" for index, one in enumerate(loose)]
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="flat netlist from Magic's ext2spice")
    parser.add_argument("target", type=Path)
    parser.add_argument("--name", help="name of the written .subckt (default: the source's)")
    parser.add_argument("--tie", default="0", help="net that floating metal is tied to through 1e15 ohm")
    parser.add_argument("--ground", default="0", help="net that small couplings are moved to")
    parser.add_argument("--couple-share", type=float, default=0.0,
                        help="couplings under this share of both nets' capacitance go to ground (default 0: none)")
    args = parser.parse_args(argv)
    try:
        name, ports, devices, capacitors = parse(args.source.read_text())
        merged, others, dummies = merge(devices)
        extracted = len(capacitors)
        capacitors = ground_small(capacitors, node(args.ground), args.couple_share)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    fingers = sum(entry["ng"] for entry in merged.values())
    args.target.write_text(text(args.name or name, ports, merged, others, capacitors, args.tie))
    print(f"merge_fingers: {fingers} fingers into {len(merged)} MOS, {dummies} dummies dropped, "
          f"{len(others)} other devices, {extracted} capacitors into {len(capacitors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
