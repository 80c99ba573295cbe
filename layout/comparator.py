"""Layout of the comparator, drawn with the kit's PCells from the devices in netlist/comparator.spice."""
import os

from draw import SW, Mos, gate_contacts, hwire, label, ntap, pcell, ptap, read_devices, rect, ring, snap, um, via, vwire
import draw

DEV = read_devices(os.path.join(draw.ROOT, "netlist", "comparator.spice"), "comparator")
draw.begin("comparator")

RING = 0.78       # substrate-tie ring
GAP = 0.6         # between actives in a row
LEVEL = 0.6       # Metal2 tracks in the gap between the digital rows
SHIFT = 0.2       # a short gate's contact pad, moved off the strip that runs past it
HALO = 8.0        # Magic's side halo in the kit's extraction rules

# Every twin is drawn once for each side s of the axis (A at s = -1, B at s = +1) by the same code,
# so the B half is the mirror image of the A half. Distances d are measured outward from the axis.
SIDES = {
    -1: {"in": "xin_a", "dum": "xdum_a", "lp": "xlp_a", "ln": "xln_a", "rx": "xrst_xa", "ro": "xrst_oa",
         "bn": "xbuf_an", "bp": "xbuf_ap", "n1": "xsr_qbn1", "n2": "xsr_qbn2", "p1": "xsr_qbp1", "p2": "xsr_qbp2"},
    1: {"in": "xin_b", "dum": "xdum_b", "lp": "xlp_b", "ln": "xln_b", "rx": "xrst_xb", "ro": "xrst_ob",
        "bn": "xbuf_bn", "bp": "xbuf_bp", "n1": "xsr_qn1", "n2": "xsr_qn2", "p1": "xsr_qp1", "p2": "xsr_qp2"},
}
NETS = {
    -1: {"input": "inp", "x": "xa", "o": "oa", "other": "ob", "s": "sa", "q": "qb", "other_q": "q", "mid": "sr_qb_mid"},
    1: {"input": "inn", "x": "xb", "o": "ob", "other": "oa", "s": "sb", "q": "q", "other_q": "qb", "mid": "sr_q_mid"},
}
ROLES = {
    "in": ("sg13_lv_pmos", "x input tail vdd"),
    "dum": ("sg13_lv_pmos", "clkb input clkb vdd"),
    "lp": ("sg13_lv_pmos", "o other x vdd"),
    "ln": ("sg13_lv_nmos", "o other vss vss"),
    "rx": ("sg13_lv_nmos", "x clkb vss vss"),
    "ro": ("sg13_lv_nmos", "o clkb vss vss"),
    "bn": ("sg13_lv_nmos", "s o vss vss"),
    "bp": ("sg13_lv_pmos", "s o vdd vdd"),
    "n1": ("sg13_lv_nmos", "q s mid vss"),
    "n2": ("sg13_lv_nmos", "mid other_q vss vss"),
    "p1": ("sg13_lv_pmos", "q s vdd vdd"),
    "p2": ("sg13_lv_pmos", "q other_q vdd vdd"),
}
CENTRE = {
    "xtail": ("sg13_lv_pmos", "tail clkb vdd vdd"),
    "xclk_n": ("sg13_lv_nmos", "clkb clk vss vss"),
    "xclk_p": ("sg13_lv_pmos", "clkb clk vdd vdd"),
    "xcap_inn": ("cap_cmim", "inn vss"),
}


def check():
    expected = dict(CENTRE)
    for s, roles in SIDES.items():
        for role, name in roles.items():
            model, nodes = ROLES[role]
            expected[name] = (model, " ".join(NETS[s].get(node, node) for node in nodes.split()))
    assert sorted(DEV) == sorted(expected), \
        f"the floorplan draws {', '.join(sorted(expected))}; the netlist has {', '.join(sorted(DEV))}"
    for name, (model, nodes) in expected.items():
        assert DEV[name]["model"] == model, f"{name}: the floorplan draws a {model}"
        assert DEV[name]["nodes"] == nodes.split(), f"{name}: the floorplan is drawn for nets {nodes}"
        assert model == "cap_cmim" or DEV[name]["ng"] == 1, f"{name}: the floorplan draws single fingers"
    for role in ROLES:
        a, b = SIDES[-1][role], SIDES[1][role]
        assert size(a) == size(b), f"{a} and {b} are drawn as mirrored twins and need the same w and l"
    for name in (SIDES[-1]["in"], SIDES[-1]["dum"], "xtail"):
        assert DEV[name]["w"] <= DEV[SIDES[-1]["lp"]]["w"], f"{name} must be no taller than the latch PMOS"
    for column in (("xclk_n", "xclk_p"), ("xsr_qn1", "xsr_qp1"), ("xsr_qn2", "xsr_qp2")):
        assert DEV[column[0]]["l"] == DEV[column[1]]["l"], f"{' and '.join(column)} share one column: one l"


