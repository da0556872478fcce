"""Booster amplifier on the PMOS cascode"""

from primitives import Drawer, centre

PAD = 0.145
WIRE = 0.2

# NW.c1 plus NW.d1 between P+ and N+ diffusions
WELL_GAP = 1.24



def gate_via(d, x, y):
    """Contact a gate at (x, y) and lift it to Metal2, with enough Metal1 for M1.d."""
    d.poly_contact(x, y)
    d.via("Metal1", "Metal2", x, y)
    d.box("Metal1", x - PAD, y - 0.17, x + PAD, y + 0.17)


def draw(layout):
    d = Drawer(layout, "booster_p")

    # place the pair A B B A in one diffusion, the tail beside it
    pair = d.mos("n", 20, 1, 4, 0.92, 0)
    tail = d.mos("n", 6, 2, 1, pair.active.right + 0.4, -1)

    # place the sources A A B B on shared avdd strips, the cascodes A and B side by side above
    sources = d.mos("p", 22, 2, 4, 0, pair.active.top + WELL_GAP)
    y = sources.active.top + 0.66
    cascode_a = d.mos("p", 24, 0.5, 4, 0.79, y)
    cascode_b = d.mos("p", 24, 0.5, 4, 5.21, y)

    # place the mirror over the cascodes, out and ld either side of its avss strip
    mirror = d.mos("n", 8, 2, 2, 2.38, cascode_a.active.top + WELL_GAP)

    # keep the ring 0.27 um off the thick oxide (TGO.b)
    west, east = -0.89, 10.71
    south, north = tail.bbox.bottom - 0.27, mirror.bbox.top + 0.27
    pin_west = west + 0.04

    p_fa, p_tail, p_fb, p_tail2, p_fa2 = pair.strips
    s_vdd, s_fa, s_vdd2, s_fb, s_vdd4 = sources.strips
    m_out, m_vss, m_ld = mirror.strips
    t_drain, t_source = tail.strips

    # join the B gates with poly below the pair, and the A gates on Metal1 under that
    bottom = pair.active.bottom
    gate_a, gate_b, gate_b2, gate_a2 = pair.gates
    inp_y, inn_y = bottom - 0.33, bottom - 0.87
    d.box("GatPoly", gate_b.left, bottom - 0.48, gate_b2.right, bottom - 0.1)
    d.poly_contact(centre(p_fb), inp_y)
    for gate in (gate_a, gate_a2):
        d.box("GatPoly", centre(gate) - 0.15, inn_y, centre(gate) + 0.15, bottom - 0.1)
        d.poly_contact(centre(gate), inn_y)
    d.box("Metal1", pin_west + 0.25, inp_y - 0.13, centre(p_fb) + 0.13, inp_y + 0.13)
    d.box("Metal1", pin_west + 0.25, inn_y - 0.13, centre(gate_a2) + 0.13, inn_y + 0.13)

    # bring inp and inn out on the west edge
    d.via("Metal1", "Metal2", -0.4, inp_y)
    d.via("Metal1", "Metal2", 0.3, inn_y)
    d.pin("Metal2", "inp", pin_west, inp_y - PAD, -0.4 + PAD, inp_y + PAD)
    d.pin("Metal2", "inn", pin_west, inn_y - PAD, 0.3 + PAD, inn_y + PAD)

    # strap the tail node across the pair to the tail drain
    y = pair.active.top / 2
    for strip in (p_tail, p_tail2, t_drain):
        d.via("Metal1", "Metal2", centre(strip), y)
    d.box("Metal2", centre(p_tail), y - WIRE / 2, centre(t_drain), y + WIRE / 2)

    # join the outer fa strips of the pair
    y = pair.active.top - 0.3
    for strip in (p_fa, p_fa2):
        d.via("Metal1", "Metal2", centre(strip), y)
    d.box("Metal2", centre(p_fa), y - WIRE / 2, centre(p_fa2), y + WIRE / 2)

    # run fa and fb up to the sources
    jog = pair.active.top + 0.2
    for low, high in ((p_fa, s_fa), (p_fb, s_fb)):
        d.box("Metal1", low.left, pair.active.top, low.right, jog + 0.26)
        d.box("Metal1", low.left, jog, high.right, jog + 0.26)
        d.box("Metal1", high.left, jog, high.right, sources.active.bottom)

    # contact the tail gate above the tail, take vbn east
    (gate,) = tail.gates
    vbn_y = tail.active.top + 0.33
    d.box("GatPoly", gate.left, tail.active.top + 0.1, gate.right, vbn_y + 0.15)
    d.poly_contact(centre(gate), vbn_y)
    d.box("Metal1", centre(gate) - 0.13, vbn_y - 0.13, east - 0.36, vbn_y + 0.13)
    d.via("Metal1", "Metal2", east - 0.56, vbn_y)
    d.pin("Metal2", "vbn", east - 1.0, vbn_y - PAD, east - 0.4, vbn_y + PAD)

    # strap the avdd strips of the sources on Metal2
    y = sources.active.bottom + sources.active.height() / 2
    for strip in (s_vdd, s_vdd2, s_vdd4):
        d.via("Metal1", "Metal2", centre(strip), y)
    d.box("Metal2", centre(s_vdd), y - WIRE / 2, centre(s_vdd4), y + WIRE / 2)
    d.pin("Metal2", "avdd", centre(s_vdd4), y - PAD, east - 0.2, y + PAD)

    # join the source gates below the sources, take vbp west
    bottom = sources.active.bottom
    d.box("GatPoly", sources.gates[0].left, bottom - 0.46, sources.gates[-1].right, bottom - 0.14)
    vbp_y = bottom - 0.3
    gate_via(d, centre(sources.gates[0]), vbp_y)
    d.box("Metal2", pin_west, vbp_y - PAD, centre(sources.gates[0]), vbp_y + PAD)
    d.pin("Metal2", "vbp", pin_west, vbp_y - PAD, pin_west + 0.6, vbp_y + PAD)

    # join fa and fb between the sources and the cascodes
    top = sources.active.top
    bar = (top + 0.19, top + 0.47)
    for source, cascode in ((s_fa, cascode_a), (s_fb, cascode_b)):
        first, last = cascode.strips[1], cascode.strips[3]
        d.box("Metal1", first.left, bar[0], last.right, bar[1])
        d.box("Metal1", source.left, top, source.right, bar[1])
        for strip in (first, last):
            d.box("Metal1", strip.left, bar[0], strip.right, cascode.active.bottom)

    # join the cascode gates above them, contact vcp in the gap between A and B
    top = cascode_a.active.top
    gap = (cascode_a.active.right + cascode_b.active.left) / 2
    d.box("GatPoly", cascode_a.gates[0].left, top + 0.12, cascode_b.gates[-1].right, top + 0.42)
    vcp_y = top - 0.38
    d.box("GatPoly", gap - 0.15, vcp_y - 0.15, gap + 0.15, top + 0.42)
    gate_via(d, gap, vcp_y)
    d.box("Metal2", gap - WIRE / 2, vcp_y, gap + WIRE / 2, north)
    d.pin("Metal2", "vcp", gap - PAD, north - 0.6, gap + PAD, north)

    # join out and ld between the cascode poly and the mirror poly
    bar = (top + 0.43, top + 0.71)
    for cascode, strip in ((cascode_a, m_out), (cascode_b, m_ld)):
        first, last = cascode.strips[0], cascode.strips[-1]
        d.box("Metal1", first.left, bar[0], last.right, bar[1])
        for drain in cascode.strips[::2]:
            d.box("Metal1", drain.left, top, drain.right, bar[1])
        d.box("Metal1", strip.left, bar[0], strip.right, mirror.active.bottom)

    # join the mirror gates below the mirror and tie them to ld
    bottom = mirror.active.bottom
    d.box("GatPoly", mirror.gates[0].left, bottom - 0.45, mirror.gates[-1].right, bottom - 0.15)
    ld_x = centre(mirror.gates[1])
    d.poly_contact(ld_x, bottom - 0.3)
    d.box("Metal1", ld_x - 0.13, bar[0], ld_x + 0.13, bottom - 0.17)

    # take out west from the foot of the outer cascode A drain
    out_strip = cascode_a.strips[0]
    out_y = cascode_a.active.bottom + 0.3
    d.via("Metal1", "Metal2", centre(out_strip), out_y)
    d.pin("Metal2", "out", pin_west, out_y - PAD, centre(out_strip) + PAD, out_y + PAD)

    # draw one NWell over the PMOS with ntaps beside the mirror, fed by the outer avdd strips
    d.box("NWell", -0.62, sources.active.bottom - 0.62, 10.44, cascode_a.active.top + 0.62)
    tie_bottom, tie_top = cascode_a.active.top + 1.36, north - 0.86
    for left in (0.1, 8.72):
        d.ntap(left, tie_bottom, left + 1, tie_top)
        d.box("NWell", left - 0.62, cascode_a.active.top, left + 1.62, tie_top + 0.62)
    d.box("Metal1", s_vdd.left, sources.active.top, s_vdd.right + 0.17, tie_top - 0.1)
    d.box("Metal1", s_vdd4.left - 0.17, sources.active.top, s_vdd4.right, tie_top - 0.1)

    # cover the devices with one pSD and one ThickGateOx to avoid notches between the PCells
    d.box("pSD", -0.18, sources.active.bottom - 0.4, 10.0, cascode_a.active.top + 0.4)
    d.box("ThickGateOx", -0.62, tail.bbox.bottom, 10.44, mirror.bbox.top)

    # place the MIM over the PMOS, its top plate reached from a Metal5 island on the out bar
    island_x, island_y = 3.58, (bar[0] + bar[1]) / 2
    plate_top = island_y - 0.31 - 0.26
    d.pcell("cmim", {"w": "8u", "l": "8u"}, 0.91, plate_top - 8.6)
    d.via("Metal1", "Metal5", island_x, island_y, inner=(0.4, 0.4))
    d.via("Metal5", "TopMetal1", island_x, island_y)
    d.box("TopMetal1", island_x - 0.82, plate_top - 1.3, island_x + 0.82, island_y + 0.63)

    # draw the ring, tie the bottom plate to it
    d.ptap_ring(west, south, east, north)
    ring_x = west - 0.39
    d.box("Metal5", ring_x - 0.3, plate_top - 8.6, 1.0, plate_top - 7.4)
    d.via("Metal1", "Metal5", ring_x, plate_top - 8.0, 1, 2, inner=(0.4, 0.81))
    d.pin("Metal1", "avss", ring_x - 0.3, 2.0, ring_x + 0.3, 3.0)

    # tie the mirror and tail sources to the ring
    d.box("Metal1", m_vss.left, mirror.active.top, m_vss.right, north)
    d.box("Metal1", t_source.left, south, t_source.right, tail.active.bottom)
    return d
