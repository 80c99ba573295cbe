"""Layout of the Sonzero OTA core, drawn with the kit's PCells from the devices in netlist/ota_core.spice."""
import os

from draw import (SW, Mos, dummy_strap, gate_bus, gate_contacts, hwire, label, ntap, pcell, ptap,
                  read_devices, rect, snap, strip_to, um, via, vwire)
import draw

DEV = read_devices(os.path.join(draw.ROOT, "netlist", "ota_core.spice"), "ota_core")
draw.begin("ota_core")


# ---------------------------------------------------------------- the rows

def units(name):
    """A matched device drawn as 2-finger units: (number of units, unit width, l)."""
    d = DEV[name]
    assert d["ng"] % 2 == 0, f"{name}: units of two fingers need an even ng"
    return d["ng"] // 2, round(2 * d["w"] / d["ng"], 4), d["l"]


def pair_row(x0, y0):
    """Input pair xm1 (A, gate g1, drain trim_a) and xm2 (B, gate g2, drain trim_b) in their cs well.
    Returns the points that the wiring between rows needs."""
    n, wu, l = units("xm1")
    assert units("xm2") == (n, wu, l) and n % 2 == 0, "the pair's units must match and split evenly"
    assert l >= 1.5, "each row of the pair takes half of every gate for its contacts: l must be 1.5 um or more"
    wf = wu / 2
    tap_lo = y0                     # bottom n-well tie
    yb = tap_lo + 2.0               # row B (BAAB..)
    ya = yb + wf + 1.6              # row A (ABBA..)
    tap_hi = ya + wf + 1.0          # top n-well tie
    # ABBA ABBA .. on row A and the complement on row B: every column holds one A and one B
    seq_a = ["AB"[(k + 1) // 2 % 2] for k in range(n)]
    seq_b = ["B" if s == "A" else "A" for s in seq_a]
    rows = {}
    for row, yr, seq in (("A", ya, seq_a), ("B", yb, seq_b)):
        left = Mos("pmos", wf, l, 1, x0, yr)                 # dummy finger
        pitch = 2 * (left.strips[1] - left.strips[0])
        x = left.strips[1] - 0.15                            # units share their end (source) strips
        devs = []
        for k, s in enumerate(seq):
            devs.append((s, Mos("pmos", wu, l, 2, x + k * pitch, yr)))
        right = Mos("pmos", wf, l, 1, x + n * pitch, yr)
        rows[row] = (left, devs, right, yr)
    x_end = rows["A"][2].x1
    # the cs wiring: every source strip to its row's outer n-well tie, dummies strapped to it
    tie_lo = ntap(x0 - 1.4, x_end + 1.4, tap_lo)
    tie_hi = ntap(x0 - 1.4, x_end + 1.4, tap_hi)
    rect("NWell", x0 - 1.64, tap_lo - 0.24, x_end + 1.64, tap_hi + 1.24)
    for row, (left, devs, right, yr) in rows.items():
        side, tie = (1, tie_hi) if row == "A" else (-1, tie_lo)
        dummy_strap(left, side, tie)
        dummy_strap(right, side, tie)
        for s, dev in devs:
            for strip in (dev.strips[0], dev.strips[2]):
                strip_to(dev, strip, tie)
    # drains on Metal2 tracks over each row: row A has trim_a low, row B mirrors it
    tracks = {}
    for row, (left, devs, right, yr) in rows.items():
        lo, hi = yr + 0.3 * wf, yr + 0.7 * wf
        ys = {"A": lo, "B": hi} if row == "A" else {"A": hi, "B": lo}
        for s, dev in devs:
            via(dev.strips[1], ys[s], 1, 2)
        tracks[row] = ys
    # gates: row A contacts on the left half of each gate, row B on the right half; bus g1 just
    # under row A, bus g2 just over row B; a gate's near bus by a via on its pad, the far one by a stub
    y_g1, y_g2 = ya - 0.29, yb + wf + 0.29
    for row, (left, devs, right, yr) in rows.items():
        for s, dev in devs:
            for gx1, gx2 in dev.gates:
                mid = (gx1 + gx2) / 2
                cx1, cx2 = (gx1 + 0.1, mid - 0.25) if row == "A" else (mid + 0.25, gx2 - 0.1)
                edge, side = (ya, -1) if row == "A" else (yb + wf, 1)
                yc, a, b = gate_contacts(gx1, gx2, edge, side, cx1, cx2)
                xc = snap((a + b) / 2)
                target = y_g1 if s == "A" else y_g2
                rect("Metal1", min(a - 0.13, xc - 0.21), yc - 0.11, max(b + 0.13, xc + 0.21), yc + 0.11)
                if abs(target - yc) > 0.01:     # the far bus: a stub across the other row's pads
                    vwire("Metal1", xc, yc, target, 0.29)
                via(xc, target, 1, 2, bottom_pad=False)
    x_bus0, x_bus1 = rows["A"][0].x0 - 0.2, x_end + 0.2
    hwire("Metal2", x_bus0, x_bus1, y_g1)
    hwire("Metal2", x_bus0, x_bus1, y_g2)
    return {"x0": x0, "x1": x_end, "tracks": tracks, "tie_lo": tie_lo, "tie_hi": tie_hi, "top": tap_hi + 1.24,
            "bottom": tap_lo - 0.24, "rows": rows, "gates": {"g1": y_g1, "g2": y_g2}}


def vdd_row(xs, y0):
    """xm5 (drain cs), xm7 (out), xm13 (vcn), xm12 (gz): sources to the vdd tie below, gates on one vbp bus above.
    xs: left x of xm5. Returns the devices and their drain track heights."""
    tie_y = y0
    ybase = y0 + 2.1
    hmax = max(DEV[n]["w"] / DEV[n]["ng"] for n in ("xm5", "xm7", "xm13", "xm12"))
    ytop = ybase + hmax
    devs, x = {}, xs
    for name in ("xm5", "xm7", "xm13", "xm12"):
        d = DEV[name]
        wf = d["w"] / d["ng"]
        devs[name] = Mos("pmos", d["w"], d["l"], d["ng"], x, ytop - wf)   # tops aligned under one gate bus
        x = devs[name].x1 + 1.5
    first, last = devs["xm5"].x0, devs["xm12"].x1
    tie = ntap(first - 1.0, last + 1.0, tie_y)
    for dev in devs.values():
        for s in dev.strips[0::2]:
            strip_to(dev, s, tie)
    ybus = None
    for dev in devs.values():
        ybus = gate_bus(dev, 1)
    rect("Metal1", devs["xm5"].gates[0][0], ybus - 0.11, devs["xm12"].gates[-1][1], ybus + 0.11)
    hmin = min(DEV[n]["w"] / DEV[n]["ng"] for n in ("xm5", "xm7", "xm13", "xm12"))
    tracks = {net: ytop - hmin + (i + 0.5) * hmin / 4 for i, net in enumerate(("cs", "out", "vcn", "gz"))}
    for name, net in (("xm5", "cs"), ("xm7", "out"), ("xm13", "vcn"), ("xm12", "gz")):
        for s in devs[name].strips[1::2]:
            via(s, tracks[net], 1, 2)
    rect("NWell", first - 1.24, tie_y - 0.24, last + 1.24, ytop + 0.31)
    label("vbp", "Metal1", (first + last) / 2, ybus, 0.2)
    label("vdd", "Metal1", first, tie)
    return {"devs": devs, "tracks": tracks, "top": ytop + 0.44, "tie": tie, "x1": last}


def load_rows(x0, y0):
    """xm3 (A: sy, la) and xm4 (B: sx, lb), both gated by a, in two rows ABAB.. over BABA..,
    dummies at the ends tied to the substrate-tie strips above and below. Gates of both rows meet in the
    middle on one poly bridge per column and one Metal1 bus."""
    n, wu, l = units("xm3")
    assert units("xm4") == (n, wu, l) and n % 2 == 0
    wf = wu / 2
    y2 = y0
    y1 = y2 + wf + 1.2
    rows = {}
    for row, yr in (("L1", y1), ("L2", y2)):
        left = Mos("nmos", wf, l, 1, x0, yr)
        x = left.x1 + 0.8
        devs = []
        for k in range(n):
            kind = "AB"[(k + (row == "L2")) % 2]
            dev = Mos("nmos", wu, l, 2, x, yr)
            devs.append((kind, dev))
            x = dev.x1 + 0.8
        right = Mos("nmos", wf, l, 1, x, yr)
        rows[row] = (left, devs, right, yr)
    ymid = y2 + wf + 0.6
    xs = []
    for kind, dev in rows["L1"][1]:
        for gx1, gx2 in dev.gates:
            rect("GatPoly", gx1, y2 + wf, gx2, y1)
            n_c = max(1, int((gx2 - gx1 - 0.14 - 0.16) / 0.34) + 1)
            start = snap((gx1 + gx2) / 2 - (0.16 + 0.34 * (n_c - 1)) / 2)
            for i in range(n_c):
                rect("Cont", start + 0.34 * i, ymid - 0.08, start + 0.34 * i + 0.16, ymid + 0.08)
            xs += [start, start + 0.34 * (n_c - 1) + 0.16]
    tracks = {}
    for row, (left, devs, right, yr) in rows.items():
        ys = {net: yr + (i + 1) * wf / 5 for i, net in enumerate(("sy", "sx", "la", "lb"))}
        for kind, dev in devs:
            src, drn = ("sy", "la") if kind == "A" else ("sx", "lb")
            via(dev.strips[0], ys[src], 1, 2)
            via(dev.strips[2], ys[src], 1, 2)
            via(dev.strips[1], ys[drn], 1, 2)
        tracks[row] = ys
    return {"rows": rows, "tracks": tracks, "ymid": ymid, "xs": (min(xs), max(xs)), "x1": rows["L1"][2].x1,
            "top": y1 + wf, "bottom": y2}


def resistor(name, x, y):
    """An rppd lying along x from x, its body at y..y+w; returns the x of its left and right Metal1 pads."""
    d = DEV[name]
    pcell("rppd", {"w": um(d["w"]), "l": um(d["l"]), "b": d["b"]}, x + d["l"] + 0.61, y, rot=90)
    return x + 0.33, x + d["l"] + 0.61 + 0.28, y + d["w"] / 2


def second_stage(x0, x1, y0):
    """xm14, xm6c, xm6, the replica xm10, xm11 and the nulling device xmz from x = max(x0, x1),
    bottoms on one line, gates above."""
    devs, x = {}, snap(max(x0, x1))
    for name in ("xm14", "xm6c", "xm6", "xm10", "xm11", "xmz"):
        d = DEV[name]
        wf = d["w"] / d["ng"]
        yb = y0 if name not in ("xm11", "xmz") else y0 + max(0.0, DEV["xm6"]["w"] / DEV["xm6"]["ng"] - wf)
        devs[name] = Mos("nmos", d["w"], d["l"], d["ng"], x, yb)
        x = devs[name].x1 + 1.0
    return devs


def mim(x1, y1):
    """The Miller MIM with its Metal5 (bottom plate, out) lower left corner at (x1, y1); returns its plates' boxes."""
    d = DEV["xcc"]
    pcell("cmim", {"w": um(d["w"]), "l": um(d["l"])}, x1 + 0.6, y1 + 0.6)
    return x1, y1, x1 + d["w"] + 1.2, y1 + d["l"] + 1.2


# ---------------------------------------------------------------- the choppers

# One row of switches about its own axis, in slots outward from it as (left, right). Every half holds a
# straight and a crossed switch of each chopper, crossed inside, so that the right half mirrors the left.
SLOTS = (("xci1", "xci2"), ("xsi1", "xsi2"), ("xc2a", "xc2b"), ("xs2a", "xs2b"), ("xc3a", "xc3b"), ("xs3a", "xs3b"))
# Where the wire of each net leaves the row: side and the gap after that slot. g1, g2 and the trim nets
# rise to the pair, the others drop to the loads. The switches reach these wires through the nets of their
# netlist lines, so the chopper wiring is never written down here.
EXITS = {"g1": (-1, 0), "g2": (1, 0), "a": (-1, 1), "x": (1, 1), "trim_a": (-1, 2), "trim_b": (1, 2),
         "la": (-1, 4), "lb": (1, 4)}
PORTS = ("inn", "inp")
GATES = ("crossed", "straight")     # gate tracks, bottom up
GAP = 0.8                           # between the switches' actives
PITCH = 0.6                         # of the Metal2 tracks


def footprint(name):
    """Active width along x of a switch (finger pitch l + 0.38 um)."""
    d = DEV[name]
    return round(d["ng"] * (d["l"] + 0.38) + 0.3, 4)


def levels(spans):
    """Track level of every net, narrowest span first, so that nets apart in x share a level."""
    taken, level = [], {}
    for net in sorted(spans, key=lambda n: (spans[n][1] - spans[n][0], n)):
        x1, x2 = spans[net]
        k = 0
        while any(k == j and x1 < b + 0.6 and a < x2 + 0.6 for j, a, b in taken):
            k += 1
        taken.append((k, x1, x2))
        level[net] = k
    return level


def chopper_row(xc, y0):
    """The twelve chopper switches in one row about x = xc above y0, the gate tracks under the row and a
    Metal2 track for each net over it. Returns the exits {net: (x, y of its track)}, the top and the x extent."""
    for pair in SLOTS:
        for name in pair:
            assert name in DEV and DEV[name]["model"] == "sg13_lv_nmos", f"{name}: the row draws NMOS switches"
            assert DEV[name]["ng"] in (1, 2), f"{name}: the row draws one or two fingers"
    y_gate = {net: y0 + 0.5 + PITCH * k for k, net in enumerate(GATES)}
    y_pad = y_gate[GATES[-1]] + PITCH
    y_dev = y_pad + 0.4
    height = max(DEV[name]["w"] / DEV[name]["ng"] for pair in SLOTS for name in pair)
    y_track0 = y_dev + height + 0.5

    # switches and their terminals
    points, switches, gaps = {}, [], []
    d = GAP / 2
    for pair in SLOTS:
        for s, name in zip((-1, 1), pair):
            device = DEV[name]
            wide = footprint(name)
            dev = Mos("nmos", device["w"], device["l"], device["ng"], snap(xc + d if s > 0 else xc - d - wide), y_dev)
            assert abs(dev.x1 - dev.x0 - wide) < 0.01, f"{name}: the PCell is not as wide as the row expects"
            drain, gate, source = device["nodes"][:3]
            for i, strip in enumerate(dev.strips if s > 0 else dev.strips[::-1]):
                net = source if i % 2 == 0 else drain
                assert net in EXITS or net in PORTS, f"{name}: the chopper row has no wire for net {net}"
                points.setdefault(net, []).append(strip)
            assert gate in GATES, f"{name}: the chopper row has no gate track for net {gate}"
            switches.append((dev, gate))
        d += max(footprint(name) for name in pair)
        gaps.append(d + GAP / 2)
        d += GAP
    half = d - GAP
    exits = {net: snap(xc + s * gaps[k]) for net, (s, k) in EXITS.items()}
    for net, x in exits.items():
        points.setdefault(net, []).append(x)
    for net in PORTS:
        assert net in points, f"no switch of the chopper row is on port {net}"

    # tracks
    spans = {net: (min(xs), max(xs)) for net, xs in points.items()}
    y_track = {net: y_track0 + PITCH * k for net, k in levels(spans).items()}
    y_top = max(y_track.values()) + 0.145
    for net, (x1, x2) in spans.items():
        hwire("Metal2", x1, x2, y_track[net])
        for x in points[net]:
            via(x, y_track[net], *((2, 3) if x == exits.get(net) else (1, 2)))
    for dev, _ in switches:
        for strip in dev.strips:
            rect("Metal1", strip - SW / 2, dev.y1, strip + SW / 2, y_top)
    for net in PORTS:
        label(net, "Metal2", min(points[net]), y_track[net])

    # gates: a contacted poly bar under every switch, a Metal1 drop over both gate tracks
    y_low = min(y_gate.values()) - 0.145
    centres = []
    for dev, net in switches:
        xg = snap((dev.x0 + dev.x1) / 2)
        centres.append(xg)
        for gx1, gx2 in dev.gates:
            rect("GatPoly", gx1, y_pad, gx2, dev.y0)
        rect("GatPoly", min(dev.gates[0][0], xg - 0.15), y_pad - 0.15, max(dev.gates[-1][1], xg + 0.15), y_pad + 0.15)
        rect("Cont", xg - 0.08, y_pad - 0.08, xg + 0.08, y_pad + 0.08)
        rect("Metal1", xg - 0.145, y_low, xg + 0.145, y_pad + 0.165)
        via(xg, y_gate[net], 1, 2, bottom_pad=False)
    for net, y in y_gate.items():
        hwire("Metal2", min(centres), max(centres), y)
        label(net, "Metal2", min(centres), y)
    return {"exits": {net: (x, y_track[net]) for net, x in exits.items()}, "top": y_top,
            "x0": xc - half, "x1": xc + half}


# ---------------------------------------------------------------- the core

def build():
    xm = 2.6                                     # left edge of the rows inside the ring
    # bottom band: resistors and the second stage
    y_r = 2.0
    rb = resistor("xrb", xm, y_r)
    r4 = resistor("xr4", xm + 1.5, y_r + 2.0)
    r3 = resistor("xr3", xm, y_r + 4.0)
    t0 = rb[2]                                   # Metal2 level of sc, n6, cz
    ys = t0 - 0.9                                # bottom of the second stage's actives
    t1 = ys + 1.9                                # Metal2 level of out, r10, x
    h = {n: DEV[n]["w"] / DEV[n]["ng"] for n in ("xm14", "xm6c", "xm6", "xm10", "xm11", "xmz")}
    h_short = max(h[n] for n in ("xm6", "xm10", "xm11", "xmz"))
    y_s2 = snap(ys + max(max(h.values()) + 1.2, h_short + 2.5))    # clear of the gate buses and runs
    # loads
    loads = load_rows(xm, y_s2 + 0.78 + 1.4)
    # vdd row, pair
    y_s1 = loads["top"] + 1.4
    y_vdd = y_s1 + 0.78 + 1.5
    # the pair is centred on the tail
    n, wu, l = units("xm1")
    pair_x0 = 5.0
    pair_w = (n + 1) * 2 * (l + 0.38) + 0.3          # the PCell's finger pitch is l + 0.38 um
    xm5_w = DEV["xm5"]["ng"] * (DEV["xm5"]["l"] + 0.38) + 0.3
    vdd = vdd_row(snap(pair_x0 + pair_w / 2 - xm5_w / 2), y_vdd)
    pair = pair_row(pair_x0, vdd["top"] + 2.6 + 0.24)
    # columns: cs on both sides of the pair; out, vcn, gz right of the vdd row
    x_csl, x_csr = pair["x0"] - 0.8, pair["x1"] + 0.8
    x_out = max(vdd["x1"] + 2.2, pair["x1"] + 3.2)
    x_vcn, x_gz = x_out + 1.2, x_out + 2.4
    # the choppers left of the vdd row, under the pair and over the loads
    x_well = vdd["devs"]["xm5"].x0 - 1.24
    xc = snap((x_csl + x_well) / 2)
    choppers = chopper_row(xc, y_s1 + 0.78)
    assert choppers["x0"] > x_csl + 1.0 and choppers["x1"] < x_well - 1.0, "the choppers do not fit left of the vdd row"
    assert choppers["top"] < pair["bottom"] - 1.0, "the choppers do not fit under the pair"
    exits = choppers["exits"]
    # the second stage right of the resistors and the columns
    ss = second_stage(max(rb[1], r3[1], r4[1]) + 3.9, x_gz + 1.9, ys)
    x_jog = ss["xmz"].x1 + 0.6
    mim_w = DEV["xcc"]["w"] + 1.2
    W = snap(max(loads["x1"] + 3.2, pair["x1"] + 3.2, x_jog + 3.5, x_gz + 1.0 + mim_w + 3.2))
    y_s2 = loads["bottom"] - 1.4 - 0.78
    y_mim_top = pair["top"]
    H = snap(pair["top"] + 1.5)
    # ----- ring and strips (vss)
    ptap(0, W, 0)
    ptap(0, W, H - 0.78)
    ptap(1.2, H - 1.2, 0, vertical=True)
    ptap(1.2, H - 1.2, W - 0.78, vertical=True)
    rect("Metal1", 0.09, 0.09, 0.69, H - 0.09)
    rect("Metal1", W - 0.69, 0.09, W - 0.09, H - 0.09)
    ptap(1.2, W - 1.2, y_s2)
    ptap(1.2, W - 1.2, y_s1)
    rect("Metal1", 0.09, y_s2 + 0.09, W - 0.09, y_s2 + 0.69)
    rect("Metal1", 0.09, y_s1 + 0.09, W - 0.09, y_s1 + 0.69)
    label("vss", "Metal1", 0.39, H / 2)
    vss_lo, vss_s2, vss_s1 = 0.39, y_s2 + 0.39, y_s1 + 0.39
    # ----- resistors: left pads to the ring
    for r in (rb, r4, r3):
        rect("Metal1", 0.09, r[2] - 0.15, r[0] + 0.15, r[2] + 0.15)
    # ----- load dummies to the strips, load gate bus
    for row, (left, devs, right, yr) in loads["rows"].items():
        side, tie = (1, vss_s1) if row == "L1" else (-1, vss_s2)
        dummy_strap(left, side, tie)
        dummy_strap(right, side, tie)
    rect("Metal1", loads["xs"][0] - 0.05, loads["ymid"] - 0.11, loads["xs"][1] + 0.05, loads["ymid"] + 0.11)
    # ----- columns of the pair
    # The tail's track stops at xm5, clear of the choppers, so the left column only joins the two n-well ties.
    for x in (x_csl, x_csr):
        via(x, pair["tie_hi"], 1, 3)
        via(x, pair["tie_lo"], 1, 3)
    vwire("Metal3", x_csl, pair["tie_hi"], pair["tie_lo"])
    vwire("Metal3", x_csr, pair["tie_hi"], vdd["tracks"]["cs"])
    via(x_csr, vdd["tracks"]["cs"], 2, 3)
    hwire("Metal2", min(vdd["devs"]["xm5"].strips), x_csr, vdd["tracks"]["cs"])
    for row in ("A", "B"):
        for unit in ("A", "B"):
            hwire("Metal2", pair["x0"] + 0.5, pair["x1"] - 0.5, pair["tracks"][row][unit])
    # ----- drain and gate wires of the pair down to the choppers
    # Twins rise to the same height, so that each crosses the other's bus or track as often.
    stops = {"g1": [pair["gates"]["g1"]], "g2": [pair["gates"]["g2"]],
             "trim_a": [pair["tracks"][row]["A"] for row in "AB"], "trim_b": [pair["tracks"][row]["B"] for row in "AB"]}
    for twins in (("g1", "g2"), ("trim_a", "trim_b")):
        top = max(y for net in twins for y in stops[net])
        for net in twins:
            x, y = exits[net]
            vwire("Metal3", x, y, top)
            for stop in stops[net]:
                via(x, stop, 2, 3)
    for net in ("trim_a", "trim_b"):
        label(net, "Metal3", exits[net][0], choppers["top"] + 1.0)
    # ----- load tracks and their risers to the choppers
    xl0, xl1 = loads["rows"]["L1"][0].x1, loads["rows"]["L1"][2].x0
    x_sy, x_sx = r3[1], r4[1]
    # Long load fingers give a wide left dummy, which can reach past the chopper row's la exit, so the
    # la and lb tracks run on over the dummy (Metal1 only) to meet their risers.
    x_from = {net: min(xl0, exits[net][0]) for net in ("la", "lb")}
    for row in ("L1", "L2"):
        tr = loads["tracks"][row]
        for net in ("la", "lb", "sy", "sx"):
            hwire("Metal2", x_from.get(net, xl0), xl1, tr[net])
        for net in ("la", "lb"):
            via(exits[net][0], tr[net], 2, 3)
        via(x_sy, tr["sy"], 2, 3)
        via(x_sx, tr["sx"], 2, 3)
    low = min(loads["tracks"]["L2"][net] for net in ("la", "lb"))
    for net in ("la", "lb"):
        assert loads["rows"]["L1"][0].x0 < exits[net][0] < xl1
        vwire("Metal3", exits[net][0], low, exits[net][1])
    x_a, y_a = exits["a"]
    assert loads["xs"][0] < x_a < loads["xs"][1]
    via(x_a, loads["ymid"], 1, 3, bottom_pad=False)
    vwire("Metal3", x_a, loads["ymid"], y_a)
    via(x_sy, r3[2], 1, 3)
    vwire("Metal3", x_sy, r3[2], loads["tracks"]["L1"]["sy"])
    via(x_sx, r4[2], 1, 3)
    vwire("Metal3", x_sx, r4[2], loads["tracks"]["L1"]["sx"])
    # ----- second stage
    d = ss
    # sc: xrb to xm14's source
    via(rb[1], t0, 1, 2)
    hwire("Metal2", rb[1], d["xm14"].strips[0], t0)
    via(d["xm14"].strips[0], t0, 1, 2)
    # vss sources down to the ring
    for name in ("xm6", "xm10"):
        for s in d[name].strips[0::2]:
            strip_to(d[name], s, vss_lo)
    # n6
    n6 = d["xm6c"].strips[0::2] + d["xm6"].strips[1::2]
    for s in n6:
        via(s, t0, 1, 2)
    hwire("Metal2", min(n6), max(n6), t0)
    # r10
    r10 = d["xm10"].strips[1::2] + d["xm11"].strips[0::2]
    for s in r10:
        via(s, t1, 1, 2)
    hwire("Metal2", min(r10), max(r10), t1)
    # diodes: drains up to their gate buses
    buses = {}
    diodes = ("xm14", "xm10", "xm11")
    for name in ("xm14", "xm6c", "xm6", "xm10", "xm11", "xmz"):
        extra = d[name].strips[1::2] if name in diodes else ()
        buses[name] = gate_bus(d[name], 1, extra)
    for name in diodes:
        for s in d[name].strips[1::2]:
            strip_to(d[name], s, buses[name] + 0.11)
    # gz: xm11 and xmz share a bus
    rect("Metal1", d["xm11"].gates[0][0], buses["xm11"] - 0.11, d["xmz"].gates[-1][1], buses["xmz"] + 0.11)
    assert abs(buses["xm11"] - buses["xmz"]) < 1e-6
    # out: xm6c drains on t1, xm7 drains on the vdd row's track
    outs = d["xm6c"].strips[1::2]
    for s in outs:
        via(s, t1, 1, 2)
    hwire("Metal2", x_out, max(outs), t1)
    via(x_out, t1, 2, 3)
    hwire("Metal2", min(vdd["devs"]["xm7"].strips), x_out, vdd["tracks"]["out"])
    via(x_out, vdd["tracks"]["out"], 2, 3)
    # vcn: xm13's drain, xm14's and xm6c's gate buses
    hwire("Metal2", min(vdd["devs"]["xm13"].strips), x_vcn, vdd["tracks"]["vcn"])
    via(x_vcn, vdd["tracks"]["vcn"], 2, 3)
    rect("Metal1", x_vcn - 0.145, buses["xm14"] - 0.11, d["xm14"].x1, buses["xm14"] + 0.11)
    via(x_vcn, buses["xm14"], 1, 3, bottom_pad=False)
    via(x_vcn, buses["xm6c"], 2, 3)
    xg6c = snap(sum(d["xm6c"].gates[0]) / 2)
    hwire("Metal2", x_vcn, xg6c, buses["xm6c"])
    via(xg6c, buses["xm6c"], 1, 2, bottom_pad=False)
    vwire("Metal3", x_vcn, buses["xm14"], vdd["tracks"]["vcn"])
    # gz and x runs above the short devices
    y_short = max(buses[n] for n in ("xm6", "xm10", "xm11", "xmz"))
    y_gz, y_tb = y_short + 0.9, y_short + 1.5
    hwire("Metal2", min(vdd["devs"]["xm12"].strips), x_gz, vdd["tracks"]["gz"])
    via(x_gz, vdd["tracks"]["gz"], 2, 3)
    vwire("Metal3", x_gz, y_gz, vdd["tracks"]["gz"])
    via(x_gz, y_gz, 2, 3)
    xg = snap((d["xm11"].gates[0][0] + d["xm11"].gates[0][1]) / 2)
    hwire("Metal2", x_gz, xg, y_gz)
    via(xg, buses["xm11"], 1, 3, bottom_pad=False)
    vwire("Metal3", xg, buses["xm11"], y_gz)
    via(xg, y_gz, 2, 3)
    # x: from the choppers down to the run, to xm6's gate and xmz's drain
    x_x, y_x = exits["x"]
    vwire("Metal3", x_x, y_tb, y_x)
    via(x_x, y_tb, 2, 3)
    hwire("Metal2", x_x, x_jog, y_tb)
    xg6 = snap((d["xm6"].gates[0][0] + d["xm6"].gates[0][1]) / 2)
    via(xg6, buses["xm6"], 1, 3, bottom_pad=False)
    vwire("Metal3", xg6, buses["xm6"], y_tb)
    via(xg6, y_tb, 2, 3)
    via(d["xmz"].strips[1], t1, 1, 2)
    hwire("Metal2", d["xmz"].strips[1], x_jog, t1)
    via(x_jog, t1, 2, 3)
    vwire("Metal3", x_jog, t1, y_tb)
    via(x_jog, y_tb, 2, 3)
    # ----- Miller MIM, top right; cz from xmz's source, out to the bottom plate
    x_cz = W - 2.0
    m = mim(x_cz - 1.2 - (DEV["xcc"]["w"] + 1.2), y_mim_top - DEV["xcc"]["l"] - 1.2)
    via(d["xmz"].strips[0], t0, 1, 2)
    hwire("Metal2", d["xmz"].strips[0], x_cz, t0)
    via(x_cz, t0, 2, 3)
    y_cz = (m[1] + m[3]) / 2
    vwire("Metal3", x_cz, t0, y_cz)
    via(x_cz, y_cz, 3, 5)
    rect("Metal5", x_cz - 0.5, y_cz - 0.5, x_cz + 0.5, y_cz + 0.5)
    rect("TopVia1", x_cz - 0.21, y_cz - 0.21, x_cz + 0.21, y_cz + 0.21)
    rect("TopMetal1", m[2] - 4.0, y_cz - 0.82, x_cz + 0.82, y_cz + 0.82)
    y_ob = m[1] + 2.0
    vwire("Metal3", x_out, t1, max(y_ob, vdd["tracks"]["out"]))
    via(x_out, y_ob, 3, 5)
    rect("Metal5", x_out - 0.5, y_ob - 0.5, m[0] + 1.0, y_ob + 0.5)
    label("out", "Metal3", x_out, (t1 + vdd["tracks"]["out"]) / 2)
    return W, H


if __name__ == "__main__":
    W, H = build()
    out = draw.write()
    print(f"wrote {os.path.relpath(out, draw.ROOT)}: {W:.2f} x {H:.2f} um = {W * H:.0f} um2")
