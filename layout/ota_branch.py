"""OTA main branch"""

from primitives import Drawer, centre

# Drain strips of the input pair, left to right (xn1 for M1, xn2 for M2)
PAIR_DRAINS = ["xn1", "xn2", "xn1", "xn2", "xn1", "xn2", "xn1"]
PAIR_GATES = "ABBAABBAABBA"  # A for M1, B for M2

# Drain strips of the mirror, left to right (xp1 for M7, xp2 for M8)
MIRROR_DRAINS = ["xp1", "xp2", "xp1", "xp2", "xp1"]

# Rows from the bottom, by the lower edge of their diffusion
TAIL_Y = 1.0
PAIR_Y = 12.4
NCASCODE_Y = 23.8
PCASCODE_Y = 35.5
NTAP_Y = 46.4
MIRROR_Y = 48.2
FINGER = 10.0

CENTRE = 7.05
TRACK = 0.15
UNIT_GAP = 0.6
LANDING = (2 * TRACK, 0.6)


def strip_nets(drains, source):
    """Nets of the strips of a row whose end fingers are dummies."""
    nets = [drains[0]]
    for index, drain in enumerate(drains):
        nets.append(drain)
        if index < len(drains) - 1:
            nets.append(source)
    nets.append(drains[-1])
    return nets


def span(ng, length):
    """Diffusion width of a transistor PCell."""
    return 0.68 + ng * length + (ng - 1) * 0.38



def gate_pad(d, gate, top):
    """Contact one gate finger beyond its top or bottom end."""
    edge = gate.top if top else gate.bottom
    y = edge + 0.15 if top else edge - 0.15
    d.box("GatPoly", gate.left, edge, gate.right, y + 0.15 if top else y - 0.15)
    d.poly_contact(centre(gate), y)
    return y


def gate_bar(d, gates, top, columns=1):
    """Join gate fingers with a poly bar, contacts and a Metal1 bar."""
    edge = gates[0].top if top else gates[0].bottom
    y = edge + 0.15 if top else edge - 0.15
    d.box("GatPoly", gates[0].left, edge, gates[-1].right, y + 0.15 if top else y - 0.15)
    for gate in gates:
        d.poly_contact(centre(gate), y, columns)
    d.box("Metal1", centre(gates[0]) - 0.13, y - 0.13, centre(gates[-1]) + 0.13, y + 0.13)
    return y


def dummy(d, gate, strip):
    """Contact a dummy gate below the diffusion and join it to the strip beside it."""
    y = gate_pad(d, gate, False)
    d.box("Metal1", min(strip.left, centre(gate) - 0.13), y - 0.13,
          max(strip.right, centre(gate) + 0.13), strip.bottom)


def tracks(d, strips, nets, heights):
    """Join the strips of each net on a Metal2 track and return the tracks' spans."""
    spans = {}
    for strip, net in zip(strips, nets):
        if net not in heights:
            continue
        x = centre(strip)
        d.via("Metal1", "Metal2", x, heights[net])
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    for net, (left, right) in spans.items():
        y = heights[net]
        d.box("Metal2", left - TRACK, y - TRACK, right + TRACK, y + TRACK)
    return spans


def strap(d, x, y1, y2):
    """Run a Metal3 strap between two Metal2 landings."""
    for y in (y1, y2):
        d.via("Metal2", "Metal3", x, y)
    d.box("Metal3", x - TRACK, min(y1, y2) - TRACK, x + TRACK, max(y1, y2) + TRACK)


def cascodes(d, kind, y):
    """Place a cascode pair as units A B A, A with ng=2 and B with ng=4."""
    x = CENTRE - (2 * span(2, 0.5) + span(4, 0.5)) / 2 - UNIT_GAP
    left = d.mos(kind, 20, 0.5, 2, x, y)
    middle = d.mos(kind, 40, 0.5, 4, left.active.right + UNIT_GAP, y)
    right = d.mos(kind, 20, 0.5, 2, middle.active.right + UNIT_GAP, y)
    return left, middle, right


