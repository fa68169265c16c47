import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path += [PDK + "/libs.tech/klayout/python",
             PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/welsh_core.gds")
CELLS = globals().get("cells") or os.path.join(ROOT, "cells")
STDCELLS = PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def fail(message):
    print("welsh_core: " + message, file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


# NETLIST

def read_subckts(path, found=None):
    found = {} if found is None else found
    folder = os.path.dirname(path)
    name = None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(os.path.join(folder, words[1].strip('"')), found)
        elif key == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif key == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


STDCELL_PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
                 "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
                 "sg13g2_nor2_1": ["Y", "A", "B", "VDD", "VSS"]}


def flatten(subckts, cell, prefix="", netmap=None):
    devices = {}
    netmap = netmap or {}
    for words in subckts[cell]["lines"]:
        name = words[0]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        terms = [w for w in words[1:] if "=" not in w]
        model, nets = terms[-1], terms[:-1]
        nets = [netmap.get(n, prefix + n if prefix else n) for n in nets]
        path = prefix + name
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], nets))
            devices.update(flatten(subckts, model, path + "/", inner))
        else:
            devices[path] = {"model": model, "nets": nets, "params": params}
    return devices


def um(text):
    return float(text.lower().removesuffix("u"))


DEVICES = flatten(read_subckts(os.path.join(CELLS, "welsh_core.spice")), "welsh_core")
for path, device in DEVICES.items():
    for key in ("w", "l"):
        try:
            um(device["params"].get(key, "0"))
        except ValueError:
            fail(f"{path}: {key}={device['params'][key]} is no size in um")


# LAYERS
LAYOUT = db.Layout()
LAYOUT.technology_name = "sg13g2"
LAYOUT.dbu = 0.001
L = {name: LAYOUT.layer(num, dt) for name, num, dt in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("NWell", 31, 0),
    ("M1", 8, 0), ("V1", 19, 0), ("M2", 10, 0), ("V2", 29, 0), ("M3", 30, 0),
    ("V3", 49, 0), ("M4", 50, 0), ("V4", 66, 0), ("M5", 67, 0),
    ("TV1", 125, 0), ("TM1", 126, 0), ("NBLblock", 32, 21),
    ("M1pin", 8, 2), ("M2pin", 10, 2), ("M3pin", 30, 2), ("M4pin", 50, 2),
    ("M5pin", 67, 2), ("TM1pin", 126, 2)]}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIA_ABOVE = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}

TOP = LAYOUT.create_cell("welsh_core")
STD = db.Layout()
STD.read(STDCELLS)


# NET-TAGGED SHAPES
# Every wire drawn here carries its net, so shorts and spacing errors between nets are
# caught before DRC and named. A row cell keeps its own record until it is placed.
RECORD = [[]]


def grid(value, step=0.005):
    return round(value / step) * step


def box(cell, layer, x1, y1, x2, y2, net=None):
    x1, y1, x2, y2 = (grid(value) for value in (x1, y1, x2, y2))
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(L[layer]).insert(shape)
    if net is not None and layer in SPACE:
        RECORD[-1].append((layer, net, shape))


