#!/usr/bin/env python3
"""Draws cdac_array (one side of one split-capacitor CDAC) and writes build/layout/cdac_array.gds.

    python3 layout/cdac_array.py            (make layout)

Reads the devices and their w/l from the schematic, cells/cdac_array.sp, so that the layout's
sizes are the schematic's. From the bottom up:
  devices   one row: at its left end the gates onto TOP (their NMOS, then their PMOS in an
            nwell on VDDA); then the other NMOS on the substrate, the PMOS of the logic,
            pre-inverters and gates in an nwell on VDDA, the bottom-plate drivers' PMOS in an
            nwell on VREF; each part's tap strip under it, with its rail on met1. Devices wider
            than 3 um are cut into fingers of equal width (the extraction adds them back up).
  channel   one met2 track a net, met1 stubs up from every gate and source/drain column; VSS's
            is the lowest. TOP's track runs only over the gates onto TOP, on their source
            columns' mcons, below the channel (R21, below).
  buses     one met3 bus per bottom plate; a met1 riser from its channel track, in a gap between
            two columns of units, so that it meets no met2 of the array.
  array     16 rows x 66 columns of units (cap_mim_m3_1, capm 1.5 x 1.5 um): 1053 on TOP and
            the bottom plates, the schematic's 2 dummies (TOP and VSS), 1 place empty; around
            them a ring of dummy units whose plates are both on VSS (shorted: LVS drops them).
            Each unit has its own met3 bottom plate with a via2 tab (33 units of bit 6 only 0.4
            um of it, around the via: bit 6's compensation, R21, below); a met2 track for each
            net of the column (4 at most) runs under the plates to its bus. The top plates: a
            met4 strap along each column, joined by a met4 bus inside the ring's top row; TOP
            leaves on met4 past the ring's left side, outside every bus, and comes down to its
            track over the gates onto TOP.
Placement is point-symmetric: each half (A, B) of each bit, and each trim net, has its units in
pairs at (c, r) and (65 - c, 15 - r), so that its centroid is the array's centre. Halves of
one unit (bit 1's A and B, trim 0) take the two places of one pair (trim 0's partner is the one
empty place of the array).

Figures of this layout (signoff run -j 2 signoff/cdac_array.toml: the array alone, extracted by
Magic, C only; SIGNOFF PASS, with bit 6's compensation):
  DRC 0 (KLayout's kit deck and Magic's full rules); netgen LVS match; 31381 um2; wiring 3205 fF
  weight_dnl (cdac.dnl_lsb, 5 samples): tt 0.083..0.180, ss_cold 0.094..0.180, ff_hot
  0.104..0.198 LSB (limit 0.9; before the compensation 0.306..0.397, 0.252..0.352,
  0.382..0.466); the schematic gives 0.039..0.066 at tt (signoff sim signoff/cdac_array.toml
  cdac --corner tt --schematic, with the bench before its split)
  what the extraction adds on TOP (signoff extract): 0.378 fF a unit on every bottom plate (a
  gain term only), 86 fF to VSS (ring, VSS bus); bit 6's halves as 32 units of bits 7 to 9
  within 0.02 fF, their gates onto TOP counted (1.36 / 1.33 fF more before, 0.24 Cu: most of
  dnl_lsb)
  top-plate node 1140..1152 Cu at tt (schematic 1056.6); a 256-Cu half's bottom plate within
  0.1 % of VREF: rise 18.6..19.7 ns at ss_cold (schematic 15.1; budget 20), 9.0..9.2 at tt
"""
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "cdac_array.gds")

# --- layers (sky130 GDS layer, datatype) ---------------------------------------------------------
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("cdac_array")


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))


def label(layer, text, x0, y0, x1, y1):
    rect(layer, x0, y0, x1, y1)
    top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=PIN[layer][0],
                            datatype=PIN[layer][1]))
    top.add(gdstk.Label(text, (g((x0 + x1) / 2), g((y0 + y1) / 2)), layer=LABEL[layer][0],
                        texttype=LABEL[layer][1]))


def cut_row(layer, x0, x1, y, size, pitch):
    """Square cuts of one size, centred between x0 and x1 at height y (centre)."""
    n = max(1, int((x1 - x0 - size) / pitch) + 1)
    span = (n - 1) * pitch
    xs = (x0 + x1) / 2 - span / 2
    for i in range(n):
        cx = xs + i * pitch
        rect(layer, cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)


