"""Drawing helpers shared by the block scripts: the kit's PCells, layers, wires, vias and port labels."""
import os
import re
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
sys.modules["pya"] = db  # the PCell library imports pya
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PIN = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
TW = 0.3          # width of Metal2 and Metal3 signal lines
SW = 0.26         # width of the Metal1 drawn over each source and drain strip

layout = None
top = None


def begin(name):
    """Start a new layout whose top cell is name; the helpers below draw into it."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    return layout, top


def write(name=None):
    """Write build/gds/NAME.gds and return its path."""
    path = os.path.join(ROOT, "build", "gds", f"{name or top.name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return path


def read_devices(path, subckt):
    """{name: {nodes, model, w, l, ng, b}} of one subcircuit in netlist order; sizes in um."""
    text = open(path).read()
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3, "": 1e6}
    devices = {}
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        device = {"nodes": plain[:-1], "model": plain[-1], "ng": int(params.get("ng", 1)), "b": params.get("b", "0")}
        for key in ("w", "l"):
            number, unit = re.fullmatch(r"([0-9.eE+-]+?)([unpm]?)", params[key].lower()).groups()
            device[key] = round(float(number) * scale[unit], 4)
        devices[words[0].lower()] = device
    return devices


def snap(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def um(v):
    return f"{v:g}u"


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def hwire(name, x1, x2, y, w=TW):
    rect(name, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def vwire(name, x, y1, y2, w=TW):
    rect(name, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def via(x, y, lo, hi, bottom_pad=True):
    """Via cuts from Metal lo up to Metal hi at (x, y), with pads (the middle ones large enough for min. area)."""
    for n in range(lo, hi):
        rect(f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for n in range(lo, hi + 1):
        if n == lo and not bottom_pad:
            continue
        p = 0.29 if n in (lo, hi) else 0.38
        rect(METAL[n], x - p / 2, y - p / 2, x + p / 2, y + p / 2)


def label(net, name, x, y, w=0.3):
    """A port: pin shape and text at its centre, in the top cell."""
    top.shapes(layout.layer(PIN[name], 2)).insert(
        db.DBox(snap(x - w / 2), snap(y - w / 2), snap(x + w / 2), snap(y + w / 2)))
    top.shapes(layout.layer(PIN[name], 25)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


def pcell(name, params, x, y, rot=0, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rot, mirror, snap(x), snap(y))))
    return cell


class Mos:
    """One MOS PCell with its active's lower left corner at (x, y); strips are the x of its source/drain strips."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
        d = layout.dbu
        m1 = cell.begin_shapes_rec(layout.layer(8, 0))
        strips, gates = set(), set()
        while not m1.at_end():
            b = m1.shape().bbox()
            strips.add(round(x + (b.left + b.right) / 2 * d, 3))
            m1.next()
        po = cell.begin_shapes_rec(layout.layer(5, 0))
        while not po.at_end():
            b = po.shape().bbox()
            gates.add((round(x + b.left * d, 3), round(x + b.right * d, 3)))
            po.next()
        self.strips, self.gates = sorted(strips), sorted(gates)
        self.x0, self.y0, self.x1 = x, y, self.strips[-1] + 0.15
        self.y1 = y + w / ng
        for s in self.strips:  # widen each strip's Metal1 so that a Via1 lands on it
            rect("Metal1", s - SW / 2, self.y0, s + SW / 2, self.y1)


def gate_contacts(gx1, gx2, edge, side, cx1=None, cx2=None):
    """Extend a gate beyond the active edge (side +1 up, -1 down) and put a row of contacts on it,
    within [cx1, cx2]. Returns (y of the contact row, x of the first and last contact)."""
    rect("GatPoly", gx1, edge, gx2, edge + side * 0.44)
    cx1 = gx1 + 0.07 if cx1 is None else cx1
    cx2 = gx2 - 0.07 if cx2 is None else cx2
    n = max(1, int((cx2 - cx1 - 0.16) / 0.34 + 1e-6) + 1)
    start = snap((cx1 + cx2) / 2 - (0.16 + 0.34 * (n - 1)) / 2)
    yc = edge + side * 0.29
    for i in range(n):
        x = start + 0.34 * i
        rect("Cont", x, yc - 0.08, x + 0.16, yc + 0.08)
    return yc, start + 0.08, start + 0.34 * (n - 1) + 0.08


def gate_bus(dev, side, extra=()):
    """Contacts on every gate of dev on one side, joined by a Metal1 bus; returns the bus's y."""
    edge = dev.y1 if side > 0 else dev.y0
    xs = list(extra)
    for gx1, gx2 in dev.gates:
        yc, a, b = gate_contacts(gx1, gx2, edge, side)
        xs += [a, b]
    rect("Metal1", min(xs) - 0.15, yc - 0.11, max(xs) + 0.15, yc + 0.11)
    return yc


def strip_to(dev, strip, y):
    """Extend a strip's Metal1 from the active to y (a gate bus or a tie)."""
    edge = dev.y1 if y > dev.y1 else dev.y0
    rect("Metal1", strip - SW / 2, edge, strip + SW / 2, y)


def dummy_strap(dev, side, tie_y):
    """Short a dummy: gate, both strips and the tie at tie_y on one Metal1 strap."""
    edge = dev.y1 if side > 0 else dev.y0
    yc, a, b = gate_contacts(dev.gates[0][0], dev.gates[0][1], edge, side)
    rect("Metal1", dev.strips[0] - SW / 2, yc - 0.11, dev.strips[-1] + SW / 2, yc + 0.11)
    for s in dev.strips:
        strip_to(dev, s, tie_y)


def ptap(x1, x2, y, vertical=False):
    """Substrate tie strip 0.78 um wide from x1 to x2 (or y1 to y2 when vertical), with a Metal1 line on it."""
    if vertical:
        pcell("ptap1", {"w": um(round(x2 - x1, 3)), "l": "0.78u"}, y + 0.78, x1, rot=90)
        rect("Metal1", y + 0.09, x1, y + 0.69, x2)
    else:
        pcell("ptap1", {"w": um(round(x2 - x1, 3)), "l": "0.78u"}, x1, y)
        rect("Metal1", x1, y + 0.09, x2, y + 0.69)


def ring(W, H, width=0.78):
    """Substrate-tie ring inside a W by H box, with Metal1 over its four sides."""
    ptap(0, W, 0)
    ptap(0, W, H - width)
    ptap(1.2, H - 1.2, 0, vertical=True)
    ptap(1.2, H - 1.2, W - width, vertical=True)
    rect("Metal1", 0.09, 0.09, 0.69, H - 0.09)
    rect("Metal1", W - 0.69, 0.09, W - 0.09, H - 0.09)


def ntap(x1, x2, y):
    """N-well tie 1 um wide (NBL.a) from x1 to x2 with its Metal1 over the whole length; returns its centre y."""
    pcell("ntap1", {"w": um(round(x2 - x1, 3)), "l": "1u"}, x1, y)
    rect("Metal1", x1 + 0.08, y + 0.03, x2 - 0.08, y + 0.97)
    return y + 0.5
