#!/usr/bin/env python3
"""Layout of the upconverter core (build/gds/core.gds, top cell core)."""

import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUT = ROOT / "build" / "gds" / "core.gds"
PCELLS = ROOT / "build" / "pcells"

# Device sizes, as in the schematic
UNITS = 16
SIZES = {
    "xmix.xctie": ("cmim", {"w": "20u", "l": "20u"}),
    "xmix.xc4": ("cmim", {"w": "18.2u", "l": "18.2u"}),
    "xmix.xr4": ("rppd", {"w": "10u", "l": "0.5u"}),
    "xcdvcc": ("cmim", {"w": "40u", "l": "40u"}),
    "xcdvddl": ("cmim", {"w": "15u", "l": "15u"}),
    "xbias.xmirror.xmpref": ("pmosHV", {"w": "8u", "l": "0.45u", "ng": "4"}),
    "xbias.xmirror.xrref": ("rppd", {"w": "1u", "l": "22u"}),
    "xbias.xmirror.xrbleed": ("rppd", {"w": "0.5u", "l": "24u"}),
    "xbias.xmirror.xcvb": ("cmim", {"w": "26u", "l": "26u"}),
    "xbias.xmirror.xcref": ("cmim", {"w": "5.7u", "l": "5.7u"}),
    "xbias.xmirror.xmnvb": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "xbias.xmirror.xmnref": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}),
    "xbias.xmnen": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "xbias.xmpen": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "xbias.xmnls1": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": "2"}),
    "xbias.xmnls2": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": "2"}),
    "xbias.xmpls1": ("pmosHV", {"w": "0.5u", "l": "0.9u", "ng": "1"}),
    "xbias.xmpls2": ("pmosHV", {"w": "0.5u", "l": "0.9u", "ng": "1"}),
    "xbias.xmnb1": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "xbias.xmpb1": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "xbias.xmnb2": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "xbias.xmpb2": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "xbias.xrft": ("rppd", {"w": "0.5u", "l": "40u"}),
    "xbias.xcft": ("cmim", {"w": "5.7u", "l": "5.7u"}),
    "xbias.xmnft": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "xbias.xmpfc1": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "xbias.xmpfc2": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "xbias.xrfc": ("rppd", {"w": "1u", "l": "8u"}),
    "xcas.xmpsw": ("pmosHV", {"w": "20u", "l": "0.45u", "ng": "10"}),
    "xcas.xrtop": ("rppd", {"w": "2u", "l": "11.5u"}),
    "xcas.xrbot": ("rppd", {"w": "2u", "l": "10u"}),
    "xcas.xmnbot": ("nmosHV", {"w": "10u", "l": "0.45u", "ng": "4"}),
    "xcas.xmnpd": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
}

# Terminal nets: MOS drain gate source, resistor and capacitor ends (capacitor top plate first)
NETS = {
    "xmix.xctie": ("tie", "gnd"),
    "xmix.xc4": ("vcas", "c4m"),
    "xmix.xr4": ("c4m", "gnd"),
    "xcdvcc": ("vcc", "gnd"),
    "xcdvddl": ("vddl", "gnd"),
    "xbias.xmirror.xmpref": ("mtop", "en_hb", "vcc"),
    "xbias.xmirror.xrref": ("mtop", "ref"),
    "xbias.xmirror.xrbleed": ("vbias", "gnd"),
    "xbias.xmirror.xcvb": ("vbias", "gnd"),
    "xbias.xmirror.xcref": ("ref", "gnd"),
    "xbias.xmirror.xmnvb": ("vbias", "en_hb", "gnd"),
    "xbias.xmirror.xmnref": ("ref", "en_hb", "gnd"),
    "xbias.xmnen": ("enb", "en", "gnd"),
    "xbias.xmpen": ("enb", "en", "vddl"),
    "xbias.xmnls1": ("lsb", "en", "gnd"),
    "xbias.xmnls2": ("ls", "enb", "gnd"),
    "xbias.xmpls1": ("lsb", "ls", "vcc"),
    "xbias.xmpls2": ("ls", "lsb", "vcc"),
    "xbias.xmnb1": ("en_hb", "ls", "gnd"),
    "xbias.xmpb1": ("en_hb", "ls", "vcc"),
    "xbias.xmnb2": ("en_h", "en_hb", "gnd"),
    "xbias.xmpb2": ("en_h", "en_hb", "vcc"),
    "xbias.xrft": ("en_h", "ft"),
    "xbias.xcft": ("ft", "gnd"),
    "xbias.xmnft": ("ft", "en_hb", "gnd"),
    "xbias.xmpfc1": ("fc1", "en_hb", "vcc"),
    "xbias.xmpfc2": ("fc1", "ft", "fc2"),
    "xbias.xrfc": ("fc2", "ref"),
    "xcas.xmpsw": ("ctop", "en_hb", "vcc"),
    "xcas.xrtop": ("ctop", "vcas"),
    "xcas.xrbot": ("vcas", "dio"),
    "xcas.xmnbot": ("bot", "en_h", "gnd"),
    "xcas.xmnpd": ("vcas", "en_hb", "gnd"),
}

