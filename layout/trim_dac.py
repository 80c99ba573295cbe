"""Layout of the Sonzero trim DAC, drawn with the kit's PCells from the devices in netlist/trim_dac.spice."""
import math
import os
import re

from draw import (SW, Mos, dummy_strap, gate_bus, gate_contacts, hwire, label, ntap, pcell, ptap,
                  read_devices, rect, snap, strip_to, um, via, vwire)
import draw

DEV = read_devices(os.path.join(draw.ROOT, "netlist", "trim_dac.spice"), "trim_dac")
draw.begin("trim_dac")

COLUMNS = 3           # unit columns between the end dummies
ROW_PITCH = 2.0       # unit rows: 1 um active, gate bus above
UNIT_GAP = 0.6        # between unit actives in a row
TIE_GAP = 2.2         # added to the row pitch where an n-well tie strip runs between two rows
LINE_PITCH = 0.6      # Metal2 and Metal3 signal lines
DIVIDER_GAP = 0.6     # between divider actives in a row
drawn = set()


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def named(pattern):
    return sorted((name for name in DEV if re.fullmatch(pattern, name)), key=natural)


def nodes(name):
    return DEV[name]["nodes"]


def size(name):
    d = DEV[name]
    return d["w"], d["l"], d["ng"]


def mos(name, x, y):
    """One device of the netlist, drawn with its own size."""
    w, l, ng = size(name)
    assert ng == 1, f"{name}: the floorplan draws single-finger devices only"
    drawn.add(name)
    kind = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}[DEV[name]["model"]]
    return Mos(kind, w, l, 1, x, y)


def width(name):
    """Active width along x of a single-finger device (the PCell's finger pitch less the gap)."""
    return DEV[name]["l"] + 0.68


# ---------------------------------------------------------------- what the netlist holds

VDD, VSS = "vdd", "vss"

# unit reference
MR, MC, MOC, RD = "xmr", "xmc", "xmoc", "xrd"
for name in (MR, MC, MOC, RD):
    assert name in DEV, f"{name} is missing from the netlist"
NC = nodes(MC)[0]
NR = nodes(MC)[2]
NO = nodes(MOC)[2]
VBT = nodes(MOC)[0]
assert nodes(MC)[1] == NC and nodes(MOC)[1] == NC and nodes(MR)[0] == NC, "xmc, xmoc and xmr must share nc"
assert nodes(MR)[2] == VDD, "xmr's source must be vdd"

# wake-up kick: one MIM from vbt (top plate) to pd (bottom plate)
KICKS = [name for name, d in DEV.items() if d["model"] == "cap_cmim"]
assert len(KICKS) == 1, f"the floorplan has room for one MIM, the netlist has {KICKS}"
KICK = KICKS[0]

DIVIDER_IN = named(r"xmn\d+")
DIVIDER_OUT = named(r"xmo\d+")
assert DIVIDER_IN and DIVIDER_OUT, "the divider needs diodes xmn* and outputs xmo*"
for name in DIVIDER_IN + DIVIDER_OUT:
    assert size(name) == size(DIVIDER_IN[0]), f"{name}: every divider device must have one size"
NS = nodes(DIVIDER_IN[0])[2]
for name in DIVIDER_IN:
    assert nodes(name)[:3] == [NR, NR, NS], f"{name}: divider diodes must read nr nr ns"
for name in DIVIDER_OUT:
    assert nodes(name)[:3] == [NO, NR, VSS], f"{name}: divider outputs must read no nr vss"
assert sorted(nodes(RD)[:2]) == sorted([NS, VSS]), "xrd must join ns and vss"

# unit array: every PMOS whose gate is vbt
UNITS = [name for name, d in DEV.items() if d["model"] == "sg13_lv_pmos" and d["nodes"][1] == VBT]
for name in UNITS:
    assert size(name) == size(UNITS[0]), f"{name}: every unit must have one size"
    assert nodes(name)[2:] == [VDD, VDD], f"{name}: units must have source and bulk at vdd"
GROUPS = {}
for name in sorted(UNITS, key=natural):
    GROUPS.setdefault(nodes(name)[0], []).append(name)