def size(name):
    return DEV[name]["w"], DEV[name]["l"]


def width(name):
    """Active width of a single-finger device (its strips sit 0.15 um inside)."""
    return round(DEV[name]["l"] + 0.68, 4)


# ---------------------------------------------------------------- drawing about the axis

XC = None
drawn = set()


def at(s, d):
    return XC + s * d


def box(s, layer, d1, y1, d2, y2):
    rect(layer, at(s, d1), y1, at(s, d2), y2)


class Device:
    """A single-finger device on side s whose active spans d_in..d_out from the axis, bottom at y."""

    def __init__(self, name, s, d_in, y):
        d = DEV[name]
        drawn.add(name)
        self.s, self.w, self.l = s, d["w"], d["l"]
        self.d_in, self.d_out = d_in, round(d_in + width(name), 4)
        self.y0, self.y1 = y, y + d["w"]
        self.inner, self.outer = d_in + 0.15, self.d_out - 0.15
        self.g1, self.g2 = d_in + 0.34, d_in + 0.34 + d["l"]
        self.gc = round((self.g1 + self.g2) / 2, 4)
        kind = "pmos" if d["model"] == "sg13_lv_pmos" else "nmos"
        mos = Mos(kind, d["w"], d["l"], 1, min(at(s, d_in), at(s, self.d_out)), y)
        assert sorted(mos.strips) == sorted(round(at(s, v), 3) for v in (self.inner, self.outer)), \
            f"{name}: the PCell's strips are not where the floorplan expects them"

    def strip_to(self, d, y):
        edge = self.y1 if y > self.y1 else self.y0
        box(self.s, "Metal1", d - SW / 2, edge, d + SW / 2, y)

    def pad(self, edge, y, shift=0.0):
        """Poly from the gate at edge to a contacted pad centred at y, moved outward by shift; returns its d."""
        dc = self.gc + shift
        box(self.s, "GatPoly", self.g1, edge, self.g2, y)
        box(self.s, "GatPoly", min(self.g1, dc - 0.15), y - 0.15, max(self.g2, dc + 0.15), y + 0.15)
        box(self.s, "Cont", dc - 0.08, y - 0.08, dc + 0.08, y + 0.08)
        box(self.s, "Metal1", dc - 0.145, y - 0.165, dc + 0.145, y + 0.165)     # 0.09 um2 at least (M1.d)
        return dc


def contact_row(dev, edge, side, d1=None, d2=None):
    """Contacts on a long gate beyond its active edge, within d1..d2; returns (y, first d, last d)."""
    d1 = dev.g1 + 0.07 if d1 is None else d1
    d2 = dev.g2 - 0.07 if d2 is None else d2
    x1, x2 = sorted((at(dev.s, d1), at(dev.s, d2)))
    gx1, gx2 = sorted((at(dev.s, dev.g1), at(dev.s, dev.g2)))
    yc, a, b = gate_contacts(gx1, gx2, edge, side, x1, x2)
    first, last = sorted((dev.s * (a - XC), dev.s * (b - XC)))
    return yc, first, last


def column_gate(n, p, y, shift):
    """One poly line from the NMOS above to the PMOS below, with its contact pad at y; returns the pad's d."""
    box(n.s, "GatPoly", p.g1, p.y1, p.g2, y)
    return n.pad(n.y0, y, shift)


# ---------------------------------------------------------------- floorplan

