"""Layout of the input switch, drawn with the kit's PCells from the devices in netlist/input_switch.spice."""
import os

import klayout.db as db

from draw import SW, label, ntap, ptap, read_devices, rect, snap, um, via, vwire
import draw

DEV = read_devices(os.path.join(draw.ROOT, "netlist", "input_switch.spice"), "input_switch")
draw.begin("input_switch")

SIDES = {"sig": -1, "ref": 1}   # sig left of the axis, ref right of it
AXIS_GAP = 0.5    # from the axis to the first active
GAP = 0.8         # between actives in a row
EDGE = 1.0        # from the outer switch to the block's edge
PITCH = 0.5       # Metal1 tracks in the channel between the rows
TRACK = 0.22      # Metal1 track width
drawn = set()
XC = 0.0          # the axis, set once the widths are known


def size(name):
    d = DEV[name]
    return d["w"], d["l"], d["ng"]


def footprint(l, ng):
    """Active width along x of a PCell with ng fingers (finger pitch l + 0.38 um)."""
    return round(ng * (l + 0.38) + 0.3, 4)


# ---------------------------------------------------------------- what the netlist holds

def need(*names):
    for name in names:
        assert name in DEV, f"{name} is missing from the netlist"


def inverter(name):
    p, n = f"x{name}_p", f"x{name}_n"
    need(p, n)
    assert DEV[p]["model"] == "sg13_lv_pmos" and DEV[n]["model"] == "sg13_lv_nmos", f"x{name}: PMOS _p over NMOS _n"
    assert DEV[p]["nodes"][:2] == DEV[n]["nodes"][:2], f"x{name}: _p and _n must share drain and gate"
    assert DEV[p]["nodes"][2:] == ["vdd", "vdd"] and DEV[n]["nodes"][2:] == ["vss", "vss"], f"x{name}: sources and bulks on the rails"
    assert DEV[p]["l"] == DEV[n]["l"], f"x{name}: one poly column, so one l"
    drawn.update((p, n))
    return {"p": p, "n": n, "in": DEV[p]["nodes"][1], "out": DEV[p]["nodes"][0]}


def nor(path):
    """Series PMOS pa (vdd side) and pb, parallel NMOS na and nb; a and b each share a gate."""
    pa, pb, na, nb = (f"xnor_{path}_{k}" for k in ("pa", "pb", "na", "nb"))
    need(pa, pb, na, nb)
    out, mid = DEV[nb]["nodes"][0], DEV[pa]["nodes"][0]
    assert DEV[pa]["nodes"][2:] == ["vdd", "vdd"], f"{pa}: source at vdd"
    assert DEV[pb]["nodes"][0] == out and DEV[pb]["nodes"][2:] == [mid, "vdd"], f"{pb}: from {mid} to {out}"
    for name in (na, nb):
        assert DEV[name]["nodes"][0] == out and DEV[name]["nodes"][2:] == ["vss", "vss"], f"{name}: from {out} to vss"
    assert DEV[pa]["nodes"][1] == DEV[na]["nodes"][1] and DEV[pb]["nodes"][1] == DEV[nb]["nodes"][1], \
        f"xnor_{path}: pa with na and pb with nb share their gates"
    assert size(pa) == size(pb) and size(na) == size(nb), f"xnor_{path}: each stack is one two-finger PCell"
    assert DEV[pa]["l"] == DEV[na]["l"], f"xnor_{path}: one poly column for each input, so one l"
    drawn.update((pa, pb, na, nb))
    return {"p": (pa, pb), "n": (na, nb), "a": DEV[pa]["nodes"][1], "b": DEV[pb]["nodes"][1], "out": out}