def via(cell, lower, x, y, net):
    x, y = grid(x), grid(y)
    cut = VIA_ABOVE[lower]
    if cut == "TV1":
        box(cell, "TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(cell, "M5", x - 0.32, y - 0.32, x + 0.32, y + 0.32, net)
        box(cell, "TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)
        return
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(cell, x, y, lower, upper, net):
    """Vias from lower to upper metal at one point, with pads of legal area in between."""
    x, y = grid(x), grid(y)
    low, high = METALS.index(lower), METALS.index(upper)
    if low > high:
        low, high = high, low
    for index in range(low, high):
        metal = METALS[index]
        via(cell, metal, x, y, net)
        if index > low and metal != "M5":
            box(cell, metal, x - 0.13, y - 0.28, x + 0.13, y + 0.28, net)
    if METALS[low] == "M1":
        box(cell, "M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, net)



# DEVICES
# Each draw_* puts one slot into a row cell at x and returns its pins as
# (net, layer, x, y, direction) and the width it takes.

def mos_part(device, part, parts):
    ng = int(device["params"].get("ng", "1"))
    if ng % parts:
        fail(f"{device['path']}: ng={ng} does not split into {parts} parts")
    ng //= parts
    finger = grid(um(device["params"]["w"]) / parts / ng)
    return finger * ng, um(device["params"]["l"]), ng


def draw_mos(cell, x, model, width, length, ng, nets):
    kind = "pmos" if "pmos" in model else "nmos"
    pcell = LAYOUT.create_cell(kind, "SG13_dev", {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": str(ng)})
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, 0)))
    finger = width / ng
    pitch = length + 0.38
    strips = [0.15 + index * pitch for index in range(ng + 1)]
    gates = [0.34 + index * pitch + length / 2 for index in range(ng)]

    # gate bar over the fingers
    left = min(gates[0] - 0.15, 0.34)
    right = max(gates[-1] + 0.15, 0.34 + (ng - 1) * pitch + length)
    box(cell, "GatPoly", x + left, finger + 0.10, x + right, finger + 0.51)
    for gate in gates:
        box(cell, "Cont", x + gate - 0.08, finger + 0.28, x + gate + 0.08, finger + 0.44)
    box(cell, "M1", x - 0.58, finger + 0.23, x + gates[-1] + 0.13, finger + 0.49, nets["G"])

    # outer strips down to a bus, inner strips up to a Metal2 bar
    outer, inner = strips[0::2], strips[1::2]
    for strip in outer:
        box(cell, "M1", x + strip - 0.08, -0.45, x + strip + 0.08, 0.0, nets["A"])
    box(cell, "M1", x + outer[0] - 0.08, -0.60, x + outer[-1] + 0.08, -0.30, nets["A"])
    middle = grid(finger / 2)
    low, high = (middle - 0.15, middle + 0.15) if finger >= 0.6 else (-0.12, finger + 0.05)
    for strip in inner:
        box(cell, "M1", x + strip - 0.105, low, x + strip + 0.105, high, nets["B"])
        via(cell, "M1", x + strip, middle, nets["B"])
    reach = 0.36 if len(inner) == 1 else 0.145
    box(cell, "M2", x + inner[0] - reach, middle - 0.10, x + inner[-1] + reach, middle + 0.10, nets["B"])

    # tap to the left
    tap = LAYOUT.create_cell("ntap1" if kind == "pmos" else "ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x - 2.0, -0.5)))
    drawn = ng * pitch + 0.30
    pins = []
    if drawn > 15.0:
        # LU.a wants every diffusion within 20 um of a tap, so wide devices get one on each side.
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x + drawn + 1.0, -0.5)))
        pins.append((nets["T"], "M1", x + drawn + 1.5, 0.0, nets.get("dirT", "down")))
        drawn += 3.5
    pins += [(nets["G"], "M1", x - 0.45, finger + 0.36, nets.get("dirG", "up")),
            (nets["A"], "M1", x + outer[0], -0.45, nets.get("dirA", "down")),
            (nets["B"], "M2", x + inner[0], middle, nets.get("dirB", "down")),
            (nets["T"], "M1", x - 1.5, 0.0, nets.get("dirT", "down"))]
    return pins, drawn


def draw_rppd(cell, x, device, parts, nets):
    """Series segments standing upright, joined in a serpentine by Metal1."""
    width, length = um(device["params"]["w"]), um(device["params"]["l"]) / parts
    pcell = LAYOUT.create_cell("rppd", "SG13_dev", {"w": f"{width:.4g}u", "l": f"{length:.6g}u", "b": "0"})
    pitch = width + 1.6
    for index in range(parts):
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x + index * pitch, 0)))
    for index in range(parts - 1):
        y = -0.43 if index % 2 else length + 0.13
        box(cell, "M1", x + index * pitch + 0.02, y, x + (index + 1) * pitch + width - 0.02, y + 0.30)
    last = x + (parts - 1) * pitch + width / 2
    top_end = parts % 2 == 1
    pins = [(nets[0], "M1", x + width / 2, -0.28, "down"),
            (nets[1], "M1", last, length + 0.28 if top_end else -0.28, "up" if top_end else "down")]
    return pins, parts * pitch - 1.6