def via1(x, y):      # met1 -> met2, cut 0.15
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):      # met2 -> met3, cut 0.2
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(x, y):      # met3 -> met4, cut 0.2
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# --- the schematic's devices ----------------------------------------------------------------------
SP = os.path.join(ROOT, "cells", "cdac_array.sp")
devices = []     # (name, d, g, s, b, model, w, l)
caps = {}        # bottom net -> units
for line in open(SP):
    t = line.split()
    if not t or not t[0].startswith("X"):
        continue
    if "cap_mim" in t[3]:
        caps[t[2]] = int(re.search(r"\bm=(\d+)", line).group(1))
        continue
    kv = dict(a.split("=") for a in t[6:])
    devices.append((t[0][1:], t[1], t[2], t[3], t[4], t[5], float(kv["w"]), float(kv["l"])))

# --- the capacitor array: which net each place holds ---------------------------------------------
ROWS, COLS = 16, 66
# left half's whole columns, outside in (the right half mirrors them): 16 x 14 units of bit 9's
# halves, 8 of bit 8's, 4 of bit 7's, interleaved
BIG = ["b9a", "b9b", "b8a", "b9a", "b9b", "b8b", "b7a",
       "b9b", "b9a", "b8b", "b9b", "b9a", "b8a", "b7b"] * 2
# the five columns next to the centre (c = 28..32); rows 0..15 of column c; column 65 - c holds
# the same nets in rows 15..0, with b1a <-> b1b and bt0 <-> the empty place
MIXED = [
    ["b6a"] * 6 + ["b2a", "b1a", "b2b"] + ["b6a"] * 7,
    ["b6b"] * 6 + ["bt1", "bt0", "VSS"] + ["b6b"] * 7,
    ["b5a"] * 8 + ["b6a"] * 3 + ["b6b"] * 3 + ["bt2"] * 2,
    ["b5b"] * 8 + ["bt3"] * 4 + ["b3a"] * 2 + ["b3b"] * 2,
    ["bt4"] * 8 + ["b4a"] * 4 + ["b4b"] * 4,
]
SWAP = {"b1a": "b1b", "bt0": None}
place = {}
for c in range(28):
    for r in range(ROWS):
        place[(c, r)] = BIG[c]
        place[(COLS - 1 - c, ROWS - 1 - r)] = BIG[c]
for i, col in enumerate(MIXED):
    c = 28 + i
    for r, n in enumerate(col):
        place[(c, r)] = n
        place[(COLS - 1 - c, ROWS - 1 - r)] = SWAP.get(n, n) if n in SWAP else n
count = {}
for n in place.values():
    if n:
        count[n] = count.get(n, 0) + 1
want = dict(caps)
if count != want:
    sys.exit(f"array holds {count}, schematic wants {want}")

# unit geometry: capm 1.5 x 1.5 at (x, y); met3 plate 0.15 around, with a 0.55 um tab below for
# the via2; pitch 3.0 um across, 3.55 um up (bottom plates 1.2 um apart)
PX, PY = 3.0, 3.55
TRK = [0.135, 0.575, 1.015, 1.455]       # met2 track centres, from the capm's left edge


TRIMMED = {}     # (x, y) of a unit -> x of its via2: its tab only around the via (bit 6, below)


def unit(x, y, shorted=False):
    rect("capm", x, y, x + 1.5, y + 1.5)
    tab = TRIMMED.get((g(x), g(y)))
    if tab is None:
        rect("m3", x - 0.15, y - 0.7, x + 1.65, y + 1.65)
    else:
        # the plate 0.15 around the capm, and of its tab only 0.4 um around the via2 (enclosure
        # 0.1), away from the met4 strap
        rect("m3", x - 0.15, y - 0.15, x + 1.65, y + 1.65)
        rect("m3", max(x - 0.15, tab - 0.2), y - 0.7, min(x + 1.65, tab + 0.2), y - 0.15)
    for cx in (0.55, 0.95):             # 2 x 2 via3 on capm (capm encloses by 0.45)
        for cy in (0.55, 0.95):
            via3(x + cx, y + cy)
    rect("m4", x + 0.35, y + 0.35, x + 1.15, y + 1.15)


# --- devices: one row -----------------------------------------------------------------------
def nfingers(w):
    return max(1, math.ceil(w / 3.0 - 1e-9))


