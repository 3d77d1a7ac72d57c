"""arh_aoi21_1: Y = !(A1 & A2 | B1) with two fingers per input."""

from arh import template as T
from arh.layout import Cell

SITES = 12


def draw():
    cell = Cell("arh_aoi21_1", SITES)
    cell.frame()
    half = T.CONT // 2
    width = cell.width
    pitch = T.GATE_LENGTH + T.MID_DIFF

    def mirrored(x):
        return width - x - T.GATE_LENGTH

    # input and output tracks; the middle falls between two tracks, so B1 and Y jog
    centre = width // 2
    pin_a1 = T.track_x(2)
    pin_a2 = T.track_x(3)
    pin_b1 = T.track_x(6)
    pins_y = (T.track_x(4), T.track_x(7))

    # NMOS band: VSS A1 n A2 Y B1 VSS B1 Y A2 n A1 VSS
    gate_a1 = pin_a1 + T.PAD_SHIFT - T.GATE_LENGTH // 2
    gate_b1 = centre - half - T.GATE_TO_CONT - T.GATE_LENGTH
    drain = gate_b1 - T.GATE_TO_CONT - half
    gate_a2 = drain - half - T.GATE_TO_CONT - T.GATE_LENGTH
    source = gate_a1 - T.GATE_TO_CONT - half
    if pin_a1 + T.PAD // 2 + T.RULE["Gat_b"] > pin_a2 - T.PAD // 2:
        raise ValueError(f"{cell.name}: A1 and A2 pads too close")

    cell.nmos(source - half - T.ACT_ENC, width - source + half + T.ACT_ENC)
    for gate in (gate_a2, gate_b1):
        cell.gate(gate, pmos=False)
        cell.gate(mirrored(gate), pmos=False)
    for x in (source, centre, width - source):
        cell.nmos_source(x)

    cell.poly_bar(pin_a1 - T.PAD // 2, pin_a1 + T.PAD // 2, pmos=False)
    cell.poly_bar(pin_a2 - T.PAD // 2, gate_a2 + T.GATE_LENGTH, pmos=False)
    cell.poly_bar(mirrored(gate_a2), width - pin_a2 + T.PAD // 2, pmos=False)
    cell.poly_bar(width - pin_a1 - T.PAD // 2, width - pin_a1 + T.PAD // 2, pmos=False)
    cell.poly_bar(gate_b1, max(mirrored(gate_b1) + T.GATE_LENGTH, pin_b1 + T.PAD // 2), pmos=False)

    # PMOS band: two strips, m A1 VDD A2 m B1 Y and its mirror image.
    # The Y ends face each other so that one bar joins both B1 gates under the Y straps.
    # Each strip is a whole copy of the pull-up, so the two m nodes are left apart;
    # by symmetry they sit at the same voltage and a link would carry no current.
    pmos_gates = [gate_a1 + k * pitch for k in range(3)]
    columns = [gate_a1 - T.GATE_TO_CONT - half]
    columns += [gate + T.GATE_LENGTH + T.GATE_TO_CONT + half for gate in pmos_gates]
    strip = (columns[0] - half - T.ACT_ENC, columns[-1] + half + T.ACT_ENC)
    cell.pmos(*strip)
    cell.pmos(width - strip[1], width - strip[0])
    for gate in pmos_gates:
        cell.gate(gate, nmos=gate == gate_a1)
        cell.gate(mirrored(gate), nmos=gate == gate_a1)

    gate_pa2, gate_pb1 = pmos_gates[1], pmos_gates[2]
    if pin_a2 + T.PAD // 2 + T.RULE["Gat_b"] > gate_pb1:
        raise ValueError(f"{cell.name}: A2 pad too close to the B1 gate")
    cell.poly_bar(pin_a1 - T.PAD // 2, pin_a1 + T.PAD // 2, nmos=False)
    cell.poly_bar(pin_a2 - T.PAD // 2, gate_pa2 + T.GATE_LENGTH, nmos=False)
    cell.poly_bar(mirrored(gate_pa2), width - pin_a2 + T.PAD // 2, nmos=False)
    cell.poly_bar(width - pin_a1 - T.PAD // 2, width - pin_a1 + T.PAD // 2, nmos=False)
    cell.poly_bar(gate_pb1, mirrored(gate_pb1) + T.GATE_LENGTH, nmos=False)

    # m and Y on the bus row, VDD contacted under the rail only
    bus_y = (T.BUS[0] + T.BUS[1]) // 2
    m_columns, vdd_column, y_column = columns[0::2], columns[1], columns[3]
    for x in m_columns + [y_column]:
        cell.contact(x, bus_y)
        cell.contact(width - x, bus_y)
    cell.contact(vdd_column, T.AXIS)
    cell.contact(width - vdd_column, T.AXIS)
    reach = half + T.M1_END
    cell.metal(m_columns[0] - reach, T.BUS[0], m_columns[1] + reach, T.BUS[1])
    cell.metal(width - m_columns[1] - reach, T.BUS[0], width - m_columns[0] + reach, T.BUS[1])
    cell.metal(y_column - reach, T.BUS[0], width - y_column + reach, T.BUS[1])

    # A jumpers
    for name, x in (("A1", pin_a1), ("A2", pin_a2), ("A2", width - pin_a2), ("A1", width - pin_a1)):
        cell.jumper(name, x)

    # B1 is contacted on a track in the NMOS pad row and in the middle in the PMOS pad row,
    # where the Y straps leave it just M1.b. The pin bar ends at a jog over the island.
    island_y = (T.ISLAND[0] + T.ISLAND[1]) // 2
    jog_b1 = (island_y - T.M1_WIDTH // 2, island_y + T.M1_WIDTH // 2)
    jog_y = (jog_b1[1] + T.M1_SPACE, jog_b1[1] + T.M1_SPACE + T.M1_WIDTH)
    cell.contact(pin_b1, (T.NCONT[0] + T.NCONT[1]) // 2)
    cell.contact(centre, (T.PCONT[0] + T.PCONT[1]) // 2)
    cell.pin("B1", pin_b1 - T.M1_WIDTH // 2, T.NCONT[0] - T.M1_END, pin_b1 + T.M1_WIDTH // 2, jog_b1[1])
    cell.metal(centre - T.M1_WIDTH // 2, jog_b1[0], pin_b1 + T.M1_WIDTH // 2, jog_b1[1])
    cell.vbar(centre, jog_b1[0], T.PCONT[1] + T.M1_END)

    # Y pin bars on the tracks outside the B1 bars, jogging in to the Y bus above the island
    bottom, top = cell.nmos_contact(drain)
    cell.nmos_contact(width - drain)
    pitch_m1 = T.M1_WIDTH + T.M1_SPACE
    if pins_y[1] - pin_b1 < pitch_m1 or centre - pitch_m1 - T.M1_WIDTH // 2 < m_columns[1] + reach + T.M1_SPACE:
        raise ValueError(f"{cell.name}: no room for the Y straps beside B1")
    for strap, contact, upper in ((pins_y[0], drain, centre - pitch_m1),
                                  (pins_y[1], width - drain, centre + pitch_m1)):
        cell.metal(min(contact - reach, strap - T.M1_WIDTH // 2), bottom,
                   max(contact + reach, strap + T.M1_WIDTH // 2), top)
        cell.pin("Y", strap - T.M1_WIDTH // 2, bottom, strap + T.M1_WIDTH // 2, jog_y[1])
        cell.metal(min(strap, upper) - T.M1_WIDTH // 2, jog_y[0], max(strap, upper) + T.M1_WIDTH // 2, jog_y[1])
        cell.vbar(upper, jog_y[0], T.BUS[1])

    # A1 joins on the field-gap island in the lower half and A2 in the upper half.
    # Only the contacts differ between the halves, so the poly stays mirrored.
    cell.box("GatPoly.drawing", pin_a1 - T.PAD // 2, T.ISLAND[0], width - pin_a1 + T.PAD // 2, T.ISLAND[1])
    for x in (pin_a1, width - pin_a1):
        cell.contact(x, island_y, mirror=False)
    for x in (pin_a2, width - pin_a2):
        cell.contact(x, T.mirror_y(island_y), mirror=False)
    return cell