def plan():
    """Distances of every active from the axis, from the device sizes alone."""
    A = SIDES[-1]
    d = {}
    d["xtail"] = -(width("xtail") - 0.15)                      # drain strip on the axis
    d["dum"] = width("xtail") - 0.15 + GAP
    d["in"] = d["dum"] + width(A["dum"]) + GAP
    d["lp"] = d["in"] + width(A["in"]) + GAP
    d["ln"] = d["lp"] + width(A["lp"]) - width(A["ln"])       # outer strips of lp and ln in line
    d["rx"] = d["ln"] - GAP - width(A["rx"])
    d["ro"] = d["ln"] + width(A["ln"]) + GAP
    for name in ("xclk_n", "xclk_p"):
        d[name] = -(width(name) - 0.15)
    d["n2"] = width("xclk_n") - 0.15 + GAP
    d["n1"] = d["n2"] + width(A["n2"]) + GAP
    gate = lambda role: d[role] + 0.34 + DEV[A[role]]["l"] / 2
    d["p2"] = gate("n2") - 0.34 - DEV[A["p2"]]["l"] / 2
    d["p1"] = gate("n1") - 0.34 - DEV[A["p1"]]["l"] / 2
    # the output inverter's pad sits right under the latch output's Metal3 line
    g1 = d["lp"] + width(A["lp"]) - 0.15 - SHIFT
    d["bn"] = g1 - 0.34 - DEV[A["bn"]]["l"] / 2
    d["bp"] = g1 - 0.34 - DEV[A["bp"]]["l"] / 2
    assert min(d["bn"], d["bp"]) > d["n1"] + width(A["n1"]) + GAP, "the output inverter overlaps the SR latch"
    assert d["rx"] > 0.5, "the reset switches do not fit between the axis and the latch NMOS"
    return {k: round(v, 4) for k, v in d.items()}


