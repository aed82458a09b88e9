from meadow.layout import vias
from meadow.layout.common import SUPPLIES
from meadow.layout.vias import CONTACTS, TAP_HALF

GROUP = "ring"  # rows inside the guard ring
SUPPLY = SUPPLIES["nfet"]  # a p+ ring ties to the substrate's net
RING_CHANNEL = 6000
RING_LEFT = 1500
RING_RIGHT = 2500
RING_CORNER = 500


def guarded(rows):
    return any(row.group == GROUP for row in rows)


def box(plan):
    """Centre lines of the ring's four strips, which run through the channels above and below the guarded rows."""
    inside = [index for index, row in enumerate(plan.rows) if row.group == GROUP]
    bottom = sum(plan.channels[inside[0]]) // 2
    top = sum(plan.channels[inside[-1] + 1]) // 2
    right = max(plan.rows[index].x1 for index in inside) + RING_RIGHT
    return -RING_LEFT, bottom, right, top


def draw(plan, found):
    x0, y0, x1, y1 = plan.ring()
    diffusion, contact = CONTACTS["nfet"]

    # BOTTOM, TOP, LEFT AND RIGHT STRIPS
    vias.strip(found, diffusion, contact, x0 - TAP_HALF, y0 - TAP_HALF, x1 + TAP_HALF, y0 + TAP_HALF)
    vias.strip(found, diffusion, contact, x0 - TAP_HALF, y1 - TAP_HALF, x1 + TAP_HALF, y1 + TAP_HALF)
    vias.strip(found, diffusion, contact, x0 - TAP_HALF, y0 - TAP_HALF, x0 + TAP_HALF, y1 + TAP_HALF, RING_CORNER)
    vias.strip(found, diffusion, contact, x1 - TAP_HALF, y0 - TAP_HALF, x1 + TAP_HALF, y1 + TAP_HALF, RING_CORNER)

    # TIE TO THE SUPPLY TRUNK
    vias.via1(found, plan.trunk_x[SUPPLY], y0, "bar")
