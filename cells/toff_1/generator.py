"""toff_1: the dual-rail R-CPL Toffoli gate (R = C xor (A and B), R_N its complement).

Eight transmission gates, sixteen transistors, one ring (Thomsen 2012, section 2.3):
the devices of cells/toff_1/schematic.yaml as they stand.  The n-devices and the
p-devices each stand on two diffusion strips (trails) of five contact columns, and
every gate is one straight poly stripe through the n-strip and the p-strip above it,
so the n and p columns under one stripe hold different nets:

    column     c0   c1   c2   c3   c4   |  c5   c6   c7   c8   c9
    n-strip    R    I1   C_N  R_N  C_N  |  C    R    C    I2   R_N
    p-strip    R    C    R    I1   C_N  |  C    I2   R_N  C_N  R_N
    stripes       A    B    A_N  B_N    |    B_N  A_N  B    A

(n: R-I1 on A, I1-C_N on B, C_N-R_N on A_N and B_N; C-R on B_N and A_N, C-I2 on B,
I2-R_N on A.  p: R-C on A and B, R-I1 on A_N, I1-C_N on B_N; C-I2 on B_N, I2-R_N on
A_N, R_N-C_N on B and A.)  The stripes nest: A at both ends, then B, A_N and B_N
beside the diffusion gap between the trails.

Poly: A by a bar above the p-strip; B by a bar at the bottom edge and A_N by a bar
between it and the n-strip, each clear of the other stripes' endcaps; B_N by a bar
in the gap between the strips, across the trail gap.  Poly contacts lie in the nsdm
half (licon.9): A on the first stripe, run down below the n-strip at the left edge;
B on its first stripe, below the n-strip beside it; A_N and B_N in the diffusion gap
between the trails on the centre track, A_N on a riser up from its bar, B_N on a
riser down from its bar.  These four li1 pads are the A, B, A_N and B_N pins.

li1: three columns hold one net on both strips and are straps from the n contacts
to the p contacts: c0 (R), c4 (C_N) and c9 (R_N); with the n column of c5 (C) they
are the R, C_N, R_N and C pins.  The other connections run in horizontal lanes: two
under the n-strip (R_N from c3 to c9; C from c5 to c7), three between the strips
(C_N c2-c4, I1 c1-c3, R c0-c2 on the left; R from c6 to the trail gap, C c7-c5, I2
c8-c6 on the right) and two over the p-strip (R from c2 to the trail gap, R_N c7-c9;
C c1-c5), with one vertical li1 wire up the trail gap (R, from its lane between the
strips to its lane over the p-strip).  C_N reaches the p column of c8 through a met1
bridge over the p-strip from the c4 strap (two mcons); met1 holds nothing else but
the rails.  The n columns carry three contacts, two where another net's lane passes
over them (c3, c5); the p columns one.
"""
from __future__ import annotations

from drevslice.geom import (body_pins, box, component, licon, mcon, pin, rail_pins,
                            template, xtrack, ytrack)
from drevslice.rules import R, T, cell, full_name, snap

NAME = "toff_1"

