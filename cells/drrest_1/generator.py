"""drrest_1: the dual-rail level restorer (X = not A_N, X_N = not A: two static
inverters driven from VPWR and VGND).

One n-strip and one p-strip share three contact columns; the middle column is the
sources (VGND on the n-strip, VPWR on the p-strip), the outer columns the drains:

    column     c0    c1            c2
    net        X     VGND / VPWR   X_N
    gates         A_N           A          (on the site tracks 1 and 2)

The columns stand half way between the site tracks, so each gate runs straight
from the n-strip to the p-strip on a track and carries its poly contact between
the strips: A's contact lower, A_N's higher, so that the two poly pads, which are
closer than a poly space sideways, stand a poly space (and an npc space) apart in y.
Each drain column's strap leaves its strip, steps outwards to the edge track (track
0 for X, the last track for X_N) past the contact pads, and steps back to the other
strip; the strap on the edge track is the pin.  The source column reaches its rail
in li1, which runs under each rail across the cell with an mcon on every site
centre, so that rail contacts of neighbouring rows coincide or stand a site apart.  Poly
contacts stay in the nsdm half (licon.9).  Only li1 and poly are used inside the
cell; met1 carries the rails alone.
"""
from __future__ import annotations

from drevslice.geom import (Fet, body_pins, box, component, fet, licon_stack, mcon, pin,
                            poly_contact, rail_pins, template, xtrack, ytrack)
from drevslice.rules import R, T, cell, full_name, rules, snap

