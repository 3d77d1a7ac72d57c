"""arh_aoi22_1: Y = !(A1 & A2 | B1 & B2) with two fingers per input."""

from arh import template as T
from arh.layout import Cell

SITES = 16

HALF = T.CONT // 2
WIDE = HALF + T.M1_END                  # half width of Metal1 around a contact with side end caps
PITCH = T.M1_WIDTH + T.M1_SPACE         # Metal1 line to line
PAD_PITCH = T.PAD + T.RULE["Gat_b"]     # pad to pad in one pad row
BESIDE_GATE = HALF + T.GATE_TO_CONT     # contact centre to the edge of the next gate
STRAP_CLEAR = WIDE + T.M1_SPACE + T.M1_WIDTH // 2   # pad contact to a high drain strap
COLUMN_PITCH = T.GATE_LENGTH + T.MID_DIFF            # gate to gate across a contacted column
HR3 = 600                               # largest ring to Activ gap of the hardening table


def high_drain(cell, cx):
    """Output drain contacted high for a link to pass under, its Metal1 carried up to an end cap."""
    cell.high_contact(cx)
    cell.metal(cx - WIDE, T.NCONT_HIGH[0], cx + WIDE, T.NCONT_HIGH[1] + T.M1_END)


def draw():
    cell = Cell("arh_aoi22_1", SITES)
    cell.frame()
    width = cell.width
    gate = T.GATE_LENGTH
    npad_y = (T.NCONT[0] + T.NCONT[1]) // 2
    ppad_y = (T.PCONT[0] + T.PCONT[1]) // 2
    island_y = (T.ISLAND[0] + T.ISLAND[1]) // 2
    bus_y = (T.BUS[0] + T.BUS[1]) // 2
    npad_bottom = T.NCONT[0] - T.M1_END
    npad_top = T.NCONT[1] + T.M1_END
    ppad_top = T.PCONT[1] + T.M1_END
    pad_clear = gate + T.RULE["Gat_b"] + T.PAD // 2     # gate edge to the centre of a pad past its bar

    # jog row just above the NMOS pad contacts
    jog = (npad_top + T.M1_SPACE, npad_top + T.M1_SPACE + T.M1_WIDTH)

    pin_a2, pin_y, pin_b1, pin_a1, pin_b2 = (T.track_x(k) for k in (3, 5, 7, 8, 11))

    # NMOS A strip (VSS A1 n A2 Y A2 n A1 VSS), leftward from the B1 riser in the gap
    riser_b1 = pin_b1
    ground_b = riser_b1 - PITCH
    riser_a1_right = ground_b - PITCH
    drain_1 = riser_a1_right - BESIDE_GATE - pad_clear
    contact_a2 = drain_1 - STRAP_CLEAR
    riser_a1_left = contact_a2 - PAD_PITCH
    ground_a = riser_a1_left - PITCH

    # NMOS B strip (Y B2 n B1 VSS B1 n B2 Y), rightward from the A1 contact in the gap
    contact_a1 = pin_a1
    drain_2 = contact_a1 + STRAP_CLEAR
    contact_b2_left = drain_2 + STRAP_CLEAR
    riser_b1_right = contact_b2_left + PAD_PITCH
    ground_c = riser_b1_right + PITCH
    contact_b2_right = ground_c + BESIDE_GATE + pad_clear
    drain_3 = contact_b2_right + PITCH

    strips = ((ground_a - HALF - T.ACT_ENC, ground_b + HALF + T.ACT_ENC),
              (drain_2 - HALF - T.ACT_ENC, drain_3 + HALF + T.ACT_ENC))
    if riser_b1 + PITCH > contact_a1:
        raise ValueError(f"{cell.name}: B1 riser and A1 contact too close in the gap")
    if strips[1][0] - strips[0][1] > 2 * HR3:
        raise ValueError(f"{cell.name}: gap in the NMOS Activ too wide for HR.3")
    for strip in strips:
        cell.nmos(*strip)

    gates = {
        "A1": (ground_a + BESIDE_GATE, ground_b - BESIDE_GATE - gate),
        "A2": (drain_1 - BESIDE_GATE - gate, drain_1 + BESIDE_GATE),
        "B2": (drain_2 + BESIDE_GATE, drain_3 - BESIDE_GATE - gate),
        "B1": (ground_c - BESIDE_GATE - gate, ground_c + BESIDE_GATE),
    }
    for pair in gates.values():
        for x in pair:
            cell.gate(x, pmos=False)
    for x in (ground_a, ground_b, ground_c):
        cell.nmos_source(x)
    high_drain(cell, drain_1)
    high_drain(cell, drain_2)
    bottom, _ = cell.nmos_contact(drain_3)

    # NMOS pad row
    for x in (riser_a1_left, contact_a2, riser_a1_right, contact_a1, contact_b2_left,
              riser_b1_right, contact_b2_right):
        cell.contact(x, npad_y)
    cell.poly_bar(riser_a1_left - T.PAD // 2, riser_a1_left + T.PAD // 2, pmos=False)
    cell.poly_bar(contact_a2 - T.PAD // 2, gates["A2"][1] + gate, pmos=False)
    cell.poly_bar(riser_a1_right - T.PAD // 2, contact_a1 + T.PAD // 2, pmos=False)
    cell.poly_bar(gates["B2"][0], contact_b2_left + T.PAD // 2, pmos=False)
    cell.poly_bar(riser_b1_right - T.PAD // 2, gates["B1"][1] + gate, pmos=False)
    cell.poly_bar(contact_b2_right - T.PAD // 2, gates["B2"][1] + gate, pmos=False)

    # The PMOS band takes the inputs in the order A2 B1 A1 B2, but the strips give A before B.
    # B1 rises in the gap between the strips, left of the A1 contact at the end of the A1 bar,
    # and reaches its gates on a link under the left drain of the B strip.
    for x in (riser_a1_left, riser_a1_right, riser_b1_right):
        cell.vbar(x, T.LINK[0], npad_top)
    cell.link(riser_a1_left, riser_a1_right, drain_1)
    cell.link(riser_b1, riser_b1_right, drain_2)

    # PMOS band, VDD A2 n B1 Y B1 n A1 VDD A1 n B2 Y B2 n A2 VDD.
    # The pull-up is four series stacks, one for each pair of an A and a B input, so the
    # nodes inside the stacks need no contact and the bus is left to the output.
    pmos_gates = [pin_a2 + T.PAD_SHIFT - gate // 2]
    b1_right = pin_b1 + T.PAD // 2 - gate
    pmos_gates += [b1_right - COLUMN_PITCH, b1_right]
    a1_left = pin_a1 - T.PAD // 2
    pmos_gates += [a1_left, a1_left + COLUMN_PITCH]
    b2_left = pin_b2 - BESIDE_GATE - gate
    pmos_gates += [b2_left, b2_left + COLUMN_PITCH]
    contact_a2_right = pmos_gates[-1] + gate + T.RULE["Gat_b"] + T.PAD // 2
    pmos_gates.append(contact_a2_right - T.PAD_SHIFT - gate // 2)
    for left, right in zip(pmos_gates, pmos_gates[1:]):
        if right - left - gate < T.RULE["Gat_b"]:
            raise ValueError(f"{cell.name}: PMOS gates at {left} and {right} too close")

    # Both bands run out to their ends, or the ring gap at the sides exceeds HR.3.
    # The end columns of the PMOS band are VDD, so no output drain grows with them.
    cell.pmos(T.PMOS_X0, width - T.PMOS_X0)
    for x in pmos_gates:
        cell.gate(x, nmos=False)
    cell.poly_bar(pin_a2 - T.PAD // 2, pin_a2 + T.PAD // 2, nmos=False)
    cell.poly_bar(pmos_gates[1], pmos_gates[2] + gate, nmos=False)
    cell.poly_bar(pmos_gates[3], pmos_gates[4] + gate, nmos=False)
    cell.poly_bar(pmos_gates[5], pmos_gates[6] + gate, nmos=False)
    cell.poly_bar(contact_a2_right - T.PAD // 2, contact_a2_right + T.PAD // 2, nmos=False)
    for x in (pin_a2, pin_b1, pin_a1, pin_b2, contact_a2_right):
        cell.contact(x, ppad_y)

    # PMOS contacts, VDD under the rail only so the bus can pass below
    for left, right in ((1, 2), (5, 6)):
        cell.contact((pmos_gates[left] + gate + pmos_gates[right]) // 2, bus_y)
    sources = [(pmos_gates[3] + gate + pmos_gates[4]) // 2]
    x = pmos_gates[0] - BESIDE_GATE
    while x - HALF - T.ACT_ENC >= T.PMOS_X0:
        sources.append(x)
        x -= T.CONT_PITCH
    x = pmos_gates[-1] + gate + BESIDE_GATE
    while x + HALF + T.ACT_ENC <= width - T.PMOS_X0:
        sources.append(x)
        x += T.CONT_PITCH
    for x in sources:
        cell.contact(x, T.AXIS)

    # output straps and bus
    cell.vbar(drain_1, T.NCONT_HIGH[0], jog[1])
    cell.hbar((jog[0] + jog[1]) // 2, drain_1 - T.M1_WIDTH // 2, pin_y + T.M1_WIDTH // 2)
    cell.pin("Y", pin_y - T.M1_WIDTH // 2, jog[0], pin_y + T.M1_WIDTH // 2, T.BUS[1])
    cell.vbar(drain_2, T.NCONT_HIGH[0], T.BUS[1])
    cell.vbar(drain_3, bottom, T.BUS[1])
    cell.metal(pin_y - T.M1_WIDTH // 2, T.BUS[0], drain_3 + T.M1_WIDTH // 2, T.BUS[1])

    # A2 jumper
    cell.vbar(contact_a2, npad_bottom, jog[1])
    cell.hbar((jog[0] + jog[1]) // 2, pin_a2 - T.M1_WIDTH // 2, contact_a2 + T.M1_WIDTH // 2)
    cell.pin("A2", pin_a2 - T.M1_WIDTH // 2, jog[0], pin_a2 + T.M1_WIDTH // 2, ppad_top)

    # B1 and A1 pins
    cell.pin("B1", pin_b1 - T.M1_WIDTH // 2, T.LINK[0], pin_b1 + T.M1_WIDTH // 2, ppad_top)
    cell.pin("A1", pin_a1 - T.M1_WIDTH // 2, npad_bottom, pin_a1 + T.M1_WIDTH // 2, ppad_top)

    # B2, both NMOS contacts joined on the jog row
    for x in (contact_b2_left, contact_b2_right):
        cell.vbar(x, npad_bottom, jog[1])
    cell.hbar((jog[0] + jog[1]) // 2, contact_b2_left - T.M1_WIDTH // 2, contact_b2_right + T.M1_WIDTH // 2)
    cell.pin("B2", pin_b2 - T.M1_WIDTH // 2, jog[0], pin_b2 + T.M1_WIDTH // 2, ppad_top)

    # The right A2 gate of the PMOS band is reached through the field-gap island, which runs
    # from the A2 pin under every line between. Both halves use it, so the cell stays symmetric
    # about the VDD rail. The stub's island contact has its end caps on the sides to keep M1.b
    # to the B2 jog row below it.
    cell.box("GatPoly.drawing", pin_a2 - T.PAD // 2, T.ISLAND[0], contact_a2_right + T.PAD // 2, T.ISLAND[1])
    for x in (pin_a2, contact_a2_right):
        cell.contact(x, island_y)
    cell.metal(contact_a2_right - WIDE, island_y - HALF, contact_a2_right + WIDE, island_y + HALF)
    cell.vbar(contact_a2_right, island_y - HALF, ppad_top)
    return cell
