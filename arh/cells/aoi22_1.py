"""arh_aoi22_1: Y = !(A1 & A2 | B1 & B2) with two fingers per input."""

from arh import template as T
from arh.layout import Cell

SITES = 15


def line(cell, x_low, x_high, y0, y1, row):
    """Vertical Metal1 from y0 to y1 that steps from x_low to x_high in a row of the field gap."""
    half = T.M1_WIDTH // 2
    cell.metal(x_low - half, y0, x_low + half, row[1])
    cell.metal(min(x_low, x_high) - half, row[0], max(x_low, x_high) + half, row[1])
    cell.metal(x_high - half, row[0], x_high + half, y1)


def draw():
    cell = Cell("arh_aoi22_1", SITES)
    cell.frame()
    width = cell.width
    centre = width // 2
    half = T.CONT // 2
    pad = T.PAD // 2
    pitch = T.M1_WIDTH + T.M1_SPACE

    def flip(x):
        return width - x

    # The left half is drawn here and mirrored about the centre line, with A1
    # and A2 swapped on the right. NMOS band: VSS A1 A2 Y B1 B2 VSS, and the
    # mirror B2 B1 Y A1 A2 VSS. PMOS band: VDD A1 B2 Y A2 B1 VDD, one series
    # pair per combination of an A and a B input, with the pair nodes uncontacted.
    # Names ending in _low and _high are the NMOS and PMOS ends of an input line
    # that steps sideways in the field gap.
    a1_line = T.track_x(2)
    b2_line = T.track_x(3)
    pin_y = T.track_x(5)

    # NMOS gates, packed from the B2 line to the middle VSS column
    a2_low = b2_line + pitch
    nmos_a1 = a1_line + T.PAD_SHIFT - T.GATE_LENGTH // 2
    nmos_a2 = a2_low + T.PAD_SHIFT - T.GATE_LENGTH // 2
    drain = nmos_a2 + T.GATE_LENGTH + T.GATE_TO_CONT + half
    nmos_b1 = drain + half + T.GATE_TO_CONT
    b1_low = nmos_b1 + T.GATE_LENGTH // 2 + T.PAD_SHIFT
    nmos_b2 = centre - half - T.GATE_TO_CONT - T.GATE_LENGTH
    b2_riser = nmos_b2 + T.GATE_LENGTH // 2 - T.PAD_SHIFT
    source = nmos_a1 - T.GATE_TO_CONT - half

    # PMOS gates: the A2 pad keeps Gat.b from the B2 pad, and the output and B1
    # lines step right onto the Y pin track and past it
    pmos_b2 = b2_line + T.PAD_SHIFT - T.GATE_LENGTH // 2
    column = pmos_b2 + T.GATE_LENGTH + T.GATE_TO_CONT + half
    pmos_a2 = column + half + T.GATE_TO_CONT
    a2_high = b2_line + T.PAD + T.RULE["Gat_b"]
    b1_high = pin_y + pitch
    pmos_b1 = b1_high - T.PAD_SHIFT - T.GATE_LENGTH // 2

    # spacings the positions above rely on
    checks = [(a1_line, b2_line, pitch, "B2 line"), (drain, b1_low, pitch, "B1 line"),
              (b1_low, b2_riser, T.PAD + T.RULE["Gat_b"], "B2 pad"), (a2_high, pin_y, pitch, "Y pin"),
              (drain, pin_y, 0, "Y step"), (pmos_a2, a2_high + pad, T.GATE_LENGTH // 2, "A2 pad")]
    for low, high, least, what in checks:
        if high - low < least:
            raise ValueError(f"{cell.name}: {what} is {high - low} from its left neighbour")

    # rows of the field gap for the steps, bottom to top
    rows = [(T.NCONT[1] + T.M1_END + T.M1_SPACE, T.NCONT[1] + T.M1_END + T.M1_SPACE + T.M1_WIDTH)]
    island_y = (T.ISLAND[0] + T.ISLAND[1]) // 2
    rows.append((island_y - T.M1_WIDTH // 2, island_y + T.M1_WIDTH // 2))
    rows.append((T.PCONT[0] - T.M1_END - T.M1_SPACE - T.M1_WIDTH, T.PCONT[0] - T.M1_END - T.M1_SPACE))

    # devices
    edge = source - half - T.ACT_ENC
    cell.nmos(edge, flip(edge))
    cell.pmos(edge, flip(edge))
    for gate in (nmos_a1, nmos_a2, nmos_b1, nmos_b2):
        cell.gate(gate, pmos=False)
        cell.gate(flip(gate) - T.GATE_LENGTH, pmos=False)
    for gate in (nmos_a1, pmos_b2, pmos_a2, pmos_b1):
        cell.gate(gate, nmos=False)
        cell.gate(flip(gate) - T.GATE_LENGTH, nmos=False)

    for x in (source, centre, flip(source)):
        cell.nmos_source(x)
    for x in (source, flip(source)):
        cell.pmos_source(x)
    # the middle VDD column is contacted under the rail only, so the bus can pass below it
    for x in (centre - T.SITE_WIDTH // 2, centre + T.SITE_WIDTH // 2):
        cell.contact(x, T.AXIS)

    # gate pads
    nmos_pads = [(a1_line - pad, a1_line + pad), (a2_low - pad, nmos_a2 + T.GATE_LENGTH), (nmos_b1, b1_low + pad)]
    pmos_pads = [(a1_line - pad, a1_line + pad), (b2_line - pad, b2_line + pad), (a2_high - pad, a2_high + pad)]
    for x0, x1 in nmos_pads:
        cell.poly_bar(x0, x1, pmos=False)
        cell.poly_bar(flip(x1), flip(x0), pmos=False)
    for x0, x1 in pmos_pads:
        cell.poly_bar(x0, x1, nmos=False)
        cell.poly_bar(flip(x1), flip(x0), nmos=False)
    # B2 joins across the middle VSS column, B1 across the middle VDD column
    cell.poly_bar(b2_riser - pad, flip(b2_riser) + pad, pmos=False)
    cell.poly_bar(pmos_b1, flip(pmos_b1), nmos=False)

    # input lines
    ncy = (T.NCONT[0] + T.NCONT[1]) // 2
    pcy = (T.PCONT[0] + T.PCONT[1]) // 2
    top = T.PCONT[1] + T.M1_END
    bottom = T.NCONT[0] - T.M1_END
    cell.jumper("A1", a1_line)
    cell.jumper("A2", flip(a1_line))
    for x_low, x_high, row in [(a2_low, a2_high, rows[2]), (b1_low, b1_high, rows[0])]:
        for a, b in [(x_low, x_high), (flip(x_low), flip(x_high))]:
            cell.contact(a, ncy)
            cell.contact(b, pcy)
            line(cell, a, b, bottom, top, row)
    for x in (b2_line, flip(b2_line)):
        cell.contact(x, pcy)
        cell.vbar(x, T.LINK[0], top)
        cell.pin("B2", x - T.M1_WIDTH // 2, bottom, x + T.M1_WIDTH // 2, top)
    for x in (b2_riser, flip(b2_riser)):
        cell.contact(x, ncy)
        cell.vbar(x, T.LINK[0], T.NCONT[1] + T.M1_END)

    # B1 pin over the middle VDD column, clear of the B2 risers below it
    b1_pin = centre if T.on_track(centre) else centre - T.SITE_WIDTH // 2
    cell.contact(b1_pin, pcy)
    cell.pin("B1", b1_pin - T.M1_WIDTH // 2, rows[0][0], b1_pin + T.M1_WIDTH // 2, top)

    # output: both NMOS drains strap up to a bus over the PMOS Y columns
    bus_y = (T.BUS[0] + T.BUS[1]) // 2
    for a, b in [(drain, pin_y), (flip(drain), flip(pin_y))]:
        cell.high_contact(a)
        line(cell, a, b, T.NCONT_HIGH[0], T.BUS[1], rows[1])
        cell.pin("Y", b - half, rows[1][0], b + half, T.BUS[1])
    for x in (column, flip(column)):
        cell.contact(x, bus_y)
    cell.metal(column - half - T.M1_END, T.BUS[0], flip(column) + half + T.M1_END, T.BUS[1])

    # B2 tunnels: a link under each output drain
    cell.link(b2_line, b2_riser, drain)
    cell.link(flip(b2_riser), flip(b2_line), flip(drain))

    # A1 joins on the field-gap island in the lower half and A2 in the upper half.
    # The poly is mirrored but its contacts are not, so the cell is not symmetric
    # about the VDD rail in Cont.
    cell.box("GatPoly.drawing", a1_line - pad, T.ISLAND[0], flip(a1_line) + pad, T.ISLAND[1])
    for x in (a1_line, flip(a2_low)):
        cell.contact(x, island_y, mirror=False)
    for x in (a2_low, flip(a1_line)):
        cell.contact(x, T.mirror_y(island_y), mirror=False)
    return cell
