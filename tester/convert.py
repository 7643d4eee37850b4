"""The convert bench: `python3 -m tester.convert`, the function rows' figures.

Runs the bench's three plain decks side by side, each from reset in a folder of its own under
$SIGNOFF_DIR (tester.spice.run_decks): benches/convert_up.sp (power-up, then eight RPS levels),
benches/convert_rps.sp (six RPS levels, references settled) and benches/convert_cs.sp (-VREF in
RPS, then the mode changes and one conventional conversion on each CDAC). Each deck writes
levels.txt, one row a conversion numbered with the bench's frame (1..21); the rows are put
together in $SIGNOFF_DIR/levels.txt and judged by tester/convert_post.py, which prints
code_error_lsb, code_margin_lsb and every code. Exit status 1 when a deck fails, prints an error,
or leaves out a row.
"""
from __future__ import annotations

import os
import sys

from tester import convert_post as P
from tester import measure as M
from tester.spice import SimulationError, run_decks

PARTS = {"convert_up": range(1, 9), "convert_rps": range(9, 15), "convert_cs": (15, 17, 19, 21)}


def merge(folders: dict[str, str], out: str) -> None:
    """The parts' rows in one levels.txt, in frame order; each part must hold exactly its frames."""
    rows = []
    for name, folder in folders.items():
        got = P.read_rows(os.path.join(folder, "levels.txt"))
        frames = [int(r[0]) for r in got]
        if frames != list(PARTS[name]):
            raise M.MeasurementError(f"{name} wrote frames {frames}, not {list(PARTS[name])}")
        rows += got
    rows.sort(key=lambda r: r[0])
    with open(out, "w") as f:
        f.write("# frame vd rps sel1 sel2 ready sl1 sl2 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9\n")
        for r in rows:
            f.write(" ".join([str(int(r[0]))] + [f"{x:.9g}" for x in r[1:]]) + "\n")


def main() -> int:
    try:
        root = os.getcwd()
        run = os.environ.get("SIGNOFF_DIR") or root
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        done = run_decks(list(PARTS), run, root, header, netlist)
        merge({name: folder for name, (folder, _) in done.items()}, os.path.join(run, "levels.txt"))
        levels, vref = P.run_levels()
        print("\n".join(P.figures(levels, vref)))
        return 0
    except (SimulationError, M.MeasurementError, KeyError, OSError, ValueError) as e:
        print(f"tester.convert: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