NAME = "drrest_1"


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
    h = R("licon_size") / 2
    ls, lw = R("li_space"), R("li_width")
    ec = R("poly_endcap")
    eps = 1e-9

    # --- columns half way between tracks 0..3, gates on tracks 1 and 2, pins on 0 and 3
    if sites != 4:
        raise ValueError(f"drrest_1 is drawn on 4 sites, the rule table says {sites}")
    tr = [xtrack(k) for k in range(sites)]
    cols = [snap((a + b) / 2) for a, b in zip(tr, tr[1:])]
    gates = [tr[1], tr[2]]
    if (gates[0] - hl) - (cols[0] + h) < R("licon_gate_space") - eps:
        raise ValueError("drrest_1 contact column too close to its gate (licon.11)")

    # --- p-strip right above the n-well edge; its contacts fix the li1 above the gap
    p_y0 = snap(t["nwell_edge_y"] + R("nwell_encl_pdiff"))
    pf = Fet(dev["pfet"]["model"], dev["pfet"]["w"], l, cols, gates, p_y0)
    if pf.y0 - R("implant_encl_diff") < t["implant_edge_y"] - eps:
        raise ValueError("implant edge of the template does not fit drrest_1's p-strip")
    if pf.y1 + ec > H - R("poly_space") / 2 + eps:
        raise ValueError("drrest_1 poly does not fit the cell height")
    p_ys = licon_stack(3, pf.y0, pf.y1)
    p_li0 = snap(p_ys[0] - h - R("li_encl_licon_end"))        # bottom of the p columns' li1

    # --- poly contacts between the strips, on horizontal tracks, in the nsdm half:
    # A_N's on the highest track whose li1 pad clears the p columns' li1 (li.3) and
    # whose contact clears psdm (licon.9); A's a poly space and an npc space lower
    pe2 = R("poly_encl_licon_end")
    pad_hh = max(h + R("li_encl_licon_end"), R("li_area") / lw / 2 + 0.005)  # as poly_contact
    ok = [k for k in range(t["h_tracks"]["count"])
          if ytrack(k) + pad_hh <= p_li0 - ls + eps
          and ytrack(k) + h + R("polycon_psdm_space") <= t["implant_edge_y"] + eps]
    if not ok:
        raise ValueError("no track for drrest_1's A_N contact below the p-strip")
    y_an = ytrack(max(ok))
    gap = max(2 * (h + pe2) + R("poly_space"), 2 * (h + R("npc_encl_licon")) + R("npc_space"))
    ok = [k for k in range(t["h_tracks"]["count"]) if ytrack(k) <= y_an - gap + eps]
    if not ok:
        raise ValueError("no track for drrest_1's A contact")
    y_a = ytrack(max(ok))

    # --- n-strip: as high as its li1 (li.3 to A's pad) and diffusion (licon.14) allow
    n_w = dev["nfet"]["w"]
    top_li = snap(y_a - pad_hh - ls)            # highest top of the n columns' li1
    top_diff = snap(y_a - h - R("polycon_diff_space"))
    grid = float(rules()["grid"])
    n_y1 = top_diff                             # lowered grid step by grid step until li.3 holds
    while licon_stack(3, snap(n_y1 - n_w), n_y1)[-1] + h + R("li_encl_licon_end") > top_li + eps:
        n_y1 = snap(n_y1 - grid)
    nf = Fet(dev["nfet"]["model"], n_w, l, cols, gates, snap(n_y1 - n_w))
    if nf.y1 + R("nwell_space_ndiff") > t["nwell_edge_y"] + eps:
        raise ValueError("n-well edge of the template does not fit drrest_1's n-strip")
    if nf.y1 + R("implant_encl_diff") > t["implant_edge_y"] + eps:
        raise ValueError("implant edge of the template does not fit drrest_1's n-strip")

    nspan = fet(c, nf, max_contacts=3)
    pspan = fet(c, pf, max_contacts=3)

    # the n columns' li1 bottom stays clear of a neighbour row's li1 that reaches h
    # past the shared edge (a tap's rail contact)
    if min(a for a, _ in nspan.values()) < h + ls - eps:
        raise ValueError("drrest_1 n-strip li1 too close to the bottom edge")

    # --- poly: each gate straight from the n-strip's endcap to the p-strip's endcap
    for g in gates:
        box(c, "poly", g - hl, nf.y0 - ec, g + hl, pf.y1 + ec)
    an_pad = poly_contact(c, gates[0], y_an)
    a_pad = poly_contact(c, gates[1], y_a)
    pad_half = h + R("poly_encl_licon")          # half width of a poly contact's pad
    if (gates[1] - hl) - (gates[0] + pad_half) < R("poly_space") - eps:
        raise ValueError("drrest_1 poly contact too close to the other gate (poly.2)")
    pin(c, "A_N", "li1", *an_pad)
    pin(c, "A", "li1", *a_pad)

    # --- sources: the middle column down to VGND and up to VPWR.  Under each rail an
    # li1 strip across the cell (h from each edge, as the tap's li1) holds an mcon on
    # every site centre: a neighbouring row's rail contacts (the tap's, this cell's
    # mirrored) stand on site centres too, so two mcons of a shared rail either
    # coincide or stand a site apart (mcon.2), and the li1 strips overlap.
    xm = cols[1]
    box(c, "li1", xm - h, -h, xm + h, nspan[xm][1])
    box(c, "li1", xm - h, pspan[xm][0], xm + h, H + h)
    for y in (0, H):
        box(c, "li1", h, y - h, W - h, y + h)
        for x in tr:
            mcon(c, x, y)

    # --- drains: each outer column's strap steps to its edge track between the strips
    for net, x, xt, pad in (("X", cols[0], tr[0], an_pad), ("X_N", cols[2], tr[-1], a_pad)):
        lo = snap(nspan[x][1] - lw)              # step off the n column's li1 top
        hi = snap(pspan[x][0] + lw)              # step onto the p column's li1 bottom
        box(c, "li1", x - h, nspan[x][0], x + h, nspan[x][1])
        box(c, "li1", x - h, pspan[x][0], x + h, pspan[x][1])
        box(c, "li1", min(x, xt) - h, lo, max(x, xt) + h, nspan[x][1])
        box(c, "li1", min(x, xt) - h, pspan[x][0], max(x, xt) + h, hi)
        if xt - h < ls / 2 - eps or xt + h > W - ls / 2 + eps:
            raise ValueError(f"drrest_1 {net} strap too close to the cell edge")
        pin(c, net, "li1", xt - h, lo, xt + h, hi)

    # the pads stand clear of the drain straps and of each other's columns
    for pad in (an_pad, a_pad):
        if pad[1] < max(s[1] for s in nspan.values()) + ls - eps or pad[3] > p_li0 - ls + eps:
            raise ValueError("drrest_1 poly contact pad too close to a column's li1")

    rail_pins(c, W)
    body_pins(c, xm)
    return c