def plan():
    for name, d in DEV.items():
        assert d["ng"] == 1, f"{name}: the floorplan draws single-finger devices"
    first, second = inverter("short_inv"), inverter("short_buf")
    assert first["in"] == "short" and second["in"] == first["out"], "the short buffer is two inverters in a chain from short"
    paths = {}
    for path in SIDES:
        gate, pdrv, ndrv = nor(path), inverter(f"{path}_pdrv"), inverter(f"{path}_ndrv")
        tn, tp = f"x{path}_tn", f"x{path}_tp"
        need(tn, tp)
        assert pdrv["in"] == gate["out"] and ndrv["in"] == pdrv["out"], f"{path}: NOR, then the PMOS gate driver, then the NMOS one"
        assert DEV[tn]["nodes"] == [path, ndrv["out"], "inp", "vss"], f"{tn}: from {path} to inp, gated by {ndrv['out']}"
        assert DEV[tp]["nodes"] == [path, pdrv["out"], "inp", "vdd"], f"{tp}: from {path} to inp, gated by {pdrv['out']}"
        assert DEV[tn]["l"] == DEV[tp]["l"], f"{path}: the switch's gates stand on one column"
        drawn.update((tn, tp))
        buffer = [inv for inv in (first, second) if inv["out"] == gate["a"]]
        assert len(buffer) == 1, f"xnor_{path}: input a must come from the short buffer"
        paths[path] = {"buffer": buffer[0], "nor": gate, "pdrv": pdrv, "ndrv": ndrv, "tn": tn, "tp": tp}
    sig, ref = paths["sig"], paths["ref"]
    assert sig["buffer"] is not ref["buffer"], "each path's NOR takes its own stage of the short buffer"
    assert sig["nor"]["b"] == ref["ndrv"]["out"] and ref["nor"]["b"] == sig["ndrv"]["out"], \
        "each NOR waits for the other path's NMOS gate"
    for role in ("buffer", "pdrv", "ndrv"):
        for kind in ("p", "n"):
            assert size(sig[role][kind]) == size(ref[role][kind]), f"{role}: the two sides are mirrored twins"
    for kind in ("p", "n"):
        assert size(sig["nor"][kind][0]) == size(ref["nor"][kind][0]), "the NOR gates are mirrored twins"
    assert size(sig["tn"]) == size(ref["tn"]) and size(sig["tp"]) == size(ref["tp"]), "the switches are mirrored twins"
    missing = set(DEV) - drawn
    assert not missing, f"the floorplan has no place for {sorted(missing)}"
    return paths


# ---------------------------------------------------------------- mirrored drawing

def x_at(side, u):
    return XC + side * u


def box(layer, side, u1, y1, u2, y2):
    rect(layer, x_at(side, u1), y1, x_at(side, u2), y2)


class Device:
    """A MOS PCell whose active starts u0 from the axis and grows away from it; on the left it is mirrored."""

    def __init__(self, name, kind, ng, side, u0, y):
        w, l, _ = size(name)
        cell = draw.layout.create_cell(kind, "SG13_dev", {"w": um(round(w * ng, 4)), "l": um(l), "ng": str(ng)})
        if side > 0:
            trans = db.DCplxTrans(1, 0, False, snap(XC + u0), snap(y))
        else:
            trans = db.DCplxTrans(1, 180, True, snap(XC - u0), snap(y))
        draw.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        dbu = draw.layout.dbu
        strips, gates = set(), set()
        shapes = cell.begin_shapes_rec(draw.layout.layer(8, 0))
        while not shapes.at_end():
            b = shapes.shape().bbox()
            strips.add(round(u0 + (b.left + b.right) / 2 * dbu, 3))
            shapes.next()
        shapes = cell.begin_shapes_rec(draw.layout.layer(5, 0))
        while not shapes.at_end():
            b = shapes.shape().bbox()
            gates.add((round(u0 + b.left * dbu, 3), round(u0 + b.right * dbu, 3)))
            shapes.next()
        self.side, self.l = side, l
        self.strips, self.gates = sorted(strips), sorted(gates)
        self.u0, self.u1 = u0, self.strips[-1] + 0.15
        self.y0, self.y1 = y, y + w
        assert abs(self.u1 - u0 - footprint(l, ng)) < 1e-6, f"{name}: the PCell is wider than the floorplan expects"
        for s in self.strips:
            box("Metal1", side, s - SW / 2, self.y0, s + SW / 2, self.y1)

    def x(self, u):
        return x_at(self.side, u)

    def gate(self, k=0):
        return sum(self.gates[k]) / 2

    def strip_to(self, k, y):
        edge = self.y1 if y > self.y1 else self.y0
        box("Metal1", self.side, self.strips[k] - SW / 2, edge, self.strips[k] + SW / 2, y)


def poly_contact(side, u, y, l):
    """Gate contact at (u, y) on a poly column; a short gate gets a pad. The track over it is the Metal1."""
    x = x_at(side, u)
    if l < 0.3:
        rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def track(y, *xs):
    """A Metal1 track over every point it joins, reaching 0.15 um past the end ones (contact endcap)."""
    rect("Metal1", min(xs) - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)


def column(n, p, k=0):
    """Poly from the NMOS gate up to the PMOS gate above it."""
    g1, g2 = n.gates[k]
    assert (g1, g2) == p.gates[k], "the NMOS and PMOS gates of a column must line up"
    box("GatPoly", n.side, g1, n.y1, g2, p.y0)


# ---------------------------------------------------------------- the block

