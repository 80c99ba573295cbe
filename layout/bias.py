"""Layout of the bias mirror, drawn with the kit's PCells from the sizes in netlist/bias.spice."""
import os

from draw import Mos, dummy_strap, gate_bus, hwire, label, ntap, ptap, read_devices, rect, ring, snap, strip_to, via, vwire
import draw

DEV = read_devices(os.path.join(draw.ROOT, "netlist", "bias.spice"), "bias")
draw.begin("bias")

NETS = {"xb4": ["irefi", "irefi", "nref", "vss"], "xb1": ["nref", "nref", "vss", "vss"],
        "xb5": ["vbp", "irefi", "nout", "vss"], "xb2": ["nout", "nref", "vss", "vss"],
        "xb3": ["vbp", "vbp", "vdd", "vdd"],
        "xpd_p": ["pdn", "pd", "vdd", "vdd"], "xpd_n": ["pdn", "pd", "vss", "vss"],
        "xsw": ["irefi", "pd", "iref", "vdd"], "xpu": ["vbp", "pdn", "vdd", "vdd"]}
GAP = 0.8         # between separate actives in a row
VSS_LO = 0.39     # centre of the bottom ring's Metal1


def check():
    assert sorted(DEV) == sorted(NETS), f"the floorplan draws exactly {', '.join(NETS)}, the netlist has {', '.join(DEV)}"
    for name, nets in NETS.items():
        assert DEV[name]["nodes"] == nets, f"{name}: the floorplan is drawn for nets {' '.join(nets)}"
    for a, b in (("xb1", "xb2"), ("xb4", "xb5")):
        size = lambda d: (DEV[d]["w"], DEV[d]["l"], DEV[d]["ng"])
        assert size(a) == size(b), f"{a} and {b} are drawn as a matched pair and need the same w, l and ng"
    assert DEV["xb1"]["l"] == DEV["xb4"]["l"], "the cascode row stands on the mirror row's finger pitch: one l for both"
    for name in ("xpd_p", "xpd_n", "xsw", "xpu"):
        assert DEV[name]["ng"] == 1, f"{name}: the power-down devices are drawn as single fingers"


