"""fred_1: the dual-rail R-CPL Fredkin gate (controlled swap: P = C ? B : A,
Q = C ? A : B; P_N, Q_N their complements).

Eight transmission gates in two disjoint rings (Thomsen 2012, section 2.3), each
ring one n-strip and one p-strip sharing five contact columns, as in feyn_1.  The
true ring stands on the left, mirrored; the complement ring on the right, so the
cell is symmetric about its centre track:

    column     a0    a1    a2    a3    a4  |  b0    b1    b2    b3    b4
    net        A     Q     B     P     A   |  A_N   P_N   B_N   Q_N   A_N
    n gates       C     C_N   C     C_N    |     C_N   C     C_N   C
    p gates       C_N   C     C_N   C      |     C     C_N   C     C_N

The three middle columns of each ring (P, B, Q and P_N, B_N, Q_N) lie on site
tracks and are the pins.  The end columns (A, A_N) stand at the contact-to-gate
pitch, closer than a site, with the diffusion reaching licon.5a past their
contacts; each ring's two end columns meet in an li1 lane above the p-strip, and
the outer end column's strap, widened to the edge track, is the pin.

Poly, as in feyn_1, cut between the strips: C_N by one bar under both n-strips
and one bar over both p-strips, tied by a poly riser on the centre track in the
diffusion gap between the rings; C by a bar between the strips in each ring (the
riser splits it in two).  The riser carries the C_N contact and pin between the
strips, below the implant edge.  Each C bar reaches down to a contact under the
outer end of its ring through the outermost n-gate, which is C; the two C contacts
meet in an li1 lane under the n-strips, which is the C pin.  Poly contacts stay in
the nsdm half (licon.9).  Only li1 and poly are used inside the cell; met1 carries
the rails alone.
"""
from __future__ import annotations

from drevslice.geom import (Fet, body_pins, box, component, fet, pin, poly_contact,
                            rail_pins, template, xtrack, ytrack)
from drevslice.rules import R, T, cell, full_name, snap

NAME = "fred_1"


