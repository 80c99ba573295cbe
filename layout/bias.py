"""Layout of the bias mirror, drawn with the kit's PCells from the sizes in netlist/bias.spice."""
import os

from draw import Mos, dummy_strap, gate_bus, hwire, label, ntap, ptap, read_devices, rect, ring, strip_to, via, vwire
import draw

DEV = read_devices(os.path.join(draw.ROOT, "netlist", "bias.spice"), "bias")
draw.begin("bias")

NETS = {"xb4": ["iref", "iref", "nref", "vss"], "xb1": ["nref", "nref", "vss", "vss"],
        "xb5": ["vbp", "iref", "nout", "vss"], "xb2": ["nout", "nref", "vss", "vss"],
        "xb3": ["vbp", "vbp", "vdd", "vdd"]}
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
    W = b3.x1 + 0.31 + 1.4 + 0.78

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

    # iref on the cascodes' gate bus
    label("iref", "Metal1", (b4.gates[0][0] + b5.gates[-1][1]) / 2, bus_c, 0.2)

    # xb3: sources up to the n-well tie, drain down to its gate bus
    tie = ntap(b3.x0 - 0.2, b3.x1 + 0.2, top_pmos + 0.6)
    rect("NWell", b3.x0 - 0.44, y_pmos - 0.75, b3.x1 + 0.44, top_pmos + 0.6 + 1.24)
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
    return W, H


if __name__ == "__main__":
    W, H = build()
    out = draw.write()
    print(f"wrote {os.path.relpath(out, draw.ROOT)}: {W:.2f} x {H:.2f} um = {W * H:.0f} um2")
