# WELSH CORE LAYOUT
# Floorplan, drawn about one vertical mirror axis, from the bottom: the NMOS and PMOS input,
# reference and feedback switch rows; the sinks, tail and CMFB devices with the input pair in its
# p+ ring at the axis; the resistors; the PMOS loads, second stage and bias; the trim sources and
# their logic. The 6 x 6 sampling array sits over the switch and core rows, beside the input pair
# it feeds; the Miller and output capacitors (XC1 | XC3 XC4 | XC2, about the axis) cover the PMOS
# rows, and the CMFB capacitors stand beside the array. A Metal4 shield of supply strips lies
# between the rows and the capacitors, and a Metal5 and TopMetal1 ring carries the supplies.
# The kit's layout rules on MIM (section 6.11) ask only for 0.6 um of Metal5 round a MIM and
# 0.36 um of MIM round each TopVia1, and recommend at most 174,800 um2 of MIM a chip. Metal5 is the
# lower plate, so devices and Metal1 to Metal4 may run under a capacitor.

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
            devices[path] = {"model": model, "nets": nets, "params": params, "path": path}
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


# MIRROR PARTNERS
# The core is drawn about one vertical axis. Every device left of it has its partner at the
# mirrored place on the right, and a split device continues there with its other parts.
PARTNERS = [("xamp/XM1", "xamp/XM2"), ("xamp/XM3", "xamp/XM4"), ("xamp/XM5", "xamp/XM6"),
            ("xamp/XM7", "xamp/XM8"), ("xamp/XM9", "xamp/XM10"), ("xamp/XM11", "xamp/XM12"),
            ("xamp/XR1", "xamp/XR2"), ("xamp/XC1", "xamp/XC2"), ("xamp/XC3", "xamp/XC4"),
            ("xamp/XM17", "xamp/XM18"), ("xamp/XM20", "xamp/XM21"), ("xamp/XM26", "xamp/XM27"),
            ("xcmfb/XR1", "xcmfb/XR3"), ("xcmfb/XR2", "xcmfb/XR4"), ("xcmfb/XC1", "xcmfb/XC3"),
            ("xcmfb/XC2", "xcmfb/XC4"), ("xcmfb/XM1", "xcmfb/XM3"), ("xcmfb/XM2", "xcmfb/XM4"),
            ("xcmfb/XR7", "xcmfb/XR8"), ("xcmfb/XM5", "xcmfb/XM7"), ("xcmfb/XM6", "xcmfb/XM8"),
            ("xcmfb/XM15", "xcmfb/XM17"), ("xcmfb/XM16", "xcmfb/XM18"), ("xcmfb/XR9", "xcmfb/XR10"),
            ("xcmfb/XC7", "xcmfb/XC8"), ("xcmfb/XM11", "xcmfb/XM12")]
PARTNERS += [(f"xtrim/XMS{bit}P", f"xtrim/XMS{bit}N") for bit in range(5)]
PARTNERS += [(f"xtrim/XG{bit}P", f"xtrim/XG{bit}N") for bit in range(5)]
PARTNERS += [(f"{left}/{device}", f"{right}/{device}") for left, right in
             [("xinp", "xinn"), ("xc1p", "xc1n"), ("xc2p", "xc2n"), ("xflp", "xfln"), ("xfbp", "xfbn")]
             for device in ("XMN", "XMP", "XDN", "XDP")]
PARTNERS += [(f"xcap/XC{cap}P{unit}", f"xcap/XC{cap}N{unit}") for cap in (1, 2) for unit in range(1, 5)]
PARTNER = {}
for first, second in PARTNERS:
    PARTNER[first], PARTNER[second] = second, first


def partner(path):
    return PARTNER.get(path, path)


# Nets that pair up across the axis, from the nets of partner devices. A net claimed by two
# different partners is treated as shared.
NET_PARTNER = {}
clashes = set()
for first, second in PARTNERS:
    if first not in DEVICES or second not in DEVICES:
        continue
    for one, other in zip(DEVICES[first]["nets"], DEVICES[second]["nets"]):
        if one == other:
            continue
        for a, b in ((one, other), (other, one)):
            if NET_PARTNER.get(a, b) != b:
                clashes.add(a)
            NET_PARTNER[a] = b
for net in clashes:
    NET_PARTNER.pop(NET_PARTNER.pop(net, net), None)


