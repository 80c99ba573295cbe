"""Layout of the feedback network: Rf and Rg as one row of equal rppd strips, from netlist/feedback.spice."""
import os

import klayout.db as db

from draw import hwire, label, pcell, ptap, read_devices, rect, ring, um, via, vwire
import draw

DEV = read_devices(os.path.join(draw.ROOT, "netlist", "feedback.spice"), "feedback")
draw.begin("feedback")

PITCH = 0.9       # strip to strip; a strip longer than its neighbour needs 0.2 um from its SalBlock to their heads
PAD = (0.13, 0.43)  # the PCell's Metal1 pad, beyond each end of the body
JOG = (0.68, 0.98)  # a link that must pass an end of another strip runs this far out


def chain():
    """The Rf strips from out to inn, and Rg."""
    for name, d in DEV.items():
        assert d["model"] == "rppd", f"{name}: the feedback network is drawn from rppd strips only"
        assert d["b"] == "0", f"{name}: every strip must be straight (b = 0), so that each is one drawn device"
        assert d["nodes"][2] == "vss", f"{name}: the body terminal must be vss"
    assert "xrg" in DEV and DEV["xrg"]["nodes"][:2] == ["inn", "ref"], "Rg (xrg) must run from inn to ref"
    strips = [name for name in DEV if name != "xrg"]
    order, node = [], "out"
    while node != "inn":
        step = [name for name in strips if name not in order and DEV[name]["nodes"][0] == node]
        assert len(step) == 1, f"Rf must be one series chain of strips from out to inn, broken at {node}"
        order.append(step[0])
        node = DEV[step[0]]["nodes"][1]
    assert len(order) == len(strips) >= 2, "every strip but Rg must lie on the chain from out to inn"
    widths = {DEV[name]["w"] for name in DEV}
    assert len(widths) == 1, "Rf and Rg must be strips of one width"
    return order


def strip(position, length, y0):
    """One rppd strip standing at array position; returns its x and the y of its bottom and top pads."""
    x = X0 + position * PITCH
    pcell("rppd", {"w": um(WIDTH), "l": um(length), "b": "0"}, x, y0)
    return x + WIDTH / 2, y0 - sum(PAD) / 2, y0 + length + sum(PAD) / 2


WIDTH = DEV["xrg"]["w"]
X0 = 0.78 + 1.4   # left edge of the first strip, inside the ring


def build():
    order = chain()
    n = len(order)
    half = n // 2
    y0 = 0.78 + 1.6
    # dummy, first half of Rf, Rg, second half of Rf, dummy
    positions = {name: k + 1 if k < half else k + 2 for k, name in enumerate(order)}
    positions["xrg"] = half + 1
    ends = {name: strip(p, DEV[name]["l"], y0) for name, p in positions.items()}
    dummy_l = DEV[order[0]]["l"]
    dummies = [strip(p, dummy_l, y0) for p in (0, n + 2)]
    top = max(e[2] for e in ends.values())
    # the strips' own pSD and EXTBlock would leave slivers between them: one block of each over the row
    x1, x2 = X0 - 0.2, X0 + (n + 2) * PITCH + WIDTH + 0.2
    y1, y2 = y0 - 0.61, top - sum(PAD) / 2 + 0.61
    draw.top.shapes(draw.layout.layer(14, 0)).insert(db.DBox(x1 + 0.02, y1, x2 - 0.02, y2))
    draw.top.shapes(draw.layout.layer(111, 0)).insert(db.DBox(x1, y1, x2, y2))
    W = X0 + (n + 2) * PITCH + WIDTH + 1.4 + 0.78
    H = top + sum(PAD) / 2 + JOG[1] + 0.3 + 0.78

    # vss ring
    ring(W, H)
    label("vss", "Metal1", 0.39, H / 2)
    for x, bottom, upper in dummies:
        vwire("Metal1", x, 0.39, H - 0.39, 0.46)

    # Rf: each strip enters at the end where the last one left; the link past Rg runs outside its pads
    for k, name in enumerate(order[:-1]):
        x, bottom, upper = ends[name]
        x_next = ends[order[k + 1]][0]
        side = 1 if k % 2 == 0 else -1
        y = upper if side > 0 else bottom
        if k == half - 1:
            edge = top if side > 0 else min(e[1] for e in ends.values())
            far = edge + side * (JOG[0] + JOG[1] - sum(PAD)) / 2
            vwire("Metal1", x, y, far, 0.46)
            vwire("Metal1", x_next, y, far, 0.46)
            hwire("Metal1", x, x_next, far)
        else:
            hwire("Metal1", x, x_next, y)

    # inn from the chain's last pad to Rg on Metal2, ref at Rg's other end, out at the chain's first pad
    x_inn, bottom, upper = ends[order[-1]]
    inn_top = (n - 1) % 2 == 0
    y_inn = upper if inn_top else bottom
    x_rg, rg_bottom, rg_top = ends["xrg"]
    y_rg = rg_top if inn_top else rg_bottom
    via(x_inn, y_inn, 1, 2)
    via(x_rg, y_rg, 1, 2)
    hwire("Metal2", x_rg, x_inn, y_inn)
    if abs(y_rg - y_inn) > 1e-6:
        vwire("Metal2", x_rg, y_rg, y_inn)
    label("inn", "Metal2", (x_rg + x_inn) / 2, y_inn)
    label("ref", "Metal1", x_rg, rg_bottom if inn_top else rg_top)
    label("out", "Metal1", ends[order[0]][0], ends[order[0]][1])
    return W, H


if __name__ == "__main__":
    W, H = build()
    out = draw.write()
    print(f"wrote {os.path.relpath(out, draw.ROOT)}: {W:.2f} x {H:.2f} um = {W * H:.0f} um2")