def build():
    row = cell(NAME)
    dev = row["devices"]
    c = component(full_name(NAME))
    sites = row["sites"]
    W = template(c, sites)
    t = T()
    H = t["site"]["height"]
    l = dev["nfet"]["l"]
    hl = l / 2
    pw = R("poly_width") / 2
    ps = R("poly_space")
    ec = R("poly_endcap")
    h = R("licon_size") / 2
    end = R("diff_encl_licon")                      # licon.5a at the end columns
    pitch_end = snap(R("licon_size") + 2 * R("licon_gate_space") + l)   # end column to its neighbour

    # --- columns: the middle three of each ring on site tracks, the cell symmetric
    mid_tracks = (1, 2, 3)
    left_mid = [xtrack(k) for k in mid_tracks]
    right_mid = [snap(W - x) for x in reversed(left_mid)]
    a = [snap(left_mid[0] - pitch_end)] + left_mid + [snap(left_mid[-1] + pitch_end)]
    b = [snap(right_mid[0] - pitch_end)] + right_mid + [snap(right_mid[-1] + pitch_end)]
    ga = [snap((u + v) / 2) for u, v in zip(a, a[1:])]
    gb = [snap((u + v) / 2) for u, v in zip(b, b[1:])]
    x_mid = snap(W / 2)                             # centre track: riser, C_N and C pins
    if abs(x_mid - xtrack(round((x_mid - xtrack(0)) / t["v_tracks"]["pitch"]))) > 1e-6:
        raise ValueError("fred_1 needs an odd number of sites (riser on the centre track)")

    edge_diff = R("diff_space") / 2
    if a[0] - h - end < edge_diff - 1e-9:
        raise ValueError("fred_1 diffusion too close to the cell edge")
    # riser between the rings: poly.4 to both diffusions
    if x_mid - pw - R("poly_diff_space") < a[-1] + h + end - 1e-9 or \
            x_mid + pw + R("poly_diff_space") > b[0] - h - end + 1e-9:
        raise ValueError("no room for the riser between the rings")

    # --- rows of the bars and strips (as feyn_1)
    y_bot = ytrack(1)                               # C contacts and the bottom bar
    bar_bot = (y_bot - pw, y_bot + pw)
    n_y0 = snap(bar_bot[1] + ps + ec)
    nfa = Fet(dev["nfet"]["model"], dev["nfet"]["w"], l, a, ga, n_y0, end)
    nfb = Fet(dev["nfet"]["model"], dev["nfet"]["w"], l, b, gb, n_y0, end)
    mid = (snap(nfa.y1 + ec + ps), snap(nfa.y1 + ec + ps + R("poly_width")))
    p_y0 = snap(mid[1] + ps + ec)
    pfa = Fet(dev["pfet"]["model"], dev["pfet"]["w"], l, a, ga, p_y0, end)
    pfb = Fet(dev["pfet"]["model"], dev["pfet"]["w"], l, b, gb, p_y0, end)
    top = (snap(pfa.y1 + ec + ps), snap(pfa.y1 + ec + ps + R("poly_width")))

    if not (nfa.y1 + R("nwell_space_ndiff") <= t["nwell_edge_y"] <= pfa.y0 - R("nwell_encl_pdiff")):
        raise ValueError("n-well edge of the template does not fit fred_1's strips")
    if not (nfa.y1 + R("implant_encl_diff") <= t["implant_edge_y"] <= pfa.y0 - R("implant_encl_diff")):
        raise ValueError("implant edge of the template does not fit fred_1's strips")
    if top[1] > H - ps / 2:
        raise ValueError("fred_1 poly does not fit the cell height")

    nspan = fet(c, nfa, max_contacts=3) | fet(c, nfb, max_contacts=3)
    pspan = fet(c, pfa, max_contacts=1) | fet(c, pfb, max_contacts=1)

    # --- poly: n-gates C up to their ring's middle bar, C_N down to the bottom bar;
    # the p-gate above each is the other net: C down to the middle bar, C_N up to the top bar
    n_gate_net = {"a": ["C", "C_N", "C", "C_N"], "b": ["C_N", "C", "C_N", "C"]}
    for ring, gates in (("a", ga), ("b", gb)):
        for g, net in zip(gates, n_gate_net[ring]):
            if net == "C":      # n-gate up to the middle bar, p-gate (C_N) up to the top bar
                box(c, "poly", g - hl, nfa.y1, g + hl, mid[1])
                box(c, "poly", g - hl, pfa.y1, g + hl, top[1])
            else:               # n-gate down to the bottom bar, p-gate (C) down to the middle bar
                box(c, "poly", g - hl, bar_bot[0], g + hl, nfa.y0)
                box(c, "poly", g - hl, mid[0], g + hl, pfa.y0)
    # C_N: bottom bar from the first C_N n-gate of ring a to the last of ring b,
    # top bar across both rings, riser on the centre track
    box(c, "poly", ga[1] - hl, bar_bot[0], gb[2] + hl, bar_bot[1])
    box(c, "poly", ga[0] - hl, top[0], gb[3] + hl, top[1])
    box(c, "poly", x_mid - pw, bar_bot[0], x_mid + pw, top[1])
    # C: one middle bar per ring, clear of the riser
    box(c, "poly", ga[0] - hl, mid[0], ga[3] + hl, mid[1])
    box(c, "poly", gb[0] - hl, mid[0], gb[3] + hl, mid[1])
    for bar_end, riser_side in ((ga[3] + hl, x_mid - pw), (x_mid + pw, gb[0] - hl)):
        if riser_side - bar_end < ps - 1e-9:
            raise ValueError("middle bar too close to the riser")

    # --- C contacts under the outermost n-gates (C), which run down from the n-strip
    pad_half = h + R("poly_encl_licon")             # half width of a poly contact's pad
    if (ga[1] - hl) - (ga[0] + pad_half) < ps - 1e-9:
        raise ValueError("C contact too close to the bottom bar")
    c_pads = []
    for g in (ga[0], gb[3]):
        box(c, "poly", g - hl, y_bot, g + hl, nfa.y0)
        c_pads.append(poly_contact(c, g, y_bot))
    # C lane joining the two contacts: the C pin, centred on the centre track
    lane_c = (c_pads[0][0], snap(y_bot - h), c_pads[1][2], snap(y_bot + h))
    pin(c, "C", "li1", *lane_c)

    # --- C_N contact on the riser between the n-strip and the implant edge
    y_cn = ytrack(6)
    if y_cn + h + R("polycon_psdm_space") > t["implant_edge_y"] + 1e-9:
        raise ValueError("C_N contact too close to psdm (licon.9)")
    if y_cn - h - R("polycon_diff_space") < nfa.y1 - 1e-9 and \
            x_mid - h - R("polycon_diff_space") < a[-1] + h + end - 1e-9:
        raise ValueError("C_N contact too close to the n-diffusion (licon.14)")
    cn_pad = poly_contact(c, x_mid, y_cn)
    pin(c, "C_N", "li1", *cn_pad)

    # --- li1: one strap per column; the end columns up to their ring's lane
    ls = R("li_space")
    lane = (snap(pspan[a[1]][1] + ls), snap(pspan[a[1]][1] + ls + R("li_width")))
    if lane[1] > H - (h + ls):                 # a tap's li1 reaches h past the row edge
        raise ValueError("A lane too close to the top edge")
    for cols in (a, b):
        for k, x in enumerate(cols):
            y1 = lane[1] if k in (0, 4) else pspan[x][1]
            box(c, "li1", x - h, nspan[x][0], x + h, y1)
        box(c, "li1", cols[0] - h, lane[0], cols[4] + h, lane[1])
    for net, x in (("Q", a[1]), ("B", a[2]), ("P", a[3]),
                   ("P_N", b[1]), ("B_N", b[2]), ("Q_N", b[3])):
        pin(c, net, "li1", x - h, nspan[x][0], x + h, pspan[x][1])
    # A and A_N pins: the outer end straps, widened to the edge tracks
    for net, x, tr in (("A", a[0], xtrack(0)), ("A_N", b[4], xtrack(sites - 1))):
        x0, x1 = snap(tr - h), snap(tr + h)
        if min(x0, x - h) < ls / 2 - 1e-9 or max(x1, x + h) > W - ls / 2 + 1e-9:
            raise ValueError(f"{net} strap too close to the cell edge")
        box(c, "li1", min(x0, x - h), nspan[x][0], max(x1, x + h), lane[1])
        pin(c, net, "li1", x0, nspan[x][0], x1, lane[1])

    rail_pins(c, W)
    body_pins(c, x_mid)
    return c
