"""The real-number model's command bench: `python3 -m tester.model`.

At signoff's corner and mismatch sample it (1) runs the block benches that the model takes its
numbers from, side by side, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: model_cdac (the six
arrays with their bootstraps and topsw: bit weights, trim units, node capacitance, sampled gain
and pedestal), model_sarcmp (the comparator's offset: bench sarcmp's circuit and offset search
alone), sarcmp_noise (its input-referred noise, an estimate from .noise: ngspice has no periodic
noise analysis), model_rngcmp (the range threshold's error: bench rngcmp's circuit and threshold
search alone) and bootstrap (its on-resistance); (2) writes them as the model's parameters
(model_params.svh in the run folder) and compiles model/gelrange_model.sv with the controller
rtl/gelrange_ctrl.sv and the bench model/tb_model.sv in Icarus; (3) runs the production trim
(tester/trim.py) on the model, then a ramp for the code-density DNL and a coherent near-Nyquist
sine for the SNDR, both in RPS mode with the trimmed words, and prints dnl_lsb and sndr_db.

The model's noise (kT/C and the comparator's) is on in the trim and the sine, as seeded draws:
the seed follows signoff's sample ($SIGNOFF_SEED), so a run repeats exactly. The ramp runs over
the input range, -VREF to +VREF, with the noise off (DNL is static). Exit status 1 when a simulation or a measurement
fails; every figure that was made is printed first.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import threading
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from tester import measure as M
from tester import trim as T
from tester.spice import ERROR, SimulationError, run_decks

BLOCKS = ["model_cdac", "model_sarcmp", "sarcmp_noise", "model_rngcmp", "bootstrap"]
ARRAYS = ["1p", "1n", "2p", "2n", "3p", "3n"]     # array a = 2 (k - 1) + side, as in the model
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*) = ([-+0-9.eE]+|nan|inf)\s*$")
V_LO, V_HI = 0.3, 0.9                             # model_cdac's two sampled inputs, volts
SINE_N, SINE_CYCLES = 4096, 1913                  # 1913 / 4096 fs = 0.467 fs, coprime with N
SINE_DBFS = -0.5
HITS_PER_CODE = 10                                # ramp: 0.1 LSB a hit
PARTS = 8                                         # runs side by side for each long record
# The comparator node, each side: the estimated wire of the top level (netlist/gelrange.py,
# 3 x 100 fF) and the comparator's and three topsw's inputs (~150 fF, an estimate). It only scales
# the comparator's offset and noise back to the top plates (by ~7 %).
C_CMP = 450e-15


class ModelError(RuntimeError):
    """A block figure is missing or the model run failed."""


def printed(log: str) -> dict[str, float]:
    """Every `name = number` line of a log (the last one of a name wins)."""
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise ModelError(f"ngspice: {bad[0].strip()}")
    out = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m[1]] = float(m[2])
    return out


def need(fig: dict[str, float], name: str) -> float:
    if name not in fig:
        raise ModelError(f"the block runs printed no {name}")
    v = fig[name]
    if not math.isfinite(v):
        raise ModelError(f"{name} = {v}")
    return v


@dataclass
class Params:
    """The model's numbers (SI units), as model/gelrange_model.sv names them."""
    vref: float
    temp_k: float
    c_a: list[list[float]] = field(default_factory=list)     # [array][bit 1..9 at index 0..8]
    c_b: list[list[float]] = field(default_factory=list)
    c_t: list[list[float]] = field(default_factory=list)     # [array][trim unit 0..4]
    c_fix: list[float] = field(default_factory=list)
    q_inj0: list[float] = field(default_factory=list)
    q_inj1: list[float] = field(default_factory=list)
    c_cmp: float = C_CMP
    r_on0: float = 0.0
    r_on1: float = 0.0
    v_os: float = 0.0
    v_n: float = 0.0
    thr1: float = 0.0
    thr3: float = 0.0
    kt_noise: int = 1

    def svh(self) -> str:
        """Assignments for model/gelrange_model.sv's `include "model_params.svh"`."""
        out = ["// The real-number model's parameters: written by tester/model.py from the block",
               "// runs of this run folder; not edited by hand.",
               f"vref = {self.vref!r}; vcm = {self.vref / 2!r}; temp_k = {self.temp_k!r};"]
        for a in range(6):
            for j in range(1, 10):
                out.append(f"c_a[{10 * a + j}] = {self.c_a[a][j - 1]!r}; "
                           f"c_b[{10 * a + j}] = {self.c_b[a][j - 1]!r};")
            for i in range(5):
                out.append(f"c_t[{5 * a + i}] = {self.c_t[a][i]!r};")
            out.append(f"c_fix[{a}] = {self.c_fix[a]!r}; q_inj0[{a}] = {self.q_inj0[a]!r}; "
                       f"q_inj1[{a}] = {self.q_inj1[a]!r};")
        out.append(f"c_cmp = {self.c_cmp!r}; r_on0 = {self.r_on0!r}; r_on1 = {self.r_on1!r};")
        out.append(f"v_os = {self.v_os!r}; v_n = {self.v_n!r}; thr1 = {self.thr1!r}; "
                   f"thr3 = {self.thr3!r}; kt_noise = {self.kt_noise};")
        return "\n".join(out) + "\n"