pins = {}        # net -> list of (x, ytop) stub starts
stub_x = []      # (x, net) of every stub: a track's extent and the risers' free places


def fet(x, dev, kind):
    """Draws one transistor with its left edge at x, diffusion from y = 0; returns its right edge.
    kind: 'n' or 'p'. Gates vertical; source/drain columns and the gate's pad each start a stub."""
    name, d, gt, s, b, model, w, l = dev
    nf = nfingers(w)
    wf = w / nf
    pitch = l + 0.32                     # source/drain column centre to column centre
    xd0 = x + 0.65                       # diffusion's left edge (gate pad left of it)
    cols = [xd0 + 0.145 + i * pitch for i in range(nf + 1)]
    gof = (pitch - l) / 2                # column centre to gate edge
    xd1 = cols[-1] + 0.145
    rect("diff", xd0, 0, xd1, wf)
    imp = "nsdm" if kind == "n" else "psdm"
    rect(imp, xd0 - 0.125, -0.125, xd1 + 0.125, wf + 0.125)
    bar0 = wf + 0.15
    # gates, joined by a poly bar above the diffusion, contacted at its left end
    for i in range(nf):
        gx = cols[i] + gof
        rect("poly", gx, -0.13, gx + l, bar0 + 0.33)
    px = xd0 - 0.45
    rect("poly", px - 0.165, bar0, cols[-1] - gof, bar0 + 0.33)
    rect("licon", px - 0.085, bar0 + 0.08, px + 0.085, bar0 + 0.25)
    rect("npc", px - 0.185, bar0 - 0.02, px + 0.185, bar0 + 0.35)
    rect("li", px - 0.165, bar0, px + 0.165, bar0 + 0.33)
    rect("mcon", px - 0.085, bar0 + 0.08, px + 0.085, bar0 + 0.25)
    pins.setdefault(gt, []).append((px, bar0 + 0.02))
    stub_x.append((px, gt))
    # source/drain columns: licons every 0.34 um, li over them, one mcon at the top
    nl = max(1, int((wf - 0.17 - 0.12) / 0.34) + 1)
    span = (nl - 1) * 0.34
    y0 = wf / 2 - span / 2
    for i, cx in enumerate(cols):
        for k in range(nl):
            cy = y0 + k * 0.34
            rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect("li", cx - 0.085, y0 - 0.085 - 0.08, cx + 0.085, y0 + span + 0.085 + 0.08)
        ym = y0 + span
        rect("mcon", cx - 0.085, ym - 0.085, cx + 0.085, ym + 0.085)
        net = s if i % 2 == 0 else d
        pins.setdefault(net, []).append((cx, ym - 0.145))
        stub_x.append((cx, net))
    if "lvt" in model:
        rect("lvtn", xd0 - 0.3, -0.4, xd1 + 0.3, bar0 + 0.6)
    return xd1 + 0.45


def region(x, devs, kind):
    """A row of devices of one kind from x; returns (x0, x1) of the part."""
    x0 = x
    x += 1.2                              # room for the rail's stub
    last_lvt = None
    for dev in devs:
        lvt = "lvt" in dev[5]
        if last_lvt is not None and lvt != last_lvt:
            x += 1.0                      # lvtn apart from the regular devices
        last_lvt = lvt
        x = fet(x, dev, kind)
    return x0, x + 0.3


def tap_strip(x0, x1, kind, net):
    """Tap under a part, licons and mcons along it, its met1 rail; a stub from the rail's left end
    up to the channel."""
    rect("tap", x0, -1.0, x1, -0.6)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, -1.125, x1 + 0.125, -0.475)
    rect("li", x0 + 0.05, -0.965, x1 - 0.05, -0.635)
    cut_row("licon", x0 + 0.1, x1 - 0.1, -0.8, 0.17, 0.5)
    cut_row("mcon", x0 + 0.1, x1 - 0.1, -0.8, 0.17, 0.5)
    rect("m1", x0 + 0.05, -0.95, x1 - 0.05, -0.65)
    sx = x0 + 0.5
    pins.setdefault(net, []).append((sx, -0.95))
    stub_x.append((sx, net))


def order(devs):
    return sorted(devs, key=lambda d: ("lvt" in d[5], d[0]))