# LAYERS
LAYOUT = db.Layout()
LAYOUT.technology_name = "sg13g2"
LAYOUT.dbu = 0.001
L = {name: LAYOUT.layer(num, dt) for name, num, dt in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("NWell", 31, 0), ("pSD", 14, 0),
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
# Every wire carries its net, so shorts and spacing errors between nets are caught here and
# named, before DRC.
# Rows are drawn in cells of their own, each with its record, and moved into place later.
CANVAS = [TOP]
RECORD = [[]]


def grid(value, step=0.005):
    return round(value / step) * step


def box(layer, x1, y1, x2, y2, net=None):
    x1, y1, x2, y2 = (grid(value) for value in (x1, y1, x2, y2))
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    CANVAS[-1].shapes(L[layer]).insert(shape)
    if net is not None and layer in SPACE:
        RECORD[-1].append((layer, net, shape))
    return shape


def via(lower, x, y, net, columns=1, rows=1):
    """A via or an array of cuts from lower to the metal above, centred at x, y."""
    cut = VIA_ABOVE[lower]
    size, pitch = (0.42, 0.84) if cut == "TV1" else (0.19, 0.48)
    for column in range(columns):
        for row in range(rows):
            cx = grid(x + (column - (columns - 1) / 2) * pitch)
            cy = grid(y + (row - (rows - 1) / 2) * pitch)
            box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    if cut == "TV1":
        half_x, half_y = (columns - 1) * pitch / 2, (rows - 1) * pitch / 2
        box("M5", x - half_x - 0.32, y - half_y - 0.32, x + half_x + 0.32, y + half_y + 0.32, net)
        box("TM1", x - half_x - 0.82, y - half_y - 0.82, x + half_x + 0.82, y + half_y + 0.82, net)


def stack(x, y, lower, upper, net):
    """Vias from lower to upper metal at one point, with pads of legal area in between."""
    x, y = grid(x), grid(y)
    low, high = sorted((METALS.index(lower), METALS.index(upper)))
    for index in range(low, high):
        metal = METALS[index]
        via(metal, x, y, net)
        if index > low and metal not in ("M5", "TM1"):
            box(metal, x - 0.13, y - 0.28, x + 0.13, y + 0.28, net)
    if METALS[low] == "M1":
        box("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, net)
    return (x, y)


# FRAMES
# A slot is drawn in its own coordinates from its left edge. On the right of the axis the
# same drawing is mirrored, so the two halves are images of each other.

class Frame:
    def __init__(self, x0, y0, width, flip):
        self.x0, self.y0, self.width, self.flip = x0, y0, width, flip

    def x(self, local):
        return self.x0 + (self.width - local if self.flip else local)

    def box(self, layer, x1, y1, x2, y2, net=None):
        return box(layer, self.x(x1), self.y0 + y1, self.x(x2), self.y0 + y2, net)

    def via(self, lower, x, y, net):
        via(lower, self.x(x), self.y0 + y, net)

    def place(self, cell, x, y):
        if self.flip:
            trans = db.DTrans(db.DTrans.M90, db.DVector(grid(self.x(x)), grid(self.y0 + y)))
        else:
            trans = db.DTrans(db.DVector(grid(self.x(x)), grid(self.y0 + y)))
        CANVAS[-1].insert(db.DCellInstArray(cell.cell_index(), trans))

    def pin(self, net, layer, x, y, direction, span=None, optional=None):
        """A pin, with the stretch of its metal along which the router may move it. Pins with
        the same optional key are alike, and the router drops those in the way but one."""
        low, high = sorted(self.x(end) for end in (span or (x, x)))
        return (net, layer, grid(self.x(x)), grid(self.y0 + y), direction, grid(low), grid(high), optional)


def pcell(name, **params):
    return LAYOUT.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


# DEVICES
# Each slot kind measures itself (width, bottom, top) and draws into a frame, returning its
# pins as (net, layer, x, y, direction). Pins leave for the channel below unless told "up".

TAP = 2.0  # tap and its spacing left of every MOS
SUPPLIES = ("VDD", "VSS")


def mos_size(device, part, parts):
    ng = int(device["params"].get("ng", "1"))
    if ng % parts:
        fail(f"{device['path']}: ng={ng} does not split into {parts} parts")
    ng //= parts
    finger = grid(um(device["params"]["w"]) / parts / ng)
    return finger, um(device["params"]["l"]), ng


class Mos:
    def __init__(self, path, part=0, parts=1, dummy=False, **directions):
        self.path, self.part, self.parts, self.dummy, self.directions = path, part, parts, dummy, directions
        self.device = DEVICES[path]
        self.pmos = "pmos" in self.device["model"]
        self.finger, self.length, self.ng = mos_size(self.device, part, parts)
        if dummy:
            self.ng = 1
        self.pitch = self.length + 0.38
        self.drawn = self.ng * self.pitch + 0.30
        self.right_tap = self.drawn > 15.0  # LU.a: every diffusion within 20 um of a tap
        self.width = TAP + self.drawn + (3.5 if self.right_tap else 0.0) + (1.0 if self.pmos else 0.6)
        self.bottom, self.top = -0.74, max(self.finger + 0.51, 0.74)

    def claim(self, placed):
        if not self.dummy:
            placed[self.path] = placed.get(self.path, 0) + 1 / self.parts

    def draw(self, frame):
        drain, gate, source, bulk = self.device["nets"]
        if self.dummy:
            drain = gate = source = bulk
        nets = {"G": gate, "A": source, "B": drain, "T": bulk}
        kind = "pmos" if self.pmos else "nmos"
        finger, ng, pitch = self.finger, self.ng, self.pitch
        frame.place(pcell(kind, w=f"{finger * ng:.4g}u", l=f"{self.length:.4g}u", ng=ng), TAP, 0)
        strips = [TAP + 0.15 + index * pitch for index in range(ng + 1)]
        gates = [TAP + 0.34 + index * pitch + self.length / 2 for index in range(ng)]

        # gate bar over the fingers
        left = min(gates[0] - 0.15, TAP + 0.34)
        right = max(gates[-1] + 0.15, TAP + 0.34 + (ng - 1) * pitch + self.length)
        frame.box("GatPoly", left, finger + 0.10, right, finger + 0.51)
        for x in gates:
            frame.box("Cont", x - 0.08, finger + 0.28, x + 0.08, finger + 0.44)
        end = TAP + self.drawn - 0.25  # bars run to the device's end, so pins can slide along them
        frame.box("M1", TAP - 0.58, finger + 0.23, max(gates[-1] + 0.13, end), finger + 0.49, nets["G"])

        # outer strips down to a bus, inner strips to a Metal2 bar
        outer, inner = strips[0::2], strips[1::2]
        for x in outer:
            frame.box("M1", x - 0.08, -0.45, x + 0.08, min(0.3, finger / 2), nets["A"])
        frame.box("M1", TAP - 0.58, -0.60, outer[-1] + 0.08, -0.30, nets["A"])
        middle = grid(finger / 2)
        low, high = (middle - 0.15, middle + 0.15) if finger >= 0.6 else (-0.12, finger + 0.05)
        for x in inner:
            frame.box("M1", x - 0.105, low, x + 0.105, high, nets["B"])
            frame.via("M1", x, middle, nets["B"])
        reach = 0.36 if len(inner) == 1 else 0.145
        # A device whose source is its drain (a switch dummy) joins its strips on the Metal2 bar.
        shorted = nets["A"] == nets["B"]
        if shorted:
            for x in outer:
                frame.box("M1", x - 0.105, low, x + 0.105, high, nets["B"])
                frame.via("M1", x, middle, nets["B"])
        first, last = (outer[0], strips[-1]) if shorted else (inner[0], inner[-1])
        frame.box("M2", first - max(reach, 0.2), middle - 0.10, max(last + max(reach, 0.2), end), middle + 0.10,
                  nets["B"])

        # A supply source is strapped at the top of its strips as well, so the current of each
        # strip has a second way into the source bus.
        strapped = nets["A"] in SUPPLIES and not self.dummy and len(outer) > 1 and finger >= 2.0
        if strapped:
            top = grid(finger - 0.35)
            for x in outer:
                frame.box("M1", x - 0.105, top - 0.15, x + 0.105, top + 0.15, nets["A"])
                frame.via("M1", x, top, nets["A"])
            frame.box("M2", outer[0] - 0.2, top - 0.10, outer[-1] + 0.2, top + 0.10, nets["A"])

        # taps
        tap = pcell("ntap1" if self.pmos else "ptap1", w="1u", l="1u")
        frame.place(tap, 0, -0.5)
        # An NMOS tap on VSS reaches VSS through the substrate too, and a PMOS tap through its
        # row's well, so a row needs only one of each.
        taps = "well" if self.pmos else "substrate" if nets["T"] == "VSS" else id(self) + 1
        pins = []
        if self.right_tap:
            frame.place(tap, TAP + self.drawn + 1.0, -0.5)
            pins.append(frame.pin(nets["T"], "M1", TAP + self.drawn + 1.5, 0.0, self.directions.get("dirT", "down"),
                                  optional=taps))
        # A supply source leaves from every outer strip, so its current spreads over many vias.
        if nets["A"] in SUPPLIES and not self.dummy:
            # Every source strip gets its own stack, and a strapped one also rises from the top
            # strap into the other channel, where the router may leave some of those out.
            direction = self.directions.get("dirA", "down")
            pins += [frame.pin(nets["A"], "M1", x, -0.45, direction) for x in outer]
            if strapped:
                pins += [frame.pin(nets["A"], "M2", x, top, "up" if direction == "down" else "down",
                                   optional=id(self) + 2) for x in outer]
        elif not shorted:
            pins.append(frame.pin(nets["A"], "M1", outer[0], -0.45, self.directions.get("dirA", "down"),
                                  (TAP - 0.45, outer[-1])))
        pins += [frame.pin(nets["G"], "M1", TAP - 0.45, finger + 0.36, self.directions.get("dirG", "up"),
                           (TAP - 0.45, max(gates[-1], end - 0.15))),
                 frame.pin(nets["B"], "M2", inner[0], middle, self.directions.get("dirB", "down"),
                           (inner[0], max(inner[-1], end - 0.15))),
                 frame.pin(nets["T"], "M1", 0.5, 0.0, self.directions.get("dirT", "down"), optional=taps)]
        return pins

    def well(self):
        """NWell span in local x, for a PMOS, with its taps."""
        return (-0.24, TAP + self.drawn + (3.5 if self.right_tap else 0.0) + 0.31)

    def mirrored(self):
        parts = self.parts
        return Mos(partner(self.path), self.part + parts // 2, parts, self.dummy, **self.directions)


class Resistor:
    """Series segments standing upright, joined in a serpentine by Metal1."""

    def __init__(self, path, segments=1):
        self.path, self.segments = path, segments
        self.device = DEVICES[path]
        self.w = um(self.device["params"]["w"])
        self.length = grid(um(self.device["params"]["l"]) / segments, 0.005)
        if abs(self.length * segments - um(self.device["params"]["l"])) > 1e-6:
            fail(f"{path}: {segments} segments are off the 5 nm grid")
        self.pitch = self.w + 0.9
        self.width = segments * self.pitch + 1.4
        self.bottom, self.top = -0.8, self.length + 0.8

    def claim(self, placed):
        placed[self.path] = placed.get(self.path, 0) + 1

    def draw(self, frame):
        cell = pcell("rppd", w=f"{self.w:.4g}u", l=f"{self.length:.6g}u", b="0")
        x0 = 1.0
        for index in range(self.segments):
            frame.place(cell, x0 + index * self.pitch, 0)
        for index in range(self.segments - 1):
            y = -0.43 if index % 2 else self.length + 0.13
            frame.box("M1", x0 + index * self.pitch + 0.02, y, x0 + (index + 1) * self.pitch + self.w - 0.02, y + 0.30)
        last = x0 + (self.segments - 1) * self.pitch + self.w / 2
        top_end = self.segments % 2 == 1
        first_net, last_net = self.device["nets"][:2]
        return [frame.pin(first_net, "M1", x0 + self.w / 2, -0.28, "down"),
                frame.pin(last_net, "M1", last, self.length + 0.28 if top_end else -0.28, "up" if top_end else "down")]

    def mirrored(self):
        return Resistor(partner(self.path), self.segments)


# KIT STANDARD CELLS
# Pin points sit inside each cell's own Metal1 pin shapes. The nor2 output is taken low,
# where its Metal1 runs clear of input B.
STD_PINS = {"sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, 1.69)},
            "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.21)},
            "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.4125, 1.685), "Y": (0.975, 0.90)}}
STD_DIRECTIONS = {"A": "down", "B": "up", "Y": "up"}


def kit_cell(name):
    if LAYOUT.has_cell(name):
        return LAYOUT.cell(name)
    cell = LAYOUT.create_cell(name)
    cell.copy_tree(STD.cell(name))
    return cell


class Std:
    def __init__(self, path, directions=None):
        self.path = path
        self.device = DEVICES[path]
        self.cell = kit_cell(self.device["model"])
        self.width = self.cell.dbbox().width() - 0.48
        self.bottom, self.top = -0.3, 4.1
        self.directions = directions or {}

    def claim(self, placed):
        placed[self.path] = placed.get(self.path, 0) + 1

    def draw(self, frame):
        frame.place(self.cell, 0, 0)
        nets = dict(zip(STDCELL_PORTS[self.device["model"]], self.device["nets"]))
        return [frame.pin(nets[pin], "M1", x, y, self.directions.get(pin, STD_DIRECTIONS[pin]))
                for pin, (x, y) in STD_PINS[self.device["model"]].items()]

    def mirrored(self):
        return Std(partner(self.path), self.directions)


class StdRails:
    """Supply pins at the end of a row of standard cells."""

    def __init__(self):
        self.width, self.bottom, self.top = 1.2, -0.3, 4.1

    def claim(self, placed):
        pass

    def draw(self, frame):
        frame.box("M1", 0, -0.22, self.width, 0.22, "VSS")
        frame.box("M1", 0, 3.56, self.width, 4.0, "VDD")
        return [frame.pin("VSS", "M1", 0.5, 0.0, "down"), frame.pin("VDD", "M1", 0.5, 3.78, "up")]

    def mirrored(self):
        return StdRails()


class Gap:
    def __init__(self, width):
        self.width, self.bottom, self.top = width, 0.0, 0.0

    def claim(self, placed):
        pass

    def draw(self, frame):
        return []

    def mirrored(self):
        return Gap(self.width)


def split(path, parts, **directions):
    return [Mos(path, part, parts, **directions) for part in range(parts // 2)]


# ROWS
# A row is its left half, from the outer edge towards the axis, a centre part, and the mirror
# image of the left half. Rows stack upwards with a routing channel under and over each.

class Row:
    def __init__(self, name, left, center=(), guard=None):
        self.name, self.left, self.center, self.guard = name, list(left), list(center), guard
        self.right = [slot.mirrored() for slot in reversed(self.left)]
        self.slots = self.left + self.center + self.right
        self.bottom = min([slot.bottom for slot in self.slots] + [0.0])
        self.top = max([slot.top for slot in self.slots] + [0.0])
        half = sum(slot.width for slot in self.left)
        middle = sum(slot.width for slot in self.center)
        self.x_left = grid(-half - middle / 2, 0.01)
        self.x_right = -self.x_left
        self.slot_x, x = [], self.x_left
        for slot in self.slots:
            self.slot_x.append(grid(x, 0.01))
            x += slot.width

    def draw(self, placed):
        """Draws the row into a cell of its own at y = 0 and returns the cell, pins and record."""
        cell = LAYOUT.create_cell("row_" + self.name)
        CANVAS.append(cell)
        RECORD.append([])
        pins, wells, x = [], [], self.x_left
        for index, slot in enumerate(self.slots):
            flip = index >= len(self.left) + len(self.center)
            slot.claim(placed)
            frame = Frame(grid(x, 0.01), 0.0, slot.width, flip)
            pins += [pin[:7] + ((self.name, "well"),) if pin[7] == "well" else pin for pin in slot.draw(frame)]
            if isinstance(slot, Mos) and slot.pmos:
                low, high = slot.well()
                wells.append((min(frame.x(low), frame.x(high)), max(frame.x(low), frame.x(high)), slot.top - 0.2))
            x += slot.width

        # one well over the row's PMOS, which never share a row with NMOS
        if wells:
            left, right, top = min(w[0] for w in wells), max(w[1] for w in wells), max(w[2] for w in wells)
            box("NWell", left, -0.74, right, top + 0.31)
            # The deck grows a buried layer inside every wide NWell, which collides with the
            # taps' own nBuLay. The block layer keeps it out.
            box("NBLblock", left, -0.74, right, top + 0.31)
        CANVAS.pop()
        return cell, pins, RECORD.pop()


class RingGap(Gap):
    """Room in a row for the side bar of a guard ring."""

    def mirrored(self):
        return RingGap(self.width)


def aligned(*lefts):
    """Pads the outer end of each left half, so the slots after the padding line up."""
    widths = [sum(slot.width for slot in left) for left in lefts]
    return [[Gap(max(widths) - width)] + left if width < max(widths) else left for left, width in zip(lefts, widths)]


# FLOORPLAN
# From the bottom: the switches under the sampling array, then the sinks, tail and CMFB
# devices with the input pair in its ring at the axis, the resistors, and the PMOS loads,
# second stage, bias and trim sources under the Miller capacitors.

def switch_slots(devices, **directions):
    slots = []
    for name in ("xinp", "xc2p", "xc1p", "xflp", "xfbp"):
        for device in devices:
            # a dummy's source is its drain, so both leave on the drain's side
            extra = {"dirA": directions["dirB"]} if device.startswith("XD") else {}
            slots.append(Mos(f"{name}/{device}", **{**directions, **extra}))
    return slots


UP = {"dirG": "down", "dirA": "up", "dirB": "up", "dirT": "up"}     # upper row of a band
DOWN = {"dirG": "up", "dirA": "down", "dirB": "down"}                # lower row of a band

# Plates leave the switch rows outwards, clocks and sources into the channel between them.
SWITCH_N = switch_slots(["XMN", "XDN"], dirG="up", dirA="up", dirB="down")
SWITCH_P = switch_slots(["XMP", "XDP"], dirG="down", dirA="down", dirB="up", dirT="down")

PAIR_B = [RingGap(4.0), Mos("xamp/XM2", dummy=True, **{**DOWN, "dirA": "up", "dirB": "up"}), Mos("xamp/XM2", 0, 2, **DOWN), Mos("xamp/XM3", 0, 2, **DOWN)]
PAIR_T = [RingGap(4.0), Mos("xamp/XM1", dummy=True, **{**UP, "dirA": "down", "dirB": "down", "dirT": "down"}), Mos("xamp/XM1", 0, 2, **UP), Mos("xamp/XM4", 0, 2, **UP)]
SINKS_B = [Mos("xamp/XM9", 0, 2, **DOWN), Mos("xamp/XM11", 0, 2, **DOWN), Mos("xamp/XM0", 0, 4, **DOWN)]
SINKS_T = [Mos("xamp/XM10", 0, 2, **UP), Mos("xamp/XM12", 0, 2, **UP), Mos("xamp/XM0", 1, 4, **UP)]
OUTER_B, OUTER_T = aligned(
    [Mos("xamp/XM17", **DOWN), Mos("xamp/XM20", **DOWN), Mos("xamp/XM26", **DOWN), Mos("xcmfb/XM5", **DOWN),
     Mos("xcmfb/XM15", **DOWN), Mos("xcmfb/XM1", **DOWN)],
    [Mos("xcmfb/XM11", **UP), Mos("xcmfb/XM6", **UP), Mos("xcmfb/XM16", **UP), Mos("xcmfb/XM2", **UP)])
CORE_B = OUTER_B + SINKS_B + PAIR_B
CORE_T = OUTER_T + SINKS_T + PAIR_T

RESISTORS = [Resistor("xcmfb/XR2", 16), Resistor("xcmfb/XR1", 8), Resistor("xcmfb/XR9", 10),
             Resistor("xcmfb/XR7"), Resistor("xamp/XR1", 2)]
RESISTORS_CENTER = [Resistor("xcmfb/XR5", 8), Resistor("xamp/XR3", 2), Resistor("xamp/XR4", 2),
                    Resistor("xcmfb/XR6", 16)]

LONG_B = [Mos("xamp/XM13", part, 6, **DOWN) for part in range(3)]
LONG_T = [Mos("xamp/XM15", part, 6, **UP) for part in range(3)]
PMOS_B = LONG_B + [Mos("xamp/XM7", 0, 2, **DOWN), Mos("xamp/XM5", 0, 2, **DOWN)]
PMOS_T = LONG_T + [Mos("xamp/XM8", 0, 2, **UP), Mos("xamp/XM6", 0, 2, **UP)]

# Everything of the trim sources leaves downwards, only the switch gates rise to the logic.
SOURCE = {"dirG": "down", "dirA": "down", "dirB": "down", "dirT": "down"}
SWITCH = {"dirG": "up", "dirA": "down", "dirB": "down", "dirT": "down"}
TRIM = [Mos("xtrim/XMU4", 0, 4, **SOURCE), Mos("xtrim/XMU4", 1, 4, **SOURCE), Mos("xtrim/XMU3", 0, 2, **SOURCE),
        Mos("xtrim/XMU2", 0, 2, **SOURCE), Mos("xtrim/XMU1", 0, 2, **SOURCE)]
TRIM += [Mos(f"xtrim/XMS{bit}P", **SWITCH) for bit in (4, 3, 2, 1, 0)]
TRIM_CENTER = [Mos("xtrim/XMU0", **SOURCE), Mos("xtrim/XMUF", **SOURCE), Mos("xtrim/XMSF", **SWITCH)]

# gate outputs down to the switches, inputs up to the code pins and the clock risers
GATE = {"A": "up", "B": "up", "Y": "down"}
LOGIC = [StdRails()] + [Std(f"xtrim/XG{bit}P", GATE) for bit in (4, 3, 2, 1, 0)]
LOGIC_CENTER = [Std(f"xtrim/XI{bit}", {"A": "up", "Y": "up"}) for bit in (4, 3, 2, 1, 0)]

ROWS = [
    Row("switch_n", SWITCH_N),
    Row("switch_p", SWITCH_P),
    Row("core_b", CORE_B, [Mos("xamp/XM14", dirA="up", dirB="up"), Mos("xamp/XM16", dirA="up", dirB="up")]),
    Row("core_t", CORE_T, [Mos("xamp/XM23", **{**UP, "dirG": "up"}), Mos("xamp/XM25", **{**UP, "dirG": "up"})]),
    Row("resistors", RESISTORS, RESISTORS_CENTER),
    Row("pmos_b", PMOS_B, [Mos("xcmfb/XM9", **DOWN), Mos("xcmfb/XM10", **DOWN), Mos("xcmfb/XM14", **DOWN)]),
    Row("pmos_t", PMOS_T, [Mos("xamp/XM22", **UP), Mos("xamp/XM24", **UP), Mos("xamp/XM19", **UP)]),
    Row("trim", TRIM, TRIM_CENTER),
    Row("logic", LOGIC, LOGIC_CENTER),
]
ROW_INDEX = {row.name: index for index, row in enumerate(ROWS)}


def above(name):
    return ROW_INDEX[name] + 1


def below(name):
    return ROW_INDEX[name]


class Guard:
    """A tap ring around consecutive rows. Its bars run along the channel edges next to the rows,
    its sides stand in the ring gaps of the rows, or beyond the rows' ends."""

    def __init__(self, kind, net, first, last, margin=2.5):
        self.kind, self.net = kind, net
        self.first, self.last = ROW_INDEX[first], ROW_INDEX[last]
        row = ROWS[self.first]
        gaps = [x for slot, x in zip(row.slots, row.slot_x) if isinstance(slot, RingGap)]
        left = gaps[0] + 1.5 if gaps else row.x_left - margin - (1.0 if kind == "ntap1" else 0.0)
        self.x_left = grid(left, 0.01)
        self.x_right = -self.x_left


GUARDS = [Guard("ptap1", "VSS", "core_b", "core_t"), Guard("ntap1", "VDD", "switch_p", "switch_p")]


# OVERLAYS
# Capacitors above the rows. Each plate reaches a channel through a tab and a via stack that
# passes a hole in the Metal4 shield. A drop names its channel, and its height is known once
# the channels are laid out.

class Drop:
    def __init__(self, net, x, channel, layer, piece):
        self.net, self.x, self.channel, self.layer, self.piece = net, grid(x), channel, layer, piece
        self.origin = self.x  # where the plate or track is; a drop that moves jogs on Metal4
        self.y = None


DROPS = []


def drop(net, x, channel, layer, piece):
    item = Drop(net, x, channel, layer, piece)
    DROPS.append(item)
    return item


CMIM_MARGIN = 0.6   # Metal5 of a cap_cmim beyond its MIM
CAP_RISE = 1.2      # from a drop to the plate above it


def cmim_size(path):
    device = DEVICES[path]
    return um(device["params"]["w"]) + 2 * CMIM_MARGIN, um(device["params"]["l"]) + 2 * CMIM_MARGIN


def place_cmim(path, x, y):
    """A cap_cmim whose Metal5 plate has its lower left corner at x, y."""
    device = DEVICES[path]
    cell = pcell("cmim", w=f"{um(device['params']['w']):.6g}u", l=f"{um(device['params']['l']):.6g}u")
    TOP.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(grid(x + CMIM_MARGIN), grid(y + CMIM_MARGIN)))))


class Cap:
    """One capacitor with both plates dropped into the channel under it."""

    def __init__(self, path, x, channel, top_at=0.3, bottom_at=0.7):
        self.path, self.x, self.channel = path, grid(x, 0.01), channel
        self.width, self.height = cmim_size(path)
        top, bottom = DEVICES[path]["nets"][:2]
        self.top_drop = drop(top, self.x + self.width * top_at, channel, "TM1", (path, "top"))
        self.bottom_drop = drop(bottom, self.x + self.width * bottom_at, channel, "M5", (path, "bottom"))

    def draw(self, placed):
        placed[self.path] = placed.get(self.path, 0) + 1
        y = self.y = grid(self.top_drop.y + CAP_RISE, 0.01)
        place_cmim(self.path, self.x, y)
        box("M5", self.x, y, self.x + self.width, y + self.height, DEVICES[self.path]["nets"][1])
        top = self.top_drop
        box("TM1", top.x - 0.82, top.y - 0.82, top.x + 0.82, y + CMIM_MARGIN + 1.4, top.net)
        bottom = self.bottom_drop
        box("M5", bottom.x - 0.5, bottom.y - 0.32, bottom.x + 0.5, y + 0.2, bottom.net)


# SAMPLING CAPACITOR ARRAY
# Units by column and row inside a ring of dummies. Columns 1 and 2 hold SUMP, columns 3 and
# 4 their mirror image for SUMN. C1 and C2 alternate in a checkerboard, which puts their
# centroids together. The gaps between columns carry the plate tracks on Metal5 and the
# summing-node straps on TopMetal1 side by side, so each net drops wherever it is needed.
ARRAY = {1: ["xcap/XC2P1", "xcap/XC1P1", "xcap/XC2P2", "xcap/XC1P2"],
         2: ["xcap/XC1P3", "xcap/XC2P3", "xcap/XC1P4", "xcap/XC2P4"]}
ARRAY[3] = [partner(path) for path in ARRAY[2]]
ARRAY[4] = [partner(path) for path in ARRAY[1]]
GAPS = [4.5, 6.5, 4.5, 6.5, 4.5]
# (gap, offset from the gap's left edge, net, columns served) of the Metal5 tracks and
# TopMetal1 straps. Each strap runs between a track of its C2 plate and one of its C1 plate, so
# both couple to it alike.
TRACKS = [(0, 3.6, "BP", (1,)), (1, 0.9, "AP", (1,)), (1, 5.6, "BP", (2,)), (2, 0.9, "AP", (2,)),
          (2, 3.6, "AN", (3,)), (3, 0.9, "BN", (3,)), (3, 5.6, "AN", (4,)), (4, 0.9, "BN", (4,))]
STRAPS = [(1, 3.25, "SUMP", (1, 2)), (3, 3.25, "SUMN", (3, 4))]
UNIT_GAP = 4.5


class Array:
    def __init__(self, drops):
        units = [path for column in ARRAY.values() for path in column]
        self.unit_w, self.unit_h = cmim_size(units[0])
        if any(cmim_size(path) != (self.unit_w, self.unit_h) for path in units):
            fail("xcap: the array needs equal units")
        self.pitch_y = self.unit_h + UNIT_GAP
        self.lefts = []
        x = -(6 * self.unit_w + sum(GAPS)) / 2
        for column in range(6):
            self.lefts.append(grid(x, 0.01))
            x += self.unit_w + (GAPS[column] if column < 5 else 0)
        self.x_left, self.x_right = self.lefts[0], self.lefts[-1] + self.unit_w
        self.height = 6 * self.unit_h + 5 * UNIT_GAP
        self.drops = {}
        for net, channels in drops.items():
            for x in self.net_xs(net):
                for channel in channels:
                    self.drops.setdefault(net, []).append(
                        drop(net, x, channel, "TM1" if net.startswith("SUM") else "M5", ("array", net, x)))

    def gap_x(self, gap, offset):
        return self.lefts[gap] + self.unit_w + offset

    def net_xs(self, net):
        """Every track or strap of a net, or the dummy column on the left for VSS."""
        if net == "VSS":
            return [self.lefts[0] + self.unit_w / 2]
        xs = [self.gap_x(gap, offset) for gap, offset, name, _ in TRACKS + STRAPS if name == net]
        if not xs:
            fail(f"array: no track for {net}")
        return xs

    def reach(self, column, net):
        """The track or strap of a net in the gap next to a column."""
        for gap, offset, name, columns in TRACKS + STRAPS:
            if name == net and column in columns:
                return self.gap_x(gap, offset)
        return None

    def middle(self, row):
        return grid(self.y0 + row * self.pitch_y + self.unit_h / 2, 0.01)

    def place(self):
        """The lowest position at which every drop lies between the dummy rows."""
        # TopMetal1 pads keep their spacing from the dummy rows' bars
        lowest = max(item.y for items in self.drops.values() for item in items) - self.middle_offset(5) + 4.5
        highest = min(item.y for items in self.drops.values() for item in items) - self.middle_offset(0) - 4.5
        if lowest > highest:
            fail(f"array: drops span {highest - lowest:.1f} um more than the array")
        return grid(highest, 0.01)

    def middle_offset(self, row):
        return row * self.pitch_y + self.unit_h / 2

    def draw(self, y0, placed):
        self.y0 = y0
        cell = pcell("cmim", w=f"{self.unit_w - 2 * CMIM_MARGIN:.6g}u", l=f"{self.unit_h - 2 * CMIM_MARGIN:.6g}u")
        for column in range(6):
            for row in range(6):
                x, y = self.lefts[column], y0 + row * self.pitch_y
                TOP.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(grid(x + CMIM_MARGIN), grid(y + CMIM_MARGIN)))))
                active = 1 <= column <= 4 and 1 <= row <= 4
                box("M5", x, y, x + self.unit_w, y + self.unit_h,
                    DEVICES[ARRAY[column][row - 1]]["nets"][1] if active else "VSS")

        # units to their straps and tracks
        spans = {}
        for column, paths in ARRAY.items():
            left, right = self.lefts[column], self.lefts[column] + self.unit_w
            for row, path in enumerate(paths, start=1):
                placed[path] = placed.get(path, 0) + 1
                top, bottom = DEVICES[path]["nets"][:2]
                y = self.middle(row)
                strap, track = self.reach(column, top), self.reach(column, bottom)
                if strap is None or track is None:
                    fail(f"array: {path} in column {column} cannot reach {top} and {bottom}")
                box("TM1", left + 1.2 if strap < left else right - 1.2, y - 0.82, strap, y + 0.82, top)
                spans.setdefault((strap, top, "TM1"), []).append(y)
                box("M5", left if track < left else right, y - 0.5, track, y + 0.5, bottom)
                spans.setdefault((track, bottom, "M5"), []).append(y)
        for (x, net, layer), ys in spans.items():
            ys = ys + [item.y for item in self.drops.get(net, []) if abs(item.origin - x) < 1e-3]
            half = 0.82 if layer == "TM1" else 0.3
            box(layer, x - half, min(ys) - half, x + half, max(ys) + half, net)

        # dummy ring, top plates shorted to bottom plates and tied to VSS
        for index in range(5):
            pairs = [((index, 5), (index + 1, 5)), ((index, 0), (index + 1, 0)),
                     ((0, index), (0, index + 1)), ((5, index), (5, index + 1))]
            for (c1, r1), (c2, r2) in pairs:
                if r1 == r2:
                    x1, x2 = self.lefts[c1] + self.unit_w - 1.0, self.lefts[c2] + 1.0
                    y1, y2 = self.middle(r1) - 1.5, self.middle(r1) + 1.5
                else:
                    x1 = self.lefts[c1] + self.unit_w / 2 - 1.5
                    x2 = x1 + 3.0
                    y1, y2 = y0 + r1 * self.pitch_y + self.unit_h - 1.0, y0 + r2 * self.pitch_y + 1.0
                box("M5", x1, y1, x2, y2, "VSS")
                box("TM1", x1, y1, x2, y2, "VSS")
                via("M5", (x1 + x2) / 2, (y1 + y2) / 2, "VSS")