def cap_taps(cell, x, top_x, bottom_x, top_net, bottom_net):
    """Tabs below a plate with its lower left corner at (x, 0), Metal5 from the bottom plate and TopMetal1 from the top."""
    if bottom_net is not None:
        box(cell, "M5", x + bottom_x - 0.5, -3.0, x + bottom_x + 0.5, 0.2, bottom_net)
    box(cell, "TM1", x + top_x - 0.82, -4.0, x + top_x + 0.82, 1.4, top_net)
    via(cell, "M5", x + top_x, -3.3, top_net)
    box(cell, "M5", x + top_x - 0.32, -4.6, x + top_x + 0.32, -3.0, top_net)
    pins = [(top_net, "M5", x + top_x, -4.3, "down")]
    if bottom_net is not None:
        pins.append((bottom_net, "M5", x + bottom_x, -2.7, "down"))
    return pins


def place_cmim(cell, x, y, width, length):
    pcell = LAYOUT.create_cell("cmim", "SG13_dev", {"w": f"{width:.6g}u", "l": f"{length:.6g}u"})
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(grid(x + 0.6), grid(y + 0.6))))


def draw_cmim(cell, x, device):
    width, length = um(device["params"]["w"]), um(device["params"]["l"])
    place_cmim(cell, x, 0, width, length)
    top, bottom = device["nets"][:2]
    return cap_taps(cell, x, (width + 1.2) * 0.7, (width + 1.2) * 0.3, top, bottom), width + 1.2


# SAMPLING CAPACITOR ARRAY
# Units by column and row inside a ring of dummies. Columns 1 and 2 hold SUMP and columns 3
# and 4 the same pattern for SUMN, so both summing nodes see the same wiring. C1 and C2
# alternate in a checkerboard, which puts their centroids together.
ARRAY = {1: ["xcap/XC2P1", "xcap/XC1P1", "xcap/XC2P2", "xcap/XC1P2"],
         2: ["xcap/XC1P3", "xcap/XC2P3", "xcap/XC1P4", "xcap/XC2P4"],
         3: ["xcap/XC2N1", "xcap/XC1N1", "xcap/XC2N2", "xcap/XC1N2"],
         4: ["xcap/XC1N3", "xcap/XC2N3", "xcap/XC1N4", "xcap/XC2N4"]}
SUM_GAP = {1: 1, 2: 1, 3: 3, 4: 3}           # gap whose strap joins the column's top plates
PLATE_GAP = {1: {"BP": 0, "AP": 1}, 2: {"BP": 1, "AP": 2},   # gap of each bottom-plate track
             3: {"BN": 2, "AN": 3}, 4: {"BN": 3, "AN": 4}}


def draw_array(cell, x, placed):
    units = [DEVICES[path] for column in ARRAY.values() for path in column]
    width, length = um(units[0]["params"]["w"]), um(units[0]["params"]["l"])
    if any((um(u["params"]["w"]), um(u["params"]["l"])) != (width, length) for u in units):
        fail("xcap: the array needs equal units")
    gap = 4.5
    plate_w, plate_h = width + 1.2, length + 1.2
    pitch_x, pitch_y = plate_w + gap, plate_h + gap
    pins = []

    def left(column):
        return x + column * pitch_x

    def middle(row):
        return row * pitch_y + plate_h / 2

    def gap_x(index, offset):
        return left(index) + plate_w + offset

    for column in range(6):
        for row in range(6):
            place_cmim(cell, left(column), row * pitch_y, width, length)

    # units to their top-plate straps and bottom-plate tracks
    tracks, straps = {}, {}
    for column, paths in ARRAY.items():
        for row, path in enumerate(paths, start=1):
            placed[path] = placed.get(path, 0) + 1
            top, bottom = DEVICES[path]["nets"][:2]
            y = middle(row)
            strap_gap = SUM_GAP[column]
            strap = gap_x(strap_gap, gap / 2)
            inner = left(column) + 0.73 if strap < left(column) else left(column) + plate_w - 0.73
            box(cell, "TM1", inner, y - 0.82, strap, y + 0.82, top)
            straps.setdefault((strap_gap, top), []).append(y)
            track_gap = PLATE_GAP[column][bottom]
            near_left = track_gap == column - 1
            track = gap_x(track_gap, gap - 0.9 if near_left else 0.9)
            edge = left(column) if near_left else left(column) + plate_w
            box(cell, "M5", edge, y - 0.5, track, y + 0.5, bottom)
            tracks.setdefault((track, bottom), []).append(y)
    for (strap_gap, net), ys in straps.items():
        strap = gap_x(strap_gap, gap / 2)
        box(cell, "TM1", strap - 0.82, -4.0, strap + 0.82, max(ys) + 0.82, net)
        via(cell, "M5", strap, -3.3, net)
        box(cell, "M5", strap - 0.32, -4.6, strap + 0.32, -3.0, net)
        pins.append((net, "M5", strap, -4.3, "down"))
    for (track, net), ys in tracks.items():
        box(cell, "M5", track - 0.3, -3.0, track + 0.3, max(ys) + 0.5, net)
        pins.append((net, "M5", track, -2.7, "down"))

    # dummy ring, top plates shorted to bottom plates and tied to VSS
    for column in range(6):
        pins += cap_taps(cell, left(column), plate_w / 2, None, "VSS", None)
        box(cell, "M5", left(column) + plate_w / 2 - 0.5, -3.0, left(column) + plate_w / 2 + 0.5, 3.2, "VSS")
    for index in range(5):
        pairs = [((index, 5), (index + 1, 5)), ((0, index), (0, index + 1)), ((5, index), (5, index + 1))]
        for (c1, r1), (c2, r2) in pairs:
            if r1 == r2:
                x1, x2 = left(c1) + plate_w - 1.0, left(c2) + 1.0
                y1, y2 = middle(r1) - 1.5, middle(r1) + 1.5
                cx, cy = (x1 + x2) / 2, middle(r1)
            else:
                x1, x2 = left(c1) + plate_w / 2 - 1.5, left(c1) + plate_w / 2 + 1.5
                y1, y2 = middle(r1) + plate_h / 2 - 1.0, middle(r2) - plate_h / 2 + 1.0
                cx, cy = left(c1) + plate_w / 2, (y1 + y2) / 2
            box(cell, "M5", x1, y1, x2, y2, "VSS")
            box(cell, "TM1", x1, y1, x2, y2, "VSS")
            via(cell, "M5", cx, cy, "VSS")
    return pins, 6 * pitch_x - gap