# the gates onto TOP first, at the row's left end under TOP's way down: TOP's channel track is
# then short and no other net's stub crosses it
ontop = [d for d in devices if "TOP" in (d[1], d[3])]
rest = [d for d in devices if d not in ontop]
tn = order([d for d in ontop if "nfet" in d[5]])
tp = order([d for d in ontop if "pfet" in d[5]])
nmos = order([d for d in rest if "nfet" in d[5]])
pvdda = order([d for d in rest if "pfet" in d[5] and d[4] == "VDDA"])
pvref = order([d for d in rest if "pfet" in d[5] and d[4] == "VREF"])

tx0, tx1 = region(0.0, tn, "n")
tap_strip(tx0, tx1, "p", "VSS")
ux0, ux1 = region(tx1 + 2.0, tp, "p")
tap_strip(ux0, ux1, "n", "VDDA")
nx0, nx1 = region(ux1 + 2.5, nmos, "n")
tap_strip(nx0, nx1, "p", "VSS")
ax0, ax1 = region(nx1 + 2.0, pvdda, "p")
tap_strip(ax0, ax1, "n", "VDDA")
rx0, rx1 = region(ax1 + 2.5, pvref, "p")
tap_strip(rx0, rx1, "n", "VREF")
devtop = max(nfingers(d[6]) and d[6] / nfingers(d[6]) for d in devices) + 0.15 + 0.33
for x0, x1 in ((ux0, ux1), (ax0, ax1), (rx0, rx1)):
    rect("nwell", x0 - 0.4, -1.4, x1 + 0.4, devtop + 0.4)

# --- channel: one met2 track a net ----------------------------------------------------------------
bottom_nets = sorted([n for n in caps if n != "VSS"], key=lambda n: (n[:2] == "bt", n))
others = sorted([n for n in pins if n not in bottom_nets and n not in ("TOP", "VSS")])
# bottom up: TOP lowest with VSS beside it (no signal runs along TOP), the plates' nets next to
# the buses
tracks = ["TOP", "VSS"] + others + bottom_nets
CH0 = devtop + 1.0
TP = 0.5
ty = {n: CH0 + 0.4 + i * TP for i, n in enumerate(tracks)}
CH1 = ty[tracks[-1]] + 0.6
# TOP's track runs over the gates onto TOP instead, its via1 on their source columns' mcons
# (0.05 um above their centre: TOP's stubs are just their landings, 0.26 x 0.355 um, above met1's
# least area). Design review R21: the stubs from bit 6's drains, beside TOP's at 0.21 um (NMOS)
# and 0.41 um (PMOS, on both sides), run beside them only that far; with TOP's track in the
# channel's lowest slot they ran side by side for 3.3 um and put 0.67 fF more onto TOP for each
# half (Magic). Its slot in the channel stays empty, so that every other track and the array stay
# where they were.
ty["TOP"] = max(py for (_, py) in pins["TOP"]) + 0.145 + 0.05
ports = ["TOP"] + [f"L{k}" for k in range(9, 0, -1)] + [f"R{k}" for k in range(9, 0, -1)] + \
    ["NS"] + [f"TT{i}" for i in range(4, -1, -1)] + ["VREF", "VCM", "VDDA", "VSS"]
ext = {}
for n, ps in pins.items():
    yt = ty[n]
    for (px, py) in ps:
        rect("m1", px - 0.13, py, px + 0.13, yt + 0.16)
        via1(px, yt)
    ext[n] = [min(p[0] for p in ps), max(p[0] for p in ps)]

# --- array origin: centred over the row ----------------------------------------------------------
rowmid = (tx0 + rx1) / 2
AW = COLS * PX
X0 = g(rowmid - AW / 2)              # capm left edge of column 0
NB = len(bottom_nets) + 1            # buses, VSS on top (joined to the ring)
BUS0 = CH1 + 1.5                     # lowest bus centre
BP = 1.0
bus_y = {}
for i, n in enumerate(bottom_nets):
    bus_y[n] = BUS0 + i * BP
bus_y["VSS"] = BUS0 + len(bottom_nets) * BP + 0.4
RING_Y = bus_y["VSS"] + 2.0          # capm bottom of the ring's bottom row
Y0 = RING_Y + PY                     # capm bottom of array row 0


def cx(c):
    return X0 + c * PX


def cy(r):
    return Y0 + r * PY


# risers: a gap between columns (x = capm left + 2.25) free of stubs that reach above the track
def free(xr, n):
    for (sx, sn) in stub_x:
        if abs(sx - xr) < 0.6 and ty.get(sn, 0) >= ty[n] - 0.01:
            return False
    return True