# OVERLAY PLACEMENT
# The array covers the switches and the core rows. Its plate tracks drop into the channel
# between the switch rows, the summing nodes also between the two rows of the pair. The
# Miller and output capacitors cover the rows above, the CMFB capacitors stand beside the array.
LOW_PLATES = below("switch_n")
HIGH_PLATES = above("switch_p")
PAIR_CHANNEL = above("core_b")
ARRAY_OVERLAY = Array({"AP": [LOW_PLATES, HIGH_PLATES], "BP": [LOW_PLATES, HIGH_PLATES],
                       "AN": [LOW_PLATES, HIGH_PLATES], "BN": [LOW_PLATES, HIGH_PLATES],
                       "SUMP": [LOW_PLATES, HIGH_PLATES, PAIR_CHANNEL],
                       "SUMN": [LOW_PLATES, HIGH_PLATES, PAIR_CHANNEL], "VSS": [PAIR_CHANNEL]})

MILLER_CHANNEL = above("core_t")
MILLER = ["xamp/XC1", "xamp/XC3", "xamp/XC4", "xamp/XC2"]
MILLER_GAP = 2.5


def miller_band():
    widths = [cmim_size(path)[0] for path in MILLER]
    inner = max(widths[1], widths[2])
    half = max(widths[0], widths[3]) + inner + 1.5 * MILLER_GAP
    lefts = [-half, -inner - MILLER_GAP / 2, MILLER_GAP / 2, half - widths[3]]
    # output plates drop near the second stage, Miller plates near their resistors
    spots = {"xamp/XC1": (0.75, 0.9), "xamp/XC3": (0.35, 0.75), "xamp/XC4": (0.65, 0.25), "xamp/XC2": (0.25, 0.1)}
    return [Cap(path, x, MILLER_CHANNEL, *spots[path]) for path, x in zip(MILLER, lefts)]