def build():
    global XC
    check()
    A = SIDES[-1]
    d = plan()
    edge = max(d["ro"] + width(A["ro"]), d["lp"] + width(A["lp"]), d["bn"] + width(A["bn"]))
    d_riser = snap(edge + 0.8)
    d_tie = d_riser + 0.2
    d_port = d_tie + 1.2
    XC = snap(max(RING + 0.7 + d_tie + 0.24, d_port + 1.2))
    h = lambda role: DEV[A[role]]["w"]

    # heights, from the bottom
    y_ntb = RING + 1.2
    y_dp = y_ntb + 1.0 + 0.8 + max(DEV[n]["w"] for n in ("xclk_p", A["bp"], A["p1"], A["p2"]))
    levels = [y_dp + 0.5 + LEVEL * k for k in range(4)]
    y_dn = levels[-1] + 0.5
    y_ps = y_dn + max(DEV[n]["w"] for n in ("xclk_n", A["bn"], A["n1"], A["n2"])) + 0.7
    y_n = y_ps + RING + 0.7
    y_ln_bar = y_n + h("ln") + 0.29
    y_jog = y_ln_bar + 0.61
    track = {1: y_jog + 0.7, -1: y_jog + 0.7 + LEVEL}         # ob and oa across the axis
    y_lp_pad = track[-1] + 0.6
    y_lp = y_lp_pad + 0.4
    y_top = y_lp + h("lp")
    y_ntt = y_top + 1.0
    core_top = y_ntt + 1.24 + 0.7

    # The MIM sits beside the core, behind a tie strip that mirrors the left ring. Its bottom plate
    # stays beyond the extractor's 8 um side halo of the latch, which it otherwise loaded on the
    # B side only: 0.04 fF on ob moved the threshold by 0.5 mV.
    cap = DEV["xcap_inn"]
    x_plate = snap(max(2 * XC + 0.6, at(1, d["ro"] + width(A["ro"]) + HALO)))
    W = snap(x_plate + cap["w"] + 1.2 + 0.09)
    H = snap(max(core_top + RING, cap["l"] + 1.2 + 0.18))

    # ----- ring and strip (vss)
    ring(W, H, RING)
    ptap(1.2, H - 1.2, 2 * XC - RING, vertical=True)
    rect("Metal1", 2 * XC - 0.69, 0.09, 2 * XC - 0.09, H - 0.09)
    ptap(1.2, 2 * XC - 1.2, y_ps)
    rect("Metal1", 0.09, y_ps + 0.09, 2 * XC - 0.09, y_ps + 0.69)
    vss = y_ps + 0.39
    label("vss", "Metal1", 0.39, H / 2)

    # ----- n-well ties (vdd) and the risers between them
    tie_bottom = ntap(at(-1, d_tie), at(1, d_tie), y_ntb)
    tie_top = ntap(at(-1, d_tie), at(1, d_tie), y_ntt)
    for s in (-1, 1):
        vwire("Metal3", at(s, d_riser), tie_bottom, tie_top)
        via(at(s, d_riser), tie_bottom, 1, 3)
        via(at(s, d_riser), tie_top, 1, 3)
    label("vdd", "Metal1", XC, tie_top)

    # ----- input row: tail on the axis, dummies, input pair, latch PMOS, tops in line
    tail = Device("xtail", 1, d["xtail"], y_top - DEV["xtail"]["w"])
    y_clkb = y_top - max(DEV["xtail"]["w"], h("dum")) - 0.40
    tail.pad(tail.y0, y_clkb)
    tail.strip_to(tail.inner, tie_top)
    y_tail = y_top - min(DEV["xtail"]["w"], h("in")) / 2
    via(XC, y_tail, 1, 2)
    rows = {}
    for s, side in SIDES.items():
        dum = Device(side["dum"], s, d["dum"], y_top - h("dum"))
        pair = Device(side["in"], s, d["in"], y_top - h("in"))
        lp = Device(side["lp"], s, d["lp"], y_lp)
        rows[s] = {"dum": dum, "in": pair, "lp": lp}
        # input gates on one bar above the row, out to the port on Metal2
        y_gate, first, _ = contact_row(dum, y_top, 1)
        _, _, last = contact_row(pair, y_top, 1)
        box(s, "Metal1", first - 0.15, y_gate - 0.11, last + 0.15, y_gate + 0.11)
        d_via = (dum.d_out + pair.d_in) / 2
        via(at(s, d_via), y_gate, 1, 2, bottom_pad=False)
        hwire("Metal2", at(s, d_via), at(s, d_port), y_gate)
        # dummy channels on the clkb bar under the row
        for strip in (dum.inner, dum.outer):
            dum.strip_to(strip, y_clkb)
        # tail to the pair's sources
        via(at(s, pair.inner), y_tail, 1, 2)
        # xa: the pair's drain and the latch PMOS's source side by side
        box(s, "Metal1", pair.outer - SW / 2, pair.y0, lp.inner + SW / 2, y_top)
    hwire("Metal1", at(-1, rows[-1]["dum"].outer), at(1, rows[1]["dum"].outer), y_clkb, 0.29)
    hwire("Metal2", at(-1, rows[-1]["in"].inner), at(1, rows[1]["in"].inner), y_tail)
    label("inp", "Metal2", at(-1, d_port), y_gate)
    rect("NWell", at(-1, d_tie + 0.24), y_lp - 0.31, at(1, d_tie + 0.24), y_ntt + 1.24)
    d_edge = d["lp"] + width(A["lp"]) + 0.18
    rect("pSD", at(-1, d_edge), y_lp - 0.3, at(1, d_edge), y_top + 0.3)

    # ----- latch NMOS and reset switches, bottoms in line
    y_reset = y_n + h("rx") + 0.40
    for s, side in SIDES.items():
        lp, pair = rows[s]["lp"], rows[s]["in"]
        ln = Device(side["ln"], s, d["ln"], y_n)
        rx = Device(side["rx"], s, d["rx"], y_n)
        ro = Device(side["ro"], s, d["ro"], y_n)
        rows[s].update(ln=ln, rx=rx, ro=ro)
        # the cross-coupled gates: latch PMOS pad, a Metal1 link down to the NMOS gate's contacts
        d_gate = lp.pad(lp.y0, y_lp_pad, -0.06)
        y_bar, first, last = contact_row(ln, ln.y1, 1, ln.g1 + 0.07, d_gate + 0.07)
        bar_end = max(last + 0.15, d_gate + 0.145)
        box(s, "Metal1", first - 0.15, y_bar - 0.11, bar_end, y_bar + 0.11)
        assert bar_end + 0.18 <= ln.outer - SW / 2, "the latch gate bar meets the output strip"
        assert abs(y_bar - y_ln_bar) < 1e-6
        box(s, "Metal1", d_gate - 0.145, y_bar, d_gate + 0.145, y_lp_pad)
        # the latch output: PMOS and NMOS drains in one line, the reset beside it
        assert abs(lp.outer - ln.outer) < 1e-6
        box(s, "Metal1", lp.outer - SW / 2, ln.y1, lp.outer + SW / 2, lp.y0)
        box(s, "Metal1", ln.outer, y_n + h("ro") / 2 - SW / 2, ro.inner, y_n + h("ro") / 2 + SW / 2)
        # xa: the pair's drain down, in under the row to the reset's drain
        box(s, "Metal1", pair.outer - SW / 2, y_jog, pair.outer + SW / 2, pair.y0)
        hwire("Metal1", at(s, rx.outer), at(s, pair.outer), y_jog)
        rx.strip_to(rx.outer, y_jog)
        # sources to the strip, reset gates on the clkb line
        for dev, strip in ((ln, ln.inner), (rx, rx.inner), (ro, ro.outer)):
            dev.strip_to(strip, vss)
        for dev, shift in ((rx, -SHIFT), (ro, SHIFT)):
            d_pad = dev.pad(dev.y1, y_reset, shift)
            via(at(s, d_pad), y_reset, 1, 2, bottom_pad=False)
        rows[s]["gate"] = d_gate
        rows[s]["reset"] = d_pad
    d_out = rows[-1]["lp"].outer
    d_gate = rows[-1]["gate"]
    for s in (-1, 1):
        via(at(s, d_out), track[s], 1, 2)
        via(at(-s, d_gate), track[s], 1, 2)
        hwire("Metal2", at(s, d_out), at(-s, d_gate), track[s])
    # The extraction couples each track to its nearest neighbour only, so without these vss lines the
    # lower track took 0.22 fF more from the clkb bus below and the threshold moved by 4 mV.
    for y in (track[1] - LEVEL, track[-1] + LEVEL):
        hwire("Metal2", 0.39, 2 * XC - 0.39, y)
        via(0.39, y, 1, 2, bottom_pad=False)
        via(2 * XC - 0.39, y, 1, 2, bottom_pad=False)
    hwire("Metal2", at(-1, rows[-1]["reset"]), at(1, rows[1]["reset"]), y_reset)

    # ----- digital rows: clock inverter on the axis, SR latch, output inverters under the latch outputs
    clk_n = Device("xclk_n", 1, d["xclk_n"], y_dn)
    clk_p = Device("xclk_p", 1, d["xclk_p"], y_dp - DEV["xclk_p"]["w"])
    d_clk = column_gate(clk_n, clk_p, levels[3], -SHIFT)
    label("clk", "Metal1", at(1, d_clk), levels[3], 0.2)
    vwire("Metal1", XC, y_dp, y_dn, SW)
    clk_n.strip_to(clk_n.inner, vss)
    clk_p.strip_to(clk_p.inner, tie_bottom)
    y_clk_via = y_dn + DEV["xclk_n"]["w"] / 2
    via(XC, y_clk_via, 1, 3)
    vwire("Metal3", XC, y_clk_via, y_clkb)
    via(XC, y_reset, 2, 3)
    via(XC, y_clkb, 1, 3, bottom_pad=False)
    cross = {}
    for s, side in SIDES.items():
        n2, n1, bn = (Device(side[r], s, d[r], y_dn) for r in ("n2", "n1", "bn"))
        p2, p1, bp = (Device(side[r], s, d[r], y_dp - DEV[side[r]]["w"]) for r in ("p2", "p1", "bp"))
        # sources
        for dev, strip in ((n2, n2.inner), (bn, bn.outer)):
            dev.strip_to(strip, vss)
        for dev, strip in ((p2, p2.outer), (p1, p1.inner), (bp, bp.outer)):
            dev.strip_to(strip, tie_bottom)
        # NAND: the stack's middle node, the outputs joined over the PMOS row and through the gap
        y_mid = y_dn + min(n1.w, n2.w) / 2
        box(s, "Metal1", n2.outer, y_mid - SW / 2, n1.inner, y_mid + SW / 2)
        y_q = y_dp - min(p1.w, p2.w) / 2
        via(at(s, p2.inner), y_q, 1, 2)
        via(at(s, p1.outer), y_q, 1, 2)
        hwire("Metal2", at(s, p2.inner), at(s, p1.outer), y_q)
        box(s, "Metal1", n1.outer - SW / 2, y_dp, n1.outer + SW / 2, y_dn)
        # output inverter: drains joined in the gap, its output across to the NAND's gate
        box(s, "Metal1", bn.inner - SW / 2, levels[2], bn.inner + SW / 2, y_dn)
        box(s, "Metal1", bp.inner - SW / 2, y_dp, bp.inner + SW / 2, levels[2])
        hwire("Metal1", at(s, bn.inner), at(s, bp.inner), levels[2], SW)
        d_s = column_gate(n1, p1, levels[2], -SHIFT)
        via(at(s, d_s), levels[2], 1, 2, bottom_pad=False)
        via(at(s, bn.inner), levels[2], 1, 2)
        hwire("Metal2", at(s, d_s), at(s, bn.inner), levels[2])
        # latch output down to the inverter's pad
        d_o = column_gate(bn, bp, levels[3], SHIFT)
        assert abs(d_o - d_out) < 1e-6
        via(at(s, d_out), y_n + h("ln") - 0.4, 1, 3)
        vwire("Metal3", at(s, d_out), levels[3], y_n + h("ln") - 0.4)
        via(at(s, d_out), levels[3], 1, 3, bottom_pad=False)
        # the NAND's cross-coupled gate, on its own level on each side
        level = levels[1] if s < 0 else levels[0]
        cross[s] = (column_gate(n2, p2, level, 0.0), level, n1.outer)
    for s in (-1, 1):
        d_gate, level, _ = cross[s]
        d_from = cross[-s][2]
        via(at(-s, d_from), level, 1, 2)
        via(at(s, d_gate), level, 1, 2, bottom_pad=False)
        hwire("Metal2", at(-s, d_from), at(s, d_gate), level)
    label("q", "Metal1", at(1, cross[1][2]), (levels[2] + levels[3]) / 2, 0.2)
    rect("NWell", at(-1, d_tie + 0.24), y_ntb - 0.24, at(1, d_tie + 0.24), y_dp + 0.31)
    tallest = max(DEV[n]["w"] for n in ("xclk_p", A["bp"], A["p1"], A["p2"]))
    d_edge = d["bp"] + width(A["bp"]) + 0.18
    rect("pSD", at(-1, d_edge), y_dp - tallest - 0.3, at(1, d_edge), y_dp + 0.3)

    # ----- the MIM on inn: top plate to the inn line, bottom plate to the ring
    x_mim = x_plate + 0.6
    pcell("cmim", {"w": um(cap["w"]), "l": um(cap["l"])}, x_mim, 0.69)
    x_inn = at(1, d_port)
    via(x_inn, y_gate, 2, 5)
    rect("Metal5", x_inn - 0.5, y_gate - 0.5, x_inn + 0.5, y_gate + 0.5)
    rect("TopVia1", x_inn - 0.21, y_gate - 0.21, x_inn + 0.21, y_gate + 0.21)
    rect("TopMetal1", x_inn - 0.82, y_gate - 0.82, x_mim + 2.0, y_gate + 0.82)
    label("inn", "Metal2", x_inn - 0.8, y_gate)
    rings = [0.39] + ([H - 0.39] if 0.69 + cap["l"] + 0.6 >= H - 0.69 else [])
    x = x_plate + 1.0
    while x < W - 1.0:
        for y in rings:
            via(x, y, 1, 5)
        x += 2.5
    missing = set(DEV) - drawn - {"xcap_inn"}
    assert not missing, f"the floorplan has no place for {sorted(missing)}"
    return W, H



if __name__ == "__main__":
    W, H = build()
    out = draw.write()
    print(f"wrote {os.path.relpath(out, draw.ROOT)}: {W:.2f} x {H:.2f} um = {W * H:.0f} um2")
