"""Writes spice/counter.sp, the flat TSPC counter netlist, from one flip-flop template."""

from pathlib import Path

SIZES = {
    # stage-1 p, stage-1 n, stage-2 n, stage-3 p, stage-3 n, out p, out n
    "plain": ("2u", "0.75u", "2.5u", "2u", "1.5u", "1.5u", "0.75u"),
    "drive": ("2u", "0.75u", "2.5u", "2u", "1.5u", "4u", "2u"),
    "fast": ("2u", "0.75u", "3.5u", "3u", "2.5u", "6u", "3u"),
}


def ff(n, d, clk, q, kind="plain", note=None):
    p1, n1, n2, p4, n4, po, no = SIZES[kind]
    head = f"\n* {n}: {q} <= {d} on the rising edge of {clk}"
    if note:
        head += f", {note}"
    if n == "f1":
        c = [
            "* stage 1, series pull-up twice the pull-down",
            "* stage 1 clocked pull-up",
            "* stage 1 pull-down",
            "* precharge, weak so the evaluation wins",
            "* Stage 2 evaluates fast so that stage 3 does not glitch while y is still high.",
            "* stage 2 clocked foot, as XMf1n2",
            "* stage 3 pull-up",
            "* stage 3, smaller than stage 2 to limit the glitch on qb",
            "* as XMf1n4",
            "* output inverter, 2:1",
            "* as XMf1p6",
        ]
    else:
        c = [""] * 11
    lines = [
        f"XM{n}p1 {n}a {d} vdd vdd sg13_lv_pmos w={p1} l=0.13u ng=1",
        f"XM{n}p2 {n}x {clk} {n}a vdd sg13_lv_pmos w={p1} l=0.13u ng=1",
        f"XM{n}n1 {n}x {d} vss vss sg13_lv_nmos w={n1} l=0.13u ng=1",
        f"XM{n}p3 {n}y {clk} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        f"XM{n}n2 {n}y {n}x {n}b vss sg13_lv_nmos w={n2} l=0.13u ng=1",
        f"XM{n}n3 {n}b {clk} vss vss sg13_lv_nmos w={n2} l=0.13u ng=1",
        f"XM{n}p4 {n}qb {n}y vdd vdd sg13_lv_pmos w={p4} l=0.13u ng=1",
        f"XM{n}n4 {n}qb {clk} {n}c vss sg13_lv_nmos w={n4} l=0.13u ng=1",
        f"XM{n}n5 {n}c {n}y vss vss sg13_lv_nmos w={n4} l=0.13u ng=1",
        f"XM{n}p6 {q} {n}qb vdd vdd sg13_lv_pmos w={po} l=0.13u ng=1",
        f"XM{n}n6 {q} {n}qb vss vss sg13_lv_nmos w={no} l=0.13u ng=1",
    ]
    out = [head]
    for line, comment in zip(lines, c):
        out.append(line)
        if comment:
            out.append(comment)
    return "\n".join(out) + "\n"


def nor2(n, a, b, y):
    return f"""XM{n}pa {n}m {a} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* series pull-up, four times the pull-down width
XM{n}pb {y} {b} {n}m vdd sg13_lv_pmos w=2u l=0.13u ng=1
* as XM{n}pa
XM{n}na {y} {a} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* minimum pull-down
XM{n}nb {y} {b} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* as XM{n}na
"""


text = f"""* TSPC pulse-swallow counter, M = 15, A = a
*
* A self-starting divide-by-5 ring (s1 to s3) on clk and a divide-by-3 ring
* (t1, t2) clocked by s1 form the divide-by-15 program counter. With a high,
* mc is high for one clk cycle in every 15, so the prescaler divides by 3
* once and the ratio is 31 instead of 30. mc leaves its flip-flop on the
* rising edge of clk, as the prescaler expects. div is t1 retimed on clk and
* stays high for five clk cycles (about 3.3 ns).
*
* The flip-flops are dynamic and need clk running. Unused states of both rings
* return to the main cycle within two clocks, so no reset is needed.

.subckt counter vdd vss clk a mc div
Cwclk clk vss 10f
* wire estimate

* divide by 5, states (s1 s2 s3) 000 100 110 011 001
{nor2('g1', 's2', 's3', 'd1')}{ff('f1', 'd1', 'clk', 's1', note='sizes for every plain flip-flop below')}{ff('f2', 's1', 'clk', 's2')}{ff('f3', 's2', 'clk', 's3')}
Cws1 s1 vss 3f
* wire estimate

* divide by 3 on s1, states (t1 t2) 00 10 01
{nor2('g2', 't1', 't2', 'e1')}{ff('f4', 'e1', 's1', 't1')}{ff('f5', 't1', 's1', 't2')}
* swallow request in divide-by-5 state 000 while t1 is high
XMg3pa g3m a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* NAND of a and t1, off the timing path
XMg3pb g3m t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* as XMg3pa
XMg3na g3m a g3k vss sg13_lv_nmos w=1u l=0.13u ng=1
* stacked pull-down, twice the single width
XMg3nb g3k t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* as XMg3na
XMg4pa g4a s1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* three-high pull-up of the NOR3, wide because s1 and s3 are on the clk path
XMg4pb g4b s3 g4a vdd sg13_lv_pmos w=3u l=0.13u ng=1
* as XMg4pa
XMg4pc swallow g3m g4b vdd sg13_lv_pmos w=3u l=0.13u ng=1
* as XMg4pa
XMg4na swallow s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* minimum pull-down
XMg4nb swallow s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* as XMg4na
XMg4nc swallow g3m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* as XMg4na

{ff('f6', 'swallow', 'clk', 'mc', kind='fast', note='larger stages 2 and 3 and a 6u/3u output because mc must reach the prescaler within two input periods')}Cwmc mc vss 10f
* wire estimate, runs to the prescaler

{ff('f7', 't1', 'clk', 'div', kind='drive', note='4u/2u output for the PFD and its sampler')}Cwdiv div vss 5f
* wire estimate
.ends counter
"""
import re
import textwrap

lines = []
for line in text.split("\n"):
    if line.startswith("* ") and len(line) > 79:
        lines += ["* " + w for w in textwrap.wrap(line[2:], 76)]
    else:
        lines.append(line)
text = re.sub(r"\n{3,}", "\n\n", "\n".join(lines))
header = "* generated by tools/counter_netlist.py, edit that and rerun it\n"
(Path(__file__).resolve().parent.parent / "spice" / "counter.sp").write_text(header + text)