# KIT STANDARD CELLS
# Pin points sit inside each cell's own Metal1 pin shapes. The nor2 output is taken low,
# where its Metal1 runs clear of input B.
STD_PINS = {"sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, 1.69)},
            "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.21)},
            "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.4125, 1.685), "Y": (0.975, 0.90)}}


def draw_stdcell(cell, x, device):
    name = device["model"]
    if LAYOUT.has_cell(name):
        kit = LAYOUT.cell(name)
    else:
        kit = LAYOUT.create_cell(name)
        kit.copy_tree(STD.cell(name))
    cell.insert(db.DCellInstArray(kit.cell_index(), db.DTrans(x, 0)))
    nets = dict(zip(STDCELL_PORTS[name], device["nets"]))
    pins = [(nets[pin], "M1", x + px, py, "down") for pin, (px, py) in STD_PINS[name].items()]
    return pins, kit.dbbox().width() - 0.48


# PLACEMENT
# Rows from the bottom up, slots from left to right. A MOS slot may be one part of a
# device split into equal parts, and pins leave for the channel below unless told "up".

def mos(path, part=0, parts=1, **directions):
    return ("mos", path, part, parts, directions)


def abba(first, second, **directions):
    return [mos(first, 0, 2, **directions), mos(second, 0, 2, **directions),
            mos(second, 1, 2, **directions), mos(first, 1, 2, **directions)]


def split(path, parts, **directions):
    return [mos(path, part, parts, **directions) for part in range(parts)]


def dummy(like, **directions):
    return ("dummy", like, 0, 1, directions)


def res(path, parts=1):
    return ("res", path, parts)


def trim_bit(bit):
    # Sources longer than eight fingers are cut into eight-finger parts, each with its taps.
    source = f"xtrim/XMU{bit}"
    parts = max(1, int(DEVICES[source]["params"].get("ng", "1")) // 8)
    return [*split(source, parts), mos(f"xtrim/XMS{bit}P"), mos(f"xtrim/XMS{bit}N")]


SWITCHES_P = ["xinp", "xc1p", "xc2p", "xflp"]
SWITCHES_N = ["xfln", "xc2n", "xc1n", "xinn"]
TRIM_BITS = ["4", "3", "2", "1", "0"]
OUTPUT = {"dirB": "up"}

ROWS = [
    ("caps", [("cap", "xamp/XC1"), ("cap", "xcmfb/XC1"), ("cap", "xcmfb/XC2"), ("cap", "xcmfb/XC5"),
              ("cap", "xcmfb/XC7"), ("cap", "xamp/XC3"), ("cap", "xcmfb/XC8"), ("cap", "xcmfb/XC6"),
              ("cap", "xcmfb/XC4"), ("cap", "xcmfb/XC3"), ("cap", "xamp/XC2")]),
    ("resistors", [res("xcmfb/XR1", 8), res("xcmfb/XR2", 16), res("xcmfb/XR5", 8), res("xamp/XR3", 2),
                   res("xcmfb/XR9", 10), res("xamp/XR1"), res("xcmfb/XR7", 2), res("xcmfb/XR8", 2), res("xamp/XR2"),
                   res("xcmfb/XR10", 10), res("xamp/XR4", 2), res("xcmfb/XR6", 16), res("xcmfb/XR4", 16),
                   res("xcmfb/XR3", 8)]),
    ("trim_sources", [slot for bit in TRIM_BITS for slot in trim_bit(bit)]
     + [mos("xtrim/XMUF"), mos("xtrim/XMSF")]),
    ("trim_gates", [("std", f"xtrim/{name}") for bit in "01234"
                    for name in (f"XI{bit}", f"XG{bit}P", f"XG{bit}N")]),
    ("bias_p", [*split("xamp/XM13", 6), mos("xamp/XM19")]),
    ("bias_p2", [*split("xamp/XM15", 6)]),
    ("amp_p", [mos("xamp/XM7"), mos("xamp/XM5"), mos("xcmfb/XM9"), mos("xcmfb/XM14"), mos("xamp/XM22"),
               mos("xamp/XM24"), mos("xcmfb/XM10"), mos("xamp/XM6"), mos("xamp/XM8")]),
    ("switch_p", [mos(f"{switch}/{device}") for switch in SWITCHES_P for device in ("XMP", "XDP")]
     + [mos(f"{switch}/{device}") for switch in SWITCHES_N for device in ("XDP", "XMP")]),
    ("switch_n", [mos(f"{switch}/{device}") for switch in SWITCHES_P for device in ("XMN", "XDN")]
     + [mos(f"{switch}/{device}") for switch in SWITCHES_N for device in ("XDN", "XMN")]),
    ("amp_n", [mos("xamp/XM9", dirB="up"), mos("xamp/XM11", **OUTPUT), mos("xamp/XM26"), mos("xamp/XM20"),
               mos("xamp/XM17"), mos("xcmfb/XM5"), mos("xcmfb/XM15"), mos("xcmfb/XM1"), mos("xcmfb/XM2"),
               mos("xcmfb/XM16"), mos("xcmfb/XM6"),
               mos("xcmfb/XM11"), mos("xamp/XM23"), mos("xamp/XM14"),
               mos("xamp/XM0", 0, 2, dirB="up"), *abba("xamp/XM3", "xamp/XM4", dirA="up"),
               mos("xamp/XM0", 1, 2, dirB="up"), mos("xamp/XM16"), mos("xamp/XM25"), mos("xcmfb/XM12"),
               mos("xcmfb/XM7"), mos("xcmfb/XM17"), mos("xcmfb/XM3"), mos("xcmfb/XM4"),
               mos("xcmfb/XM18"), mos("xcmfb/XM8"),
               mos("xamp/XM18"), mos("xamp/XM21"), mos("xamp/XM27"),
               mos("xamp/XM12", **OUTPUT), mos("xamp/XM10", dirB="up")]),
    ("pair", [("gap", 24.3), mos("xfbp/XMN", dirG="down", dirB="up"), mos("xfbp/XDN", dirG="down", dirA="up", dirB="up"),
              mos("xfbp/XMP", dirG="down", dirB="up"), mos("xfbp/XDP", dirG="down", dirA="up", dirB="up"),
              dummy("xamp/XM1"), *abba("xamp/XM1", "xamp/XM2"), dummy("xamp/XM2"),
              mos("xfbn/XDP", dirG="down", dirA="up", dirB="up"), mos("xfbn/XMP", dirG="down", dirB="up"),
              mos("xfbn/XDN", dirG="down", dirA="up", dirB="up"), mos("xfbn/XMN", dirG="down", dirB="up")]),
    ("array", [("gap", 2.0), ("array",)]),
]

PORTS = "INP INN OUTP OUTN OAP OAN VCM P1E P1EB P1 P1B P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP VDD VSS".split()
PROBES = ["SUMP", "SUMN", "AP", "AN", "BP", "BN", "X1P", "X1N", "CMG",
          "xamp/START", "xamp/DET", "xamp/TAIL"]


def close_well(cell, well):
    # The deck grows a buried layer inside every wide NWell, which collides with the taps'
    # own nBuLay. The block layer keeps it out.
    box(cell, "NWell", *well)
    box(cell, "NBLblock", *well)


def build_row(name, slots, placed):
    cell = LAYOUT.create_cell("row_" + name)
    RECORD.append([])
    pins, x, well = [], 0.0, None
    for slot in slots:
        pmos = slot[0] in ("mos", "dummy") and "pmos" in DEVICES[slot[1]]["model"]
        if well and not pmos:
            close_well(cell, well)
            well = None
        if pmos and not well and pins:
            x += 0.8
        kind = slot[0]
        if kind in ("mos", "dummy"):
            _, path, part, parts, directions = slot
            device = DEVICES[path]
            device["path"] = path
            width, length, ng = mos_part(device, part, parts)
            drain, gate, source, bulk = device["nets"]
            if kind == "dummy":
                width, ng = width / ng, 1
                drain = gate = source = bulk
            else:
                placed[path] = placed.get(path, 0) + 1 / parts
            nets = {"G": gate, "A": source, "B": drain, "T": bulk, **directions}
            x = grid(x + 2.0, 0.01)
            got, drawn = draw_mos(cell, x, device["model"], width, length, ng, nets)
            if pmos:
                top = max(width / ng + 0.31, 0.74)
                well = [well[0] if well else x - 2.24, -0.74, x + drawn + 0.31, max(top, well[3] if well else 0)]
            x += drawn + (1.0 if pmos else 0.6)
        elif kind == "res":
            _, path, parts = slot
            device = DEVICES[path]
            placed[path] = placed.get(path, 0) + 1
            got, drawn = draw_rppd(cell, x + 1.0, device, parts, device["nets"])
            x += drawn + 3.0
        elif kind == "cap":
            device = DEVICES[slot[1]]
            placed[slot[1]] = placed.get(slot[1], 0) + 1
            got, drawn = draw_cmim(cell, x, device)
            x += drawn + 4.0
        elif kind == "std":
            device = DEVICES[slot[1]]
            placed[slot[1]] = placed.get(slot[1], 0) + 1
            if not pins:
                box(cell, "M1", x - 1.2, -0.22, x, 0.22, "VSS")
                box(cell, "M1", x - 1.2, 3.56, x, 4.0, "VDD")
                pins += [("VSS", "M1", x - 0.8, 0.0, "down"), ("VDD", "M1", x - 0.8, 3.78, "up")]
            got, drawn = draw_stdcell(cell, x, device)
            x += drawn
        elif kind == "gap":
            got = []
            x += slot[1]
        elif kind == "array":
            got, drawn = draw_array(cell, x, placed)
            x += drawn
        pins += got
        x = grid(x, 0.01)
    if well:
        close_well(cell, well)
    return cell, pins, RECORD.pop()


# ROWS AND CHANNELS
# Pins rise or fall on Metal3 to a Metal4 rail of their net in the channel next to the row.
# Nets that reach more than one channel, and the ports, also get a Metal3 trunk on the left.
RAIL_PITCH, RAIL_WIDTH, TRUNK_PITCH = 0.8, 0.4, 0.8

placed = {}
rows = [build_row(name, slots, placed) for name, slots in ROWS]

missing = [path for path in DEVICES if path not in placed]
if missing:
    fail("no placement for: " + ", ".join(missing))
twice = [path for path in DEVICES if abs(placed[path] - 1) > 1e-6]
if twice:
    fail("placed more or less than once: " + ", ".join(twice))

# The summing nodes take the rails next to the input pair, ahead of the plate nets.
FIRST_RAILS = {"pair": ["SUMP", "SUMN"]}
channels = [[] for _ in range(len(rows) + 1)]
for index, (_, pins, _) in enumerate(rows):
    for net, _, _, _, direction in pins:
        channel = channels[index + 1 if direction == "up" else index]
        if net not in channel:
            channel.append(net)
for index, (name, _) in enumerate(ROWS):
    first = FIRST_RAILS.get(name, [])
    channels[index + 1].sort(key=lambda net: first.index(net) if net in first else len(first))

rail_y, offsets, y = {}, [], 0.0
for index in range(len(rows) + 1):
    for track, net in enumerate(channels[index]):
        rail_y[(index, net)] = grid(y + 1.0 + track * RAIL_PITCH + RAIL_WIDTH / 2, 0.01)
    y = grid(y + 2.0 + len(channels[index]) * RAIL_PITCH, 0.01)
    if index < len(rows):
        bbox = rows[index][0].dbbox()
        offsets.append(grid(y + 1.0 - bbox.bottom, 0.01))
        y = grid(offsets[-1] + bbox.top + 1.0, 0.01)

for index, (cell, _, record) in enumerate(rows):
    TOP.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, offsets[index])))
    for layer, net, shape in record:
        RECORD[0].append((layer, net, shape.moved(0, offsets[index])))

