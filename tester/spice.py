"""The converter in ngspice, driven like a tester: one DC level a conversion.

Each SpiceConverter is one ngspice process in pipe mode running the whole converter (the deck
around it is benches/fixture.sp) in one fixed mode: conventional on one CDAC, or RPS. The
transient pauses after each conversion's READY; the tester reads the code, sets the next input
level (a DC source behind a 1 ns RC, then the fixture's 1 kohm) and the trim words with `alter`,
and resumes. The mode never changes inside a process, so its only flush is the one after reset.

Timing (benches/fixture.sp; interface document, "A conversion frame"): frame n starts at
tf0 + n us; frame 0 is the flush; READY is high in cycle 25; the input is changed at cycle 25.5,
after the frame's sample and 200 ns before the next range choice.
"""
from __future__ import annotations

import os
import re
import subprocess
import threading
from typing import Optional

from tester import measure as M

TCLK = 31.25e-9
TF0 = 12 * TCLK
FRAME = 1e-6
MARK = "@@gel"
# ngspice's interactive `save` matches node names in lower case only
SAVE = "save v(ready) v(sl1) v(sl2) " + " ".join(f"v(code{i})" for i in range(10))


ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*error:|simulation\(s\) aborted|timestep too small", re.I)


class SimulationError(RuntimeError):
    """ngspice stopped, or printed something that the tester cannot read."""


def plain_deck(text: str, root: str, header: str, netlist: str) -> str:
    """A bench deck made runnable on its own: models and cells first, absolute includes."""
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", root)
    body = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda m: f".include {root}/{m[1]}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_decks(names: list[str], run: str, root: str, header: str, netlist: str) -> dict[str, tuple[str, str]]:
    """Run benches/NAME.sp for each name side by side in batch mode, each in run/NAME, and
    return {name: (folder, log)}. A deck that exits non-zero or prints an error fails them all."""
    procs = {}
    for name in names:
        folder = os.path.join(run, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(root, "benches", f"{name}.sp")) as f:
            text = plain_deck(f.read(), root, header, netlist)
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as f:
            f.write(text)
        log = open(os.path.join(folder, "ngspice.log"), "w")
        procs[name] = (subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT), log, folder)
    out, failed = {}, []
    for name, (proc, log, folder) in procs.items():
        code = proc.wait()
        log.close()
        with open(log.name) as f:
            text = f.read()
        bad = [line for line in text.splitlines() if ERROR.search(line)]
        if code != 0:
            failed.append(f"ngspice {name} exited {code}; see {log.name}")
        elif bad:
            failed.append(f"ngspice {name}: {bad[0].strip()}")
        out[name] = (folder, text)
    if failed:
        raise SimulationError("; ".join(failed))
    return out


