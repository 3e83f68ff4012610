"""feyn_1: the dual-rail R-CPL Feynman gate (Q = A xor B, Q_N its complement).

Four transmission gates (Thomsen 2012, section 2.3; De Vos's R-CPL Feynman gate)
on one n-strip and one p-strip that share five contact columns:

    column     c0    c1    c2    c3    c4
    net        B     Q     B_N   Q_N   B        (same net on the n and p strip)
    n gates       A_N   A     A_N   A
    p gates       A     A_N   A     A_N

Each column is one vertical li1 strap; B's two columns meet in an li1 lane above
the p-strip.  The gates of the two strips carry opposite signals, so the poly is
cut between the strips and joined by three poly bars that never cross:
A_N by a bar under the n-strip and a bar over the p-strip, tied by a poly riser at
the left edge; A by a bar between the strips.  Only li1 and poly are used inside
the cell; met1 carries the rails alone.
"""
from __future__ import annotations

from drevslice.geom import (Fet, body_pins, box, component, fet, pin, poly_contact,
                            rail_pins, template, xtrack, ytrack)
from drevslice.rules import R, T, cell, full_name, snap

NAME = "feyn_1"


def build():
    row = cell(NAME)
    dev = row["devices"]
    c = component(full_name(NAME))
    W = template(c, row["sites"])
    H = T()["site"]["height"]
    l = dev["nfet"]["l"]
    hl = l / 2
    pw = R("poly_width") / 2
    ps = R("poly_space")
    ec = R("poly_endcap")

    cols = [xtrack(k) for k in range(1, 6)]                 # c0..c4 on site centres
    gates = [snap((a + b) / 2) for a, b in zip(cols, cols[1:])]
    x_riser = xtrack(0)

    # rows of the pins and bars
    y_bot = ytrack(1)                                       # A and A_N contacts, bottom bar
    bar_bot = (y_bot - pw, y_bot + pw)
    # n-strip: its A gates must clear the bottom bar by poly.2 with their endcap
    n_y0 = snap(bar_bot[1] + ps + ec)
    nf = Fet(dev["nfet"]["model"], dev["nfet"]["w"], l, cols, gates, n_y0)
    # middle bar (A): above the A_N endcaps of the n-strip
    mid = (snap(nf.y1 + ec + ps), snap(nf.y1 + ec + ps + R("poly_width")))
    # p-strip: its A_N gates clear the middle bar
    p_y0 = snap(mid[1] + ps + ec)
    pf = Fet(dev["pfet"]["model"], dev["pfet"]["w"], l, cols, gates, p_y0)
    top = (snap(pf.y1 + ec + ps), snap(pf.y1 + ec + ps + R("poly_width")))

    t = T()
    if not (nf.y1 + R("nwell_space_ndiff") <= t["nwell_edge_y"] <= pf.y0 - R("nwell_encl_pdiff")):
        raise ValueError("n-well edge of the template does not fit feyn_1's strips")
    if not (nf.y1 + R("implant_encl_diff") <= t["implant_edge_y"] <= pf.y0 - R("implant_encl_diff")):
        raise ValueError("implant edge of the template does not fit feyn_1's strips")
    if top[1] > H - R("poly_space") / 2:
        raise ValueError("feyn_1 poly does not fit the cell height")

    nspan = fet(c, nf, max_contacts=3)
    pspan = fet(c, pf, max_contacts=1)

    # --- poly: cut gates per strip, then the three bars and the riser
    n_gate_net = ["A_N", "A", "A_N", "A"]
    for g, net in zip(gates, n_gate_net):
        if net == "A_N":   # down to the bottom bar
            box(c, "poly", g - hl, bar_bot[0], g + hl, nf.y0)
        else:              # up to the middle bar
            box(c, "poly", g - hl, nf.y1, g + hl, mid[1])
    for g, net in zip(gates, n_gate_net):
        if net == "A_N":   # the p gate above is A: down to the middle bar
            box(c, "poly", g - hl, mid[0], g + hl, pf.y0)
        else:              # the p gate above is A_N: up to the top bar
            box(c, "poly", g - hl, pf.y1, g + hl, top[1])
    a_n = [g for g, n in zip(gates, n_gate_net) if n == "A_N"]
    a = [g for g, n in zip(gates, n_gate_net) if n == "A"]
    box(c, "poly", x_riser - pw, bar_bot[0], max(a_n) + hl, bar_bot[1])      # bottom bar (A_N)
    box(c, "poly", x_riser - pw, top[0], max(a) + hl, top[1])                # top bar (A_N)
    box(c, "poly", x_riser - pw, bar_bot[0], x_riser + pw, top[1])           # riser (A_N)
    box(c, "poly", min(a_n) - hl, mid[0], max(a) + hl, mid[1])               # middle bar (A)

    # --- gate contacts and pins: A_N under c0, A under c4 (n-gate g3 runs down to it)
    # each poly pad is widened to the gate beside it (same net), leaving no notch
    an_pad = poly_contact(c, cols[0], y_bot)
    pe2 = R("poly_encl_licon_end") + R("licon_size") / 2
    box(c, "poly", cols[0], y_bot - pe2, gates[0] + hl, y_bot + pe2)
    a_pad = poly_contact(c, cols[4], y_bot)
    box(c, "poly", gates[3] - hl, y_bot - pe2, cols[4], y_bot + pe2)
    box(c, "poly", gates[3] - hl, bar_bot[0], gates[3] + hl, nf.y0)
    pin(c, "A_N", "li1", *an_pad)
    pin(c, "A", "li1", *a_pad)

    # --- li1: one strap per column from the n contacts to the p contacts
    h = R("licon_size") / 2
    lane = (snap(pspan[cols[0]][1] + R("li_space")), snap(pspan[cols[0]][1] + R("li_space") + R("li_width")))
    nets = ["B", "Q", "B_N", "Q_N", "B"]
    for x, net in zip(cols, nets):
        y1 = lane[1] if net == "B" else pspan[x][1]
        box(c, "li1", x - h, nspan[x][0], x + h, y1)
    box(c, "li1", cols[0] - h, lane[0], cols[4] + h, lane[1])               # B lane
    for k, net in ((0, "B"), (1, "Q"), (2, "B_N"), (3, "Q_N")):
        x = cols[k]
        pin(c, net, "li1", x - h, nspan[x][0], x + h, pspan[x][1])

    rail_pins(c, W)
    body_pins(c, cols[2])
    return c
