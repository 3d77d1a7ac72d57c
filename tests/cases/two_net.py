"""Two-net test layout of the hardening check.

Two stage outputs, A and B, each drain one NMOS and one PMOS. In each band the
Activ runs drain A, gate, source, gate, drain B, so the two drains are `spacing`
apart. The NMOS sits in a ptap ring and the PMOS in an ntap ring, and both rings
lie inside the prBoundary. Keyword arguments move one feature each, so that a
test can put a single rule just past its limit.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from arh import template as T  # noqa: E402

DRAIN = 400
GATE = 130
RING = 300
CAP = 180


def draw(path, spacing=1000, shift_a=0, shift_b=0, gap_left=400, gap_right=400, gap_vertical=400,
         ring_left=RING, ring_right=RING, ptap_top_break=False, ptap_side_break=False,
         notched_gate=False, short_gate=False, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_net")

    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*T.LAYER[name])).insert(db.Box(x0, y0, x1, y1))

    def contact(x, y):
        box("Cont.drawing", x - 80, y - 80, x + 80, y + 80)

    x_activ = ring_left + gap_left
    x_gate1 = x_activ + DRAIN + shift_a
    x_gate2 = x_activ + DRAIN + spacing - GATE - shift_b
    x_end = x_activ + 2 * DRAIN + spacing
    width = x_end + gap_right + ring_right

    def ring(y0, y1, left_break=False, top_break=False):
        """A closed ring of Activ around (x_activ..x_end, y0..y1)."""
        inner = (x_activ - gap_left, y0 - gap_vertical, x_end + gap_right, y1 + gap_vertical)
        outer = (inner[0] - ring_left, inner[1] - RING, inner[2] + ring_right, inner[3] + RING)
        region = db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))
        if left_break:
            region -= db.Region(db.Box(outer[0], y0, inner[0], y0 + RING))
        if top_break:
            middle = (x_activ + x_end) // 2
            region -= db.Region(db.Box(middle - RING // 2, inner[3], middle + RING // 2, outer[3]))
        top.shapes(layout.layer(*T.LAYER["Activ.drawing"])).insert(region)
        return outer

    def band(y0, y1, gates_short=False, gate_notch=False):
        box("Activ.drawing", x_activ, y0, x_end, y1)
        for x in (x_gate1, x_gate2):
            bottom = y0 + 100 if gates_short and x == x_gate1 else y0 - CAP
            box("GatPoly.drawing", x, bottom, x + GATE, y1 + CAP)
        if gate_notch:
            box("GatPoly.drawing", x_gate1 + GATE, (y0 + y1) // 2, x_gate1 + GATE + 40, y1)
        centre = (y0 + y1) // 2
        for x in (x_activ + DRAIN // 2, (x_gate1 + GATE + x_gate2) // 2, x_end - DRAIN // 2):
            contact(x, centre)
        return centre

    # NMOS in a ptap ring
    n_low = gap_vertical + RING
    n_high = n_low + 500
    ptap = ring(n_low, n_high, left_break=ptap_side_break, top_break=ptap_top_break)
    top.shapes(layout.layer(*T.LAYER["pSD.drawing"])).insert(
        db.Region(db.Box(ptap[0] - 30, ptap[1] - 30, ptap[2] + 30, ptap[3] + 30))
        - db.Region(db.Box(x_activ - gap_left + 30, n_low - gap_vertical + 30,
                           x_end + gap_right - 30, n_high + gap_vertical - 30)))
    n_centre = band(n_low, n_high, gates_short=short_gate, gate_notch=notched_gate)

    # PMOS in an ntap ring, in an NWell
    p_low = ptap[3] + 500 + RING + gap_vertical
    p_high = p_low + 500
    ntap = ring(p_low, p_high)
    box("NWell.drawing", ntap[0] - 300, ntap[1] - 300, ntap[2] + 300, ntap[3] + 300)
    box("pSD.drawing", x_activ - 150, p_low - 150, x_end + 150, p_high + 150)
    p_centre = band(p_low, p_high)

    # drains A and B strapped from NMOS to PMOS, sources to their rings
    text = layout.layer(*T.LAYER["Metal1.text"])
    for name, x in (("A", x_activ + DRAIN // 2), ("B", x_end - DRAIN // 2)):
        box("Metal1.drawing", x - 100, n_centre - 100, x + 100, p_centre + 100)
        top.shapes(text).insert(db.Text(name, db.Trans(x, (n_centre + p_centre) // 2)))
    source = (x_gate1 + GATE + x_gate2) // 2
    for y_from, y_to, ring_y in ((n_centre, ptap[1], ptap[1] + RING // 2), (p_centre, ntap[3], ntap[3] - RING // 2)):
        box("Metal1.drawing", source - 100, min(y_from, y_to), source + 100, max(y_from, y_to))
        contact(source, ring_y)

    if boundary:
        box("prBoundary.boundary", 0, 0, width, ntap[3])

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/cases/two_net.gds")