riser = {}
used = set()
for n in bottom_nets + ["VSS"]:
    mid = sum(ext[n]) / 2 if n in ext else rowmid
    cands = sorted(range(-1, COLS), key=lambda c: abs(cx(c) + 2.25 - mid))
    for c in cands:
        xr = cx(c) + 2.25
        if c not in used and free(xr, n):
            used.add(c)
            riser[n] = xr
            break
    else:
        sys.exit(f"no riser place for {n}")
for n, xr in riser.items():
    yb = bus_y[n]
    rect("m1", xr - 0.13, ty[n] - 0.16, xr + 0.13, yb + 0.16)
    via1(xr, ty[n])
    via1(xr, yb)
    rect("m2", xr - 0.19, yb - 0.19, xr + 0.19, yb + 0.19)
    via2(xr, yb)
    ext[n][0] = min(ext[n][0], xr)
    ext[n][1] = max(ext[n][1], xr)

# --- array: units, bottom-plate tracks, top-plate straps -----------------------------------------
col_tracks = {}
for c in range(COLS):
    nets = []
    for r in range(ROWS):
        n = place.get((c, r))
        if n and n not in nets:
            nets.append(n)
    col_tracks[c] = {n: TRK[i] for i, n in enumerate(sorted(nets))}
    assert len(nets) <= 4, (c, nets)
# Bit 6's compensation (design review R21). Each half's gates onto TOP have their drain's li
# column and stub beside TOP's source columns and across TOP's track: 0.69 / 0.66 fF (halves A / B)
# more onto TOP than 32 units of bits 7 to 9 (0.3784 fF each) with TOP's track lowered, 1.36 /
# 1.33 fF before (Magic), so each half was 0.24 Cu heavy at tt (bench cdac). That coupling cannot
# be shielded: the drain and the source face each other across the gate. The met4 strap along a
# column crosses every unit's met3 tab (0.7 um under its capm); that overlap and its fringe are
# part of each unit's 0.378 fF onto TOP. The units below keep of their tab only 0.4 um around
# their via2, ~0.042 fF less onto TOP each (Magic), so that each half's coupling onto TOP,
# switches included, is 32 units' of bits 7 to 9 within 0.02 fF: 17 units of half A, 16 of half
# B. Both sides are wiring, fixed in fF, so the weight stays binary at every corner while the MIM
# unit moves. Only where no other bit's bottom-plate track runs under the strap below the unit
# (the tab shields it: trimmed over bits 1 and 2's tracks in column 28, it took their couplings
# onto TOP up 4 %); the trim shifts a neighbour's track coupling by 0.02 fF at most (trim unit 2,
# bit 5, bit 7). Not point-symmetric: it moves no MIM area, only wiring.
TRIM = {"b6a": [(28, r) for r in range(9, 16)] + [(37, r) for r in range(10, 16)] +
        [(30, 10), (35, 5), (35, 6), (35, 7)],
        "b6b": [(29, r) for r in range(9, 16)] + [(36, r) for r in range(10, 16)] +
        [(30, 11), (30, 12), (30, 13)]}
for n, places in TRIM.items():
    for (c, r) in places:
        assert place[(c, r)] == n, (c, r, place[(c, r)])
        under = {place.get((c, rr)) for rr in range(r + 1, ROWS)} - {None, "b6a", "b6b"}
        assert all(col_tracks[c][m] in (TRK[0], TRK[-1]) for m in under), (c, r, under)
        TRIMMED[(g(cx(c)), g(cy(r)))] = g(cx(c) + col_tracks[c][n])
bus_ext = {n: [riser[n], riser[n]] for n in riser}
for c in range(COLS):
    for r in range(ROWS):
        n = place.get((c, r))
        if not n:
            continue
        x, y = cx(c), cy(r)
        unit(x, y)
        tx = x + col_tracks[c][n]
        via2(tx, y - 0.45)
    for n, off in col_tracks[c].items():
        tx = cx(c) + off
        ytop = max(cy(r) for r in range(ROWS) if place.get((c, r)) == n) - 0.45 + 0.2
        yb = bus_y[n]
        rect("m2", tx - 0.15, yb - 0.2, tx + 0.15, ytop)
        via2(tx, yb)
        bus_ext[n][0] = min(bus_ext[n][0], tx)
        bus_ext[n][1] = max(bus_ext[n][1], tx)
    # top-plate strap along the column, up to the TOP bus above row 15
    rect("m4", cx(c) + 0.35, cy(0) + 0.35, cx(c) + 1.15, cy(ROWS - 1) + 1.5 + 0.95)