MILLER_CAPS = miller_band()

CMFB_LOW = ["xcmfb/XC1", "xcmfb/XC2"]
CMFB_HIGH = ["xcmfb/XC7", "xcmfb/XC5"]
CMFB_LOW_CHANNEL = below("switch_n")
CMFB_HIGH_CHANNEL = above("switch_p")


def cmfb_tier(paths, channel):
    caps, x = [], ARRAY_OVERLAY.x_left - 4.0
    for path in paths:
        width = cmim_size(path)[0]
        x -= width
        caps.append(Cap(path, x, channel))
        if partner(path) != path:
            caps.append(Cap(partner(path), -x - width, channel, 0.7, 0.3))
        x -= 4.0
    return caps


CMFB_CAPS = cmfb_tier(CMFB_LOW, CMFB_LOW_CHANNEL) + cmfb_tier(CMFB_HIGH, CMFB_HIGH_CHANNEL)
XC5 = CMFB_CAPS[-1]
CMFB_CAPS.append(Cap("xcmfb/XC6", -XC5.x - XC5.width, CMFB_HIGH_CHANNEL, 0.7, 0.3))
CAPS = MILLER_CAPS + CMFB_CAPS


# ROW CELLS
placed = {}
DRAWN = [row.draw(placed) for row in ROWS]
PORTS = "INP INN OUTP OUTN OAP OAN VCM P1E P1EB P1 P1B P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP VDD VSS".split()
TOP_PORTS = ["OUTP", "OUTN", "OAP", "OAN"]
PROBES = ["SUMP", "SUMN", "AP", "AN", "BP", "BN", "X1P", "X1N", "CMG", "xamp/START", "xamp/DET", "xamp/TAIL"]