def params_from(fig: dict[str, float], vref: float, temp_c: float) -> Params:
    """The model's numbers from the block runs' figures.

    Per array (model_cdac, TOP floating): a step dV of a unit group whose bottom moves by dVb is
    C dVb / C_T, so C = dV C_T / dVb (dVb = VREF for the bit halves, VCM = VREF/2 for a trim unit
    from VSS). C_T is the node's capacitance there, bench capacitor Cx included, so the model's
    C_fix = C_T - Cx - the units; each step has the top's leakage over its reading time (the
    bench's drift) taken out. Sampling (NS = 1, TT = 0, then NS falls): equation (1) of the
    model predicts held = g Vin + C_A6 VREF / C_T with g = (C_T - C_A6 - C_B6) / C_T; what the
    bench holds beyond that is the switch's charge injection, q_inj0 + q_inj1 Vin."""
    p = Params(vref=vref, temp_k=temp_c + 273.15)
    cx = need(fig, "cx_ff") * 1e-15
    for a in ARRAYS:
        ct = need(fig, f"ctot_{a}_ff") * 1e-15
        # each step is read over the same 59 ns as the drift, the top's leakage with no edge:
        # the step less the drift is the capacitors' own
        drift = need(fig, f"drift_{a}_mv")
        ca = [-(need(fig, f"sa_{a}_{j}_mv") - drift) * 1e-3 * ct / vref for j in range(1, 10)]
        cb = [(need(fig, f"sb_{a}_{j}_mv") - drift) * 1e-3 * ct / vref for j in range(1, 10)]
        ctr = [(need(fig, f"st_{a}_{i}_mv") - drift) * 1e-3 * ct / (vref / 2) for i in range(5)]
        for name, group in (("half A", ca), ("half B", cb), ("trim unit", ctr)):
            if min(group) <= 0:
                raise ModelError(f"array {a}: a {name} step has the wrong sign")
        c_fix = ct - cx - sum(ca) - sum(cb) - sum(ctr)
        if c_fix <= 0:
            raise ModelError(f"array {a}: the units add up to more than the node ({ct * 1e15:.1f} fF)")
        lo, hi = need(fig, f"held_lo_{a}_v"), need(fig, f"held_hi_{a}_v")
        g_meas = (hi - lo) / (V_HI - V_LO)
        g_pred = (ct - ca[5] - cb[5]) / ct
        c_meas = lo - g_meas * V_LO
        p.c_a.append(ca)
        p.c_b.append(cb)
        p.c_t.append(ctr)
        p.c_fix.append(c_fix)
        p.q_inj1.append((g_meas - g_pred) * ct)
        p.q_inj0.append((c_meas - ca[5] * vref / ct) * ct)
    p.r_on0 = need(fig, "ron_vin0_ohm")
    p.r_on1 = need(fig, "ron_vin1p2_ohm")
    p.v_os = need(fig, "offset_mv") * 1e-3
    p.v_n = need(fig, "vn_in_uv") * 1e-6
    p.thr1 = p.thr3 = need(fig, "thr_err_mv") * 1e-3
    return p


