TAP_HALF = 205
CONTACTS = {"nfet": ("mvpsd", "mvpsc"), "pfet": ("mvnsd", "mvnsc")}  # tap diffusion and its contact


def strip(found, kind, contact, x0, y0, x1, y1, corner=0):
    horizontal = x1 - x0 > y1 - y0
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    if horizontal:
        a, b = x0 + 150 + corner, x1 - 150 - corner
        found += [(kind, x0, cy - TAP_HALF, x1, cy + TAP_HALF), ("li", x0 + 70, cy - 165, x1 - 70, cy + 165),
                  ("m1", x0 + 90, cy - 145, x1 - 90, cy + 145), (contact, a, cy - 85, b, cy + 85), ("mcon", a, cy - 85, b, cy + 85)]
    else:
        a, b = y0 + 150 + corner, y1 - 150 - corner
        found += [(kind, cx - TAP_HALF, y0, cx + TAP_HALF, y1), ("li", cx - 165, y0 + 70, cx + 165, y1 - 70),
                  ("m1", cx - 145, y0 + 90, cx + 145, y1 - 90), (contact, cx - 85, a, cx + 85, b), ("mcon", cx - 85, a, cx + 85, b)]


def via1(found, x, y, kind):
    if kind == "bar":
        found += [("m1", x - 180, y - 130, x + 180, y + 130)]
    else:
        found += [("m1", x - 130, y - 180, x + 130, y + 180)]
    found += [("m2", x - 140, y - 180, x + 140, y + 180), ("via1", x - 130, y - 130, x + 130, y + 130)]


def via2(found, x, y):
    found += [("m2", x - 140, y - 190, x + 140, y + 190), ("m3", x - 190, y - 165, x + 190, y + 165),
              ("via2", x - 140, y - 140, x + 140, y + 140)]


def via3(found, x, y):
    found += [("m3", x - 250, y - 250, x + 250, y + 250), ("m4", x - 165, y - 165, x + 165, y + 165),
              ("via3", x - 160, y - 160, x + 160, y + 160)]