# PINS BY CHANNEL
# Each pin is [net, layer, x, kind, source, low, high, side]: kind "row" with the pin's row
# and height, "bar" with its guard and end, or "drop" with the drop. Side tells from where
# its stub enters the channel.
CHANNEL_PINS = [[] for _ in range(len(ROWS) + 1)]
for index, (_, pins, _) in enumerate(DRAWN):
    for net, layer, x, y, direction, low, high, optional in pins:
        channel = index + 1 if direction == "up" else index
        CHANNEL_PINS[channel].append([net, layer, x, "row", (index, y), low, high,
                                      "below" if direction == "up" else "above", optional])
for guard in GUARDS:
    for channel, end in ((guard.first, "low"), (guard.last + 1, "high")):
        count = max(2, int((guard.x_right - guard.x_left) // 12) + 1)
        step = (guard.x_right - guard.x_left - 1.0) / (count - 1)
        for index in range(count):
            x = guard.x_left + 0.5 + index * step
            CHANNEL_PINS[channel].append([guard.net, "M1", grid(x), "bar", (guard, end),
                                          grid(max(guard.x_left + 0.5, x - step / 3)),
                                          grid(min(guard.x_right - 0.5, x + step / 3)),
                                          "above" if end == "low" else "below", None])
for item in DROPS:
    movable = 2.0 if item.piece[0] == "array" else 3.0
    CHANNEL_PINS[item.channel].append([item.net, "M3", item.x, "drop", item, item.x - movable, item.x + movable,
                                       "both", None])


# Pins from the rows on either side of a channel must not meet on one x, since their stubs
# would overlap on their way to the rails. The router slides a pin along its own metal until
# it is clear.
ORDERS = [set() for _ in range(len(ROWS) + 1)]   # (lower net, upper net) rails a channel must keep


def clash(one, other, orders=None, sides=("VSS", "VDD")):
    apart = abs(one[2] - other[2])
    if one[3] == "drop" and other[3] == "drop" and one[0] != other[0]:
        # Metal4 islands and their jogs from the plate above
        spans = [sorted((pin[2], pin[4].origin)) for pin in (one, other)]
        return spans[0][0] - 1.0 < spans[1][1] and spans[1][0] - 1.0 < spans[0][1]
    if one[0] == other[0]:
        # stubs of one net either meet or keep their spacing, to leave no notch between them
        return one[7] == other[7] and 0.005 < apart < 0.47 - 1e-6
    if one[7] == other[7] and one[7] != "both":
        return apart < 0.47 - 1e-6
    if apart >= 0.47 - 1e-6:
        return False
    return orders is None or stacked(one, other, sides) not in orders


def supply_sides(pins, index):
    """Which supply rail runs at the foot of a channel: each along the side its pins come from,
    so their stubs stay short."""
    pull = sum((1 if pin[4][0] == index - 1 else -1) * (1 if pin[0] == "VSS" else -1)
               for pin in pins if pin[3] == "row" and pin[0] in SUPPLIES)
    return ("VSS", "VDD") if pull >= 0 else ("VDD", "VSS")


def stacked(one, other, sides=("VSS", "VDD")):
    """The rail order under which two stubs on one x pass each other, or None. A stub from
    below passes one from above, or a drop, when its rail runs lower."""
    low, high = sorted((one, other), key=lambda pin: {"below": 0, "both": 1, "above": 2}[pin[7]])
    if low[7] != "below" or high[7] == "below" or low[0] == sides[1] or high[0] == sides[0]:
        return None
    return (low[0], high[0])


def acyclic(orders, order):
    """Whether a rail order can join the others without a loop."""
    low, high = order
    seen, todo = set(), [high]
    while todo:
        net = todo.pop()
        if net == low:
            return False
        for one, other in orders:
            if one == net and other not in seen:
                seen.add(other)
                todo.append(other)
    return True


def movable(pin):
    return pin[6] - pin[5] >= 0.05


def positions(pin):
    start = pin[2]
    for step in range(int((pin[6] - pin[5]) / 0.05) + 1):
        for x in (start + step * 0.05, start - step * 0.05):
            if pin[5] - 1e-6 <= x <= pin[6] + 1e-6:
                yield grid(x)


def crossing(pin, other):
    """A stub leaving a row upwards and one leaving it downwards cross inside the row when the
    upward one starts lower."""
    if pin[0] == other[0] or pin[3] != "row" or other[3] != "row" or pin[4][0] != other[4][0]:
        return False
    if abs(pin[2] - other[2]) >= 0.47 - 1e-6:
        return False
    up, down = (pin, other) if pin[7] == "below" else (other, pin)
    return up[4][1] < down[4][1] + 0.3


def row_neighbours(channel):
    """Pins of the rows on either side of a channel that leave for the other channels."""
    found = []
    if channel + 1 < len(CHANNEL_PINS):
        found += [pin for pin in CHANNEL_PINS[channel + 1] if pin[3] == "row" and pin[7] == "below"]
    if channel > 0:
        found += [pin for pin in CHANNEL_PINS[channel - 1] if pin[3] == "row" and pin[7] == "above"]
    return found


def resolve(pins, channel):
    """Moves pins until none clash: first onto a place free of all others, else onto one where
    only movable pins are in the way, which are moved in turn. Returns whether any moved."""
    orders = ORDERS[channel]
    neighbours = row_neighbours(channel)
    sides = SIDES[channel]
    changed = False

    def clashes(pin, other):
        return crossing(pin, other) if other in neighbours else clash(pin, other, orders, sides)

    for _ in range(20 * len(pins)):
        pair = next(((one, other) for position, one in enumerate(pins) for other in pins[position + 1:] + neighbours
                     if clashes(one, other)), None)
        if pair is None:
            return changed
        changed = True
        order = None if pair[1] in neighbours else stacked(*pair, sides)
        if order and acyclic(orders, order):
            # The stubs pass if the lower pin's rail runs below the upper pin's.
            orders.add(order)
            continue
        spare = next((pin for pin in pair if pin in pins and pin[8] is not None
                      and sum(other[8] == pin[8] for other in pins) > 1), None)
        if spare:
            # a spare supply pin goes only where the other pin cannot step aside
            other = pair[1] if spare is pair[0] else pair[0]
            start = other[2]
            if other in pins and movable(other):
                for x in positions(other):
                    other[2] = x
                    if not any(clashes(other, third) for third in pins + neighbours if third is not other):
                        break
                else:
                    other[2] = start
            if other[2] == start:
                pins.remove(spare)
            elif other[3] == "drop":
                other[4].x = other[2]
            continue
        order = None
        candidates = sorted((pin for pin in pair if movable(pin) and pin in pins), key=lambda pin: pin[5] - pin[6])
        if not candidates:
            fail(f"channel {channel}: pins of {pair[0][0]} and {pair[1][0]} meet at {pair[0][2]:.2f} and cannot move")
        moved = False
        for strict in (True, False):
            for pin in candidates:
                start = pin[2]
                for x in positions(pin):
                    pin[2] = x
                    blocking = [other for other in pins + neighbours if other is not pin and clashes(pin, other)]
                    if not blocking or (not strict and all(movable(other) for other in blocking)
                                        and x != start):
                        moved = True
                        break
                if moved:
                    if pin[3] == "drop":
                        pin[4].x = pin[2]
                    break
                pin[2] = start
            if moved:
                break
        if not moved:
            if order and (order[1], order[0]) not in orders:
                orders.add(order)
                continue
            fail(f"channel {channel}: pins of {pair[0][0]} and {pair[1][0]} meet at {pair[0][2]:.2f}")
    fail(f"channel {channel}: pins do not settle, last {pair[0][0]} at {pair[0][2]:.2f} and {pair[1][0]} at {pair[1][2]:.2f}")


SIDES = [supply_sides(pins, index) for index, pins in enumerate(CHANNEL_PINS)]
for _ in range(6):
    if not any([resolve(pins, index) for index, pins in enumerate(CHANNEL_PINS)]):
        break
else:
    fail("pins do not settle between channels")
CHANNEL_PINS = [[tuple(pin[:5]) for pin in pins] for pins in CHANNEL_PINS]


# RISERS
# A net in more than one channel, unless a capacitor plate already joins its drops, climbs
# between them on a Metal3 riser through the rows, where no stub of another net is near.
# Every port rises to the edge of the core. A P net and its N partner rise at mirrored places.
# Heights are counted in zones: channel c is zone 2c and row r zone 2r + 1.
BOTTOM_PORTS = ["INP", "INN", "VCM", "P1E", "P1EB", "P1", "P1B", "P2", "P2B", "VBN"]
TOP_PORTS = ["OUTP", "OUTN", "OAP", "OAN", "VBP", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
CLOCKS = ["P1E", "P1EB", "P1", "P1B", "P2", "P2B"]
TOP_ZONE = 2 * len(ROWS) + 1
OCCUPIED = []   # (x, low zone, high zone, net)


def occupy(net, x, low, high):
    OCCUPIED.append((x, low, high, net))


for index, pins in enumerate(CHANNEL_PINS):
    for net, _, x, kind, source in pins:
        if kind == "row":
            row = source[0]
            occupy(net, x, min(2 * index, 2 * row + 1), max(2 * index, 2 * row + 1))
        else:
            occupy(net, x, 2 * index, 2 * index)


def free(net, x, low, high, clearance=0.75):
    # a line of the same net is no obstacle, but must not run so close that it leaves a notch
    return all(abs(x - other) >= (0.5 if name == net else clearance) or zone_high < low or zone_low > high
               for other, zone_low, zone_high, name in OCCUPIED)


def channels_of(net):
    used, joined = set(), {}
    for index, pins in enumerate(CHANNEL_PINS):
        for name, _, x, kind, source in pins:
            if name == net:
                used.add(index)
                if kind == "drop":
                    joined.setdefault(source.piece, set()).add(index)
    groups = [{index} for index in used]
    for together in joined.values():
        merged = set().union(*[group for group in groups if group & together]) | together
        groups = [group for group in groups if not group & together] + [merged]
    return used, len(groups)


def pin_xs(net):
    return [x for pins in CHANNEL_PINS for name, _, x, _, _ in pins if name == net]


def riser_zones(net):
    used, groups = channels_of(net)
    if groups < 2 and net not in PORTS:
        return None
    low, high = 2 * min(used), 2 * max(used)
    if net in BOTTOM_PORTS:
        low = -1
    if net in TOP_PORTS:
        high = TOP_ZONE + 1
    return low, high


def find_x(net, start, low, high, outward):
    """The free place nearest to start, or only outwards from it."""
    for step in range(0, 4000):
        for x in ((start - step * 0.05,) if outward < 0 else (start + step * 0.05,)) if outward else \
                (start + step * 0.05, start - step * 0.05):
            x = grid(x, 0.05)
            if free(net, x, low, high):
                return x
    fail(f"riser {net}: no free place near {start:.2f}")


def find_pair(net, start, low, high):
    """The free places x and -x nearest to start, for a net shared by both halves."""
    for step in range(0, 4000):
        x = grid(abs(start) + step * 0.05, 0.05)
        if x > 0.3 and free(net, x, low, high) and free(net, -x, low, high, 0.75):
            return x
    fail(f"riser {net}: no free pair of places near {start:.2f}")


def find_mirrored(net, other, start, zones, other_zones, outward):
    """The free place x for net nearest to start whose mirror -x is free for its partner."""
    for step in range(0, 4000):
        for x in ((start + outward * step * 0.05,) if outward else (start + step * 0.05, start - step * 0.05)):
            x = grid(x, 0.05)
            if abs(x) > 0.3 and free(net, x, *zones) and free(other, -x, *other_zones):
                return x
    fail(f"riser {net}: no free place near {start:.2f} whose mirror is free for {other}")


def add_riser(net, x, zones):
    RISERS.setdefault(net, []).append((x, *zones))
    occupy(net, x, *zones)


# A shared net rises on a mirrored pair of risers, so it couples to P and N nets alike.
RISERS = {}
NETS = sorted({name for pins in CHANNEL_PINS for name, _, _, _, _ in pins} - set(SUPPLIES))
for net in NETS:
    if net in RISERS:
        continue
    zones = riser_zones(net)
    if zones is None:
        continue
    xs = pin_xs(net)
    other = NET_PARTNER.get(net)
    paired = other and riser_zones(other)
    if paired and sum(xs) / len(xs) > 0:
        continue  # the left member of the pair leads
    if net in CLOCKS:
        side = -1 if sum(xs) <= 0 else 1
        start, outward = side * (max(abs(x) for x in xs) + 1.0), side
    else:
        start, outward = sum(xs) / len(xs), 0
    if paired:
        other_zones = riser_zones(other)
        x = find_mirrored(net, other, start, zones, other_zones, outward)
        add_riser(net, x, zones)
        add_riser(other, -x, other_zones)
    elif net in CLOCKS:
        x = find_pair(net, start, *zones)
        add_riser(net, -x, zones)
        add_riser(net, x, zones)
    else:
        x = find_pair(net, start, *zones)
        add_riser(net, -x, zones)
        add_riser(net, x, zones)
for net in NETS:
    zones = riser_zones(net)
    if zones and net not in RISERS:
        x = find_pair(net, 0.0, *zones)
        add_riser(net, -x, zones)
        add_riser(net, x, zones)
TRUNK_X = {net: [x for x, _, _ in risers] for net, risers in RISERS.items()}


# CHANNEL TRACKS
# Rails of nets whose spans do not overlap share a track, so a P net and its mirrored N
# partner usually run on one track.
MARGIN, BAR, TRACK_GAP, SIGNAL, SUPPLY, LANE = 0.8, 1.0, 0.5, 0.3, 1.2, 2.2


class Channel:
    def __init__(self, index):
        self.index = index
        pins = CHANNEL_PINS[index]
        self.spans = {}
        for net, _, x, _, _ in pins:
            low, high = self.spans.get(net, (x, x))
            self.spans[net] = (min(low, x), max(high, x))
        for net in self.spans:
            if net in TRUNK_X:
                low, high = self.spans[net]
                self.spans[net] = (min([low] + TRUNK_X[net]), max([high] + TRUNK_X[net]))
        self.has_lane = any(kind == "drop" for _, _, _, kind, _ in pins)
        self.low, self.high = SIDES[index]
        orders = {(low, high) for low, high in ORDERS[index] if low not in SUPPLIES and high not in SUPPLIES}
        waiting = [net for net in sorted(self.spans, key=self.order) if net not in SUPPLIES]
        self.tracks = []
        while waiting:
            # a net may join the track once every net that must run below it is on a lower track
            below = set(waiting)
            track = []
            for net in list(waiting):
                if any(high == net and low in below for low, high in orders):
                    continue
                group = [net]
                other = NET_PARTNER.get(net)
                if other in waiting and other not in track and self.apart(self.spans[net], self.spans[other]) \
                        and not any(high == other and low in below for low, high in orders):
                    group.append(other)
                if net in track:
                    continue
                if all(self.apart(self.spans[name], self.spans[taken]) for name in group for taken in track):
                    track.extend(group)
            if not track:
                fail(f"channel {index}: the rail order of {sorted(orders)} has a loop")
            self.tracks.append(track)
            waiting = [net for net in waiting if net not in track]

    @staticmethod
    def order(net):
        pair = NET_PARTNER.get(net, net)
        return (min(net, pair), net)

    @staticmethod
    def apart(one, other):
        return one[1] + 1.2 < other[0] or other[1] + 1.2 < one[0]

    def lay_out(self, y):
        self.bottom = y
        y += MARGIN
        self.bar_low = next((guard for guard in GUARDS if guard.last == self.index - 1), None)
        if self.bar_low:
            self.bar_low_y = y
            y += BAR + MARGIN
        self.rail_y = {}
        if self.low in self.spans:
            self.rail_y[self.low] = grid(y + SUPPLY / 2, 0.01)
            y += SUPPLY + TRACK_GAP
        for track in self.tracks:
            for net in track:
                self.rail_y[net] = grid(y + SIGNAL / 2, 0.01)
            y += SIGNAL + TRACK_GAP
        self.lane = None
        if self.has_lane:
            self.lane = grid(y + LANE / 2, 0.01)
            y += LANE + TRACK_GAP
        if self.high in self.spans:
            self.rail_y[self.high] = grid(y + SUPPLY / 2, 0.01)
            y += SUPPLY + TRACK_GAP
        self.bar_high = next((guard for guard in GUARDS if guard.first == self.index), None)
        if self.bar_high:
            y += MARGIN
            self.bar_high_y = y
            # the taps at the foot of the row keep their buried layer clear of the bar's
            y += BAR + (1.2 if self.bar_high.kind == "ntap1" else 0.0)
        y += MARGIN
        self.top = y
        # Metal4 changes from the lower supply to the upper one here
        low = self.rail_y[self.low] + SUPPLY / 2 if self.low in self.rail_y else self.bottom
        high = self.rail_y[self.high] - SUPPLY / 2 if self.high in self.rail_y else self.top
        self.split = grid((low + high) / 2, 0.01)
        return y


CHANNELS = [Channel(index) for index in range(len(ROWS) + 1)]
ROW_Y = []
y = 0.0
for index, channel in enumerate(CHANNELS):
    y = channel.lay_out(y)
    if index < len(ROWS):
        ROW_Y.append(grid(y - ROWS[index].bottom, 0.01))
        y = ROW_Y[-1] + ROWS[index].top
for item in DROPS:
    if CHANNELS[item.channel].lane is None:
        fail(f"drop {item.net}: channel {item.channel} has no lane")
    item.y = CHANNELS[item.channel].lane
ARRAY_Y = ARRAY_OVERLAY.place()



# DRAWING
# Rows
for index, (cell, pins, record) in enumerate(DRAWN):
    TOP.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, ROW_Y[index]))))
    for layer, net, shape in record:
        RECORD[0].append((layer, net, shape.moved(0, ROW_Y[index])))

