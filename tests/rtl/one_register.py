"""How many flip-flops each named input of a gate-level netlist reaches (design review R20).

    python3 tests/rtl/one_register.py NETLIST.v LIBERTY TOP --one r1p r1n r3p r3n [--show cmp_p cmp_n]

Yosys reads the netlist against the kit's Liberty (cells as black boxes with their pins'
directions) and writes it as JSON. From each input's net the script walks forward through
combinational cells (every output pin of a cell whose inputs it reaches) and stops at sequential
cells: a cell whose Liberty group holds an ff, latch or statetable group. It prints each input's
count and the flip-flops' names; every input after --one must reach exactly one, or the exit
status is 1. An input that the netlist lacks, a cell that the Liberty lacks, or a netlist that
Yosys cannot read is an error (exit status 2), never a pass.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import tempfile


class NetlistError(RuntimeError):
    pass


def sequential_cells(liberty_text: str) -> tuple[set[str], set[str]]:
    """(every cell of the Liberty, the sequential ones), by name."""
    cells, seq = set(), set()
    # a cell group runs from its header to the next cell header
    heads = list(re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', liberty_text, re.M))
    if not heads:
        raise NetlistError("the Liberty file holds no cell")
    for i, m in enumerate(heads):
        end = heads[i + 1].start() if i + 1 < len(heads) else len(liberty_text)
        body = liberty_text[m.end():end]
        cells.add(m[1])
        if re.search(r'^\s*(ff|ff_bank|latch|latch_bank|statetable)\s*\(', body, re.M):
            seq.add(m[1])
    return cells, seq


def netlist_json(netlist: str, liberty: str, top: str) -> dict:
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "net.json")
        script = (f"read_liberty -lib {liberty}; read_verilog {netlist}; "
                  f"hierarchy -check -top {top}; write_json {out}")
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if done.returncode or not os.path.exists(out):
            raise NetlistError(f"yosys could not read {netlist}: "
                               f"{(done.stderr or done.stdout).strip()[-300:]}")
        with open(out) as f:
            return json.load(f)


def reached(design: dict, top: str, inputs: list[str], cells: set[str],
            seq: set[str]) -> dict[str, list[str]]:
    """{input: sorted names of the sequential cells that its net reaches through logic}."""
    if top not in design.get("modules", {}):
        raise NetlistError(f"the netlist has no module {top}")
    mod = design["modules"][top]
    # which pins are inputs: from the black boxes' port directions
    directions = {name: {p: v["direction"] for p, v in m.get("ports", {}).items()}
                  for name, m in design["modules"].items()}
    loads: dict[int, list[tuple[str, str]]] = {}         # net bit -> [(cell, its input pin)]
    for cname, cell in mod.get("cells", {}).items():
        ctype = cell["type"]
        if ctype not in cells:
            raise NetlistError(f"cell {cname} is a {ctype}, which the Liberty lacks")
        dirs = cell.get("port_directions") or directions.get(ctype, {})
        for pin, bits in cell["connections"].items():
            if pin not in dirs:
                raise NetlistError(f"cell {cname} ({ctype}): no direction for pin {pin}")
            if dirs[pin] == "input":
                for b in bits:
                    if isinstance(b, int):
                        loads.setdefault(b, []).append((cname, pin))
    out = {}
    for name in inputs:
        port = mod.get("ports", {}).get(name)
        if port is None or port["direction"] != "input":
            raise NetlistError(f"the netlist has no input {name}")
        seen_nets, seen_cells, flops = set(), set(), set()
        todo = [b for b in port["bits"] if isinstance(b, int)]
        while todo:
            net = todo.pop()
            if net in seen_nets:
                continue
            seen_nets.add(net)
            for cname, _pin in loads.get(net, []):
                cell = mod["cells"][cname]
                if cell["type"] in seq:
                    flops.add(cname)
                    continue
                if cname in seen_cells:
                    continue
                seen_cells.add(cname)
                dirs = cell.get("port_directions") or directions[cell["type"]]
                for pin, bits in cell["connections"].items():
                    if dirs[pin] == "output":
                        todo.extend(b for b in bits if isinstance(b, int))
        out[name] = sorted(flops)
    return out


def main(argv: list[str]) -> int:
    args = argv[1:]
    if len(args) < 5 or args[3] != "--one":
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    netlist, liberty, top = args[:3]
    rest = args[4:]
    show = []
    if "--show" in rest:
        k = rest.index("--show")
        rest, show = rest[:k], rest[k + 1:]
    try:
        with open(liberty) as f:
            cells, seq = sequential_cells(f.read())
        design = netlist_json(netlist, liberty, top)
        found = reached(design, top, rest + show, cells, seq)
    except (NetlistError, OSError, KeyError, json.JSONDecodeError) as e:
        print(f"one_register: {e}", file=sys.stderr)
        return 2
    bad = 0
    for name in rest + show:
        flops = found[name]
        judged = name in rest
        ok = len(flops) == 1
        bad += judged and not ok
        names = ", ".join(flops[:6]) + (" ..." if len(flops) > 6 else "")
        tag = ("ok" if ok else "FAIL") if judged else "shown"
        print(f"{name}: {len(flops)} flip-flops ({tag}): {names}")
    print(f"inputs through more or fewer than one flip-flop = {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