# cap_mim_m3_1's mismatch, % / sqrt(area in um^2): what the kit's models that signoff simulates
# draw, and the kit's older reference figure (design review R9; the tool notes, SKY130)
MIM_PCT, OLD_MIM_PCT = 0.47, 2.8
UNIT_UM2 = 1.5 * 1.5


def older_mim(p: Params, seed: int, pct: float = OLD_MIM_PCT) -> Params:
    """The same arrays under the older, larger MIM mismatch figure: each unit group (a bit's
    half, a trim unit) gets a further seeded draw of the difference between the two figures,
    sigma^2 = (pct^2 - MIM_PCT^2) / area, on top of what its block run measured."""
    import random
    rng = random.Random(seed * 7919 + 1)
    extra = math.sqrt(max(pct ** 2 - MIM_PCT ** 2, 0.0)) / 100
    for a in range(6):
        for group, units in ((p.c_a[a], [2 ** j for j in range(9)]),
                             (p.c_b[a], [2 ** j for j in range(9)]),
                             (p.c_t[a], [2 ** i for i in range(5)])):
            for i, n in enumerate(units):
                group[i] *= 1 + rng.gauss(0.0, extra / math.sqrt(n * UNIT_UM2))
    return p


def block_figures(run: str, root: str, header: str, netlist: str) -> dict[str, float]:
    """Run the model's block benches side by side; every figure they print, by name."""
    done = run_decks(BLOCKS, run, root, header, netlist)
    fig: dict[str, float] = {}
    for name in BLOCKS:
        fig.update(printed(done[name][1]))
    return fig