# Bias units one column beside the arrays: array, row above the middle, side, and collector, base and emitter nets
BIAS_UNITS = {
    "xbias.xmirror.xqref0": ("low", 0, "left", ("mid", "vbias", "gnd")),
    "xbias.xmirror.xqref1": ("low", 0, "right", ("mid", "vbias", "gnd")),
    "xcas.xqdio": ("high", 0, "left", ("dio", "dio", "bot")),
    "xbias.xmirror.xqcas": ("high", 0, "right", ("ref", "vcas", "mid")),
    "xbias.xmirror.xqhelp": ("high", 1, "right", ("vcc", "ref", "vbias")),
}

# Device of each core column. The mirror image swaps T1 and T2 (T3 and T4), and both have one centroid.
PATTERN = "ABBABAAB"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
}
CUT = {1: ("v1", 0.19, 0.22), 2: ("v2", 0.19, 0.22), 3: ("v3", 0.19, 0.22), 4: ("v4", 0.19, 0.22), 5: ("tv1", 0.42, 0.42)}
PITCH_X, PITCH_Y = 6.7, 7.11

# Supply widths are set for 0.5 mA a unit at 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1,
# 0.4 mA a Via1 to Via4 cut and 1.4 mA a TopVia1 cut (11 years at 105 C)
GROUND_ROW, GROUND_STRAP = 1.2, 2.6

library = gdstk.Library("core", unit=1e-6, precision=1e-9)
top = library.new_cell("core")


