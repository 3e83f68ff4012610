"""tap_1: the well and substrate tap.

A p-tap near the bottom ties the substrate (VNB) to VGND and an n-tap near the top
ties the n-well (VPB) to VPWR, each through licon, li1 and an mcon into the rail.
The tap's implants stand one implant spacing away from the template's implant
edge, so they meet no neighbour's implant of the other kind at a corner; under the
rails the tap continues its neighbours' bands (nsdm at the bottom, psdm at the top),
each band tall enough to meet the implant area rule (nsd.10a / psd.10a) on its own,
so that a tap standing alone is clean too.
"""
from __future__ import annotations

import math

from drevslice.geom import box, component, licon, mcon, rail_pins, template
from drevslice.rules import R, T, cell, full_name, rules, snap

NAME = "tap_1"


def build():
    row = cell(NAME)
    c = component(full_name(NAME))
    W = template(c, row["sites"], implants=False)
    t = T()
    H = t["site"]["height"]
    ov = t["overhang"]
    ie = t["implant_edge_y"]
    isp = R("implant_space")
    e = R("implant_encl_tap")
    s = R("licon_size")
    h = s / 2
    x = snap(W / 2)
    # tap height: licon with licon.7 above and below, raised to the minimum tap
    # area (rule table: tap_area) and rounded up to the grid
    te = max(R("tap_encl_licon"), snap((R("tap_area") / s - s) / 2 + 0.0025))

    # bands under the rails continue the neighbours' implants: at least the rails'
    # height with their overhang, and tall enough for the implant area rule alone
    g = float(rules()["grid"])
    hb = max(2 * ov, math.ceil(round(R("implant_area") / W / g, 6)) * g)
    bot, top = snap(-ov + hb), snap(H + ov - hb)
    box(c, "nsdm", 0, -ov, W, bot)
    box(c, "psdm", 0, top, W, H + ov)
    # p-tap: psdm from the bottom band up to one implant space below the edge
    box(c, "psdm", 0, bot, W, ie - isp)
    ptap = (snap(bot + e), snap(bot + e + s + 2 * te))
    box(c, "tap", x - h, ptap[0], x + h, ptap[1])
    licon(c, x, (ptap[0] + ptap[1]) / 2)
    # n-tap: nsdm from one implant space above the edge up to the top band
    box(c, "nsdm", 0, ie + isp, W, top)
    ntap = (snap(top - e - s - 2 * te), snap(top - e))
    box(c, "tap", x - h, ntap[0], x + h, ntap[1])
    licon(c, x, (ntap[0] + ntap[1]) / 2)
    if ntap[1] + R("nwell_encl_ntap") > H + ov:
        raise ValueError("n-tap not enclosed by the n-well")

    # li1 from each tap contact into its rail, mcon under the rail
    le = R("li_encl_licon_end")
    box(c, "li1", x - h - 0.06, -h, x + h + 0.06, (ptap[0] + ptap[1]) / 2 + h + le)
    box(c, "li1", x - h - 0.06, (ntap[0] + ntap[1]) / 2 - h - le, x + h + 0.06, H + h)
    mcon(c, x, 0)
    mcon(c, x, H)
    rail_pins(c, W)
    return c