# Guard rings
for guard in GUARDS:
    low = CHANNELS[guard.first].bar_high_y
    high = CHANNELS[guard.last + 1].bar_low_y
    length = grid(guard.x_right - guard.x_left, 0.01)
    horizontal = pcell(guard.kind, w=f"{length:.6g}u", l="1u")
    # The sides stand clear of the bars, whose contact arrays would come too close, and are
    # joined to them on Metal1.
    vertical = pcell(guard.kind, w="1u", l=f"{high - low - BAR - 0.8:.6g}u")
    for y in (low, high):
        TOP.insert(db.DCellInstArray(horizontal.cell_index(), db.DTrans(db.DVector(guard.x_left, y))))
    for x in (guard.x_left, guard.x_right - 1.0):
        TOP.insert(db.DCellInstArray(vertical.cell_index(), db.DTrans(db.DVector(grid(x), low + BAR + 0.4))))
        box("M1", x + 0.08, low + 0.16, x + 0.92, high + 0.84, guard.net)
    if guard.kind == "ntap1":
        box("NWell", guard.x_left - 0.24, low - 0.24, guard.x_right + 0.24, high + BAR + 0.24)
        box("NBLblock", guard.x_left - 0.24, low - 0.24, guard.x_right + 0.24, high + BAR + 0.24)
    for y in (low, high):
        box("M1", guard.x_left + 0.08, y + 0.16, guard.x_right - 0.08, y + 0.84, guard.net)


