"""arh_oai211_1: Y = !((A1 | A2) & B1 & C1) with two fingers per input."""

from arh import template as T
from arh.layout import Cell

SITES = 15

HALF = T.CONT // 2
WIDE = HALF + T.M1_END                  # half width of Metal1 around a contact with side end caps


def draw():
    cell = Cell("arh_oai211_1", SITES)
    cell.frame()
    drain = T.track_x(7)
    pitch = T.M2_PITCH

    # right half of the NMOS band as offsets from the output drain: Y C1 n B1 m A1 VSS A2 m.
    # The left half is its mirror image about the drain.
    pin_c = drain - pitch
    jumpers = {"B1": 2 * pitch, "A1": 3 * pitch, "A2": 5 * pitch}
    gates = {"C1": HALF + T.GATE_TO_CONT,
             "B1": jumpers["B1"] + T.PAD_SHIFT - T.GATE_LENGTH // 2}
    inner = gates["B1"] + T.GATE_LENGTH + T.GATE_TO_CONT + HALF
    gates["A1"] = inner + HALF + T.GATE_TO_CONT
    ground = gates["A1"] + T.GATE_LENGTH + T.GATE_TO_CONT + HALF
    gates["A2"] = ground + HALF + T.GATE_TO_CONT
    outer = gates["A2"] + T.GATE_LENGTH + T.GATE_TO_CONT + HALF

    # spacing checks
    riser_clear = T.M1_WIDTH + T.M1_SPACE
    if not jumpers["A1"] + riser_clear <= ground <= jumpers["A2"] - riser_clear:
        raise ValueError(f"{cell.name}: ground riser at {ground} does not fit between the A jumpers")
    if jumpers["A1"] - jumpers["B1"] < T.PAD + T.RULE["Gat_b"]:
        raise ValueError(f"{cell.name}: A1 and B1 pads too close")

    def both(offset):
        return (drain - offset, drain + offset)

    def gate_x0(offset, side):
        return drain + offset if side > 0 else drain - offset - T.GATE_LENGTH

    # Both bands run out to their ends, or the ring gap at the sides exceeds HR.3.
    # The end columns are m and VDD, so no output drain grows with them.
    cell.nmos(T.NMOS_X0, cell.width - T.NMOS_X0)
    cell.pmos(T.PMOS_X0, cell.width - T.PMOS_X0)
    for offset in gates.values():
        for side in (-1, 1):
            cell.gate(gate_x0(offset, side))

    # NMOS columns: m down to its link, VSS up to the ptap ring
    for x in both(inner) + both(outer):
        _, top = cell.nmos_contact(x)
        cell.vbar(x, T.LINK[0], top)
    # The ground column between the A gates cannot strap down to the rail, because the link
    # that joins the two m columns passes under it. It is contacted to the upper side of the
    # ptap ring instead, which the ring's side contacts hold at VSS.
    ring_y = (T.PTAP_UP[0] + T.PTAP_UP[1]) // 2
    for x in both(ground):
        cell.high_contact(x)
        cell.contact(x, ring_y)
        cell.vbar(x, T.NCONT_HIGH[0], ring_y + HALF + T.M1_END)
    cell.link(drain - outer, drain - inner, drain - ground)
    cell.link(drain + inner, drain + outer, drain + ground)

    # PMOS columns: VDD A2 p A1 Y B1 VDD C1 Y C1 VDD B1 Y A1 p A2 VDD.
    # Sources are contacted under the VDD rail only, so the bus can pass below it.
    for x in both(outer) + both((gates["C1"] + T.GATE_LENGTH + gates["B1"]) // 2):
        cell.contact(x, T.AXIS)
    bus_y = (T.BUS[0] + T.BUS[1]) // 2
    for x in (drain,) + both(inner):
        cell.contact(x, bus_y)
    cell.metal(drain - inner - WIDE, T.BUS[0], drain + inner + WIDE, T.BUS[1])

    # C1: one bar in each pad row joins both C1 gates under the output strap
    c1_end = drain + gates["C1"] + T.GATE_LENGTH
    cell.poly_bar(pin_c - T.PAD // 2, c1_end)
    cell.jumper("C1", pin_c)

    # B1, A1 and A2 pads, each joined to its gate
    for name, offset in jumpers.items():
        for side in (-1, 1):
            x = drain + side * offset
            gate = gate_x0(gates[name], side)
            cell.poly_bar(min(x - T.PAD // 2, gate), max(x + T.PAD // 2, gate + T.GATE_LENGTH))
            cell.jumper(name, x)

    # output strap from the high drain contact up to the bus
    cell.high_contact(drain)
    cell.pin("Y", drain - HALF, T.NCONT_HIGH[0], drain + HALF, T.BUS[1])

    # B1 crosses the strap on a link under the NMOS band
    for x in both(jumpers["B1"]):
        cell.vbar(x, T.LINK[0], T.NCONT[0])
    cell.link(drain - jumpers["B1"], drain + jumpers["B1"], drain)

    # A1 crosses on the field-gap island in the lower half and A2 in the upper half.
    # The poly is mirrored but its contacts are not, so the cell is not symmetric
    # about the VDD rail in Cont.
    left, right = both(jumpers["A2"])
    cell.box("GatPoly.drawing", left - T.PAD // 2, T.ISLAND[0], right + T.PAD // 2, T.ISLAND[1])
    island_y = (T.ISLAND[0] + T.ISLAND[1]) // 2
    for x in both(jumpers["A1"]):
        cell.contact(x, island_y, mirror=False)
    for x in both(jumpers["A2"]):
        cell.contact(x, T.mirror_y(island_y), mirror=False)
    return cell
