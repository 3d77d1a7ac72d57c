"""arh_nand4_1: Y = !(A & B & C & D) with two fingers per input."""

from arh import template as T
from arh.layout import Cell

SITES = 13


def draw():
    cell = Cell("arh_nand4_1", SITES)
    cell.frame()
    half = T.CONT // 2

    # NMOS band: VSS D C B A Y A B C D VSS, two stacks sharing the output drain
    drain = T.track_x(6)
    pin_a = T.track_x(5)
    jumpers = {"D": (T.track_x(2), T.track_x(10)),
               "C": (T.track_x(3), T.track_x(9)),
               "B": (T.track_x(4), T.track_x(8))}
    nmos_gates = [jumpers[name][0] + T.PAD_SHIFT - T.GATE_LENGTH // 2 for name in "DCB"]
    nmos_gates.append(drain - half - T.GATE_TO_CONT - T.GATE_LENGTH)
    nmos_gates.append(drain + half + T.GATE_TO_CONT)
    nmos_gates += [jumpers[name][1] - T.PAD_SHIFT - T.GATE_LENGTH // 2 for name in "BCD"]
    sources = (nmos_gates[0] - T.GATE_TO_CONT - half,
               nmos_gates[-1] + T.GATE_LENGTH + T.GATE_TO_CONT + half)

    cell.nmos(sources[0] - half - T.ACT_ENC, sources[1] + half + T.ACT_ENC)
    for gate in nmos_gates:
        cell.gate(gate, pmos=False)
    for source in sources:
        cell.nmos_source(source)

    # A: one bar under the output strap joins both A gates
    cell.poly_bar(pin_a - T.PAD // 2, nmos_gates[4] + T.GATE_LENGTH, pmos=False)

    # PMOS band: gates D C B A A B C D, the output strap over the middle source
    pitch = T.GATE_LENGTH + T.MID_DIFF
    left = jumpers["B"][0] + T.PAD // 2 - T.GATE_LENGTH
    right = jumpers["B"][1] - T.PAD // 2
    pmos_gates = [left + k * pitch for k in (-2, -1, 0, 1, 2)] + [right + k * pitch for k in (0, 1, 2)]
    columns = [pmos_gates[0] - T.GATE_TO_CONT - half]
    columns += [(a + T.GATE_LENGTH + b) // 2 for a, b in zip(pmos_gates, pmos_gates[1:])]
    columns.append(pmos_gates[-1] + T.GATE_LENGTH + T.GATE_TO_CONT + half)

    cell.pmos(columns[0] - half - T.ACT_ENC, columns[-1] + half + T.ACT_ENC)
    for gate in pmos_gates:
        cell.gate(gate, nmos=False)
    cell.poly_bar(pin_a - T.PAD // 2, pmos_gates[4] + T.GATE_LENGTH, nmos=False)

    # sources contacted under the VDD rail only, so the bus can pass below it
    for source in columns[0::2]:
        cell.contact(source, T.AXIS)
    bus_y = (T.BUS[0] + T.BUS[1]) // 2
    for column in columns[1::2]:
        cell.contact(column, bus_y)
    cell.metal(columns[1] - half - T.M1_END, T.BUS[0], columns[-2] + half + T.M1_END, T.BUS[1])

    # gate pads and jumpers
    for name, xs in jumpers.items():
        for x in xs:
            cell.poly_bar(x - T.PAD // 2, x + T.PAD // 2)
            cell.jumper(name, x)
    cell.jumper("A", pin_a)

    # output strap from the high drain contact up to the bus
    cell.high_contact(drain)
    cell.metal(drain - half - T.M1_END, T.NCONT_HIGH[1], drain + half + T.M1_END, T.NCONT_HIGH[1] + T.M1_END)
    cell.pin("Y", drain - half, T.NCONT_HIGH[0], drain + half, T.BUS[1])

    # B: a link under the NMOS band, low only under the output drain
    for x in jumpers["B"]:
        cell.vbar(x, T.LINK[0], T.NCONT[0])
    cell.link(jumpers["B"][0], jumpers["B"][1], drain)

    # C joins on the field-gap island in the lower half and D in the upper half.
    # The poly is mirrored but its contacts are not, so the cell is not symmetric
    # about the VDD rail in Cont.
    cell.box("GatPoly.drawing", jumpers["D"][0] - T.PAD // 2, T.ISLAND[0],
             jumpers["D"][1] + T.PAD // 2, T.ISLAND[1])
    island_y = (T.ISLAND[0] + T.ISLAND[1]) // 2
    for x in jumpers["C"]:
        cell.contact(x, island_y, mirror=False)
    for x in jumpers["D"]:
        cell.contact(x, T.mirror_y(island_y), mirror=False)
    return cell