def pin_y(kind, source, channel):
    if kind == "row":
        return ROW_Y[source[0]] + source[1]
    if kind == "bar":
        guard, side = source
        return (channel.bar_high_y if side == "low" else channel.bar_low_y) + 0.5
    return source.y


# Rails, stubs and drops
M3_VERTICAL = {}   # channel -> [x] of every Metal3 line that crosses it
RAIL_VIAS = {}     # (net, rail height) -> [x] of the stubs and risers that land on the rail
for channel in CHANNELS:
    for net, (low, high) in channel.spans.items():
        if net in SUPPLIES:
            continue
        y = channel.rail_y[net]
        box("M2", low - 0.3, y - SIGNAL / 2, high + 0.3, y + SIGNAL / 2, net)
    for net in SUPPLIES:
        if net in channel.spans:
            low, high = channel.spans[net]
            y = channel.rail_y[net]
            box("M2", low - 1.0, y - SUPPLY / 2, high + 1.0, y + SUPPLY / 2, net)
    for net, layer, x, kind, source in CHANNEL_PINS[channel.index]:
        y = pin_y(kind, source, channel)
        target = channel.rail_y[net]
        if kind == "drop":
            start = source.origin if source.piece[0] == "array" else x
            if source.layer == "TM1":
                via("M5", start, y, net)
            via("M4", start, y, net)
            box("M4", min(start, x) - 0.3, y - 0.3, max(start, x) + 0.3, y + 0.3, net)
            via("M3", x, y, net)
            box("M3", x - 0.13, y - 0.28, x + 0.13, y + 0.28, net)
        else:
            stack(x, y, layer, "M3", net)
        box("M3", x - 0.1, min(y, target) - 0.2, x + 0.1, max(y, target) + 0.2, net)
        RAIL_VIAS.setdefault((net, target), []).append(x)
        M3_VERTICAL.setdefault(channel.index, []).append((x, net))

# Risers
for net, x, low, high in [(net, *riser) for net, risers in RISERS.items() for riser in risers]:
    ys = [channel.rail_y[net] for channel in CHANNELS if net in channel.rail_y]
    bottom, top = min(ys), max(ys)
    if low < 0:
        bottom = CHANNELS[0].bottom
    if high > TOP_ZONE:
        top = CHANNELS[-1].top
    box("M3", x - 0.15, bottom - 0.2, x + 0.15, top + 0.2, net)
    for y in ys:
        RAIL_VIAS.setdefault((net, y), []).append(x)
    for index in range(len(CHANNELS)):
        if 2 * index >= low and 2 * index <= high:
            M3_VERTICAL.setdefault(index, []).append((x, net))