def build():
    global XC
    paths = plan()
    ref = paths["ref"]
    logic = [ref[role] for role in ("buffer", "pdrv", "ndrv")]
    wn = max([DEV[inv["n"]]["w"] for inv in logic] + [DEV[ref["nor"]["n"][0]]["w"]])
    wp = max([DEV[inv["p"]]["w"] for inv in logic] + [DEV[ref["nor"]["p"][0]]["w"]])
    w_tn, w_tp = DEV[ref["tn"]]["w"], DEV[ref["tp"]]["w"]

    # columns from the axis out: short buffer stage, NOR, PMOS driver, NMOS driver, switch
    widths = [footprint(DEV[ref["buffer"]["n"]]["l"], 1), footprint(DEV[ref["nor"]["n"][0]]["l"], 2),
              footprint(DEV[ref["pdrv"]["n"]]["l"], 1), footprint(DEV[ref["ndrv"]["n"]]["l"], 1),
              footprint(DEV[ref["tn"]]["l"], 1)]
    u_col = [AXIS_GAP]
    for width in widths[:-1]:
        u_col.append(round(u_col[-1] + width + GAP, 4))
    u_end = u_col[-1] + widths[-1] + EDGE
    XC = snap(u_end)
    W = 2 * XC

    # rows and the channel between them
    yn = 0.78 + 0.62
    y_logic = [yn + wn + 0.46 + PITCH * k for k in range(5)]
    y_gn = snap(max(yn + w_tn + 0.29, y_logic[-1] + 0.6))
    y_gp = y_gn + PITCH
    yp = y_gp + 0.31
    y_inp = yp + wp + 0.6
    assert y_inp + 0.145 <= yp + w_tp, "inp runs over the logic's PMOS, so the switch's PMOS must reach above them"
    y_tie = yp + max(wp, w_tp) + 0.6
    H = y_tie + 1.24
    y_cross = {"sig": y_logic[0], "ref": y_logic[1]}
    y_on = y_logic[2]
    y_short = y_logic[3:5]

    # rails
    ptap(0, W, 0)
    rect("Metal1", 0, 0.09, W, 0.69)
    label("vss", "Metal1", XC, 0.39)
    vdd = ntap(0.24, W - 0.24, y_tie)
    rect("NWell", 0, yp - 0.44, W, H)
    label("vdd", "Metal1", XC, vdd)

    cols = {}
    for path, side in SIDES.items():
        p = paths[path]
        c = {}
        for role, u in (("buffer", u_col[0]), ("pdrv", u_col[2]), ("ndrv", u_col[3])):
            c[role] = (Device(p[role]["n"], "nmos", 1, side, u, yn), Device(p[role]["p"], "pmos", 1, side, u, yp))
        c["nor"] = (Device(p["nor"]["n"][0], "nmos", 2, side, u_col[1], yn),
                    Device(p["nor"]["p"][0], "pmos", 2, side, u_col[1], yp))
        c["tg"] = (Device(p["tn"], "nmos", 1, side, u_col[4], yn), Device(p["tp"], "pmos", 1, side, u_col[4], yp))
        cols[path] = c

        # supplies: strip 0 of every logic device, and the NOR's outer NMOS strip
        for role in ("buffer", "nor", "pdrv", "ndrv"):
            n, pm = c[role]
            n.strip_to(0, 0.39)
            pm.strip_to(0, vdd)
        c["nor"][0].strip_to(2, 0.39)

        # poly columns of the logic
        for role in ("buffer", "pdrv", "ndrv"):
            column(*c[role])
        column(*c["nor"], 0)
        column(*c["nor"], 1)

        # inverter outputs on the outer strip, NMOS to PMOS on Metal2
        for role in ("buffer", "pdrv", "ndrv"):
            n, pm = c[role]
            x = n.x(n.strips[1])
            via(x, yn + DEV[p[role]["n"]]["w"] / 2, 1, 2)
            via(x, yp + DEV[p[role]["p"]]["w"] / 2, 1, 2)
            vwire("Metal2", x, yn + DEV[p[role]["n"]]["w"] / 2, yp + DEV[p[role]["p"]]["w"] / 2)

        # NOR output: the NMOS middle strip and the PMOS outer strip meet on the on track
        n, pm = c["nor"]
        xn, xp = n.x(n.strips[1]), pm.x(pm.strips[2])
        via(xn, yn + DEV[p["nor"]["n"][0]]["w"] / 2, 1, 2)
        via(xp, yp + 0.56, 1, 2)
        vwire("Metal2", xn, yn + DEV[p["nor"]["n"][0]]["w"] / 2, y_on)
        vwire("Metal2", xp, y_on, yp + 0.56)
        via(xn, y_on, 1, 2)
        via(xp, y_on, 1, 2)
        pd_n, pd_p = c["pdrv"]
        poly_contact(side, pd_n.gate(), y_on, pd_n.l)
        track(y_on, xn, xp, pd_n.x(pd_n.gate()))

        # PMOS gate: driver output to the NMOS driver and the switch's PMOS
        nd_n = c["ndrv"][0]
        tn, tp = c["tg"]
        x_pdrv = pd_n.x(pd_n.strips[1])
        via(x_pdrv, y_gp, 1, 2)
        # The driver's strip comes down to the track, because its via pad would end 0.165 um under it.
        pd_p.strip_to(1, y_gp)
        poly_contact(side, nd_n.gate(), y_gp, nd_n.l)
        box("GatPoly", side, tp.gates[0][0], y_gp, tp.gates[0][1], tp.y0)
        poly_contact(side, tp.gate(), y_gp, tp.l)
        track(y_gp, x_pdrv, tp.x(tp.gate()))

        # NMOS gate: driver output to the switch's NMOS
        x_ndrv = nd_n.x(nd_n.strips[1])
        via(x_ndrv, y_gn, 1, 2)
        box("GatPoly", side, tn.gates[0][0], tn.y1, tn.gates[0][1], y_gn)
        poly_contact(side, tn.gate(), y_gn, tn.l)
        track(y_gn, x_ndrv, tn.x(tn.gate()))

        # switch: outer strips to the port, inner strips to inp
        # The vias sit at the strip ends next to the channel, so the port's Metal2 runs beside
        # inp's only across the channel. Along the whole strips the pair coupled 2.2 fF.
        x_out, x_in = tn.x(tn.strips[1]), tn.x(tn.strips[0])
        assert (x_out, x_in) == (tp.x(tp.strips[1]), tp.x(tp.strips[0]))
        y_low = tn.y1 - 0.3
        for x, y_top in ((x_out, tp.y0 + 0.3), (x_in, y_inp)):
            via(x, y_low, 1, 2)
            via(x, y_top, 1, 2)
            vwire("Metal2", x, y_low, y_top)
        via(x_in, y_inp, 2, 3)
        label(path, "Metal2", x_out, (y_low + tp.y0 + 0.3) / 2)

    # inp: one straight Metal3 run between the switches, equal on both sides of the axis
    x_left = cols["sig"]["tg"][0].x(cols["sig"]["tg"][0].strips[0])
    x_right = cols["ref"]["tg"][0].x(cols["ref"]["tg"][0].strips[0])
    assert abs((x_left + x_right) / 2 - XC) < 1e-6
    rect("Metal3", x_left - 0.15, y_inp - 0.15, x_right + 0.15, y_inp + 0.15)
    label("inp", "Metal3", XC, y_inp)

    # each NOR waits for the other path's NMOS gate
    for path, side in SIDES.items():
        other = "ref" if path == "sig" else "sig"
        nd_n = cols[path]["ndrv"][0]
        nr_n = cols[other]["nor"][0]
        x_ndrv = nd_n.x(nd_n.strips[1])
        via(x_ndrv, y_cross[path], 1, 2)
        poly_contact(nr_n.side, nr_n.gate(1), y_cross[path], nr_n.l)
        track(y_cross[path], x_ndrv, nr_n.x(nr_n.gate(1)))

    # short buffer: the first stage's output crosses the axis to the second stage's gate
    first = [path for path in SIDES if paths[path]["buffer"]["in"] == "short"][0]
    second = "ref" if first == "sig" else "sig"
    for path, y in ((first, y_short[0]), (second, y_short[1])):
        b_n = cols[path]["buffer"][0]
        nr_n = cols[path]["nor"][0]
        x_buf = b_n.x(b_n.strips[1])
        via(x_buf, y, 1, 2)
        poly_contact(nr_n.side, nr_n.gate(0), y, nr_n.l)
        points = [x_buf, nr_n.x(nr_n.gate(0))]
        if path == first:
            b2 = cols[second]["buffer"][0]
            poly_contact(b2.side, b2.gate(), y, b2.l)
            points.append(b2.x(b2.gate()))
        track(y, *points)

    # short: a stub on the first stage's gate, on the second stage's track height
    b_n = cols[first]["buffer"][0]
    g = b_n.gate()
    poly_contact(b_n.side, g, y_short[1], b_n.l)
    track(y_short[1], b_n.x(g), b_n.x(g - 0.6))
    label("short", "Metal1", b_n.x(g - 0.3), y_short[1], 0.2)
    return W, H


if __name__ == "__main__":
    W, H = build()
    out = draw.write()
    print(f"wrote {os.path.relpath(out, draw.ROOT)}: {W:.2f} x {H:.2f} um = {W * H:.0f} um2")
