#!/usr/bin/env python3
"""Draws the datasheet's plots from run folders (matplotlib).

    python3 docs/plots.py --iwave DIR --iwave-label TEXT [--model DIR --model-label TEXT] [--out docs]

--iwave DIR: the iwave bench's run folder (`signoff sim signoff/gelrange.toml iwave --corner tt`
puts it in build/signoff/gelrange.sim.iwave/spec/iwave/tt), holding iwave_cs/iwave.txt and
iwave_rps/iwave.txt (tester/iwave.py). Draws plot_input_current.png: the current of VINP against
time in both modes, frames 1..4. Its label must say whether the run simulated the schematic or
the extracted array ("schematic" or "extracted" in the text).

--model DIR: the real-number model bench's run folder, holding ramp_codes.txt (a slow ramp's
conversions, one integer code a line) and sine_codes.txt (coherent samples of a near-Nyquist
sine, one integer code a line). Draws plot_transfer.png (codes against the ramp, DNL and INL
against code, by code density) and plot_spectrum.png (dBFS against frequency, SNDR in the title).
The DNL, INL and SNDR here are this script's own reading of the files, for the plots; the model
bench prints the rows' figures.

Each plot names its run (the label) and whether it is model, schematic or extracted. Draws what it
is given; exits 1 with a message when a folder or file is missing or unreadable.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tester import measure as M  # noqa: E402
from tester.iwave import FILE, WINDOW, WaveError, peak_ua, read_wrdata  # noqa: E402
from tester.spice import FRAME, TCLK, TF0  # noqa: E402

BITS = 10
CODES = 1 << BITS
FS = 1e6                     # samples a second (the datasheet's 1 MS/s)
SIZE = (6.0, 3.5)            # inches, at DPI: every plot
DPI = 100
MAX_BYTES = 200_000


class PlotError(RuntimeError):
    pass


# --- reading ---------------------------------------------------------------------------------

def read_codes(path: str, least: int = 2) -> np.ndarray:
    """One integer code a line, 0..CODES-1; blank lines are skipped. At least `least` codes."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise PlotError(f"{path}: {e.strerror or e}") from None
    codes = []
    for n, line in enumerate(lines, start=1):
        s = line.strip()
        if not s:
            continue
        try:
            c = int(s)
        except ValueError:
            raise PlotError(f"{path}, line {n}: not an integer code: {s!r}") from None
        if not 0 <= c < CODES:
            raise PlotError(f"{path}, line {n}: code {c} outside 0..{CODES - 1}")
        codes.append(c)
    if len(codes) < least:
        raise PlotError(f"{path}: {len(codes)} codes, fewer than {least}")
    return np.array(codes, dtype=int)


# --- measurements on the codes -----------------------------------------------------------------