assert VBT in GROUPS, "no unit diodes"
assert nodes(KICK) == [VBT, "pd"], f"{KICK} must read {VBT} pd, top plate first"

# steering cells, one for each unit drain net except vbt: inverter, then the switch gated by its
# output (inverted) and the switch gated by its input (direct)
INVERTERS = {}
for name, d in DEV.items():
    if d["model"] not in ("sg13_lv_pmos", "sg13_lv_nmos"):
        continue
    out, gate, source = d["nodes"][:3]
    if name in UNITS or name == MR or source not in (VDD, VSS) or out in (VDD, VSS, NC, NR, NO):
        continue
    kind = "p" if d["model"] == "sg13_lv_pmos" else "n"
    INVERTERS.setdefault(out, {})[kind] = name
    INVERTERS[out]["in"] = gate
CELLS = []
for net in GROUPS:
    if net == VBT:
        continue
    switches = [name for name, d in DEV.items() if name not in UNITS and d["nodes"][2:3] == [net]]
    assert len(switches) == 2, f"{net} needs exactly two switches, found {switches}"
    inverted = [s for s in switches if nodes(s)[1] in INVERTERS]
    assert len(inverted) == 1, f"{net}: exactly one switch must be driven by an inverter"
    inv = INVERTERS[nodes(inverted[0])[1]]
    direct = [s for s in switches if s != inverted[0]][0]
    assert {"p", "n"} <= set(inv) and nodes(direct)[1] == inv["in"], f"{net}: the steering cell is not one inverter and two switches"
    CELLS.append({"net": net, "input": inv["in"], "invp": inv["p"], "invn": inv["n"],
                  "sa": inverted[0], "sb": direct})
CELLS.sort(key=lambda cell: natural(cell["input"]))


# ---------------------------------------------------------------- unit array