# Rail vias, one for stubs that crowd together
for (net, y), xs in RAIL_VIAS.items():
    last = None
    for x in sorted(xs):
        if last is not None and x - last < 0.5:
            # solid between the two, so the stub ends leave no notch
            box("M3", last - 0.13, y - 0.3, x + 0.13, y + 0.3, net)
            last = x
            continue
        via("M2", x, y, net)
        last = x

# Capacitors
for cap in CAPS:
    cap.draw(placed)
ARRAY_OVERLAY.draw(ARRAY_Y, placed)

missing = [path for path in DEVICES if path not in placed]
if missing:
    fail("no placement for: " + ", ".join(missing))
twice = [path for path in DEVICES if abs(placed[path] - 1) > 1e-6]
if twice:
    fail("placed more or less than once: " + ", ".join(twice))

if os.environ.get("WELSH_LAYOUT_PLAN"):
    for index, row in enumerate(ROWS):
        channel = CHANNELS[index]
        print(f"channel {index:2d} {channel.bottom:7.2f} {channel.top:7.2f} tracks {len(channel.tracks):2d} lane {channel.lane}")
        print(f"{row.name:10s} {row.x_left:8.2f} {row.x_right:8.2f}  y {ROW_Y[index] + row.bottom:7.2f} {ROW_Y[index] + row.top:7.2f}")
    print(f"channel {len(ROWS):2d} {CHANNELS[-1].bottom:7.2f} {CHANNELS[-1].top:7.2f} tracks {len(CHANNELS[-1].tracks)}")
    print("array", ARRAY_OVERLAY.x_left, ARRAY_Y, ARRAY_Y + ARRAY_OVERLAY.height)
    for cap in CAPS:
        print(cap.path, cap.x, cap.x + cap.width, cap.top_drop.y + CAP_RISE, cap.top_drop.y + CAP_RISE + cap.height)
    print("risers", sum(len(xs) for xs in TRUNK_X.values()))
    for channel in CHANNELS:
        print(channel.index, [[f"{net}({channel.spans[net][0]:.0f},{channel.spans[net][1]:.0f})" for net in track] for track in channel.tracks])
    os._exit(0)



# SUPPLY
# The Metal4 above the rows is a shield of VSS and VDD strips, changing between the two supply
# rails of each channel and, where needed, in the middle of a row, so each rail lies under a
# strip of its own net. The strips end on a ring of Metal5 and TopMetal1, VDD inside and VSS
# outside, whose ports sit at the middle of its lower side.
RING_WIDTH, RING_GAP, RING_MARGIN, STRIP_GAP = 3.5, 1.7, 1.5, 0.6
content = TOP.dbbox()
INNER = grid(max(abs(content.left), abs(content.right)) + RING_MARGIN, 0.01)
BOTTOM = grid(content.bottom - RING_MARGIN, 0.01)
TOP_EDGE = grid(content.top + RING_MARGIN, 0.01)
RING = {"VDD": INNER, "VSS": INNER + RING_WIDTH + RING_GAP}      # inner edge of each ring


def ring(net):
    inner = RING[net]
    outer = inner + RING_WIDTH
    bottom, top = BOTTOM - (inner - INNER), TOP_EDGE + (inner - INNER)
    for layer in ("M5", "TM1"):
        box(layer, -outer, bottom - RING_WIDTH, outer, bottom, net)
        box(layer, -outer, top, outer, top + RING_WIDTH, net)
        box(layer, -outer, bottom - RING_WIDTH, -inner, top + RING_WIDTH, net)
        box(layer, inner, bottom - RING_WIDTH, outer, top + RING_WIDTH, net)
    middle = inner + RING_WIDTH / 2
    count_y = int((top - bottom) / 6)
    for side in (-1, 1):
        for index in range(count_y + 1):
            via("M5", side * middle, bottom + index * (top - bottom) / count_y, net, columns=3)
    count_x = int(2 * outer / 6)
    for index in range(count_x + 1):
        x = -outer + RING_WIDTH / 2 + index * (2 * outer - RING_WIDTH) / count_x
        for y in (bottom - RING_WIDTH / 2, top + RING_WIDTH / 2):
            via("M5", x, y, net, rows=3)


for net in SUPPLIES:
    ring(net)

# Metal4 strips between ring sides
bounds = [(BOTTOM, CHANNELS[0].low)]
for index, channel in enumerate(CHANNELS):
    bounds.append((channel.split, channel.high))
    if index < len(ROWS):
        bounds.append((grid(ROW_Y[index] + (ROWS[index].bottom + ROWS[index].top) / 2, 0.01), CHANNELS[index + 1].low))
bounds.append((TOP_EDGE, None))
# Metal4 wider than 30 um needs slits, so a tall strip is cut in two.
for (low, net), (high, _) in list(zip(bounds, bounds[1:])):
    if high - low > 28.0:
        bounds.append((grid((low + high) / 2, 0.01), net))
bounds.sort(key=lambda bound: bound[0])
STRIPS = []
for (low, net), (high, _) in zip(bounds, bounds[1:]):
    reach = RING[net] + RING_WIDTH / 2
    low_edge = low if low == BOTTOM else low + STRIP_GAP / 2
    high_edge = high if high == TOP_EDGE else high - STRIP_GAP / 2
    STRIPS.append((net, -reach - RING_WIDTH / 2 + 0.5, low_edge, reach + RING_WIDTH / 2 - 0.5, high_edge))

holes = db.Region()
for item in DROPS:
    holes.insert(db.DBox(min(item.x, item.origin) - 0.9, item.y - 0.9, max(item.x, item.origin) + 0.9,
                         item.y + 0.9).to_itype(LAYOUT.dbu))
for net, x1, y1, x2, y2 in STRIPS:
    strip = db.Region(db.DBox(x1, y1, x2, y2).to_itype(LAYOUT.dbu)) - holes
    for polygon in strip.each():
        TOP.shapes(L["M4"]).insert(polygon)
        RECORD[0].append(("M4", net, polygon.to_dtype(LAYOUT.dbu)))
    # Strips that end under the other ring cross it on Metal4 and rise only at their own.
    middle = RING[net] + RING_WIDTH / 2
    for side in (-1, 1):
        count = max(1, int((y2 - y1 - 0.6) / 0.96))
        for index in range(count):
            via("M4", side * middle, y1 + 0.6 + index * 0.96, net, columns=5)

# Supply rails up to the strips, wherever no Metal3 line crosses
for channel in CHANNELS:
    for net in SUPPLIES:
        if net not in channel.spans:
            continue
        low, high = channel.spans[net]
        y = channel.rail_y[net]
        if (net == channel.low) != (y < channel.split):
            fail(f"channel {channel.index}: the {net} rail is under the other supply's strip")
        crossings = [x for x, name in M3_VERTICAL.get(channel.index, []) if name != net]
        # every stub of the supply rises to the strip where it meets its rail, as the rail vias
        # do, one for stubs that crowd together
        landings = []
        for x in sorted(RAIL_VIAS.get((net, y), [])):
            if not landings or x - landings[-1] >= 0.5:
                landings.append(x)
                via("M3", x, y, net)
                box("M3", x - 0.13, y - 0.28, x + 0.13, y + 0.28, net)
        stubs = RAIL_VIAS.get((net, y), [])
        x, count = low - 0.6, len(landings)
        while x <= high + 0.6:
            if all(abs(x - other) > 1.1 for other in crossings) and all(abs(x - other) > 0.9 for other in stubs):
                via("M2", x, y, net, columns=2)
                box("M3", x - 0.5, y - 0.3, x + 0.5, y + 0.3, net)
                via("M3", x, y, net, columns=2)
                count += 1
                x += 3.0
            else:
                x += 0.2
        if not count:
            fail(f"channel {channel.index}: no room for a via from the {net} rail to its strip")


# LABELS
def label(net, layer, x, y):
    box(layer + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    TOP.shapes(L[layer + "pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


for net in PORTS:
    if net in SUPPLIES:
        label(net, "M5", 0.0, BOTTOM - (RING[net] - INNER) - RING_WIDTH / 2)
    elif net in RISERS:
        x, low, high = RISERS[net][0]
        label(net, "M3", x, CHANNELS[0].bottom if low < 0 else CHANNELS[-1].top)
    else:
        fail(f"port {net} has no riser")
for net in PROBES:
    channel = next(channel for channel in CHANNELS if net in channel.rail_y)
    low, high = channel.spans[net]
    label(net, "M2", grid((low + high) / 2), channel.rail_y[net])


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

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
LAYOUT.write(OUT)
print(f"wrote {OUT}: {TOP.dbbox().width():.1f} x {TOP.dbbox().height():.1f} um")
if problems:
    fail(f"{len(problems)} net conflicts\n" + "\n".join(problems[:400]))