def code_density(codes: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """DNL and INL (LSB) of a ramp's codes by code density: (inner codes, dnl, inl).

    The DNL is the model bench's own (tester.measure.dnl_code_density: the lowest and highest
    codes hit are the ramp's partial ends and are left out; a code's width is its count over the
    inner codes' mean). INL at code k is the sum of DNL from the first inner code to k: the error
    of k's upper transition from the line through the inner codes' end transitions (so the last
    inner code's reads 0).
    """
    try:
        _, dnl, lo, hi = M.dnl_code_density([int(c) for c in codes])
    except M.MeasurementError as e:
        raise PlotError(f"code density: {e}") from None
    dnl = np.asarray(dnl)
    return np.arange(lo, hi + 1), dnl, np.cumsum(dnl)


def spectrum(codes: np.ndarray) -> tuple[np.ndarray, np.ndarray, int, float]:
    """One-sided spectrum of coherent samples: (frequency in Hz, dBFS, signal bin, SNDR in dB).

    No window: the samples must hold a whole number of periods, so the signal is one bin (the
    largest but DC). dBFS: each bin's amplitude against a full-scale sine (CODES / 2 codes).
    SNDR: tester.measure.sndr_db, the model bench's own (the signal bin against every other but DC)."""
    n = len(codes)
    if n < 16 or n % 2:
        raise PlotError(f"{n} samples: the spectrum needs an even number, at least 16")
    x = codes.astype(float) - codes.mean()
    mag = np.abs(np.fft.rfft(x)) / n
    amp = 2 * mag
    amp[-1] = mag[-1]                                      # the bin at fs/2 is not doubled
    power = amp ** 2 / 2
    power[-1] = mag[-1] ** 2                               # and holds its power once
    k = int(np.argmax(power[1:])) + 1
    if power[k] <= 0:
        raise PlotError("no signal in the samples: every code is the same")
    try:                                                   # the model bench's own SNDR
        sndr = M.sndr_db(codes.astype(float), k)["sndr_db"]
    except M.MeasurementError as e:
        raise PlotError(f"spectrum: {e}") from None
    with np.errstate(divide="ignore"):
        dbfs = 20 * np.log10(amp / (CODES / 2))
    return np.arange(len(amp)) * FS / n, dbfs, k, sndr


# --- plots ----------------------------------------------------------------------------------

def _figure(rows: int = 1, cols: int = 1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, cols, figsize=SIZE, dpi=DPI, **kw)
    return plt, fig, axes


def _save(plt, fig, path: str, caption: str) -> str:
    fig.text(0.01, 0.01, textwrap.fill(caption, 120), fontsize=7, color="0.3", ha="left",
             va="bottom")
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return path


def plot_input_current(folder: str, label: str, out: str) -> tuple[str, dict[str, float]]:
    """VINP's current against time, conventional above and RPS below: frames 1..4 on the left,
    frame 1's tracking (fall c0 to the sampling instant at fall c3) on the right."""
    if not any(w in label.lower() for w in ("schematic", "extracted")):
        raise PlotError(f"the iwave label {label!r} does not say schematic or extracted")
    waves, peaks = {}, {}
    for part in ("cs", "rps"):
        wave = read_wrdata(os.path.join(folder, f"iwave_{part}", FILE))
        peaks[part] = peak_ua(wave, *WINDOW, names=("i_vinp",))
        waves[part] = (np.array(wave["time"]), np.array(wave["i_vinp"]) * 1e6)
    plt, fig, axes = _figure(2, 2, sharey=True, gridspec_kw={"width_ratios": [2.3, 1]})
    names = {"cs": "conventional (CDAC2)", "rps": "RPS"}
    f1 = TF0 + FRAME                                        # frame 1's start
    zoom = (-5e-9, 130e-9)
    for row, part in zip(axes, ("cs", "rps")):
        t, i = waves[part]
        color = "C0" if part == "cs" else "C3"
        whole = (t >= WINDOW[0] - 0.05e-6) & (t <= WINDOW[1])
        row[0].plot(t[whole] * 1e6, i[whole], lw=0.7, color=color)
        for n in range(1, 6):
            row[0].axvline((TF0 + n * FRAME) * 1e6, color="0.8", lw=0.5, zorder=0)
        row[0].text(0.99, 0.93, f"{names[part]}: peak |I| {peaks[part]:.0f} uA",
                    transform=row[0].transAxes, ha="right", va="top", fontsize=8)
        row[0].set_ylabel("I(VINP), uA", fontsize=8)
        near = (t >= f1 + zoom[0]) & (t <= f1 + zoom[1])
        row[1].plot((t[near] - f1) * 1e9, i[near], lw=0.8, color=color)
        row[1].axvline(3.5 * TCLK * 1e9, color="0.5", lw=0.6, ls="--", zorder=0)
        row[1].set_xlim(zoom[0] * 1e9, zoom[1] * 1e9)
        for ax in row:
            ax.axhline(0, color="0.6", lw=0.5, zorder=0)
            ax.tick_params(labelsize=7)
        if part == "cs":
            row[0].tick_params(labelbottom=False)
            row[1].tick_params(labelbottom=False)
    axes[1][0].set_xlabel("time, us (grey: frame starts)", fontsize=8)
    axes[1][1].set_xlabel("ns into frame 1", fontsize=8)
    axes[0][1].text(3.5 * TCLK * 1e9 - 2, 0.93 * axes[0][1].get_ylim()[1], "sample", fontsize=7,
                    ha="right", va="top", color="0.4")
    fig.suptitle("Input current of VINP, full-scale sine at 15/32 fs, from a 1 kohm source",
                 fontsize=9)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.25, hspace=0.12, wspace=0.06)
    ratio = peaks["cs"] / peaks["rps"] if peaks["rps"] > 0 else math.inf
    caption = (f"Run: {label}. Frames 1..4 after the flush; peak |I(VINP)| conventional / RPS = "
               f"{ratio:.2f} (the peak_ratio row is the peak bench's: 16 conversions, both sides).")
    path = _save(plt, fig, os.path.join(out, "plot_input_current.png"), caption)
    return path, {"cs_vinp_peak_ua": peaks["cs"], "rps_vinp_peak_ua": peaks["rps"]}