def deck_text(root: str, header: str, netlist: str, mode, trim1: int, trim3: int,
              vdd: float) -> str:
    """The deck of one converter process. mode: 1, 2 or 3 (conventional on that CDAC) or 'rps'."""
    rps = mode == "rps"
    sel1, sel2 = {1: (1, 0), 2: (0, 0), 3: (0, 1)}.get(mode, (0, 0))
    lines = [
        f"Gelrange on the tester, mode {mode}",
        f".include {header}",
        f".include {netlist}",
        "* the references start settled (benches/fixture.sp; design review R12)",
        ".param settled=1",
        f".include {root}/benches/fixture.sp",
        f".include {root}/netlist/gelrange.sp",
        f'.model gelrange_ctrl_cosim d_cosim simulation="ivlng" '
        f'sim_args=["{root}/build/rtl/gelrange_ctrl.vvp"]',
        "* the tester's level: a DC source behind a 1 ns RC, split about VREF/2",
        "vlevel lvl 0 dc 0",
        "rlevel lvl vd 100",
        "clevel vd 0 10p",
        "bvinp vinp_src 0 v = {vref/2} + v(vd)/2",
        "bvinn vinn_src 0 v = {vref/2} - v(vd)/2",
        f"vrps RPS_EN 0 dc {vdd if rps else 0}",
        f"vsel1 SEL1 0 dc {vdd * sel1}",
        f"vsel2 SEL2 0 dc {vdd * sel2}",
    ]
    for name, word in (("1", trim1), ("3", trim3)):
        for i in range(5):
            lines.append(f"vtrim{name}_{i} TRIM{name}_{i} 0 dc {vdd * ((word >> i) & 1)}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class SpiceConverter:
    """One ngspice process; convert() returns the code (None: no READY) and the range flags."""

    def __init__(self, run_dir: str, mode, vdd: float, vref: float, root: Optional[str] = None,
                 header: Optional[str] = None, netlist: Optional[str] = None,
                 trim1: int = 16, trim3: int = 16, name: Optional[str] = None):
        self.vdd, self.vref, self.mode = vdd, vref, mode
        root = os.path.abspath(root or os.getcwd())
        header = header or os.environ.get("SIGNOFF_HEADER")
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist or not os.path.exists(header) or not os.path.exists(netlist):
            raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off files")
        vvp = os.path.join(root, "build/rtl/gelrange_ctrl.vvp")
        if not os.path.exists(vvp):
            raise SimulationError(f"{vvp} is missing: build the controller first (make rtl)")
        self.dir = os.path.abspath(os.path.join(run_dir, name or f"conv_{mode}"))
        os.makedirs(self.dir, exist_ok=True)
        deck = os.path.join(self.dir, "deck.sp")
        with open(deck, "w") as f:
            f.write(deck_text(root, header, os.path.abspath(netlist), mode, trim1, trim3, vdd))
        self.log = open(os.path.join(self.dir, "ngspice.log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=self.dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1)
        self.frame = 0          # the last frame simulated up to its READY
        self.lock = threading.Lock()
        self.count = 0
        self._send("set num_threads=1")
        self.started = False

    # -- the pipe ------------------------------------------------------------------------------
    def _send(self, cmd: str) -> None:
        if self.proc.poll() is not None:
            raise SimulationError(f"ngspice ended (exit {self.proc.returncode}); see {self.log.name}")
        self.log.write(f">>> {cmd}\n")
        self.proc.stdin.write(cmd + "\n")
        self.proc.stdin.flush()

    def _ask(self, cmd: str) -> list[str]:
        """Send cmd, then a marker, and return the lines printed up to the marker."""
        self._send(cmd)
        self._send(f"echo {MARK}")
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                self.log.flush()
                bad = [x for x in out if "error" in x.lower() or "no circuit" in x.lower()]
                if bad:
                    raise SimulationError(f"ngspice answered {cmd!r} with: {bad[0].strip()}")
                return out
            out.append(line.rstrip("\n"))
        raise SimulationError(f"ngspice ended before answering {cmd!r}; see {self.log.name}")

    def _run_to(self, t: float) -> None:
        # `delete all` clears the save list as well as the stops (ngspice keeps both in one
        # list), so the save goes after it: without it every node is kept, ~30 kB a time point
        # (2,000 points a simulated us)
        self._ask("delete all")
        self._ask(SAVE)
        self._ask(f"stop when time > {t:.12g}")
        self._ask("resume" if self.started else "tran 1n 1 0 5n")
        self.started = True

    def _values(self, t: float, names: list[str]) -> list[float]:
        vals = []
        for i, n in enumerate(names):
            self._ask(f"meas tran q{i} find {n} at={t:.12g}")
        reply = self._ask("echo " + MARK + "v " + " ".join(f"$&q{i}" for i in range(len(names))))
        for line in reply:
            if line.startswith(MARK + "v "):
                try:
                    vals = [float(x) for x in line.split()[1:]]
                except ValueError:
                    raise SimulationError(f"unreadable values: {line!r}") from None
        if len(vals) != len(names):
            raise SimulationError(f"expected {len(names)} values, got {reply!r}")
        return vals

    # -- the tester's view --------------------------------------------------------------------------
    def alter(self, source: str, value: float) -> None:
        self._ask(f"alter {source} dc={value:.9g}")

    def set_level(self, vd: float) -> None:
        self.alter("vlevel", vd)

    def set_trim(self, trim1: int, trim3: int) -> None:
        for name, word in (("1", trim1), ("3", trim3)):
            for i in range(5):
                self.alter(f"vtrim{name}_{i}", self.vdd * ((word >> i) & 1))

    def convert_full(self, vd: float):
        """Convert vd in the next frame: (code or None, sl1, sl2)."""
        with self.lock:
            self.set_level(vd)
            self.frame += 1
            t = TF0 + self.frame * FRAME + 25.5 * TCLK + 1e-9
            self._run_to(t)
            v = self._values(t, ["v(READY)", "v(SL1)", "v(SL2)"] + [f"v(CODE{i})" for i in range(10)])
            self.count += 1
            hi = self.vdd / 2
            code = M.code_from_bits(v[3:], self.vdd) if v[0] > hi else None
            return code, int(v[1] > hi), int(v[2] > hi)

    def close(self) -> None:
        try:
            if self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()


class TesterConverter:
    """The trim procedure's Converter: one conventional-mode process per CDAC, started lazily."""

    def __init__(self, run_dir: str, vdd: float, vref: float, **kw):
        self.vref, self.vdd, self.run_dir, self.kw = vref, vdd, run_dir, kw
        self.procs: dict[int, SpiceConverter] = {}
        self.words = (16, 16)
        self._lock = threading.Lock()

    def _proc(self, cdac: int) -> SpiceConverter:
        with self._lock:
            if cdac not in self.procs:
                self.procs[cdac] = SpiceConverter(self.run_dir, cdac, self.vdd, self.vref,
                                                  trim1=self.words[0], trim3=self.words[1], **self.kw)
            return self.procs[cdac]

    def start(self, cdacs) -> None:
        for k in cdacs:
            self._proc(k)

    def convert(self, cdac: int, vd: float) -> int:
        code, _, _ = self._proc(cdac).convert_full(vd)
        if code is None:
            raise SimulationError(f"CDAC{cdac}: no READY for {vd:+.6f} V")
        return code

    def set_trim(self, trim1: int, trim3: int) -> None:
        self.words = (trim1, trim3)
        for p in self.procs.values():
            with p.lock:
                p.set_trim(trim1, trim3)

    @property
    def count(self) -> int:
        return sum(p.count for p in self.procs.values())

    def close(self) -> None:
        for p in self.procs.values():
            p.close()