spans = {}
for index, (_, pins, _) in enumerate(rows):
    for net, layer, x, y, direction in pins:
        y += offsets[index]
        channel = index + 1 if direction == "up" else index
        target = rail_y[(channel, net)]
        stack(TOP, x, y, layer, "M3", net)
        box(TOP, "M3", x - 0.1, y - 0.15 if direction == "up" else y + 0.15,
            x + 0.1, target + (0.15 if direction == "up" else -0.15), net)
        spans.setdefault((channel, net), []).append(x)

# one via where stubs of a net crowd together
for (channel, net), xs in spans.items():
    y, last = rail_y[(channel, net)], None
    for x in sorted(xs):
        if last is not None and x - last < 0.45:
            box(TOP, "M3", last - 0.1, y - 0.15, x + 0.1, y + 0.15, net)
            continue
        via(TOP, "M3", x, y, net)
        last = x

used = {}
for channel, net in spans:
    used.setdefault(net, set()).add(channel)
# Supply trunks sit between each op-amp output and the net it drives, because the loop
# benches put their probe between the two.
TRUNK_FIRST = ["OAP", "VDD", "OUTP", "VBN", "OAN", "VSS", "OUTN"]
trunk_nets = [net for net in used if len(used[net]) > 1 or net in PORTS]
trunk_nets.sort(key=lambda net: TRUNK_FIRST.index(net) if net in TRUNK_FIRST else len(TRUNK_FIRST))
trunk_x = {net: -4.0 - index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}