def plot_transfer(folder: str, label: str, out: str) -> tuple[str, dict[str, float]]:
    """Codes against the ramp, then DNL and INL against code."""
    codes = read_codes(os.path.join(folder, "ramp_codes.txt"), least=16)
    inner, dnl, inl = code_density(codes)
    plt, fig, axes = _figure(3)
    ramp = np.arange(len(codes)) / (len(codes) - 1)
    axes[0].plot(ramp, codes, lw=0.8, color="C0")
    axes[0].set_xlabel("ramp input, fraction of its span", fontsize=7, labelpad=1)
    axes[0].set_ylabel("code", fontsize=8)
    axes[1].step(inner, dnl, where="mid", lw=0.6, color="C2")
    axes[1].set_ylabel("DNL, LSB", fontsize=8)
    axes[2].plot(inner, inl, lw=0.8, color="C3")
    axes[2].set_ylabel("INL, LSB", fontsize=8)
    axes[2].set_xlabel("code", fontsize=7, labelpad=1)
    for ax in axes:
        ax.tick_params(labelsize=7)
        ax.grid(color="0.9", lw=0.5)
    for ax in axes[1:]:
        ax.set_xlim(0, CODES - 1)
        ax.axhline(0, color="0.6", lw=0.5)
    figs = {"dnl_lsb": float(np.abs(dnl).max()), "inl_lsb": float(np.abs(inl).max())}
    axes[0].set_title(f"Transfer, DNL and INL by code density: largest |DNL| {figs['dnl_lsb']:.3f}"
                      f" LSB, |INL| {figs['inl_lsb']:.3f} LSB", fontsize=9)
    fig.subplots_adjust(left=0.11, right=0.98, top=0.92, bottom=0.2, hspace=0.7)
    caption = (f"Real-number model. Run: {label}. {len(codes)} conversions of a slow ramp; codes "
               f"{inner[0] - 1} and {inner[-1] + 1} (the ends) left out.")
    return _save(plt, fig, os.path.join(out, "plot_transfer.png"), caption), figs


def plot_spectrum(folder: str, label: str, out: str) -> tuple[str, dict[str, float]]:
    """dBFS against frequency of the sine's codes, SNDR in the title."""
    codes = read_codes(os.path.join(folder, "sine_codes.txt"), least=16)
    f, dbfs, k, sndr = spectrum(codes)
    plt, fig, ax = _figure(1)
    ax.plot(f[1:] / 1e3, np.maximum(dbfs[1:], -160), lw=0.6, color="C0")
    ax.set_xlim(0, FS / 2e3)
    ax.set_ylim(min(-140.0, float(np.floor(np.nanmin(np.maximum(dbfs[1:], -160)) / 20) * 20)), 5)
    ax.set_xlabel("frequency, kHz (fs = 1 MS/s)", fontsize=8)
    ax.set_ylabel("dBFS", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(color="0.9", lw=0.5)
    enob = (sndr - 1.76) / 6.02
    ax.set_title(f"Spectrum of a {f[k] / 1e3:.1f} kHz sine at {dbfs[k]:.2f} dBFS: SNDR {sndr:.2f} dB"
                 f" (ENOB {enob:.2f})", fontsize=9)
    fig.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.2)
    caption = (f"Real-number model. Run: {label}. {len(codes)} coherent samples, no window, "
               "DC left out.")
    figs = {"sndr_db": sndr, "signal_dbfs": float(dbfs[k]), "signal_khz": float(f[k] / 1e3)}
    return _save(plt, fig, os.path.join(out, "plot_spectrum.png"), caption), figs


# --- command --------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Draws the datasheet's plots from run folders.")
    ap.add_argument("--iwave", help="the iwave bench's run folder (its iwave_cs, iwave_rps)")
    ap.add_argument("--iwave-label", help="the iwave run: netlist (schematic or extracted), "
                    "corner, command; printed on the plot")
    ap.add_argument("--model", help="the model bench's run folder (ramp_codes.txt, sine_codes.txt)")
    ap.add_argument("--model-label", help="the model run: corner, command; printed on the plots")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs"), help="folder for the PNGs")
    a = ap.parse_args(argv)
    try:
        if not a.iwave and not a.model:
            raise PlotError("nothing to draw: name --iwave DIR or --model DIR")
        jobs = []
        if a.iwave:
            jobs.append((a.iwave, a.iwave_label, "--iwave-label", [plot_input_current]))
        if a.model:
            jobs.append((a.model, a.model_label, "--model-label", [plot_transfer, plot_spectrum]))
        for folder, label, flag, _ in jobs:
            if not os.path.isdir(folder):
                raise PlotError(f"{folder}: no such folder")
            if not label or not label.strip():
                raise PlotError(f"{flag} is needed: every plot names its run")
        os.makedirs(a.out, exist_ok=True)
        for folder, label, _, plots in jobs:
            for plot in plots:
                path, figs = plot(folder, label.strip(), a.out)
                print(f"wrote {path} ({os.path.getsize(path)} bytes): "
                      + ", ".join(f"{n} = {v:.4g}" for n, v in figs.items()))
        return 0
    except (PlotError, WaveError, OSError, ValueError) as e:
        print(f"docs/plots.py: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