# nets of the gate stripes, left to right (the columns' nets: the table above)
GATES = ["A", "B", "A_N", "B_N", "B_N", "A_N", "B", "A"]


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
    pw = R("poly_width")
    ps = R("poly_space")
    ec = R("poly_endcap")
    pds = R("poly_diff_space")
    s = R("licon_size")
    h = s / 2
    ls = R("li_space")
    lw = R("li_width")
    lp = snap(lw + ls)                               # li1 lane pitch
    le = R("li_encl_licon_end")
    pe, pe2 = R("poly_encl_licon"), R("poly_encl_licon_end")
    end = R("diff_encl_licon")
    edge_li = snap(h + ls)                           # a tap's li1 reaches h past the row edge

    # ------------------------------------------------------------------ columns
    pitch_end = snap(s + 2 * R("licon_gate_space") + l)   # end column to its neighbour
    if sites != 11:
        raise ValueError(f"tech/rules.yaml: cells.{NAME}.sites is {sites}, expected 11 "
                         "(two trails of five columns and a centre gap)")
    mid1 = [xtrack(k) for k in (1, 2, 3, 4)]
    mid2 = [xtrack(k) for k in (6, 7, 8, 9)]
    cols = [snap(mid1[0] - pitch_end)] + mid1 + mid2 + [snap(mid2[-1] + pitch_end)]
    trail1, trail2 = cols[:5], cols[5:]
    gates = ([snap((u + v) / 2) for u, v in zip(trail1, trail1[1:])]
             + [snap((u + v) / 2) for u, v in zip(trail2, trail2[1:])])
    x_gap = xtrack(5)                                # centre track, in the trail gap
    d1 = (snap(trail1[0] - h - end), snap(trail1[-1] + h + end))   # diffusion x spans
    d2 = (snap(trail2[0] - h - end), snap(trail2[-1] + h + end))
    if d1[0] < R("diff_space") / 2 - 1e-9 or d2[1] > W - R("diff_space") / 2 + 1e-9:
        raise ValueError("toff_1 diffusion too close to the cell edge")

    # ------------------------------------------------------------------ li1 rows
    b1 = snap(edge_li)                               # lane under the n-strip (R_N)
    b2 = snap(b1 + lp)                               # lane under the n-strip (C)
    n_li0 = snap(b2 + lw + ls)                       # bottom of the n contacts' li1
    n_lic = [snap(n_li0 + le + h + k * (s + R("licon_space"))) for k in range(3)]
    n_li1_two = snap(n_lic[1] + h + le)              # top of li1 over two contacts
    n_li1_three = snap(n_lic[2] + h + le)            # ... over three
    y_an, y_bn = ytrack(2), ytrack(4)                # A_N and B_N pins, in the trail gap
    m1 = snap(max(n_li1_two, y_bn + h) + ls)         # lanes between the strips
    m2 = snap(m1 + lp)
    m3 = snap(m2 + lp)
    p_li0 = snap(m3 + lw + ls)                       # p contacts' li1
    p_lic = snap(p_li0 + le + h)
    p_li1 = snap(p_lic + h + le)
    t1 = snap(p_li1 + ls)                            # lanes over the p-strip
    t2 = snap(t1 + lp)
    if t2 + lw > H - edge_li + 1e-9:
        raise ValueError("toff_1 li1 lanes do not fit the cell height")

    # ------------------------------------------------------------------ poly rows, strips
    bar_y = snap(ps / 2)                             # B bar at the bottom edge
    bar_b = (bar_y, snap(bar_y + pw))
    bar_an = (snap(bar_b[1] + ps), snap(bar_b[1] + ps + pw))      # A_N bar above it
    n_y0 = snap(bar_an[1] + ps + ec)                 # the B_N endcaps clear the A_N bar
    if n_y0 > n_lic[0] - h - end + 1e-9:
        raise ValueError("n contacts do not fit the n-strip")
    n_y1 = snap(n_y0 + dev["nfet"]["w"])
    if n_lic[2] + h + end > n_y1 + 1e-9:
        raise ValueError("third n contact outside the n-strip")
    p_y0 = snap(max(t["nwell_edge_y"] + R("nwell_encl_pdiff"),
                    t["implant_edge_y"] + R("implant_encl_diff"),
                    p_lic + h + end - dev["pfet"]["w"]))
    p_y1 = snap(p_y0 + dev["pfet"]["w"])
    if not (p_y0 <= p_lic - h - end + 1e-9 and p_lic + h + end <= p_y1 + 1e-9):
        raise ValueError("p contact outside the p-strip")
    if n_y1 + R("nwell_space_ndiff") > t["nwell_edge_y"] + 1e-9:
        raise ValueError("n-well edge of the template does not fit toff_1's n-strip")
    if n_y1 + R("implant_encl_diff") > t["implant_edge_y"] + 1e-9:
        raise ValueError("implant edge of the template does not fit toff_1's n-strip")
    bar_bn = (snap(n_y1 + pds), snap(n_y1 + pds + pw))            # B_N bar between the strips
    if bar_bn[1] + pds > p_y0 + 1e-9:
        raise ValueError("no room for the B_N bar between the strips")
    bar_a = (snap(p_y1 + ec + ps), snap(p_y1 + ec + ps + pw))     # A bar over the p-strip
    if bar_a[1] > H - ps / 2 + 1e-9:
        raise ValueError("toff_1 poly does not fit the cell height")

    # ------------------------------------------------------------------ diffusion, contacts
    for x0, x1 in (d1, d2):
        box(c, "diff", x0, n_y0, x1, n_y1)
        box(c, "diff", x0, p_y0, x1, p_y1)
    # n columns: three contacts where the column's own li1 rises to the lanes between
    # the strips, two where another net's lane passes over it
    n_top = {}
    for k, x in enumerate(cols):
        three = k not in (3, 5)
        for y in n_lic[:3 if three else 2]:
            licon(c, x, y)
        n_top[k] = n_li1_three if three else n_li1_two
        box(c, "li1", x - h, n_li0, x + h, n_top[k])
    for x in cols:
        licon(c, x, p_lic)
        box(c, "li1", x - h, p_li0, x + h, p_li1)

    # ------------------------------------------------------------------ poly
    net_gates: dict[str, list[float]] = {}
    for g, net in zip(gates, GATES):
        net_gates.setdefault(net, []).append(g)
    top_end = snap(p_y1 + ec)                        # endcap over the p-strip
    bot_end = snap(n_y0 - ec)                        # endcap under the n-strip
    ga, gb, gan, gbn = (net_gates[k] for k in ("A", "B", "A_N", "B_N"))
    # A: stripes up to the A bar; the first one down to its contact at the left edge
    y_ab = ytrack(1)                                 # A and B contacts and pins
    box(c, "poly", ga[0] - hl, y_ab, ga[0] + hl, bar_a[1])
    box(c, "poly", ga[1] - hl, bot_end, ga[1] + hl, bar_a[1])
    box(c, "poly", ga[0] - hl, bar_a[0], ga[1] + hl, bar_a[1])
    # B: stripes down to the B bar at the bottom edge
    for g in gb:
        box(c, "poly", g - hl, bar_b[0], g + hl, top_end)
    box(c, "poly", gb[0] - hl, bar_b[0], gb[1] + hl, bar_b[1])
    # A_N: stripes down to the A_N bar, a riser up to its contact in the trail gap
    for g in gan:
        box(c, "poly", g - hl, bar_an[0], g + hl, top_end)
    box(c, "poly", gan[0] - hl, bar_an[0], gan[1] + hl, bar_an[1])
    box(c, "poly", x_gap - hl, bar_an[0], x_gap + hl, y_an)
    # B_N: stripes joined by a bar between the strips, a riser down to its contact
    for g in gbn:
        box(c, "poly", g - hl, bot_end, g + hl, top_end)
    box(c, "poly", gbn[0] - hl, bar_bn[0], gbn[1] + hl, bar_bn[1])
    box(c, "poly", x_gap - hl, y_bn, x_gap + hl, bar_bn[1])
    # clearances the rows above do not guarantee by construction
    if gb[0] - hl - (ga[0] + hl) < ps - 1e-9:
        raise ValueError("A and B stripes too close")
    if gbn[0] - hl - (gan[0] + hl) < ps - 1e-9:
        raise ValueError("B_N bar too close to the A_N stripes")

    # --- poly contacts with their li1 pads and npc
    def pcontact(x, y, horizontal):
        """licon on poly at (x, y); the 0.08 poly and li1 enclosure runs along x when
        `horizontal`, else along y.  Returns the li1 pad."""
        licon(c, x, y)
        if horizontal:
            box(c, "poly", x - h - pe2, y - h - pe, x + h + pe2, y + h + pe)
            pad = (snap(x - h - le), snap(y - h), snap(x + h + le), snap(y + h))
        else:
            box(c, "poly", x - h - pe, y - h - pe2, x + h + pe, y + h + pe2)
            pad = (snap(x - h), snap(y - h - le), snap(x + h), snap(y + h + le))
        box(c, "li1", *pad)
        return pad

    npc = R("npc_encl_licon")
    # A: left of its first stripe, its npc npc_space/2 from the cell edge
    x_a = snap(R("npc_space") / 2 + npc + h)
    if x_a + h + pe2 < ga[0] - hl - 1e-9:
        raise ValueError("A contact pad does not reach its stripe")
    pcontact(x_a, y_ab, horizontal=True)
    # B: on its first stripe, under the n-strip
    x_b = gb[0]
    pad_b = pcontact(x_b, y_ab, horizontal=False)
    if y_ab + h + R("polycon_diff_space") > n_y0 + 1e-9:
        raise ValueError("A and B contacts too close to the n-strip (licon.14)")
    if (gan[0] - hl) - (x_b + h + pe) < ps - 1e-9:
        raise ValueError("B contact pad too close to the A_N stripe")
    box(c, "npc", x_a - h - npc, y_ab - h - npc, x_b + h + npc, y_ab + h + npc)
    # A_N and B_N: in the trail gap on the centre track
    for y in (y_an, y_bn):
        pcontact(x_gap, y, horizontal=True)
        box(c, "npc", x_gap - h - npc, y - h - npc, x_gap + h + npc, y + h + npc)
    # the A_N pad widened down to its bar and the B pad down to its bar (no notch)
    box(c, "poly", x_gap - h - pe2, bar_an[0], x_gap + h + pe2, y_an)
    box(c, "poly", x_b - h - pe, bar_b[0], x_b + h + pe, y_ab)
    if x_gap - h - R("polycon_diff_space") < d1[1] - 1e-9 or \
            x_gap + h + R("polycon_diff_space") > d2[0] + 1e-9:
        raise ValueError("trail gap too narrow for the A_N and B_N contacts (licon.14)")
    if y_bn + h + R("polycon_psdm_space") > t["implant_edge_y"] + 1e-9:
        raise ValueError("B_N contact too close to psdm (licon.9)")
    if (y_bn - h - pe) - (y_an + h + pe) < ps - 1e-9:
        raise ValueError("A_N and B_N contact pads too close")

    # ------------------------------------------------------------------ li1 wiring
    def vstrap(x, y0, y1):
        box(c, "li1", x - h, y0, x + h, y1)

    def lane(xa, xb, y0):
        box(c, "li1", min(xa, xb) - h, y0, max(xa, xb) + h, y0 + lw)

    c0, c1, c2, c3, c4, c5, c6, c7, c8, c9 = cols
    # straps of the columns that hold one net on both strips
    vstrap(c0, n_li0, p_li1)                         # R
    vstrap(c4, n_li0, p_li1)                         # C_N
    vstrap(c9, b1, t1 + lw)                          # R_N, from its lower lane to its upper
    # under the n-strip: R_N c3-c9, C c5-c7
    vstrap(c3, b1, n_li0)
    lane(c3, c9, b1)
    vstrap(c5, b2, n_li0)
    vstrap(c7, b2, n_li0)
    lane(c5, c7, b2)
    # between the strips, left: C_N c2-c4 (m1), I1 c1-c3 (m2), R c0-c2 (m3)
    vstrap(c2, n_li0, m1 + lw)
    lane(c2, c4, m1)
    vstrap(c1, n_li0, m2 + lw)
    vstrap(c3, m2, p_li1)
    lane(c1, c3, m2)
    vstrap(c2, m3, p_li1)
    lane(c0, c2, m3)
    # between the strips, right: R c6 to the gap (m1), C c7-c5 (m2), I2 c8-c6 (m3)
    vstrap(c6, n_li0, m1 + lw)
    lane(x_gap, c6, m1)
    vstrap(c7, n_li0, m2 + lw)
    vstrap(c5, m2, p_li1)
    lane(c5, c7, m2)
    vstrap(c8, n_li0, m3 + lw)
    vstrap(c6, m3, p_li1)
    lane(c6, c8, m3)
    # R up the trail gap, then over the p-strip to c2 (t1); R_N c7-c9 (t1); C c1-c5 (t2)
    vstrap(x_gap, m1, t1 + lw)
    vstrap(c2, p_li0, t1 + lw)
    lane(c2, x_gap, t1)
    vstrap(c7, p_li0, t1 + lw)
    lane(c7, c9, t1)
    vstrap(c1, p_li0, t2 + lw)
    vstrap(c5, p_li0, t2 + lw)
    lane(c1, c5, t2)
    if y_an - h - ls < b1 + lw - 1e-9:
        raise ValueError("A_N pad too close to the R_N lane")
    if y_bn + h + ls > m1 + 1e-9:
        raise ValueError("B_N pad too close to the R lane")

    # C_N: met1 bridge over the p-strip from the c4 strap to the p column of c8
    me = R("m1_encl_mcon")
    me2 = R("m1_encl_mcon_end")
    mcon(c, c4, p_lic)
    mcon(c, c8, p_lic)
    box(c, "met1", c4 - h - me2, p_lic - h - me, c8 + h + me2, p_lic + h + me)
    if p_lic + h + me + R("m1_space") > H - t["rail"]["width"] / 2 + 1e-9:
        raise ValueError("C_N bridge too close to the VPWR rail")

    # ------------------------------------------------------------------ pins
    # gate inputs: the contact pads, widened to a site track where the contact is off it
    tr_a, tr_b = xtrack(0), xtrack(2)
    box(c, "li1", tr_a - h, y_ab - h, x_a + h + le, y_ab + h)
    pin(c, "A", "li1", tr_a - h, y_ab - h, tr_a + h, y_ab + h)
    box(c, "li1", pad_b[0], y_ab - h, tr_b + h, y_ab + h)
    pin(c, "B", "li1", tr_b - h, y_ab - h, tr_b + h, y_ab + h)
    if tr_a - h < ls / 2 - 1e-9:
        raise ValueError("A pin too close to the cell edge")
    if (c3 - h) - (tr_b + h) < ls - 1e-9:
        raise ValueError("B pin too close to the R_N column")
    pin(c, "A_N", "li1", x_gap - h, y_an - h, x_gap + h, y_an + h)
    pin(c, "B_N", "li1", x_gap - h, y_bn - h, x_gap + h, y_bn + h)
    # pass inputs and outputs: column straps; the end straps widened to the edge tracks
    for net, x, tr, y0, y1 in (("R", c0, xtrack(0), n_li0, p_li1),
                               ("R_N", c9, xtrack(sites - 1), b1, t1 + lw)):
        x0, x1 = snap(tr - h), snap(tr + h)
        if min(x0, x - h) < ls / 2 - 1e-9 or max(x1, x + h) > W - ls / 2 + 1e-9:
            raise ValueError(f"{net} strap too close to the cell edge")
        box(c, "li1", min(x0, x - h), y0, max(x1, x + h), y1)
        pin(c, net, "li1", x0, y0, x1, y1)
    pin(c, "C_N", "li1", c4 - h, n_li0, c4 + h, p_li1)
    pin(c, "C", "li1", c5 - h, b2, c5 + h, n_top[5])

    rail_pins(c, W)
    body_pins(c, x_gap)
    return c