def unit_plan(rows):
    """Assign the units to the slots (row from the bottom, column) of the array.
    Slots pair up through the array's centre, so every group with an even count is common-centroid.
    The pair nearest the centre takes the two single units, the next ones the unit diodes, and the
    other groups share the remaining pairs in proportion to their size, inside out."""
    unit_w = width(UNITS[0])
    slot = unit_w + UNIT_GAP
    ys = [rb * ROW_PITCH + (TIE_GAP if rb >= rows // 2 else 0) for rb in range(rows)]
    yc = (ys[0] + ys[-1]) / 2
    pairs = []
    for rb in range(rows):
        for c in range(COLUMNS):
            mate = (rows - 1 - rb, COLUMNS - 1 - c)
            if (rb, c) < mate:
                distance = math.hypot((c - (COLUMNS - 1) / 2) * slot, ys[rb] - yc)
                pairs.append((round(distance, 6), (rb, c), mate))
    pairs.sort()
    odd = sorted((net for net, names in GROUPS.items() if len(names) % 2), key=natural)
    assert len(odd) in (0, 2), f"groups with an odd count cannot share the centre pair: {odd}"
    queue = {net: list(names) for net, names in GROUPS.items()}
    plan = {}
    order = iter(pairs)
    if odd:
        _, first, second = next(order)
        plan[first] = (odd[0], queue[odd[0]].pop(0))
        plan[second] = (odd[1], queue[odd[1]].pop(0))
    for _ in range(len(queue[VBT]) // 2):
        _, first, second = next(order)
        plan[first] = (VBT, queue[VBT].pop(0))
        plan[second] = (VBT, queue[VBT].pop(0))
    need = {net: len(names) // 2 for net, names in queue.items() if net != VBT and names}
    given = {net: 0 for net in need}
    total = sum(need.values())
    for index in range(total):
        open_groups = [net for net in need if given[net] < need[net]]
        net = max(open_groups, key=lambda n: ((index + 1) * need[n] / total - given[n], need[n]))
        given[net] += 1
        _, first, second = next(order)
        plan[first] = (net, queue[net].pop(0))
        plan[second] = (net, queue[net].pop(0))
    assert all(not names for names in queue.values())
    return plan


def unit_array(x0, y0):
    """Rows of units with a dummy at each end, n-well ties below, between the halves and above.
    Returns the array's lines and edges."""
    n = len(UNITS)
    assert n % (2 * COLUMNS) == 0, f"{n} units do not fill {COLUMNS} columns of an even number of rows"
    rows = n // COLUMNS
    plan = unit_plan(rows)
    w, l, _ = size(UNITS[0])
    unit_w = width(UNITS[0])
    slot = unit_w + UNIT_GAP
    row_y = [y0 + rb * ROW_PITCH + (TIE_GAP if rb >= rows // 2 else 0) for rb in range(rows)]
    x_end = x0 + (COLUMNS + 1) * slot + unit_w
    tie_y = [y0 - 2.0, row_y[rows // 2 - 1] + w + 1.2, row_y[-1] + w + 1.2]
    ties = [ntap(x0, x_end, y) for y in tie_y]
    nets = sorted((net for net in GROUPS if net != VBT), key=natural) + [VBT]

    def line_x(c, net):
        drain = x0 + (c + 1) * slot + unit_w - 0.15
        return snap(drain - 1.0 - LINE_PITCH * nets.index(net))

    reach = {}                       # top of each column line
    vdd_x = []
    gate_y = None
    for rb in range(rows):
        y = row_y[rb]
        left = Mos("pmos", w, l, 1, x0, y)
        right = Mos("pmos", w, l, 1, x0 + (COLUMNS + 1) * slot, y)
        assert abs(left.x1 - x0 - unit_w) < 1e-6, "the unit's drawn width differs from the floorplan's"
        for dummy in (left, right):
            dummy_strap(dummy, 1, dummy.y1 + 0.29)
            for s in dummy.strips:
                via(s, y + 0.2, 1, 2)
        vdd_x = [snap(sum(dummy.gates[0]) / 2) for dummy in (left, right)]
        hwire("Metal2", left.strips[0], right.strips[-1], y + 0.2)
        rect("pSD", x0 - 0.18, y - 0.3, x_end + 0.18, y + w + 0.3)
        ends = []
        for c in range(COLUMNS):
            net, name = plan[(rb, c)]
            drawn.add(name)
            dev = Mos("pmos", w, l, 1, x0 + (c + 1) * slot, y)
            gate_y, a, b = gate_contacts(dev.gates[0][0], dev.gates[0][1], dev.y1, 1)
            ends += [a, b]
            via(dev.strips[0], y + 0.2, 1, 2)
            via(dev.strips[1], y + 0.8, 1, 2)
            hwire("Metal2", line_x(c, net), dev.strips[1], y + 0.8)
            via(line_x(c, net), y + 0.8, 2, 3)
            if net == VBT:              # one Metal2 piece with the gate bus's via above it
                rect("Metal2", line_x(c, net) - 0.19, y + 0.65, line_x(c, net) + 0.19, gate_y + 0.19)
            reach[(c, net)] = max(reach.get((c, net), -1e9), y + 0.8)
        rect("Metal1", min(ends) - 0.15, gate_y - 0.11, max(ends) + 0.15, gate_y + 0.11)
        for c in range(COLUMNS):
            via(line_x(c, VBT), gate_y, 1, 3, bottom_pad=False)
            reach[(c, VBT)] = max(reach.get((c, VBT), -1e9), gate_y)
    # vdd: a line over each end dummy joins the row lines and the ties
    for x in vdd_x:
        vwire("Metal3", x, ties[0], ties[-1])
        for tie in ties:
            via(x, tie, 1, 3)
        for y in row_y:
            via(x, y + 0.2, 2, 3)
    rect("NWell", x0 - 0.6, tie_y[0] - 0.24, x_end + 0.6, tie_y[-1] + 1.24)
    lines = {}
    for (c, net), top in reach.items():
        lines.setdefault(net, []).append((line_x(c, net), top))
    zones = [(line_x(c, VBT) - 0.6, line_x(c, nets[0]) + 0.6) for c in range(COLUMNS)]
    return {"x0": x0, "x1": x_end, "lines": lines, "zones": zones, "tie_low": ties[0], "tie_top": tie_y[-1],
            "nets": nets, "slot": slot, "rows": rows, "plan": plan}


# ---------------------------------------------------------------- steering cells

def short_gate(dev, side, shift=0.0):
    """Contact on a short gate: the poly leaves the active, widens to a pad and takes one contact.
    shift moves the pad along x, clear of a drain strip that runs past it. Returns the contact's centre."""
    gx1, gx2 = dev.gates[0]
    edge = dev.y1 if side > 0 else dev.y0
    xc = snap((gx1 + gx2) / 2 + shift)
    yc = edge + side * 0.40
    rect("GatPoly", gx1, edge, gx2, yc)
    rect("GatPoly", min(xc - 0.15, gx1), yc - 0.15, max(xc + 0.15, gx2), yc + 0.15)
    rect("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    rect("Metal1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)
    return xc, yc


def cell_width(cell):
    return width(cell["invp"]) + 0.8 + width(cell["sa"]) + 1.0 + width(cell["sb"])


def steering_cell(cell, x, yp, rails):
    """Inverter (PMOS over NMOS) and the two switches of one group, switches in the PMOS row.
    Returns the x of the group's drop and of the cell's vdd riser."""
    assert DEV[cell["invp"]]["l"] == DEV[cell["invn"]]["l"], f"{cell['invp']}: the inverter's gates must line up"
    wn = DEV[cell["invn"]]["w"]
    yn = yp - 1.6 - wn
    invp = mos(cell["invp"], x, yp)
    invn = mos(cell["invn"], x, yn)
    sa = mos(cell["sa"], invp.x1 + 0.8, yp)
    sb = mos(cell["sb"], sa.x1 + 1.0, yp)
    mid = yp + DEV[cell["sa"]]["w"] / 2
    # input: one poly from the NMOS up to the PMOS with its contact under the PMOS, on to sb's gate
    xb, yb = short_gate(invp, -1, shift=-0.2)
    rect("GatPoly", invp.gates[0][0], invn.y1, invp.gates[0][1], invp.y0)
    xs, _ = short_gate(sb, -1)
    rect("Metal1", xb - 0.145, yb - 0.11, xs + 0.145, yb + 0.11)
    label(cell["input"], "Metal1", (xb + xs) / 2, yb, 0.2)
    # inverted input: the drains joined on Metal2, then over the PMOS to sa's gate on Metal1
    via(invp.strips[1], yp + 0.2, 1, 2)
    via(invn.strips[1], yn + wn / 2, 1, 2)
    vwire("Metal2", invp.strips[1], yn + wn / 2, yp + 0.2)
    xa, ya = short_gate(sa, 1)
    strip_to(invp, invp.strips[1], ya + 0.145)
    rect("Metal1", invp.strips[1] - SW / 2, ya - 0.145, xa + 0.145, ya + 0.145)
    # supplies
    strip_to(invn, invn.strips[0], rails["vss"])
    via(invp.strips[0], yp + 0.8, 1, 3)
    vwire("Metal3", invp.strips[0], yp + 0.8, rails["vdd"])
    via(invp.strips[0], rails["vdd"], 1, 3)
    # the group's node between the switches
    rect("Metal1", sa.strips[1], mid - 0.13, sb.strips[0], mid + 0.13)
    x_drop = snap((sa.strips[1] + sb.strips[0]) / 2)
    via(x_drop, mid, 1, 3)
    # outputs
    for strip, net in ((sa.strips[0], nodes(cell["sa"])[0]), (sb.strips[1], nodes(cell["sb"])[0])):
        if net == "trim_a":
            via(strip, mid, 1, 2)
            vwire("Metal2", strip, mid, rails["trim_a"])
        elif net == "trim_b":
            via(strip, mid, 1, 3)
            vwire("Metal3", strip, mid, rails["trim_b"])
            via(strip, rails["trim_b"], 2, 3)
        elif net == VSS:
            via(strip, mid, 1, 3)
            vwire("Metal3", strip, mid, rails["vss"])
            via(strip, rails["vss"], 1, 3)
        else:
            raise AssertionError(f"{cell['net']}: a switch output goes to {net}, which the floorplan has no rail for")
    return x_drop, [sa.strips[0], sb.strips[1]]


# ---------------------------------------------------------------- unit reference

def divider_grid():
    """Rows (odd) and columns of the divider array, the outputs in the middle of the centre row."""
    n, outs = len(DIVIDER_IN) + len(DIVIDER_OUT), len(DIVIDER_OUT)
    shapes = [(rows, n // rows) for rows in range(1, n + 1, 2) if n % rows == 0]
    shapes = [(rows, cols) for rows, cols in shapes if cols >= outs and (cols - outs) % 2 == 0]
    assert shapes, f"{len(DIVIDER_IN)} diodes and {outs} outputs do not fill an array with the outputs at its centre"
    rows, cols = min(shapes, key=lambda shape: abs(shape[1] / shape[0] - 2.0))
    diodes = iter(DIVIDER_IN)
    outputs = iter(DIVIDER_OUT)
    first = (cols - outs) // 2
    grid = [[next(outputs) if i == rows // 2 and first <= j < first + outs else next(diodes)
             for j in range(cols)] for i in range(rows)]
    return grid


def resistor(name, x, y):
    """An rppd along x from x, body at y..y+w; returns the x of its left and right pads and their y."""
    d = DEV[name]
    drawn.add(name)
    pcell("rppd", {"w": um(d["w"]), "l": um(d["l"]), "b": d["b"]}, x + d["l"] + 0.61, y, rot=90)
    return x + 0.33, x + d["l"] + 0.61 + 0.28, y + d["w"] / 2


def reference(x0, y0):
    """xmr in its n-well, xmoc, xmc, then the divider array with xrd under it."""
    grid = divider_grid()
    rows, cols = len(grid), len(grid[0])
    w, l, _ = size(DIVIDER_IN[0])
    pitch_y = w + 1.0
    y_rd = y0
    y_d0 = y_rd + DEV[RD]["w"] + 1.8
    row_y = [y_d0 + i * pitch_y for i in range(rows)]
    y_out = row_y[rows // 2]
    y_ns, y_vss, y_no = 1.0, 2.0, 3.0
    assert w >= 3.5, "the divider rows carry three Metal2 tracks over their actives: w must be 3.5 um or more"
    y_no += y_out
    y_nc = y_no + 3.0
    # xmr over its n-well tie
    wr, lr, _ = size(MR)
    tap_w = width(MR) + 1.0
    y_tap = y_nc - wr / 2 - 2.1
    tie = ntap(x0, x0 + tap_w, y_tap)
    mr = mos(MR, x0 + 0.5, y_tap + 2.1)
    strip_to(mr, mr.strips[0], tie)
    y_vbp = gate_bus(mr, 1)
    label("vbp", "Metal1", snap(sum(mr.gates[0]) / 2), y_vbp, 0.2)
    rect("NWell", x0 - 0.24, y_tap - 0.24, x0 + tap_w + 0.24, mr.y1 + 0.8)
    # xmoc and xmc, both centred on the outputs' row track
    moc = mos(MOC, x0 + tap_w + 1.6, y_no - DEV[MOC]["w"] / 2)
    wc = DEV[MC]["w"]
    assert wc >= 8.0, "xmc must span the no, nc and nr runs: w must be 8 um or more"
    mc = mos(MC, moc.x1 + 1.2, y_no - wc / 2)
    y_nc_bus = gate_bus(mc, 1, (mc.strips[0],))
    strip_to(mc, mc.strips[0], y_nc_bus + 0.11)
    y_moc_bus = gate_bus(moc, 1)
    rect("Metal1", moc.gates[0][1], y_moc_bus - 0.11, mc.strips[0] + SW / 2, y_moc_bus + 0.11)
    via(mr.strips[1], y_nc, 1, 2)
    via(mc.strips[0], y_nc, 1, 2)
    hwire("Metal2", mr.strips[1], mc.strips[0], y_nc)
    via(moc.strips[1], y_no, 1, 2)
    via(moc.strips[0], y_no, 1, 3)
    # divider array
    x_nr = snap(mc.x1 + 0.8)
    x_d0 = x_nr + 1.0
    pitch_x = width(DIVIDER_IN[0]) + DIVIDER_GAP
    x_ns = snap(x_d0 + (cols - 1) * pitch_x + width(DIVIDER_IN[0]) + 0.8)
    buses = []
    out_strips = {"vss": [], "no": []}
    for i, y in enumerate(row_y):
        ends, diode_sources = [], []
        devs = []
        for j, name in enumerate(grid[i]):
            dev = mos(name, x_d0 + j * pitch_x, y)
            devs.append((name, dev))
            yc, a, b = gate_contacts(dev.gates[0][0], dev.gates[0][1], dev.y1, 1)
            ends += [a, b]
        rect("Metal1", x_nr - 0.145, yc - 0.11, max(ends + [devs[-1][1].strips[1]]) + SW / 2, yc + 0.11)
        via(x_nr, yc, 1, 3, bottom_pad=False)
        buses.append(yc)
        for name, dev in devs:
            if name in DIVIDER_IN:
                strip_to(dev, dev.strips[1], yc + 0.11)
                via(dev.strips[0], y + y_ns, 1, 2)
                diode_sources.append(dev.strips[0])
            else:
                via(dev.strips[0], y + y_vss, 1, 2)
                via(dev.strips[1], y + y_no - y_out, 1, 2)
                out_strips["vss"].append(dev.strips[0])
                out_strips["no"].append(dev.strips[1])
        if diode_sources:
            hwire("Metal2", min(diode_sources), x_ns, y + y_ns)
            via(x_ns, y + y_ns, 2, 3)
    # nr: the gate buses and xmc's source on one line
    y_nr = y_no - 3.0
    via(mc.strips[1], y_nr, 1, 2)
    hwire("Metal2", mc.strips[1], x_nr, y_nr)
    via(x_nr, y_nr, 2, 3)
    vwire("Metal3", x_nr, min(buses + [y_nr]), max(buses + [y_nr]))
    # no from the outputs to xmoc, vss from the outputs past ns down to the ring
    hwire("Metal2", moc.strips[1], max(out_strips["no"]), y_no)
    x_vss = snap(x_ns + 1.0)
    hwire("Metal2", min(out_strips["vss"]), x_vss, y_out + y_vss)
    vwire("Metal2", x_vss, 0.39, y_out + y_vss)
    via(x_vss, 0.39, 1, 2)
    # xrd from the ns line to the ring
    pad_left, pad_right, y_pad = resistor(RD, x_ns - DEV[RD]["l"] - 0.89, y_rd)
    assert abs(pad_right - x_ns) < 1e-6
    via(x_ns, y_pad, 1, 3)
    vwire("Metal3", x_ns, y_pad, row_y[-1] + y_ns)
    rect("Metal1", pad_left - 0.15, 0.39, pad_left + 0.15, y_pad)
    top = max(row_y[-1] + w + 0.44, mc.y1 + 0.6, mr.y1 + 1.1)
    return {"top": top, "x1": x_vss, "vbt": (moc.strips[0], y_no), "vdd": (x0 + 0.4, tie)}


# ---------------------------------------------------------------- the block

def build():
    ring = 0.78
    x_left = 3.0
    ref = reference(x_left, 2.0)
    y_pt = snap(ref["top"] + 1.0)                     # substrate tie strip over the reference
    wn = max(DEV[cell["invn"]]["w"] for cell in CELLS)
    yn = y_pt + 0.78 + 0.8
    yp = yn + wn + 1.6
    y_trim_a = yp + 2.0
    y_trim_b = y_trim_a + LINE_PITCH
    nets = sorted((net for net in GROUPS if net != VBT), key=natural) + [VBT]
    y_bus = {net: y_trim_b + 0.8 + LINE_PITCH * (len(nets) - 1 - k) for k, net in enumerate(nets)}
    y_tie_low = max(y_bus.values()) + 0.6
    array = unit_array(x_left, y_tie_low + 2.0)
    tie_low = array["tie_low"]
    W = snap(max(array["x1"], ref["x1"]) + 3.0)
    H = snap(array["tie_top"] + 1.24 + 1.5 + ring)
    # ring and strip (vss)
    draw.ring(W, H, ring)
    ptap(1.2, W - 1.2, y_pt)
    rect("Metal1", 0.09, y_pt + 0.09, W - 0.09, y_pt + 0.69)
    label("vss", "Metal1", 0.39, H / 2)
    label("vdd", "Metal1", (array["x0"] + array["x1"]) / 2, array["tie_top"] + 0.5)
    # steering cells in the room between the array's line zones
    busy = sorted(array["zones"] + [(0, ref["vbt"][0] + 1.0)])
    rails = {"vss": y_pt + 0.39, "vdd": tie_low, "trim_a": y_trim_a, "trim_b": y_trim_b}
    x = array["x0"] + array["slot"]
    taps = {net: [] for net in nets}
    outs = []
    for cell in CELLS:
        span = cell_width(cell) + 1.5
        for lo, hi in busy:
            if x < hi and x + span > lo:
                x = hi
        x_drop, strips = steering_cell(cell, x, yp, rails)
        taps[cell["net"]].append(x_drop)
        outs += strips
        vwire("Metal3", x_drop, yp + DEV[cell["sa"]]["w"] / 2, y_bus[cell["net"]])
        via(x_drop, y_bus[cell["net"]], 2, 3)
        x += span
    assert x < W - 3.0, "the steering cells do not fit under the array"
    rect("NWell", array["x0"] - 0.6, yp - 0.4, array["x1"] + 0.6, tie_low)
    x_out = [x for x in outs]
    hwire("Metal2", min(x_out) - 0.3, max(x_out), y_trim_a)
    hwire("Metal2", min(x_out) - 0.3, max(x_out), y_trim_b)
    label("trim_a", "Metal2", min(x_out), y_trim_a)
    label("trim_b", "Metal2", min(x_out), y_trim_b)
    # the array's lines down to the collecting buses
    for net, lines in array["lines"].items():
        for x_line, top in lines:
            vwire("Metal3", x_line, y_bus[net], top)
            via(x_line, y_bus[net], 2, 3)
            taps[net].append(x_line)
    # vbt from xmoc, vdd from xmr's tie
    x_vbt, y_vbt = ref["vbt"]
    vwire("Metal3", x_vbt, y_vbt, y_bus[VBT])
    via(x_vbt, y_bus[VBT], 2, 3)
    taps[VBT].append(x_vbt)
    # the kick MIM beside the divider, under the tie strip; top plate up to the vbt bus on Metal3,
    # bottom plate out to the pd port on Metal5
    cap = DEV[KICK]
    x_mim, y_mim = snap(ref["x1"] + 2.0), 1.6
    box = (x_mim, y_mim, x_mim + cap["w"] + 1.2, y_mim + cap["l"] + 1.2)
    assert box[3] < y_pt - 0.6 and box[2] < W - 3.0, f"{KICK} does not fit beside the divider"
    pcell("cmim", {"w": um(cap["w"]), "l": um(cap["l"])}, x_mim + 0.6, y_mim + 0.6)
    drawn.add(KICK)
    x_top = snap(box[2] + 1.2)
    y_plate = snap((box[1] + box[3]) / 2)
    rect("TopMetal1", box[2] - 4.0, y_plate - 0.82, x_top + 0.82, y_plate + 0.82)
    rect("TopVia1", x_top - 0.21, y_plate - 0.21, x_top + 0.21, y_plate + 0.21)
    rect("Metal5", x_top - 0.5, y_plate - 0.5, x_top + 0.5, y_plate + 0.5)
    via(x_top, y_plate, 3, 5)
    vwire("Metal3", x_top, y_plate, y_bus[VBT])
    via(x_top, y_bus[VBT], 2, 3)
    taps[VBT].append(x_top)
    x_pd = snap(box[0] - 1.5)
    rect("Metal5", x_pd - 0.5, y_plate - 0.5, box[0] + 1.0, y_plate + 0.5)
    label("pd", "Metal5", x_pd, y_plate)
    x_vdd, y_vdd = ref["vdd"]
    via(x_vdd, y_vdd, 1, 3)
    vwire("Metal3", x_vdd, y_vdd, tie_low)
    via(x_vdd, tie_low, 1, 3)
    for net, xs in taps.items():
        hwire("Metal2", min(xs), max(xs), y_bus[net])
    missing = set(DEV) - drawn
    assert not missing, f"the floorplan has no place for {sorted(missing, key=natural)}"
    return W, H


if __name__ == "__main__":
    W, H = build()
    out = draw.write()
    print(f"wrote {os.path.relpath(out, draw.ROOT)}: {W:.2f} x {H:.2f} um = {W * H:.0f} um2")