def draw(layout):
    d = Drawer(layout, "ota_branch")

    # Place the devices
    tail = d.mos("n", 40, 2, 4, CENTRE - span(4, 2) / 2, TAIL_Y)
    pair = d.mos("n", 140, 0.5, 14, CENTRE - span(14, 0.5) / 2, PAIR_Y)
    m3a, m4, m3b = cascodes(d, "n", NCASCODE_Y)
    m5a, m6, m5b = cascodes(d, "p", PCASCODE_Y)
    mirror = d.mos("p", 100, 1, 10, CENTRE - span(10, 1) / 2, MIRROR_Y)

    # Frame the cell
    well = (mirror.active.left - 0.62, PCASCODE_Y - 0.9, mirror.active.right + 0.62,
            mirror.active.top + 0.62)
    inner = (well[0] - 0.5, 0.0, well[2] + 0.5, well[3] + 0.5)
    ring = d.ptap_ring(*inner)
    west, east = ring.left, ring.right
    d.box("NWell", *well)
    d.box("ThickGateOx", well[0], tail.active.bottom - 0.52, well[2], well[3])

    def port(net, x, y, edge):
        d.via("Metal1", "Metal2", x, y)
        d.box("Metal2", x, y - TRACK, edge, y + TRACK)
        inside = edge + 0.6 if edge == west else edge - 0.6
        d.pin("Metal2", net, inside, y - TRACK, edge, y + TRACK)

    # Supplies
    d.box("Metal2", west, ring.bottom, east, inner[1])
    d.via("Metal1", "Metal2", (west + east) / 2, inner[1] - 0.39, 40, 1)
    d.pin("Metal2", "avss", west, ring.bottom, west + 1.0, inner[1])
    ntap = (well[0] + 0.7, NTAP_Y, well[2] - 0.7, NTAP_Y + 1.0)
    d.ntap(*ntap)
    d.box("Metal1", *ntap)
    d.box("Metal2", west, NTAP_Y + 0.1, east, NTAP_Y + 0.9)
    d.via("Metal1", "Metal2", CENTRE, NTAP_Y + 0.5, 30, 2)
    d.pin("Metal2", "avdd", west, NTAP_Y + 0.1, west + 1.0, NTAP_Y + 0.9)

    # Tail, sources down to the ring and drains up to the pair
    for strip in tail.strips[0::2]:
        d.box("Metal1", strip.left, inner[1] - 0.3, strip.right, strip.bottom)
    vbn = gate_bar(d, tail.gates, True, 2)
    port("vbn", centre(tail.gates[0]), vbn, west)
    pair_tracks = {"cs": PAIR_Y + 1.0, "xn1": PAIR_Y + 5.0, "xn2": PAIR_Y + 9.0}
    for strip in tail.strips[1::2]:
        d.via("Metal1", "Metal3", centre(strip), TAIL_Y + 8.5, inner=LANDING)
        strap(d, centre(strip), TAIL_Y + 8.5, pair_tracks["cs"])

    # Input pair, inp contacted below and inn above
    tracks(d, pair.strips, strip_nets(PAIR_DRAINS, "cs"), pair_tracks)
    inputs = {"A": [], "B": []}
    for gate, device in zip(pair.gates[1:-1], PAIR_GATES):
        inputs[device].append((centre(gate), gate_pad(d, gate, device == "B")))
    for device, net, edge in (("A", "inp", west), ("B", "inn", west)):
        (first, y), (last, _) = inputs[device][0], inputs[device][-1]
        d.box("Metal1", first - 0.13, y - 0.13, last + 0.13, y + 0.13)
        port(net, first, y, edge)

    # Tie each dummy gate to its own strips, because LVS drops a dummy only when its gate,
    # source and drain share one net (gate at the drain net, so the finger is off)
    for gate, strip in ((pair.gates[0], pair.strips[0]), (pair.gates[-1], pair.strips[-1])):
        dummy(d, gate, strip)

    # NMOS cascodes, sources down to the pair and drains up to the PMOS cascodes
    n_tracks = {"xn2": NCASCODE_Y + 1.0, "xn1": NCASCODE_Y + 2.0, "out": NCASCODE_Y + 9.0}
    n_spans = tracks(d, m4.strips, ["xn2", "out", "xn2", "out", "xn2"], n_tracks)
    for unit in (m3a, m3b):
        tracks(d, unit.strips, ["xn1", "mir", "xn1"], n_tracks)
    d.box("Metal2", n_spans["xn2"][1], n_tracks["xn2"] - TRACK, east, n_tracks["xn2"] + TRACK)
    d.pin("Metal2", "xn2", east - 0.6, n_tracks["xn2"] - TRACK, east, n_tracks["xn2"] + TRACK)
    d.box("Metal2", n_spans["out"][1], n_tracks["out"] - TRACK, east, n_tracks["out"] + TRACK)
    d.pin("Metal2", "out", east - 0.6, n_tracks["out"] - TRACK, east, n_tracks["out"] + TRACK)
    strap(d, CENTRE, pair_tracks["xn2"], n_tracks["xn2"])
    for x in (centre(m3a.strips[0]), centre(m3b.strips[-1])):
        strap(d, x, pair_tracks["xn1"], n_tracks["xn1"])

    # NMOS cascode gates, vcn below and gn2 above
    for unit in (m3a, m3b):
        vcn = gate_bar(d, unit.gates, False)
    d.box("Metal1", centre(m3a.gates[0]), vcn - 0.13, centre(m3b.gates[-1]), vcn + 0.13)
    port("vcn", centre(m3a.gates[0]), vcn, west)
    gn2 = gate_bar(d, m4.gates, True)
    d.box("Metal1", centre(m4.gates[0]), gn2 - 0.13, east - 1.3, gn2 + 0.13)
    port("gn2", east - 1.3, gn2, east)

    # PMOS cascodes, drains down to the NMOS cascodes and sources up to the mirror
    p_tracks = {"out": PCASCODE_Y + 1.0, "xp2": PCASCODE_Y + 8.0, "xp1": PCASCODE_Y + 9.0}
    d.box("pSD", m5a.active.left - 0.18, PCASCODE_Y - 0.4, m5b.active.right + 0.18, PCASCODE_Y + FINGER + 0.4)
    p_spans = tracks(d, m6.strips, ["xp2", "out", "xp2", "out", "xp2"], p_tracks)
    for unit in (m5a, m5b):
        tracks(d, unit.strips, ["xp1", "mir", "xp1"], p_tracks)
    d.box("Metal2", p_spans["xp2"][1], p_tracks["xp2"] - TRACK, east, p_tracks["xp2"] + TRACK)
    d.pin("Metal2", "xp2", east - 0.6, p_tracks["xp2"] - TRACK, east, p_tracks["xp2"] + TRACK)
    strap(d, CENTRE, n_tracks["out"], p_tracks["out"])

    # PMOS cascode gates, gp2 below and vcp above
    gp2 = gate_bar(d, m6.gates, False)
    d.box("Metal1", centre(m6.gates[0]), gp2 - 0.13, east - 1.3, gp2 + 0.13)
    port("gp2", east - 1.3, gp2, east)
    for unit in (m5a, m5b):
        vcp = gate_bar(d, unit.gates, True)
    d.box("Metal1", centre(m5a.gates[0]), vcp - 0.13, centre(m5b.gates[-1]), vcp + 0.13)
    port("vcp", centre(m5a.gates[0]), vcp, west)

    # Mirror, sources down to the ntap and the gate bar on top
    m_tracks = {"xp1": MIRROR_Y + 1.0, "xp2": MIRROR_Y + 2.5}
    tracks(d, mirror.strips, strip_nets(MIRROR_DRAINS, "avdd"), m_tracks)
    for strip in mirror.strips[2:-2:2]:
        d.box("Metal1", strip.left, ntap[3] - 0.3, strip.right, strip.bottom)
    mir = gate_bar(d, mirror.gates[1:-1], True)
    strap(d, CENTRE, p_tracks["xp2"], m_tracks["xp2"])
    for x in (centre(m5a.strips[0]), centre(m5b.strips[-1])):
        strap(d, x, p_tracks["xp1"], m_tracks["xp1"])

    # Tie the mirror dummies like the pair's
    for gate, strip in ((mirror.gates[0], mirror.strips[0]), (mirror.gates[-1], mirror.strips[-1])):
        dummy(d, gate, strip)

    # Mirror node, from both cascode drains up to the mirror gates
    for unit in (m3a, m3b):
        x = centre(unit.strips[1])
        for y in (NCASCODE_Y + 8.0, PCASCODE_Y + 1.0, mir):
            d.via("Metal1", "Metal3", x, y, inner=LANDING)
        strap(d, x, NCASCODE_Y + 8.0, mir)

    return d
