"""SKY130 layers and the shapes of the devices that the drawn blocks use."""

import gdstk

# GDS layer and datatype, from the kit's sky130A.lyp
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "lvtn": (125, 44), "polyres": (66, 13), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
GRID = 0.005

# cut sizes, spacings and the enclosures that the drawn blocks keep to
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20)}
# metal below and above each cut: (layer, enclosure on all sides, enclosure on two opposite sides)
BELOW = {"mcon": ("li", 0.0, 0.0), "via": ("met1", 0.055, 0.085), "via2": ("met2", 0.04, 0.085), "via3": ("met3", 0.06, 0.09)}
ABOVE = {"mcon": ("met1", 0.03, 0.06), "via": ("met2", 0.055, 0.085), "via2": ("met3", 0.065, 0.065), "via3": ("met4", 0.065, 0.065)}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_UP = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    """One cell with rectangles in um on the 5 nm grid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at {x0}, {y0}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y, pin=True):
        """A net label on a metal; a port also gets a pin shape under it."""
        number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))
        if pin:
            number, datatype = PINS[layer]
            size = 0.07
            self.cell.add(gdstk.rectangle((snap(x) - size, snap(y) - size), (snap(x) + size, snap(y) + size),
                                          layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1):
        """As many cuts as fit in the box, centred, at least one."""
        size, space = CUT[layer]
        columns = max(1, int((x1 - x0 - size) // (size + space) + 1 + 1e-9))
        rows = max(1, int((y1 - y0 - size) // (size + space) + 1 + 1e-9))
        # the corner is snapped once, so that the pitch stays exact
        left = snap((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * (size + space), 3)
                y = round(bottom + row * (size + space), 3)
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, upper, x0, y0, x1, y1):
        """Cuts from metal lower up to metal upper over the box, which every metal covers with its enclosure."""
        for at in range(STACK.index(lower), STACK.index(upper)):
            metal = STACK[at]
            cut = CUT_UP[metal]
            _, around, _ = BELOW[cut]
            _, around_up, _ = ABOVE[cut]
            margin = max(around, around_up) + 0.03
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
            self.rect(STACK[at], x0, y0, x1, y1)
        self.rect(upper, x0, y0, x1, y1)

    def save(self, path, extra_cells=()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *extra_cells)
        library.write_gds(path)


class Row:
    """Where a drawn row of fingers put its strips, gates and buses."""

    def __init__(self):
        self.strips = []      # (x0, x1, role) of each source or drain strip, role "s", "d" or "dummy"
        self.gates = []       # (x0, x1) of each active gate
        self.top_bus = None   # met1 box joining the drain strips
        self.bottom_bus = None
        self.gate_ends = []   # li boxes at both ends of the upper and lower gate buses
        self.box = None       # extent of everything drawn


def mos_row(layout, kind, x0, y0, finger_w, length, fingers, sd=0.33, dummies=True, bus_w=0.5,
            drain_up=True, gate_bars=("top", "bottom"), dummy_to_source=True, loose=(), breaks=()):
    """A row of fingers on one diffusion, sources on the even strips and drains on the odd ones.

    Poly bars above and below the diffusion join the gates, each under a li bus with its contacts. The
    drain strips rise in met1 across the upper gate bus to a met1 bus, the source strips fall to one
    below. An end dummy on each side has its gate tied to its outer strip, which joins the source bus
    unless dummy_to_source is false. Then the outer strips are left in li for the caller to tie to
    the body, because Magic gives a device with both strips on one net the whole net's junction area
    a second time. The strips whose indices are in loose keep their met1 on the diffusion and join
    no bus, so that the caller can take a second drain or source net from them. The bars are cut
    before each active gate whose index is in breaks, so that the row can carry two gate nets.
    """
    row = Row()
    w, l = finger_w, length
    count = fingers + 1 + (2 if dummies else 0)
    implant = "nsdm" if kind == "n" else "psdm"
    x = x0
    # strips and gates from left to right
    roles = []
    for index in range(count):
        if dummies and index == 0 or dummies and index == count - 1:
            roles.append("dummy")
        else:
            active = index - (1 if dummies else 0)
            roles.append("s" if active % 2 == 0 else "d")
    gates = []
    for index in range(count):
        row.strips.append((snap(x), snap(x + sd), roles[index]))
        x += sd
        if index < count - 1:
            gates.append((snap(x), snap(x + l)))
            x += l
    x_end = x
    active_gates = gates[1:-1] if dummies else gates
    dummy_gates = [gates[0], gates[-1]] if dummies else []
    row.gates = active_gates

    layout.rect("diff", x0, y0, x_end, y0 + w)
    layout.rect(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + w + 0.125)

    # gates and their bars
    # A poly contact keeps 0.19 from n diffusion and 0.235 from p diffusion (licon.9).
    shift = 0.0 if kind == "n" else 0.045
    bar_low, bar_high = 0.11 + shift, 0.44 + shift
    licon_low, licon_high = 0.19 + shift, 0.36 + shift
    gx0, gx1 = active_gates[0][0], active_gates[-1][1]
    for gate in active_gates:
        bottom = y0 - bar_high if "bottom" in gate_bars else y0 - 0.13
        top = y0 + w + bar_high if "top" in gate_bars else y0 + w + 0.13
        layout.rect("poly", gate[0], bottom, gate[1], top)
    for side in gate_bars:
        if side == "top":
            b0, b1, c0, c1 = y0 + w + bar_low, y0 + w + bar_high, y0 + w + licon_low, y0 + w + licon_high
        else:
            b0, b1, c0, c1 = y0 - bar_high, y0 - bar_low, y0 - licon_high, y0 - licon_low
        layout.rect("npc", gx0 - 0.02, b0 - 0.02, gx1 + 0.02, b1 + 0.02)
        for first, last in zip((0,) + tuple(breaks), tuple(breaks) + (len(active_gates),)):
            sx0, sx1 = active_gates[first][0], active_gates[last - 1][1]
            layout.rect("poly", sx0, b0, sx1, b1)
            layout.cuts("licon", sx0 + 0.08, c0, sx1 - 0.08, c1)
            layout.rect("li", sx0, c0, sx1, c1)
        row.gate_ends.append((gx0, c0, gx1, c1))

    # source and drain strips
    low_bus = y0 - 0.6 - shift - bus_w
    high_bus = y0 + w + 0.6 + shift
    for index, (strip_x0, strip_x1, role) in enumerate(row.strips):
        centre = (strip_x0 + strip_x1) / 2
        cx0, cx1 = centre - 0.085, centre + 0.085
        layout.cuts("licon", cx0, y0 + 0.06, cx1, y0 + w - 0.06)
        layout.rect("li", cx0, y0 - 0.02, cx1, y0 + w + 0.02)
        if role == "dummy" and not dummy_to_source:
            continue
        layout.cuts("mcon", cx0, y0, cx1, y0 + w)
        if index in loose:
            layout.rect("met1", cx0 - 0.03, y0 - 0.04, cx1 + 0.03, y0 + w + 0.04)
            continue
        up = (role == "d") == drain_up
        if up:
            layout.rect("met1", cx0 - 0.03, y0 - 0.04, cx1 + 0.03, high_bus + bus_w)
        else:
            layout.rect("met1", cx0 - 0.03, low_bus, cx1 + 0.03, y0 + w + 0.04)
    row.top_bus = layout.rect("met1", row.strips[0][0], high_bus, row.strips[-1][1], high_bus + bus_w) \
        if any(((role == "d") == drain_up) for _, _, role in row.strips) else None
    row.bottom_bus = layout.rect("met1", row.strips[0][0], low_bus, row.strips[-1][1], low_bus + bus_w)

    # Each dummy gate is tied by li to the outer strip beside it, above the row, so the
    # gate leaves the row by the lower bus. One npc covers the upper bar and both pads.
    for gate, outer, inward in zip(dummy_gates, (row.strips[0], row.strips[-1]), (1, -1)):
        pad0 = min(gate[0], (gate[0] + gate[1]) / 2 - 0.165)
        pad1 = max(gate[1], (gate[0] + gate[1]) / 2 + 0.165)
        layout.rect("poly", gate[0], y0 - 0.13, gate[1], y0 + w + bar_low)
        layout.rect("poly", pad0, y0 + w + bar_low, pad1, y0 + w + bar_high)
        layout.rect("npc", pad0 - 0.02, y0 + w + bar_low - 0.02, pad1 + 0.02, y0 + w + bar_high + 0.02)
        middle = (gate[0] + gate[1]) / 2
        layout.rect("licon", middle - 0.085, y0 + w + licon_low, middle + 0.085, y0 + w + licon_high)
        centre = (outer[0] + outer[1]) / 2
        inner_end = middle + inward * 0.165
        left, right = sorted((inner_end, centre - inward * 0.085))
        layout.rect("li", left, y0 + w + licon_low, right, y0 + w + licon_high)
        layout.rect("li", centre - 0.085, y0 + w, centre + 0.085, y0 + w + licon_high)
    if dummies and "top" in gate_bars:
        first = min(dummy_gates[0][0], (dummy_gates[0][0] + dummy_gates[0][1]) / 2 - 0.165)
        last = max(dummy_gates[1][1], (dummy_gates[1][0] + dummy_gates[1][1]) / 2 + 0.165)
        layout.rect("npc", first - 0.02, y0 + w + bar_low - 0.02, last + 0.02, y0 + w + bar_high + 0.02)
    row.box = (x0 - 0.125, low_bus, x_end + 0.125, high_bus + bus_w)
    return row


def tap_ring(layout, kind, x0, y0, x1, y1, width=0.34, metal=True):
    """A ring of substrate (kind "p") or well (kind "n") taps whose inner edge is the box given."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        layout.rect("tap", *side)
        layout.rect("li", *side)
        if metal:
            layout.rect("met1", *side)
    for side in sides[:2]:
        layout.cuts("licon", side[0] + 0.08, side[1] + 0.06, side[2] - 0.08, side[3] - 0.06)
        if metal:
            layout.cuts("mcon", side[0] + 0.1, side[1] + 0.03, side[2] - 0.1, side[3] - 0.03)
    for side in sides[2:]:
        layout.cuts("licon", side[0] + 0.06, side[1] + 0.25, side[2] - 0.06, side[3] - 0.25)
        if metal:
            layout.cuts("mcon", side[0] + 0.03, side[1] + 0.25, side[2] - 0.03, side[3] - 0.25)
    layout.rect(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125 - 0.0)
    layout.rect(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    layout.rect(implant, outer[0] - 0.125, y0, x0 + 0.125, y1)
    layout.rect(implant, x1 - 0.125, y0, outer[2] + 0.125, y1)
    return outer


def mim(layout, x0, y0, w, l):
    """cap_mim_m3_1 of w by l: capm on a met3 bottom plate, met4 top plate through a via3 array."""
    layout.rect("capm", x0, y0, x0 + w, y0 + l)
    bottom = layout.rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    layout.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3)
    top = layout.rect("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    return top, bottom


# contact heads of res_high_po by width: licon slot centres, mcon columns and the met1 half width
_HEADS = {0.35: ([0.0], [0.0], 0.125), 0.69: ([0.0], [-0.18, 0.18], 0.295),
          1.41: ([-0.355, 0.355], [-0.54, -0.18, 0.18, 0.54], 0.655),
          5.73: ([round(-2.485 + 0.71 * slot, 3) for slot in range(8)],
                 [round(-2.52 + 0.36 * column, 2) for column in range(15)], 2.815)}


def res_high_po(layout, x_centre, y0, w, l):
    """Vertical res_high_po of width w (0.35, 0.69, 1.41 or 5.73) and body length l from y0. Returns the met1 heads."""
    slots, columns, half_m1 = _HEADS[w]
    half = w / 2
    y_mid = y0 + 2.08 + l / 2
    top_body, bottom_body = y_mid + l / 2, y_mid - l / 2
    layout.rect("poly", x_centre - half, bottom_body - 2.08, x_centre + half, top_body + 2.08)
    layout.rect("polyres", x_centre - half, bottom_body, x_centre + half, top_body)
    rpm = max(half + 0.2, 0.635)
    layout.rect("rpm", x_centre - rpm, bottom_body - 2.28, x_centre + rpm, top_body + 2.28)
    layout.rect("psdm", x_centre - rpm, bottom_body - 2.28, x_centre + rpm, top_body + 2.28)
    layout.rect("npc", x_centre - half - 0.095, bottom_body - 2.175, x_centre + half + 0.095, top_body + 2.175)
    heads = []
    for sign, edge in ((1, top_body), (-1, bottom_body)):
        for slot in slots:
            layout.rect("licon", x_centre + slot - 0.095, edge, x_centre + slot + 0.095, edge + sign * 2.0)
        layout.rect("li", x_centre - half, edge - sign * 0.08, x_centre + half, edge + sign * 2.08)
        for column in columns:
            for step in range(6):
                start = edge + sign * (0.01 + 0.36 * step)
                layout.rect("mcon", x_centre + column - 0.085, start, x_centre + column + 0.085, start + sign * 0.17)
        heads.append(layout.rect("met1", x_centre - half_m1, edge - sign * 0.055, x_centre + half_m1, edge + sign * 2.05))
    return heads
