#!/usr/bin/env python3
"""The converter's netlist of the drawn cdac_array: Magic's extraction with its parallel MIM units
merged and its small couplings away from TOP taken to ground, written to
build/layout/cdac_array.spice (never committed).

    python3 layout/cdac_array_units.py [MAGIC_NETLIST [OUT]]     (make layout)

Magic (signoff extract signoff/cdac_array.toml cdac_array, which writes
build/extracted/cdac_array.spice) gives every 1.5 x 1.5 um unit as its own kit MIM instance
(1,223 of them, each a capacitor and two series resistors) and 2,584 wiring capacitances among 77
nets, nearly every pair coupled. Two reductions, each measured on the convert bench's parts at tt
(plain ngspice on signoff's decks; notes, design failures):
  units      units between the same two nets with the same size are one capacitor in parallel:
             they become one instance with m = mult = N, the same capacitance, the series
             resistance divided by N, and the kit's mismatch of N units (the model that signoff
             simulates, libs.tech/combined, draws it as 0.47 % / sqrt(w l mult); m alone, or
             with mf, which that model does not read, gives N units the mismatch of one).
  couplings  a wiring capacitance under COUPLING (1 fF, 0.18 Cu) between two nets, neither of
             them TOP, becomes a capacitance to VSS at each of its ends, so that each net keeps
             its total (those to VSS are to ground already). Every coupling onto TOP, the
             comparator's side, stays exactly as extracted whatever its size (design review R21:
             taken to ground, the couplings under 1 fF from bits 1 and 2, trim units 0 and 1, the
             trim gate and VDDA, 0.43 to 0.96 fF each, left bits 1 and 2 light by 0.15 and 0.30
             LSB in every converter row), and so does every coupling of 1 fF or more (between the
             control lines). The script checks its output: every coupling onto TOP of Magic's
             netlist must be in it with the same value, or it writes nothing. The six levels of
             the convert bench's RPS part gave the same codes as on Magic's netlist as it is, in
             75 % of its CPU (before the couplings onto TOP were kept); taking every coupling to
             ground moved them by up to 13 LSB.
Transistors are copied as Magic wrote them. signoff/gelrange.toml names the output as the array's
`extracted` netlist; signoff matches it to the schematic, and its wiring to Magic's, before any
bench simulates it.
"""
import collections
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "extracted", "cdac_array.spice")
OUT = os.path.join(ROOT, "build", "layout", "cdac_array.spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"
COUPLING = 1e-15  # farads: smaller couplings go to VSS at both ends
GROUND = "VSS"
KEEP = ("TOP",)   # nets whose every coupling stays as extracted: the comparator's side


def couplings_onto(text, net):
    """{(other net, farads): count} of the capacitances between net and another net in a
    netlist's text (to GROUND included); a capacitance line that cannot be read fails."""
    found = collections.Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc" or net not in words[1:3]:
            continue
        if len(words) != 4:
            raise ValueError(f"unexpected capacitance: {line}")
        if words[1] == words[2]:
            continue
        other = words[2] if words[1] == net else words[1]
        found[other, float(words[3])] += 1
    return found


def check_kept(magic, reduced, nets=KEEP):
    """Every coupling onto each of nets in Magic's netlist is in the reduced one, with the same
    value (and no other appears); a ValueError names what is missing or changed."""
    for net in nets:
        was, got = couplings_onto(magic, net), couplings_onto(reduced, net)
        if not was:
            raise ValueError(f"Magic's netlist has no coupling onto {net}")
        missing, extra = was - got, got - was
        if missing or extra:
            show = lambda c: ", ".join(f"{o} {f:g} F" for (o, f) in sorted(c)[:4])
            raise ValueError(f"couplings onto {net} not as extracted: missing {show(missing) or 'none'}; "
                             f"changed or added {show(extra) or 'none'}")


def merge(text):
    """Magic's netlist text -> (netlist with parallel MIM units as one instance each and couplings under
    COUPLING taken to GROUND at both ends, units, instances)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in Magic's netlist")
    start = [n for n, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+cdac_array\s", line)]
    end = [n for n, line in enumerate(lines) if re.match(r"(?i)\.ends\b", line)]
    if len(start) != 1 or not end or end[-1] < start[0]:
        raise ValueError("no single .subckt cdac_array ... .ends in the netlist")
    groups, kept, grounded, couplings = collections.Counter(), [], collections.Counter(), 0
    for line in lines[start[0] + 1:end[-1]]:
        words = line.split()
        if len(words) > 3 and words[3] == MIM:
            values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if set(values) != {"w", "l"} or len(words) != 6:
                raise ValueError(f"unexpected MIM instance: {line}")
            groups[words[1], words[2], values["w"], values["l"]] += 1
        elif words and words[0][0] in "Cc":
            if len(words) != 4:
                raise ValueError(f"unexpected capacitance: {line}")
            farads = float(words[3])  # ValueError if it is no number
            if (farads < COUPLING and GROUND not in words[1:3] and words[1] != words[2]
                    and not set(words[1:3]) & set(KEEP)):
                couplings += 1
                for net in words[1:3]:
                    grounded[net] += farads
            else:
                kept.append(line)
        elif words and words[0][0] in "XxRr*":
            kept.append(line)
        elif words:
            raise ValueError(f"unexpected line: {line}")
    if not groups:
        raise ValueError(f"no {MIM} instance in the netlist")
    keys = sorted(groups, key=lambda key: (key[1], key[0], key[2], key[3]))
    merged = [f"XU{n} {top} {bottom} {MIM} w={w} l={l} m={groups[top, bottom, w, l]} mult={groups[top, bottom, w, l]}"
              for n, (top, bottom, w, l) in enumerate(keys)]
    kept += [f"Cg{n} {net} {GROUND} {grounded[net]:.6g}" for n, net in enumerate(sorted(grounded))]
    header = ["* cdac_array: Magic's extraction of build/layout/cdac_array.gds, written by",
              f"* layout/cdac_array_units.py: {sum(groups.values())} MIM units in {len(merged)} instances (m = mult = units);",
              f"* {couplings} couplings under {COUPLING * 1e15:g} fF taken to {GROUND} at both ends ({len(grounded)} nets);",
              f"* every coupling onto {', '.join(KEEP)} as extracted"]
    return "\n".join(header + [lines[start[0]]] + merged + kept + [lines[end[-1]]]) + "\n", sum(groups.values()), len(merged)


def main(argv):
    source = argv[1] if len(argv) > 1 else SOURCE
    out = argv[2] if len(argv) > 2 else OUT
    with open(source) as handle:
        magic = handle.read()
    text, units, instances = merge(magic)
    check_kept(magic, text)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(out, ROOT)}: {units} MIM units in {instances} instances")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        sys.exit(f"cdac_array_units: {error}")
