"""NMOS-cascode booster"""

from primitives import Drawer, centre

RING = 0.78
WIRE = 0.29
WELL = 0.62
LANDING = (0.4, 0.4)



def gate_bar(drawer, first, last, y, height=0.32):
    """Draw a poly bar from gate first to gate last, its top edge at y."""
    drawer.box("GatPoly", first.left, y - height, last.right, y)


def end_contact(drawer, gate):
    """Contact a gate just below its lower end and return the contact centre."""
    x, y = centre(gate), gate.bottom - 0.13
    drawer.poly_contact(x, y)
    return x, y


def gate_contact(drawer, x, y):
    """Contact poly up to Metal2, with a Metal1 pad of the minimum area."""
    drawer.poly_contact(x, y)
    drawer.via("Metal1", "Metal2", x, y)
    drawer.box("Metal1", x - 0.18, y - WIRE / 2, x + 0.18, y + WIRE / 2)


def draw(layout):
    d = Drawer(layout, "booster_n")

    # place the input pair, A B B A on one diffusion
    px, py = 1.2, 1.3
    pair = d.mos("p", 20, 1, 4, px, py)
    inset = centre(pair.strips[0]) - pair.active.left
    fa_left, tail_left, fb_pair, tail_right, fa_right = [centre(s) for s in pair.strips]
    tap_tail = (pair.active.right + 0.6, py, pair.active.right + 1.6, py + 5)
    d.ntap(*tap_tail)

    # place cascodes and sinks, xcb's source above the pair's B drain
    ny = pair.active.top + 1.32
    xca = d.mos("n", 6, 0.5, 1, px, ny)
    xcb = d.mos("n", 6, 0.5, 1, fb_pair - inset, ny)
    sinks = d.mos("n", 12, 2, 2, xcb.active.right + 0.66, ny)

    # place mirror, tail device and their well tie
    # The 0.7 um gap keeps the two pSD regions 0.31 um apart (pSD.b), and the tie sits
    # 0.2 um above the mirror's pSD to clear its contacts (Cnt.g1).
    my = ny + 6 + 2 * WELL
    mirror = d.mos("p", 8, 2, 2, centre(xca.strips[1]) - inset, my)
    xmt = d.mos("p", 11, 2, 2, mirror.active.right + 0.7, my)
    tap_avdd = (mirror.active.left, my + 4.6, mirror.active.right, my + 5.6)
    d.ntap(*tap_avdd)

    # draw wells, thick oxide and the substrate ring
    d.box("NWell", px - WELL, py - WELL, tap_tail[2] + WELL, pair.active.top + WELL)
    avdd_well = d.box("NWell", mirror.active.left - WELL, my - WELL,
                      xmt.active.right + WELL, tap_avdd[3] + WELL)
    width, height = avdd_well.right + 0.5, avdd_well.top + 0.5
    d.box("ThickGateOx", 0.3, 0.3, width - 0.3, height - 0.3)
    d.ptap_ring(0, 0, width, height, RING)

    # join pair gates in metal below the diffusion
    g0, g1, g2, g3 = pair.gates
    a_left, a_right = end_contact(d, g0), end_contact(d, g3)
    b_left, b_right = end_contact(d, g1), end_contact(d, g2)
    inn_y = a_left[1]
    for x, _ in (a_left, a_right):
        d.via("Metal1", "Metal2", x, inn_y)
        d.box("Metal1", x - 0.18, inn_y - WIRE / 2, x + 0.18, inn_y + WIRE / 2)
    d.box("Metal2", -RING, inn_y - WIRE / 2, a_right[0], inn_y + WIRE / 2)
    d.pin("Metal2", "inn", -RING, inn_y - WIRE / 2, -RING + 0.5, inn_y + WIRE / 2)
    inp_y = inn_y - 0.6
    for x, _ in (b_left, b_right):
        d.box("Metal1", x - 0.13, inp_y - 0.13, x + 0.13, inn_y + 0.13)
    d.box("Metal1", b_left[0] - 0.13, inp_y - 0.13, b_right[0] + 0.13, inp_y + 0.13)
    d.via("Metal1", "Metal2", fb_pair, inp_y)
    d.box("Metal2", fb_pair - WIRE / 2, -RING, fb_pair + WIRE / 2, inp_y)
    d.pin("Metal2", "inp", fb_pair - WIRE / 2, -RING, fb_pair + WIRE / 2, -RING + 0.5)

    # wire the tail node to the pair's well tie and up to xmt
    tail_drain = centre(xmt.strips[1])
    tail_y = py + 2.5
    for x in (tail_left, tail_right, (tap_tail[0] + tap_tail[2]) / 2):
        d.via("Metal1", "Metal2", x, tail_y)
    d.box("Metal2", tail_left, tail_y - WIRE / 2, tail_drain, tail_y + WIRE / 2)
    d.via("Metal2", "Metal3", tail_drain, tail_y)
    tail_top = xmt.active.center().y
    d.box("Metal3", tail_drain - WIRE / 2, tail_y, tail_drain + WIRE / 2, tail_top)
    d.via("Metal1", "Metal3", tail_drain, tail_top, inner=LANDING)

    # join cascode and sink gates
    gate_low = ny - 0.16
    gate_bar(d, xca.gates[0], xcb.gates[0], gate_low)
    d.box("GatPoly", px - 0.55, gate_low - 0.32, xca.gates[0].left, gate_low)
    fold_y = gate_low - 0.17
    gate_contact(d, px - 0.4, fold_y)
    d.box("Metal2", -RING, fold_y - WIRE / 2, px - 0.4, fold_y + WIRE / 2)
    d.pin("Metal2", "vcn", -RING, fold_y - WIRE / 2, -RING + 0.5, fold_y + WIRE / 2)
    gate_bar(d, sinks.gates[0], sinks.gates[1], gate_low)
    vbn_x = centre(sinks.gates[1])
    gate_contact(d, vbn_x, fold_y)
    d.box("Metal2", vbn_x, fold_y - WIRE / 2, width + RING, fold_y + WIRE / 2)
    d.pin("Metal2", "vbn", width + RING - 0.5, fold_y - WIRE / 2, width + RING, fold_y + WIRE / 2)

    # wire the folding nodes
    # fa and fb run straight up into the cascode sources. The fb track sits 0.7 um below
    # the fa track, not at the minimum spacing, to cut their coupling.
    fa_y, fb_y = fold_y, fold_y - 0.7
    for strip in (pair.strips[0], pair.strips[2]):
        d.box("Metal1", strip.left, strip.top, strip.right, ny)
    d.box("Metal1", pair.strips[4].left, pair.active.top, pair.strips[4].right, fa_y)
    sink_fa, sink_fb = centre(sinks.strips[0]), centre(sinks.strips[2])
    d.box("Metal1", sinks.strips[0].left, fa_y, sinks.strips[0].right, ny)
    d.box("Metal1", sinks.strips[2].left, fb_y, sinks.strips[2].right, ny)
    for x in (fa_left, fa_right, sink_fa):
        d.via("Metal1", "Metal2", x, fa_y)
    d.box("Metal2", fa_left, fa_y - WIRE / 2, fa_right, fa_y + WIRE / 2)
    for x in (fb_pair, sink_fb):
        d.via("Metal1", "Metal2", x, fb_y)
    d.box("Metal2", fb_pair, fb_y - WIRE / 2, sink_fb, fb_y + WIRE / 2)

    # tie sink sources to the ring
    sink_avss, avss_y = centre(sinks.strips[1]), ny + 3
    d.via("Metal1", "Metal2", sink_avss, avss_y)
    d.box("Metal2", sink_avss, avss_y - WIRE / 2, width + RING / 2, avss_y + WIRE / 2)
    d.via("Metal1", "Metal2", width + RING / 2, avss_y)

    # wire out from xca's drain straight up into the mirror
    out_x = centre(xca.strips[1])
    d.box("Metal1", xca.strips[1].left, xca.active.top, xca.strips[1].right, my)
    mim_x, mim_y = out_x + 1.2, height - 8.05
    out_y = mim_y + 0.85
    d.via("Metal1", "Metal5", out_x, out_y, inner=LANDING)
    d.box("Metal2", -RING, out_y - WIRE / 2, out_x, out_y + WIRE / 2)
    d.pin("Metal2", "out", -RING, out_y - WIRE / 2, -RING + 0.5, out_y + WIRE / 2)

    # wire ld to xcb's drain and the mirror gates
    mirror_left, _ = end_contact(d, mirror.gates[0])
    end_contact(d, mirror.gates[1])
    ld_low, ld_high = my - 0.44, my - 0.24
    ld_strip = mirror.strips[2]
    d.box("Metal1", xcb.strips[1].left, xcb.active.top, xcb.strips[1].right, ld_high)
    d.box("Metal1", ld_strip.left, ld_low, ld_strip.right, my)
    d.box("Metal1", mirror_left - 0.13, ld_low, ld_strip.right, ld_high)

    # join xmt gates
    vbp_low = my - 0.16
    vbp_x, vbp_y = centre(xmt.gates[0]), vbp_low - 0.17
    gate_bar(d, xmt.gates[0], xmt.gates[1], vbp_low)
    gate_contact(d, vbp_x, vbp_y)
    d.box("Metal2", vbp_x, vbp_y - WIRE / 2, width + RING, vbp_y + WIRE / 2)
    d.pin("Metal2", "vbp", width + RING - 0.5, vbp_y - WIRE / 2, width + RING, vbp_y + WIRE / 2)

    # wire avdd to the well tie and the PMOS sources
    source = mirror.strips[1]
    d.box("Metal1", source.left, source.top, source.right, tap_avdd[1] + 0.5)
    d.box("Metal1", mirror.active.right - 0.4, tap_avdd[1] + 0.2, xmt.strips[0].right,
          tap_avdd[3] - 0.2)
    avdd_y = (tap_avdd[1] + tap_avdd[3]) / 2
    for strip in (xmt.strips[0], xmt.strips[2]):
        d.via("Metal1", "Metal2", centre(strip), avdd_y)
    d.box("Metal2", centre(xmt.strips[0]), avdd_y - WIRE / 2, width + RING, avdd_y + WIRE / 2)
    d.pin("Metal2", "avdd", width + RING - 0.5, avdd_y - WIRE / 2, width + RING, avdd_y + WIRE / 2)

    # place the MIM over the PMOS row and tie its bottom plate to the ring
    # The TopMetal1 tab to out shares the top plate's lower edge, because a step there
    # leaves a neck under the 1.64 um TopMetal1 width (TM1.a).
    d.pcell("cmim", {"w": "8u", "l": "8u"}, mim_x, mim_y)
    d.via("Metal1", "Metal5", mim_x + 4, height + RING / 2, inner=LANDING)
    d.via("Metal5", "TopMetal1", out_x, out_y)
    d.box("TopMetal1", out_x - 0.82, mim_y + 0.22, mim_x + 1.0, mim_y + 1.86)

    # label the ring
    d.pin("Metal1", "avss", -RING, 2, 0, 4)
    return d