def finger_owner(k):
    """A BB AA BB .. : fingers that share a drain strip belong to one device; the strips between pairs are vss."""
    return "A" if k == 0 else "AB"[(k - 1) // 2 % 2 == 0]


def mirror_row(x0, y0):
    """xb1 (A) and xb2 (B) interdigitated in one active with a dummy at each end.
    Returns the row and its dummies; drains on even strips, vss on odd ones."""
    d = DEV["xb1"]
    ng, wf = d["ng"], d["w"] / d["ng"]
    left = Mos("nmos", wf, d["l"], 1, x0, y0)
    row = Mos("nmos", 2 * d["w"], d["l"], 2 * ng, left.x1 + GAP, y0)
    right = Mos("nmos", wf, d["l"], 1, row.x1 + GAP, y0)
    owners = [finger_owner(k) for k in range(2 * ng)]
    assert owners.count("A") == owners.count("B") == ng
    drains = {"A": [], "B": []}
    for j, s in enumerate(row.strips):
        if j % 2:
            strip_to(row, s, VSS_LO)
        else:
            drains[owners[min(j, 2 * ng - 1)]].append(s)
    for dummy in (left, right):
        dummy_strap(dummy, -1, VSS_LO)
    bus = gate_bus(row, 1, drains["A"])
    for s in drains["A"]:                      # xb1 is the diode
        strip_to(row, s, bus + 0.11)
    return row, (left, right), bus, drains


def cascode_row(x0, y0, top_tie):
    """xb4 and xb5, each its own active (sources even strips, drains odd), a dummy at each end tied up to top_tie."""
    d = DEV["xb4"]
    wf = d["w"] / d["ng"]
    left = Mos("nmos", wf, d["l"], 1, x0, y0)
    b4 = Mos("nmos", d["w"], d["l"], d["ng"], left.x1 + GAP, y0)
    b5 = Mos("nmos", d["w"], d["l"], d["ng"], b4.x1 + GAP, y0)
    right = Mos("nmos", wf, d["l"], 1, b5.x1 + GAP, y0)
    for dummy in (left, right):
        dummy_strap(dummy, 1, top_tie)
    bus = gate_bus(b4, 1, b4.strips[1::2])
    gate_bus(b5, 1)
    rect("Metal1", b4.gates[0][0], bus - 0.11, b5.gates[-1][1], bus + 0.11)
    for s in b4.strips[1::2]:                  # xb4 is the diode that sets the cascodes' gate
        strip_to(b4, s, bus + 0.11)
    return b4, b5, (left, right), bus


def build():
    check()
    x0, y_mirror = 2.2, 1.9
    d1, d4, d3 = DEV["xb1"], DEV["xb4"], DEV["xb3"]
    y_cascode = y_mirror + d1["w"] / d1["ng"] + 1.6
    top_cascode = y_cascode + d4["w"] / d4["ng"]
    # the PMOS diode to the right, its n-well tie above it and its gate bus below
    y_pmos = y_mirror + 0.6
    top_pmos = y_pmos + d3["w"] / d3["ng"]
    H = max(top_cascode + 0.44 + 1.0, top_pmos + 0.6 + 1.0 + 0.24 + 1.0) + 0.78

    row, mirror_dummies, bus_m, drains = mirror_row(x0, y_mirror)
    b4, b5, cascode_dummies, bus_c = cascode_row(x0, y_cascode, H - VSS_LO)
    x_pmos = max(mirror_dummies[1].x1, cascode_dummies[1].x1) + 2.4
    b3 = Mos("pmos", d3["w"], d3["l"], d3["ng"], x_pmos, y_pmos)
    # power-down row beside xb3, bottoms aligned: pull-up, inverter and reference switch in the
    # well, the inverter's NMOS outside it
    pu = Mos("pmos", DEV["xpu"]["w"], DEV["xpu"]["l"], 1, b3.x1 + 1.2, y_pmos)
    pdp = Mos("pmos", DEV["xpd_p"]["w"], DEV["xpd_p"]["l"], 1, pu.x1 + 1.4, y_pmos)
    sw = Mos("pmos", DEV["xsw"]["w"], DEV["xsw"]["l"], 1, pdp.x1 + 1.4, y_pmos)
    well_right = sw.x1 + 0.44
    pdn = Mos("nmos", DEV["xpd_n"]["w"], DEV["xpd_n"]["l"], 1, well_right + 1.2, y_pmos)
    W = pdn.x1 + 0.31 + 1.4 + 0.78

    # vss ring
    ring(W, H)
    label("vss", "Metal1", 0.39, H / 2)

    # nref: xb4's sources down onto the mirror's gate bus
    sources4 = b4.strips[0::2]
    for s in sources4:
        strip_to(b4, s, bus_m - 0.11)
    rect("Metal1", min(sources4) - 0.13, bus_m - 0.11, max(sources4 + [row.gates[0][0]]), bus_m + 0.11)

    # nout: xb2's drains up to xb5's sources on Metal2
    y_low = y_mirror + 0.3 * (d1["w"] / d1["ng"])
    y_high = y_cascode + 0.3 * (d4["w"] / d4["ng"])
    y_jog = (bus_m + y_cascode) / 2 + 0.1
    for s in drains["B"]:
        via(s, y_low, 1, 2)
    sources5 = b5.strips[0::2]
    for s in sources5:
        via(s, y_high, 1, 2)
    x_nout = drains["B"][-1]
    hwire("Metal2", min(drains["B"]), max(drains["B"]), y_low)
    hwire("Metal2", min(sources5), max(sources5), y_high)
    vwire("Metal2", x_nout, y_low, y_jog)
    hwire("Metal2", x_nout, sources5[0], y_jog)
    vwire("Metal2", sources5[0], y_jog, y_high)

    # xb3: sources up to the n-well tie, drain down to its gate bus
    tie = ntap(b3.x0 - 0.2, well_right - 0.24, top_pmos + 0.6)
    rect("NWell", b3.x0 - 0.44, y_pmos - 0.75, well_right, top_pmos + 0.6 + 1.24)
    for s in b3.strips[0::2]:
        strip_to(b3, s, tie)
    bus_p = gate_bus(b3, -1, b3.strips[1::2])
    for s in b3.strips[1::2]:
        strip_to(b3, s, bus_p - 0.11)
    label("vdd", "Metal1", (b3.x0 + b3.x1) / 2, tie)

    # vbp: xb5's drains across to xb3's drain on Metal2
    low, high = max(y_high + 0.6, y_pmos + 0.3), min(top_cascode, top_pmos) - 0.3
    assert low <= high, "xb3 and the cascodes must overlap in height for the vbp run"
    y_vbp = (low + high) / 2
    drains5 = b5.strips[1::2]
    drains3 = b3.strips[1::2]
    for s in drains5 + drains3:
        via(s, y_vbp, 1, 2)
    hwire("Metal2", min(drains5), max(drains3), y_vbp)
    label("vbp", "Metal2", (cascode_dummies[1].x1 + b3.x0) / 2, y_vbp)

    # power-down row: sources of the pull-up and the inverter up to the tie, gates below
    for dev in (pu, pdp):
        strip_to(dev, dev.strips[0], tie)
    bus_pu = gate_bus(pu, -1)
    bus_pd = gate_bus(pdp, -1)
    gate_bus(sw, -1)
    gate_bus(pdn, -1)

    # vbp on to the pull-up's drain
    strip_to(pu, pu.strips[1], y_vbp)
    via(pu.strips[1], y_vbp, 1, 2)
    hwire("Metal2", max(drains3), pu.strips[1], y_vbp)

    # pd: one Metal1 line under the inverter, the switch and the NMOS
    rect("Metal1", pdp.gates[0][0], bus_pd - 0.11, pdn.gates[0][1], bus_pd + 0.11)
    label("pd", "Metal1", (well_right + pdn.x0) / 2, bus_pd, 0.2)

    # pdn: the inverter's drains and the pull-up's gate on Metal2 above the gate lines
    y_pdn = y_pmos + 2.0
    x_pu_gate = snap(sum(pu.gates[0]) / 2)
    rect("Metal1", x_pu_gate - 0.3, bus_pu - 0.11, x_pu_gate + 0.3, bus_pu + 0.11)
    via(x_pu_gate, bus_pu, 1, 2)
    vwire("Metal2", x_pu_gate, bus_pu, y_pdn)
    for dev, strip in ((pdp, pdp.strips[1]), (pdn, pdn.strips[0])):
        y_mid = y_pmos + (dev.y1 - dev.y0) / 2
        via(strip, y_mid, 1, 2)
        vwire("Metal2", strip, y_mid, y_pdn)
    hwire("Metal2", x_pu_gate, pdn.strips[0], y_pdn)

    # the NMOS's source over Metal2 down to the ring
    y_mid = y_pmos + (pdn.y1 - pdn.y0) / 2
    x_down = snap(pdn.strips[1] + 0.8)
    via(pdn.strips[1], y_mid, 1, 2)
    hwire("Metal2", pdn.strips[1], x_down, y_mid)
    vwire("Metal2", x_down, VSS_LO, y_mid)
    via(x_down, VSS_LO, 1, 2)

    # iref at the switch's source
    y_ref = y_pmos + DEV["xsw"]["w"] * 0.25
    via(sw.strips[1], y_ref, 1, 3)
    rect("Metal3", sw.strips[1] - 0.2, y_ref - 0.3, sw.strips[1] + 0.2, y_ref + 0.3)
    label("iref", "Metal3", sw.strips[1], y_ref)

    # irefi from its drain over the block on Metal3 to the cascodes' gate bus
    y_in = y_pmos + DEV["xsw"]["w"] * 0.75
    via(sw.strips[0], y_in, 1, 3)
    x_bus = snap((b4.gates[0][0] + b5.gates[-1][1]) / 2)
    vwire("Metal3", sw.strips[0], y_in, bus_c)
    hwire("Metal3", x_bus, sw.strips[0], bus_c)
    via(x_bus, bus_c, 1, 3, bottom_pad=False)
    return W, H


if __name__ == "__main__":
    W, H = build()
    out = draw.write()
    print(f"wrote {os.path.relpath(out, draw.ROOT)}: {W:.2f} x {H:.2f} um = {W * H:.0f} um2")