class Model:
    """The compiled model in one folder; each run is one vvp process from reset."""

    def __init__(self, folder: str, root: str, params: Params, seed: int):
        self.dir = os.path.abspath(folder)
        os.makedirs(self.dir, exist_ok=True)
        self.seed = seed
        self.vref = params.vref
        with open(os.path.join(self.dir, "model_params.svh"), "w") as f:
            f.write(params.svh())
        self.vvp = os.path.join(self.dir, "model.vvp")
        src = [os.path.join(root, p) for p in
               ("rtl/gelrange_ctrl.sv", "model/gelrange_model.sv", "model/tb_model.sv")]
        done = subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", self.dir, "-I",
                               os.path.join(root, "model"), "-s", "tb_model",
                               "-o", self.vvp, *src], capture_output=True, text=True)
        if done.returncode:
            raise ModelError(f"iverilog: {done.stderr.strip() or done.stdout.strip()}")
        self.runs = 0
        self.lock = threading.Lock()

    def record(self, name: str, args: list[str], n: int, parts: int) -> list[tuple[int, int, int]]:
        """A record of n conversions (the ramp's or the sine's) in `parts` runs side by side, each
        from reset, run k converting the k-th part of the same continuous stimulus."""
        size = -(-n // parts)
        spans = [(k * size, min(size, n - k * size)) for k in range(parts) if k * size < n]
        with ThreadPoolExecutor(len(spans)) as pool:
            done = pool.map(lambda span: self.run(f"{name}_{span[0]}", args + [
                f"+first={span[0]}", f"+total={n}", f"+{name}={span[1]}"]), spans)
            rows = [row for part in done for row in part]
        if len(rows) != n:
            raise ModelError(f"model record {name}: {len(rows)} codes for {n}")
        return rows

    def run(self, name: str, args: list[str]) -> list[tuple[int, int, int]]:
        """One run: its `code sl1 sl2` lines. Runs may go side by side (threads); each has a
        seed of its own, from the sample's seed and the run's name (never from the order in
        which threads start, so that a run repeats exactly)."""
        with self.lock:
            self.runs += 1
        seed = (self.seed * 100003 + zlib.crc32(name.encode())) % 2 ** 31
        out = os.path.join(self.dir, f"{name}.txt")
        done = subprocess.run(["vvp", "-n", self.vvp, f"+out={out}", f"+seed={seed}", *args],
                              capture_output=True, text=True, cwd=self.dir)
        if done.returncode or "conversions = " not in done.stdout:
            raise ModelError(f"model run {name}: {(done.stdout + done.stderr).strip()[-400:]}")
        rows = []
        with open(out) as f:
            for line in f:
                parts = line.split()
                if len(parts) != 3:
                    raise ModelError(f"{out}: unreadable line {line!r}")
                rows.append((int(parts[0]), int(parts[1]), int(parts[2])))
        return rows

    def levels(self, name: str, mode: str, levels: list[float], trim1: int, trim3: int):
        path = os.path.join(self.dir, f"{name}.levels")
        with open(path, "w") as f:
            f.write("".join(f"{v:.9g}\n" for v in levels))
        rows = self.run(name, [f"+mode={mode}", f"+levels={path}", f"+trim1={trim1}",
                               f"+trim3={trim3}"])
        if len(rows) != len(levels):
            raise ModelError(f"model run {name}: {len(rows)} codes for {len(levels)} levels")
        return rows


class ModelConverter:
    """The trim procedure's Converter on the model: one conventional-mode conversion a run."""

    def __init__(self, model: Model):
        self.model, self.vref, self.words, self.count = model, model.vref, (16, 16), 0

    def convert(self, cdac: int, vd: float) -> int:
        self.count += 1
        return self.model.levels(f"trim_{self.count}", str(cdac), [vd], *self.words)[0][0]

    def set_trim(self, trim1: int, trim3: int) -> None:
        self.words = (trim1, trim3)


def records(model: Model, trim1: int, trim3: int) -> dict[str, float]:
    """The ramp (DNL) and the sine (SNDR) side by side, in RPS mode with the trimmed words."""
    vref = model.vref
    n_ramp = HITS_PER_CODE * 1024                     # -VREF .. +VREF, the input range
    amp = vref * 10 ** (SINE_DBFS / 20)
    words = [f"+trim1={trim1}", f"+trim3={trim3}", "+mode=rps"]
    with ThreadPoolExecutor(2) as pool:
        # DNL is a static figure (its transitions are the 50 % points, which noise leaves where
        # they are): the ramp runs with the model's noise off, so that each code's hits are its
        # width and not a count scattered by noise; the sine keeps the noise. Each record runs in
        # PARTS runs side by side (the model costs ~6 ms a conversion in Icarus)
        ramp = pool.submit(model.record, "ramp", words + [f"+vlo={-vref}", f"+vhi={vref}",
                                                          "+noise=0"], n_ramp, PARTS)
        sine = pool.submit(model.record, "sine", words + [f"+cycles={SINE_CYCLES}", f"+amp={amp}"],
                           SINE_N, PARTS)
        ramp_rows, sine_rows = ramp.result(), sine.result()
    dnl, _, lo, hi = M.dnl_code_density([r[0] for r in ramp_rows])
    with open(os.path.join(model.dir, "ramp_codes.txt"), "w") as f:
        f.write("".join(f"{r[0]}\n" for r in ramp_rows))
    with open(os.path.join(model.dir, "sine_codes.txt"), "w") as f:
        f.write("".join(f"{r[0]}\n" for r in sine_rows))
    s = M.sndr_db([r[0] for r in sine_rows], SINE_CYCLES)
    return {"dnl_lsb": dnl, "dnl_first_code": lo, "dnl_last_code": hi, "sndr_db": s["sndr_db"],
            "sfdr_db": s["sfdr_db"], "enob": s["enob"]}


def budget(model: Model, trim1: int, trim3: int) -> dict[str, float]:
    """What limits the SNDR: the sine again with one term taken out at a time. Each term's noise
    power is the full run's less the run without it; with both noises off the rest is the
    converter's static error, and with an ideal DAC as well, quantisation with the sampler's
    error (tracking and charge injection)."""
    vref = model.vref
    amp = vref * 10 ** (SINE_DBFS / 20)
    base = [f"+trim1={trim1}", f"+trim3={trim3}", "+mode=rps", f"+sine={SINE_N}",
            f"+cycles={SINE_CYCLES}", f"+amp={amp}"]
    cases = {"full": [], "no_cmp": ["+no_cmp_noise"], "no_ktc": ["+no_ktc"],
             "static": ["+noise=0"], "ideal": ["+noise=0", "+ideal_dac"]}
    with ThreadPoolExecutor(len(cases)) as pool:
        runs = {k: pool.submit(model.run, f"budget_{k}", base + extra) for k, extra in cases.items()}
        s = {k: M.sndr_db([r[0] for r in f.result()], SINE_CYCLES) for k, f in runs.items()}
    power = {k: 10 ** (-v["sndr_db"] / 10) for k, v in s.items()}     # noise over signal
    out = {f"budget_sndr_{k}_db": v["sndr_db"] for k, v in s.items()}
    out["budget_sfdr_static_db"] = s["static"]["sfdr_db"]
    terms = {"comparator_noise": power["full"] - power["no_cmp"],
             "ktc": power["full"] - power["no_ktc"],
             "dac_static": power["static"] - power["ideal"],
             "quantisation_and_sampler": power["ideal"]}
    total = sum(terms.values())
    for k, v in terms.items():
        out[f"budget_share_{k}_pct"] = 100 * v / total
    return out


def environment() -> tuple[str, str, str, str, float, float, int]:
    root = os.getcwd()
    run = os.environ.get("SIGNOFF_DIR") or root
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    return root, run, header, netlist, vref, temp, seed


def build_model(run: str, root: str, header: str, netlist: str, vref: float, temp: float,
                seed: int, noise: bool = True, old_mim: bool = False) -> tuple[Model, Params]:
    fig = block_figures(os.path.join(run, "blocks"), root, header, netlist)
    p = params_from(fig, vref, temp)
    if old_mim:
        p = older_mim(p, seed)
    p.kt_noise = int(noise)
    if not noise:
        p.v_n = 0.0
    return Model(os.path.join(run, "model"), root, p, seed), p


def main(argv: list[str]) -> int:
    """python3 -m tester.model [--old-mim | --budget]: --old-mim runs the model with the kit's
    older MIM mismatch figure (no row; `make model-old-mim`); --budget also prints what limits
    the SNDR (no row; `make model-budget`)."""
    if argv[1:] not in ([], ["--old-mim"], ["--budget"]):
        print("usage: python3 -m tester.model [--old-mim | --budget]", file=sys.stderr)
        return 2
    try:
        root, run, header, netlist, vref, temp, seed = environment()
        model, p = build_model(run, root, header, netlist, vref, temp, seed,
                               old_mim=argv[1:] == ["--old-mim"])
        for name, v in (("offset_mv", p.v_os * 1e3), ("noise_uv", p.v_n * 1e6),
                        ("thr_err_mv", p.thr1 * 1e3), ("ron_vin0_ohm", p.r_on0),
                        ("ron_vin1p2_ohm", p.r_on1)):
            print(f"{name} = {v:.6g}")
        for a, name in enumerate(ARRAYS):
            print(f"cfix_{name}_ff = {p.c_fix[a] * 1e15:.4g}")
        # the production trim, as on the transistors; the model's comparator makes noise, so each
        # decision is the majority of three conversions (second review of the plan, case 3)
        conv = ModelConverter(model)
        result = T.trim(conv, repeats=3)
        print("\n".join(result.report()))
        for name, v in records(model, result.trim1, result.trim3).items():
            print(f"{name} = {v:.6g}")
        if argv[1:] == ["--budget"]:
            for name, v in budget(model, result.trim1, result.trim3).items():
                print(f"{name} = {v:.6g}")
        return 0
    except (ModelError, SimulationError, M.MeasurementError, T.TrimError, KeyError, ValueError,
            OSError) as e:
        print(f"tester.model: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