def um(text):
    return float(text.rstrip("u"))


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYER[layer]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def hline(level, y, x0, x1, width):
    x0, x1 = sorted((x0, x1))
    box(level, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vline(level, x, y0, y1, width):
    y0, y1 = sorted((y0, y1))
    box(level, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def cuts(kind, x0, y0, x1, y1, size, space):
    """Cuts of one kind filling a rectangle, centred in it."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    bottom = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(kind, x, y, x + size, y + size)


def stack(x, y, low, high, width=0.4, height=0.4):
    """Vias from metal low to metal high at one place, with a pad on every metal."""
    pads = {}
    for level in range(low, high + 1):
        least = 1.7 if level == 6 else 0.8 if level == 5 and high == 6 else 0
        pads[level] = (max(width, least), max(height, least))
        box(level, x - pads[level][0] / 2, y - pads[level][1] / 2, x + pads[level][0] / 2, y + pads[level][1] / 2)
    for level in range(low, high):
        kind, size, space = CUT[level]
        margin_low, margin_high = (0.1, 0.42) if level == 5 else (0.1, 0.1)
        half_w = max(min(pads[level][0] / 2 - margin_low, pads[level + 1][0] / 2 - margin_high), size / 2)
        half_h = max(min(pads[level][1] / 2 - margin_low, pads[level + 1][1] / 2 - margin_high), size / 2)
        # Arrays of more than three rows and columns need the wider array space (V2.b1 to V4.b1)
        if min(half_w, half_h) * 2 >= 4 * size + 3 * space and level < 5:
            space = 0.29
        cuts(kind, x - half_w, y - half_h, x + half_w, y + half_h, size, space)


def label(text, level, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[level][0], texttype=25))


# Kit cells
kit = gdstk.read_gds(str(PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
for cell in [npn, *npn.dependencies(True)]:
    library.add(cell)

# One PCell variant, written as a plain cell
PCELL_SCRIPT = """
import pya
layout = pya.Layout()
layout.technology_name = 'sg13g2'
values = dict(item.split('=') for item in params.split(','))
variant = layout.create_cell(kind, 'SG13_dev', values)
fixed = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
fixed.name = name
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
"""


library_cells = {}


def pcell(kind, params):
    """One PCell of the kit's SG13_dev library, made by KLayout once and read back."""
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
    path = PCELLS / f"{name}.gds"
    if name in library_cells:
        return library_cells[name]
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        script = PCELLS / "make_pcell.py"
        script.write_text(PCELL_SCRIPT)
        environment = dict(os.environ, KLAYOUT_PATH=str(PDK / "libs.tech" / "klayout"))
        values = ",".join(f"{key}={value}" for key, value in params.items())
        subprocess.run(["klayout", "-zz", "-rd", f"kind={kind}", "-rd", f"params={values}", "-rd", f"name={name}",
                        "-rd", f"out={path}", "-r", str(script)], check=True, env=environment)
    cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)
    library.add(cell)
    library_cells[name] = cell
    return cell


# HBT arrays
AXIS = 5 * PITCH_X

# Bus tracks: level, width, pitch, jumper level, jumper width and reach of the crossover from the axis
TRACK = {"base": (4, 0.5, 1.5, 3, 0.3, 1.0), "wide": (6, 1.64, 6.0, 5, 2.0, 3.6)}


def unit(cx, cy, role, outward=1, base_reach=1.4):
    """One npn13G2 with its substrate ring tied to the Metal1 grid of the array, collector stub on the outward side."""
    top.add(gdstk.Reference(npn, (snap(cx), snap(cy))))
    for x0, y0, x1, y1 in ((-3.35, -3.33, 3.35, -2.73), (-3.35, 2.98, 3.35, 3.78),
                           (-3.35, -2.73, -2.75, 2.98), (2.75, -2.73, 3.35, 2.98)):
        box(1, cx + x0, cy + y0, cx + x1, cy + y1)
    for i in range(9):
        x = -2.4 + 0.6 * i
        box("cont", cx + x - 0.08, cy + 3.25, cx + x + 0.08, cy + 3.41)
        box("cont", cx + x - 0.08, cy - 2.96, cx + x + 0.08, cy - 2.8)
    for i in range(9):
        y = -2.4 + 0.6 * i
        for side in (-1, 1):
            box("cont", cx + side * 2.9 - 0.08, cy + y - 0.08, cx + side * 2.9 + 0.08, cy + y + 0.08)
    # The kit cell has Via1 on the emitter under a Metal2 pin, which the DRC deck takes for metal.
    # Every unit gets that Metal2 drawn, and other Metal2 keeps clear of it.
    box(2, cx - 0.745, cy - 0.78, cx + 0.745, cy + 0.77)
    if role == "grounded":
        box(1, cx - 2.75, cy - 0.45, cx + 2.75, cy + 0.45)
    box(1, cx - outward * (base_reach + 0.2), cy - 1.26, cx - outward * 0.9, cy - 1.02)
    box(1, cx + outward * 0.9, cy + 1.01, cx + outward * 1.6, cy + 1.25)


def base_at(cx, cy, outward=1, reach=1.4):
    return cx - outward * reach, cy - 1.3


def collector_at(cx, cy, outward=1, reach=1.4):
    return cx + outward * reach, cy + 1.3


def mirror(x):
    return 2 * AXIS - x


# Vertical lanes beside the arrays, one per net, from the outermost tap down to the channel
LANES = {"left": ["vbias", "mid", "gnd", "dio", "bot", "vcc", "vddl", "ref", "ft"],
         "right": ["vbias", "mid", "gnd", "vcas", "ref", "vcc", "c4m"]}
lanes = {"left": {}, "right": {}}
lane_taps = {"left": {}, "right": {}}


def lane_x(side, net):
    found = lanes[side]
    if net not in found:
        at = LANES[side].index(net)
        found[net] = (-PITCH_X - 1.0 - at) if side == "left" else (11 * PITCH_X + 1.0 + at)
    return found[net]


def tap(side, net, y, level, x):
    """A horizontal wire on level from x to the lane of net on that side."""
    lane = lane_x(side, net)
    hline(level, y, x, lane, 0.3 if level == 2 else 0.6)
    stack(lane, y, min(level, 3), max(level, 3), height=0.85 if net == "vcc" else 0.4)
    lane_taps[side].setdefault(net, []).append(y)


def column_line(level, x, ys, widths):
    """A column line through the unit taps at ys, each stretch as wide as the current it carries."""
    for (y0, y1), width in zip(zip(ys, ys[1:]), widths):
        vline(level, x, y0, y1, width)


def taper(units_carried):
    """Width for the unit currents of 0.5 mA: 0.6 mA fits 0.3 um, wider lines take 2 mA/um."""
    return max(0.3, 0.25 * units_carried)


def track_y(net, x, near, far):
    """p takes the near track left of the axis and the far one right of it, n the mirror image."""
    return near if (x < AXIS) == net.endswith("_p") else far


def joins_jumper(kind, net, x):
    """A column next to the crossover meets the jumper level there, whose vias would crowd its own."""
    _, _, _, _, _, reach = TRACK[kind]
    if net.endswith("_n"):
        x = mirror(x)
    return AXIS - reach - 1.6 < x < AXIS


def column_end(kind, net, x, near, far, low):
    """The end of a column line on its track."""
    level, _, _, jumper, _, _ = TRACK[kind]
    y = track_y(net, x, near, far)
    if joins_jumper(kind, net, x):
        if low < jumper:
            stack(x, y, low, jumper, width=1.0, height=2.2)
        return y
    if level == 6:
        stack(x, y, low, 6, width=1.0, height=2.2)
    else:
        stack(x, y, low, level)
    return y


def bus_pair(pair, kind, near, far, columns, under="p"):
    """The tracks of a p/n pair and their crossover at the axis.

    The pair cannot be an exact mirror image, since any net that crosses the axis would meet its own image
    there. So the crossover is the only unmirrored part: one net jogs on the track level and the other
    passes under it. Drawn for p passing under, and mirrored when n does.
    """
    level, width, _, jumper, jumper_width, reach = TRACK[kind]
    p, n = pair
    place = (lambda x: x) if under == "p" else mirror
    if under == "n":
        columns = [(mirror(x), p if net == n else n) for x, net in columns]
    pad = 1.1 if level == 6 else 0.2
    left_p = min(x for x, net in columns if net == p)
    left_n = min(x for x, net in columns if net == n)
    start = min([AXIS - reach] + [x for x, net in columns if net == p and joins_jumper(kind, net, x)])

    def horizontal(layer, y, x0, x1, line_width):
        hline(layer, y, place(x0), place(x1), line_width)

    horizontal(level, near, left_p - pad + width / 2, AXIS - reach, width)
    horizontal(level, far, AXIS + reach, mirror(left_n) + pad - width / 2, width)
    horizontal(level, far, left_n - pad + width / 2, AXIS, width)
    vline(level, AXIS, near, far, width)
    horizontal(level, near, AXIS, mirror(left_p) + pad - width / 2, width)
    horizontal(jumper, near, start, AXIS, jumper_width)
    vline(jumper, AXIS, near, far, jumper_width)
    horizontal(jumper, far, AXIS, AXIS + reach, jumper_width)

    # The jogging net gets the mirror image of the jumper's ends, so only the crossing itself differs
    horizontal(jumper, near, AXIS + reach, mirror(start), jumper_width)
    for x, y in ((AXIS - reach, near), (AXIS + reach, far), (AXIS + reach, near), (AXIS - reach, far)):
        if level == 6:
            stack(x, y, jumper, level, width=2.2, height=2.2)
        else:
            stack(x, y, jumper, level)
    left = min(x for x, net in columns if net in pair)
    label(pair[0], level, place(left) if under == "p" else mirror(place(left)), near)
    label(pair[1], level, mirror(place(left)) if under == "p" else place(left), near)


def array(y0, kind, devices):
    """Core columns 1 to 8 in PATTERN, mirrored about the axis, with the bias units one column further out."""
    rows = UNITS // 4
    middle = rows // 2 - 1
    centres = [y0 + 3.33 + row * PITCH_Y for row in range(rows)]
    for name, (array_kind, row, side, (collector, base, emitter)) in BIAS_UNITS.items():
        if array_kind != kind:
            continue
        cx, cy = (-0.5 if side == "left" else 10.5) * PITCH_X, centres[row + middle]
        unit(cx, cy, "grounded" if emitter == "gnd" else "bias")
        x, y = base_at(cx, cy)
        stack(x, y, 1, 2)
        tap(side, base, y, 2, x)
        if collector == base:
            box(1, cx - 0.925, cy - 1.26, cx - 0.6, cy + 1.25)
        else:
            x, y = collector_at(cx, cy)
            stack(x, y, 1, 2, height=0.85 if collector == "vcc" else 0.4)
            tap(side, collector, y, 2, x)
        if emitter != "gnd":
            tap(side, emitter, cy, 2, cx)

    # Under T3 and T4 the tie line stands off further from the emitter line
    base_reach = 1.4 if kind == "low" else 2.2
    columns = []
    for column in range(1, 9):
        cx = (column + 0.5) * PITCH_X
        outward = -1 if cx < AXIS else 1
        columns.append((cx, outward, devices[PATTERN[column - 1] == "B"]))
        for cy in centres:
            unit(cx, cy, "grounded" if kind == "low" else "core", outward, base_reach)
            stack(*collector_at(cx, cy, outward), 1, 5, width=0.4, height=0.85)
            if kind == "low":
                stack(*base_at(cx, cy, outward, base_reach), 1, 3)
            else:
                stack(*base_at(cx, cy, outward, base_reach), 1, 2)
                stack(cx, cy, 2, 4, width=0.4, height=0.85)
    y1 = y0 + rows * PITCH_Y

    # Substrate ring grid to the ground lanes on both sides. Under T1 and T2 it also carries the emitter
    # current, so there it is doubled on Metal2, below every RF line.
    for row in range(rows + 1):
        y = y0 + row * PITCH_Y + (0.1 if row < rows else -0.3)
        for side, edge in (("left", PITCH_X + 0.3), ("right", 9 * PITCH_X - 0.3)):
            lane = lane_x(side, "gnd")
            hline(1, y, edge, lane, 0.6)
            if kind == "low":
                hline(2, y, edge, lane, GROUND_ROW)
                inner, outer = (edge - 1.2, lane + 0.5) if side == "left" else (edge + 1.2, lane - 0.5)
                cuts("v1", min(inner, outer), y - 0.095, max(inner, outer), y + 0.095, 0.19, 0.22)
                stack(lane, y, 2, 5, width=0.9, height=1.6)
                stack(lane, y, 5, 6, width=GROUND_STRAP, height=1.7)
            else:
                stack(lane, y, 1, 3)
            lane_taps[side].setdefault("gnd", []).append(y)
        if kind == "low":
            for column in range(1, 10):
                stack(column * PITCH_X, y, 1, 2, width=0.8, height=0.8)
    return centres, y1, columns, base_reach


def capacitor(name, x, y, side):
    """A cmim with its top plate brought out on TopMetal1 and its bottom plate on a Metal5 tab, both on one side."""
    kind, params = SIZES[name]
    width, length = um(params["w"]), um(params["l"])
    top.add(gdstk.Reference(pcell(kind, params), (snap(x), snap(y))))
    edge = x if side == "left" else x + width

    def along(offset):
        return edge - offset if side == "left" else edge + offset

    box(5, along(0.6), y - 0.6, along(3.5), y + 1.4)
    stack(along(2.5), y + 0.4, 4, 5, width=1.0, height=1.0)
    box(6, along(-1.0), y + length - 3.5, along(6.5), y + length - 0.5)
    stack(along(5.5), y + length - 2.0, 4, 6, width=1.0, height=1.0)
    return (along(5.5), y + length - 2.0), (along(2.5), y + 0.4)

# Devices under the channel
def mos(name, x):
    """A MOS PCell at x with its gate bar, drain bar and source bar. Returns its terminals and right edge."""
    kind, params = SIZES[name]
    drain, gate, source = NETS[name]
    fingers = int(params.get("ng", "1"))
    length, finger = um(params["l"]), um(params["w"]) / fingers
    cell = pcell(kind, params)
    top.add(gdstk.Reference(cell, (snap(x), 0)))
    pitch = length + 0.38
    strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    gates = [x + 0.34 + i * pitch for i in range(fingers)]
    for left in gates:
        box("poly", left, finger + 0.1, left + length, finger + 0.7)
    box("poly", x - 0.9, finger + 0.34, gates[-1] + length, finger + 0.7)
    box("cont", x - 0.68, finger + 0.44, x - 0.52, finger + 0.6)
    terminals = [(x - 0.6, finger + 0.52, 1, gate)]
    drain_x = max(strips[1], strips[0] + 0.8)
    for strip in strips[1::2]:
        box(1, strip - 0.145, finger / 2 - 0.2, strip + 0.145, finger / 2 + 0.2)
        cuts("v1", strip - 0.095, finger / 2 - 0.095, strip + 0.095, finger / 2 + 0.095, 0.19, 0.22)
        box(2, strip - 0.15, finger / 2 - 0.2, strip + 0.15, finger + 1.1)
    box(2, strips[1] - 0.2, finger + 0.9, max(strips[1::2][-1], drain_x) + 0.2, finger + 1.3)
    terminals.append((drain_x, finger + 1.1, 2, drain))
    if source in ("gnd", "vcc", "vddl"):
        for strip in strips[::2]:
            box(1, strip - 0.08, -1.1, strip + 0.08, 0)
    else:
        for strip in strips[::2]:
            box(1, strip - 0.08, -0.55, strip + 0.08, 0)
        box(1, strips[0] - 0.2, -0.75, strips[-1] + 0.08, -0.4)
        terminals.append((strips[0], -0.55, 1, source))
    right = max(x + cell.bounding_box()[1][0], drain_x + 0.3)
    return terminals, right


def resistor(name, x, top_y):
    kind, params = SIZES[name]
    width, length = um(params["w"]), um(params["l"])
    y = top_y - length - 0.43
    top.add(gdstk.Reference(pcell(kind, params), (snap(x), snap(y))))
    upper, lower = NETS[name]
    lane = x + width + 0.7
    stack(x + width / 2, y - 0.28, 1, 4)
    hline(4, y - 0.28, x + width / 2, lane, 0.3)
    return [(x + width / 2, y + length + 0.28, 1, upper), (lane, y - 0.28, 4, lower)], lane + 0.5


def tap_strip(x0, x1, kind):
    """A substrate or well tie under a group of devices, on Metal1 at y -1.3."""
    box("activ", x0, -1.6, x1, -1.0)
    if kind == "p":
        box("psd", x0 - 0.2, -1.8, x1 + 0.2, -0.8)
    box(1, x0, -1.55, x1, -1.05)
    cuts("cont", x0 + 0.1, -1.4, x1 - 0.1, -1.2, 0.16, 0.5)


# Placement
CHANNEL = ["gnd", "en", "enb", "lsb", "ls", "en_hb", "en_h", "fc1", "fc2", "mtop", "ctop", "ft", "ref", "mid",
           "vbias", "vcas", "c4m", "dio", "bot", "vddl", "vcc"]
WIDE = {"gnd": 2.0, "vcc": 2.0, "vddl": 1.0}
channel_y, y = {}, 6.0
for net in CHANNEL:
    width = WIDE.get(net, 0.5)
    channel_y[net] = y + width / 2
    y += width + 0.7
channel_top = y + 0.5

drops = []  # (x, y, level, net) of each terminal below the channel
supply_drops = {}  # x of a tap strip drop: bottom pad width and line width

# Drops from below keep out of the x ranges where lanes come down into the channel from above.
left_reach, right_reach = PITCH_X + len(LANES["left"]) + 1.5, 11 * PITCH_X + len(LANES["right"]) + 1.5
forbidden = [(-left_reach - 1.5, -PITCH_X + 0.5), (11 * PITCH_X - 0.5, right_reach + 0.5)]


def free(x, width):
    for left, right in forbidden:
        if x < right and x + width > left:
            return right + 1.5
    return x


# Low-voltage inverter, left of everything
x = -60.0
low_nmos, x = mos("xbias.xmnen", x)
tap_strip(-62.0, x, "p")
drops += low_nmos + [(-61.7, -1.3, 1, "gnd")]
x += 2.5
nwell_left = x - 1.2
low_pmos, x = mos("xbias.xmpen", x + 1.3)
tap_strip(nwell_left + 0.6, x, "n")
box("nwell", nwell_left, -2.0, x + 0.5, 2.2)
drops += low_pmos + [(nwell_left + 0.9, -1.3, 1, "vddl")]
x += 3.0

# Thick-oxide NMOS
hv_left = x
nmos_names = ["xbias.xmnls1", "xbias.xmnls2", "xbias.xmnb1", "xbias.xmnb2", "xbias.xmnft",
              "xbias.xmirror.xmnvb", "xbias.xmirror.xmnref", "xcas.xmnpd", "xcas.xmnbot"]
strip_left = x
drops.append((x + 0.3, -1.3, 1, "gnd"))
supply_drops[x + 0.3] = (1.0, 0.5)
x += 2.0
segments = []
for name in nmos_names:
    start = free(x, 5.0)
    if start != x:
        segments.append((strip_left, x))
        strip_left = start - 2.0
        drops.append((strip_left + 0.3, -1.3, 1, "gnd"))
        x = start
    terminals, x = mos(name, x)
    drops += terminals
    x += 1.5
segments.append((strip_left, x))
for left, right in segments:
    tap_strip(left, right, "p")
x += 2.5

# Thick-oxide PMOS in one well at vcc
pmos_names = ["xbias.xmpls1", "xbias.xmpls2", "xbias.xmpb1", "xbias.xmpb2", "xbias.xmpfc1", "xbias.xmpfc2",
              "xbias.xmirror.xmpref", "xcas.xmpsw"]
x = free(x, 45.0)
well_left = x
drops.append((x + 0.9, -1.3, 1, "vcc"))
supply_drops[x + 0.9] = (2.2, 1.0)
x += 2.6
for name in pmos_names:
    terminals, x = mos(name, x)
    drops += terminals
    x += 1.5
tap_strip(well_left + 0.7, x - 0.5, "n")
box("nwell", well_left, -2.3, x + 0.2, 3.3)
box("tgo", hv_left - 0.8, -2.6, x + 0.8, 3.7)

# The well tap carries the supply of the whole row, so it is doubled on Metal2
box(2, well_left + 0.7, -1.55, x - 0.5, -1.05)
cuts("v1", well_left + 3.2, -1.395, x - 0.7, -1.205, 0.19, 0.22)
x += 3.0

# Resistors hanging under the channel
for name in ["xbias.xmirror.xrref", "xbias.xmirror.xrbleed", "xbias.xrft", "xbias.xrfc",
             "xcas.xrtop", "xcas.xrbot", "xmix.xr4"]:
    x = free(x, um(SIZES[name][1]["w"]) + 1.5)
    terminals, x = resistor(name, x, 3.5)
    drops += terminals
    x += 1.5

# Channel drops. The gnd pin sits just left of the first gnd drop, whose via array it takes over.
ground_pin = min(x for x, _, _, net in drops if net == "gnd") - 0.6
for x, y, level, net in drops:
    pad, width = supply_drops.get(x, (0.4, 0.3))
    if level < 4:
        stack(x, y, level, 4, width=pad, height=0.5 if x in supply_drops else 0.4)
    vline(4, x, y, channel_y[net], width)
    if net != "gnd" or abs(x - ground_pin) > GROUND_STRAP / 2:
        stack(x, channel_y[net], 2, 4, width=max(width, 0.4), height=WIDE.get(net, 0.4) if x in supply_drops else 0.4)

# Low array with the base tracks under it, kept clear of the channel's coupling reach
low_bottom = channel_top + 11.5
centres, low_top, columns, base_reach = array(low_bottom, "low", [("base_p", "coll_p"), ("base_n", "coll_n")])
base_near, base_far = low_bottom - 1.5, low_bottom - 3.0
coll_near, coll_far = low_top + 2.0, low_top + 2.0 + TRACK["wide"][2]
base_ends, coll_ends = [], []
for cx, outward, (base, collector) in columns:
    x = base_at(cx, 0, outward, base_reach)[0]
    y = column_end("base", base, x, base_near, base_far, 3)
    vline(3, x, y, centres[-1] - 1.3, 0.3)
    base_ends.append((x, base))
    x = collector_at(cx, 0, outward)[0]
    y = column_end("wide", collector, x, coll_near, coll_far, 5)
    column_line(5, x, [centres[0] + 1.3, centres[1] + 1.3, centres[2] + 1.3, centres[3] + 1.3, y],
                [taper(1), taper(2), taper(3), taper(4)])
    coll_ends.append((x, collector))
bus_pair(("base_p", "base_n"), "base", base_near, base_far, base_ends)
bus_pair(("coll_p", "coll_n"), "wide", coll_near, coll_far, coll_ends)

# High array, emitter tracks under it, collector tracks over it, and the tied bases joined on the top ring.
# The coll and emit crossovers stay out of each other's coupling reach.
high_bottom = low_top + 2 * TRACK["wide"][2] + 14.0
centres, high_top, columns, base_reach = array(high_bottom, "high", [("emit_p", "out_p"), ("emit_n", "out_n")])
emit_near, emit_far = high_bottom - 2.0, high_bottom - 2.0 - TRACK["wide"][2]
out_near, out_far = high_top + 2.0, high_top + 2.0 + TRACK["wide"][2]
tie_y, tie_top = high_top - 0.4, out_far + 10.5
emit_ends, out_ends, tie_ends = [], [], []
for cx, outward, (emitter, collector) in columns:
    y = column_end("wide", emitter, cx, emit_near, emit_far, 4)
    column_line(4, cx, [y, centres[0], centres[1], centres[2], centres[3]],
                [taper(4), taper(3), taper(2), taper(1)])
    emit_ends.append((cx, emitter))
    x = collector_at(cx, 0, outward)[0]
    y = column_end("wide", collector, x, out_near, out_far, 5)
    column_line(5, x, [centres[0] + 1.3, centres[1] + 1.3, centres[2] + 1.3, centres[3] + 1.3, y],
                [taper(1), taper(2), taper(3), taper(4)])
    out_ends.append((x, collector))
    x = base_at(cx, 0, outward, base_reach)[0]
    vline(2, x, centres[0] - 1.3, tie_y, 0.3)
    tie_ends.append(x)
bus_pair(("emit_p", "emit_n"), "wide", emit_near, emit_far, emit_ends, under="n")
bus_pair(("out_p", "out_n"), "wide", out_near, out_far, out_ends)

# The tie leaves the array at both ends and keeps clear of the out crossover
hline(2, tie_y, min(tie_ends), max(x for x in tie_ends if x < AXIS), 0.5)
hline(2, tie_y, min(x for x in tie_ends if x > AXIS), max(tie_ends), 0.5)
hline(2, tie_top, min(tie_ends), max(tie_ends), 0.3)
for x in (min(tie_ends), max(tie_ends)):
    vline(2, x, tie_y, tie_top, 0.3)
label("tie", 2, AXIS, tie_top)

# Tie capacitor on the axis over the array, its ground tab out of the coupling reach of the out tracks
name = "xmix.xctie"
side_length = um(SIZES[name][1]["w"])
cap_x, cap_y = AXIS - side_length / 2, tie_top + 4.0
top.add(gdstk.Reference(pcell(*SIZES[name]), (snap(cap_x), snap(cap_y))))
stack(AXIS, tie_top, 2, 6, width=1.0, height=1.0)
vline(6, AXIS, tie_top, cap_y + 2.0, 1.7)
box(5, cap_x - 0.6, cap_y - 0.6, cap_x - 3.5, cap_y + 1.4)
box(5, cap_x + side_length + 0.6, cap_y - 0.6, cap_x + side_length + 3.5, cap_y + 1.4)
for side, x in (("left", cap_x - 2.5), ("right", cap_x + side_length + 2.5)):
    stack(x, cap_y + 0.4, 4, 5, width=1.0, height=1.0)
    tap(side, "gnd", cap_y + 0.4, 4, x)

# Capacitors, decoupling on the left and the cascode base pair on the right
cap_x = -left_reach - 6.5
y = channel_top + 2.0
for name in ["xcdvcc", "xcdvddl", "xbias.xmirror.xcref", "xbias.xcft"]:
    width = um(SIZES[name][1]["w"])
    upper, lower = capacitor(name, cap_x - width, y, "right")
    tap("left", NETS[name][0], upper[1], 4, upper[0])
    tap("left", NETS[name][1], lower[1], 4, lower[0])
    y += width + 4.0
right_caps = right_reach + 6.5
y = channel_top + 2.0
for name in ["xmix.xc4", "xbias.xmirror.xcvb"]:
    upper, lower = capacitor(name, right_caps, y, "left")
    tap("right", NETS[name][0], upper[1], 4, upper[0])
    tap("right", NETS[name][1], lower[1], 4, lower[0])
    y += um(SIZES[name][1]["l"]) + 4.0

# Lanes down to the channel
for side in ("left", "right"):
    for net, x in lanes[side].items():
        highest = max(lane_taps[side][net])
        vline(3, x, channel_y[net], highest, 0.5)
        if net != "gnd":
            stack(x, channel_y[net], 2, 3, height=1.8 if net == "vcc" else 0.4)
        drops.append((x, channel_y[net], 3, net))

# Ground straps on TopMetal1 from the low array rows to the gnd pin at the left end of the channel
for side in ("left", "right"):
    x = lanes[side]["gnd"]
    vline(6, x, channel_y["gnd"], low_top - 0.3, GROUND_STRAP)
    vline(4, x, low_bottom + 0.1, low_top - 0.3, 0.9)
    stack(x, channel_y["gnd"], 2, 6, width=3.0, height=GROUND_STRAP)
hline(6, channel_y["gnd"], ground_pin, lanes["right"]["gnd"], GROUND_STRAP)
stack(ground_pin, channel_y["gnd"], 2, 6, width=GROUND_STRAP, height=GROUND_STRAP)

# Channel tracks
for net in CHANNEL:
    xs = [x for x, _, _, name in drops if name == net]
    if xs:
        hline(2, channel_y[net], min(xs) - 0.3, max(xs) + 0.3, WIDE.get(net, 0.5))

# Supply ports
left_end = {net: min(x for x, _, _, name in drops if name == net) for net in CHANNEL}
for net in ("vcas", "vbias", "en", "vcc", "vddl"):
    label(net, 2, left_end[net], channel_y[net])
label("gnd", 6, ground_pin, channel_y["gnd"])

# Lower left corner at the origin
(left, bottom), _ = top.bounding_box()
for shape in top.polygons + top.references + top.labels:
    if isinstance(shape, gdstk.Polygon):
        shape.translate(-left, -bottom)
    else:
        shape.origin = (snap(shape.origin[0] - left), snap(shape.origin[1] - bottom))

OUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUT))