for n, (a, b) in bus_ext.items():
    yb = bus_y[n]
    rect("m3", a - 0.25, yb - 0.2, b + 0.25, yb + 0.2)

# TOP bus: in the gap between row 15 and the ring's top row
TB = cy(ROWS - 1) + 1.5 + 0.75
rect("m4", cx(-1) + 0.35, TB - 0.3, cx(COLS - 1) + 1.15, TB + 0.3)

# --- the ring of dummies: plates joined on met3, top plate tied down on a via3 outside the capm ---
ring = [(c, -1) for c in range(-1, COLS + 1)] + [(c, ROWS) for c in range(-1, COLS + 1)] + \
    [(-1, r) for r in range(ROWS)] + [(COLS, r) for r in range(ROWS)]
for (c, r) in ring:
    x, y = cx(c), cy(r)
    unit(x, y)
    # the tie: met3 grows outward by 0.6 um, a via3 there, met4 from the capm's pad over it
    if r == -1:
        rect("m3", x - 0.15, y - 1.0, x + 1.65, y)
        via3(x + 0.75, y - 0.55)
        rect("m4", x + 0.35, y - 0.75, x + 1.15, y + 1.15)
    elif r == ROWS:
        rect("m3", x - 0.15, y + 1.5, x + 1.65, y + 2.3)
        via3(x + 0.75, y + 1.95)
        rect("m4", x + 0.35, y + 0.35, x + 1.15, y + 2.15)
    elif c == -1:
        rect("m3", x - 0.8, y - 0.7, x, y + 1.65)
        via3(x - 0.45, y + 0.75)
        rect("m4", x - 0.65, y + 0.35, x + 1.15, y + 1.15)
    else:
        rect("m3", x + 1.5, y - 0.7, x + 2.3, y + 1.65)
        via3(x + 1.95, y + 0.75)
        rect("m4", x + 0.35, y + 0.35, x + 2.15, y + 1.15)
# joins between ring neighbours (met3, across the 1.2 um gaps, within the plates' width)
for c in range(-1, COLS):
    for r in (-1, ROWS):
        rect("m3", cx(c) + 1.5, cy(r) - 0.7, cx(c + 1), cy(r) + 1.65)
for c in (-1, COLS):
    for r in range(-1, ROWS):
        rect("m3", cx(c) - 0.15, cy(r) + 1.5, cx(c) + 1.65, cy(r + 1) - 0.7)
# the ring's bottom row onto the VSS bus
rect("m3", cx(-1) - 0.15, bus_y["VSS"] - 0.2, cx(COLS) + 1.65, cy(-1) - 0.7)

# --- TOP: from the bus's left end, through the ring's left column, down the left side -----------
XT = cx(-1) - 2.5
rect("m4", XT - 0.4, TB - 0.3, cx(-1) + 0.35, TB + 0.3)
rect("m4", XT - 0.4, ty["TOP"] - 0.4, XT + 0.4, TB + 0.3)
rect("m3", XT - 0.3, ty["TOP"] - 0.3, XT + 0.3, ty["TOP"] + 0.3)
via3(XT, ty["TOP"])
via2(XT, ty["TOP"])
rect("m2", XT - 0.2, ty["TOP"] - 0.2, XT + 0.2, ty["TOP"] + 0.2)
ext["TOP"][0] = min(ext["TOP"][0], XT)

# --- channel tracks and labels --------------------------------------------------------------
for n in tracks:
    a, b = ext[n]
    yt = ty[n]
    rect("m2", a - 0.2, yt - 0.13, b + 0.2, yt + 0.13)
for n in ports:
    if n == "TOP":
        label("m4", "TOP", XT - 0.4, TB - 0.3, XT + 0.4, TB + 0.3)
    else:
        a, b = ext[n]
        label("m2", n, a - 0.2, ty[n] - 0.13, a + 0.3, ty[n] + 0.13)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
lib.write_gds(OUT)
bb = top.bounding_box()
print(f"wrote {OUT}: {bb[1][0] - bb[0][0]:.1f} x {bb[1][1] - bb[0][1]:.1f} um, "
      f"{len(devices)} MOSFETs, {sum(caps.values())} units + {len(ring)} ring dummies")