for (channel, net), xs in spans.items():
    y = rail_y[(channel, net)]
    left, right = min(xs) - 0.3, max(xs) + 0.3
    if net in trunk_x:
        left = trunk_x[net] - 0.3
        via(TOP, "M3", trunk_x[net], y, net)
    box(TOP, "M4", left, y - RAIL_WIDTH / 2, right, y + RAIL_WIDTH / 2, net)

for net, x in trunk_x.items():
    ys = [rail_y[(channel, net)] for channel in used[net]]
    box(TOP, "M3", x - 0.2, min(ys) - 0.3, x + 0.2, max(ys) + 0.3, net)


# LABELS
for net in PORTS + PROBES:
    if net in trunk_x:
        x, y, layer = trunk_x[net], min(rail_y[(c, net)] for c in used[net]), "M3pin"
    elif net in used:
        channel = min(used[net])
        x, y, layer = min(spans[(channel, net)]), rail_y[(channel, net)], "M4pin"
    else:
        fail(f"label {net}: net not drawn")
    box(TOP, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    TOP.shapes(L[layer]).insert(db.DText(net, db.DTrans(x, y)))


# NET CHECK
wires = {}
for layer, net, shape in RECORD[0]:
    wires.setdefault(layer, {}).setdefault(net, db.Region()).insert(shape.to_itype(LAYOUT.dbu))
problems = []
for layer, nets in wires.items():
    everything = db.Region()
    for region in nets.values():
        everything += region
    gap = round(SPACE[layer] / LAYOUT.dbu) - 1
    for net, region in nets.items():
        region.merge()
        others = everything - region
        near = region.sized(gap) & others
        for hit in near.each():
            problems.append(f"{layer} {net}: too near another net at {hit.bbox().center().to_dtype(LAYOUT.dbu)}")

# The GDS is written even with conflicts, so they can be looked at, but the run fails.
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
LAYOUT.write(OUT)
print(f"wrote {OUT}: {TOP.dbbox().width():.1f} x {TOP.dbbox().height():.1f} um")
if problems:
    fail(f"{len(problems)} net conflicts\n" + "\n".join(problems[:60]))
