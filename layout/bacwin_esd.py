"""Layout of bacwin_esd, the pad protection."""
from sky130 import Layout, snap, tap_ring

FINGER_W = 1.0
STRIP = 0.29       # the least strip that holds a contact, as the schematic's ad and pd assume
COLUMN_GAP = 0.4
BUS_W = 0.5
RING_CLEAR_X = 0.8
RING_CLEAR_Y = 0.3
STRAP_W = 1.5
PORT_H = 2.5
NWELL_OVER_TAP = 0.305

# poly bar and its contacts below the diffusion, as mos_row draws them (licon.9 for p)
BAR = {"n": (0.11, 0.44, 0.19, 0.36), "p": (0.155, 0.485, 0.235, 0.405)}


class Clamp:
    """Where clamp_row put a device: its buses and its extent."""

    def __init__(self, x0, x1, pad_bus, rail_bus):
        self.x0, self.x1 = x0, x1
        self.pad_bus = pad_bus
        self.rail_bus = rail_bus


def clamp_row(layout, kind, x0, y0, length, fingers, flip=False):
    """One gate-off device of 1 um fingers, sources on the outer strips.

    The drain strips leave the diffusion in li past the gate ends and meet the pad bus
    beyond them, so no pad metal runs beside the gates. The sources fall in li across the
    poly bar into a wide li rail that also holds the gate contacts, with the rail bus in met1
    under it. Unflipped, the pad bus is above the diffusion and the rail below.
    """
    w = FINGER_W

    def span(v0, v1):
        if flip:
            return y0 + w - v1, y0 + w - v0
        return y0 + v0, y0 + v1

    def box(layer, xa, xb, v0, v1):
        ya, yb = span(v0, v1)
        return layout.rect(layer, xa, ya, xb, yb)

    def cuts(layer, xa, xb, v0, v1):
        ya, yb = span(v0, v1)
        layout.cuts(layer, xa, ya, xb, yb)

    # strips and gates from left to right
    strips, gates = [], []
    x = x0
    for index in range(fingers + 1):
        strips.append((snap(x), snap(x + STRIP), "s" if index % 2 == 0 else "d"))
        x += STRIP
        if index < fingers:
            gates.append((snap(x), snap(x + length)))
            x += length
    x_end = snap(x)

    box("diff", x0, x_end, 0, w)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, x_end + 0.125, -0.125, w + 0.125)

    # gates and the poly bar on the rail side
    bar_low, bar_high, licon_low, licon_high = BAR[kind]
    for gate in gates:
        box("poly", gate[0], gate[1], -bar_high, w + 0.13)
    gx0, gx1 = gates[0][0], gates[-1][1]
    box("poly", gx0, gx1, -bar_high, -bar_low)
    box("npc", gx0 - 0.02, gx1 + 0.02, -bar_high - 0.02, -bar_low + 0.02)
    cuts("licon", gx0 + 0.08, gx1 - 0.08, -licon_high, -licon_low)

    # rail: li over the gate contacts, the source strips and the mcons to met1
    first = (strips[0][0] + strips[0][1]) / 2
    last = (strips[-1][0] + strips[-1][1]) / 2
    rail_low = -bar_high - 0.1 - BUS_W
    box("li", first - 0.085, last + 0.085, rail_low, -licon_low)
    rail_bus = box("met1", x0, x_end, rail_low, rail_low + BUS_W)

    # strips
    pad_low = w + 0.17
    for strip_x0, strip_x1, role in strips:
        centre = (strip_x0 + strip_x1) / 2
        cx0, cx1 = centre - 0.085, centre + 0.085
        cuts("licon", cx0, cx1, 0.06, w - 0.06)
        if role == "s":
            box("li", cx0, cx1, -licon_low, w + 0.02)
            cuts("mcon", cx0, cx1, rail_low + BUS_W / 2 - 0.085, rail_low + BUS_W / 2 + 0.085)
        else:
            box("li", cx0, cx1, -0.02, pad_low + BUS_W / 2 + 0.085)
            cuts("mcon", cx0, cx1, pad_low + BUS_W / 2 - 0.085, pad_low + BUS_W / 2 + 0.085)
    drain_first, drain_last = strips[1], strips[-2]
    pad_bus = box("met1", drain_first[0] + STRIP / 2 - 0.115, drain_last[1] - STRIP / 2 + 0.115,
                  pad_low, pad_low + BUS_W)
    return Clamp(x0, x_end, pad_bus, rail_bus)


def clamp_array(layout, kind, x0, y0, columns, lines, length, fingers, join_pads=False):
    """Lines of devices, every other line flipped, so that each pad bus and rail bus serves two lines.

    Returns the pad buses, the rail buses and the centre of each column.
    """
    bar_high = BAR[kind][1]
    pad_gap = 2 * (0.17 + BUS_W) - BUS_W
    rail_gap = 2 * (bar_high + 0.1 + BUS_W) - BUS_W
    pad_buses, rail_buses, centres = [], [], []
    y = y0
    for line in range(lines):
        flip = line % 2 == 1
        devices = []
        x = x0
        for column in range(columns):
            device = clamp_row(layout, kind, x, y, length, fingers, flip)
            devices.append(device)
            if line == 0:
                centres.append((device.x0 + device.x1) / 2)
            x = device.x1 + COLUMN_GAP

        # implant and rail bus joined across the column gaps; each pad bus meets its strap alone
        left, right = devices[0].x0, devices[-1].x1
        ya, yb = (y - 0.125, y + FINGER_W + 0.125)
        layout.rect("nsdm" if kind == "n" else "psdm", left - 0.125, ya, right + 0.125, yb)
        rail = layout.rect("met1", left, devices[0].rail_bus[1], right, devices[0].rail_bus[3])
        if rail not in rail_buses:
            rail_buses.append(rail)

        # A tap strip under each inner rail bus gives the junction current a short way to
        # the rail, which the ring alone cannot give in the middle of the array.
        if flip and line < lines - 1:
            middle = (rail[1] + rail[3]) / 2
            layout.rect("tap", left, middle - 0.17, right, middle + 0.17)
            layout.rect("psdm" if kind == "n" else "nsdm", left - 0.125, middle - 0.295,
                        right + 0.125, middle + 0.295)
            layout.cuts("licon", left + 0.12, middle - 0.085, right - 0.12, middle + 0.085)
            layout.rect("li", left, middle - 0.17, right, middle + 0.17)

        pads = [device.pad_bus for device in devices]
        if join_pads:
            pads = [layout.rect("met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])]
        pad_buses.extend(pad for pad in pads if pad not in pad_buses)
        y += FINGER_W + (pad_gap if not flip else rail_gap)
    return pad_buses, rail_buses, centres


def ringed_array(layout, kind, x0, y0, columns, lines, length, fingers, join_pads=False):
    """A device array in its guard ring, with every rail bus tied to the ring."""
    pad_buses, rail_buses, centres = clamp_array(layout, kind, x0, y0, columns, lines, length, fingers,
                                                 join_pads)
    left, right = rail_buses[0][0], rail_buses[0][2]
    bottom = min(bus[1] for bus in rail_buses)
    top = max(bus[3] for bus in rail_buses)
    inner = (left - RING_CLEAR_X, bottom - RING_CLEAR_Y, right + RING_CLEAR_X, top + RING_CLEAR_Y)
    ring = tap_ring(layout, "p" if kind == "n" else "n", *inner)

    # rails to the ring
    for bus in rail_buses:
        layout.rect("met1", inner[0] - 0.17, bus[1], inner[2] + 0.17, bus[3])
    layout.rect("met1", left, inner[1] - 0.17, right, bottom)
    layout.rect("met1", left, top, right, inner[3] + 0.17)
    return pad_buses, ring, centres


def pad_strap(layout, x_centre, pad_buses, y_top, y_bottom=None):
    """A met4 strap up to y_top, with a via stack on every pad bus under it.

    It starts at the lowest of those buses, or lower at y_bottom.
    """
    x0, x1 = x_centre - STRAP_W / 2, x_centre + STRAP_W / 2
    pad_buses = [bus for bus in pad_buses if bus[0] <= x0 and x1 <= bus[2]]
    for bus in pad_buses:
        layout.via("met1", "met4", x0, bus[1], x1, bus[3])
    if y_bottom is None:
        y_bottom = min(bus[1] for bus in pad_buses)
    layout.rect("met4", x0, y_bottom, x1, y_top)


def draw():
    layout = Layout("bacwin_esd")

    # pfets to VDD, 4 columns of 12 lines in one n-well
    pfet_pads, pfet_ring, pfet_centres = ringed_array(layout, "p", 0.0, 0.0, 4, 12, 0.5, 16)
    nwell = layout.rect("nwell", pfet_ring[0] - NWELL_OVER_TAP, pfet_ring[1] - NWELL_OVER_TAP,
                        pfet_ring[2] + NWELL_OVER_TAP, pfet_ring[3] + NWELL_OVER_TAP)

    # nfets to VSS, 2 columns of 4 lines, beside the n-well with the ring tops level
    # (a dry run gives the height of their ring)
    _, dry_ring, _ = ringed_array(Layout("dry"), "n", 0.0, 0.0, 2, 4, 0.15, 8, True)
    nfet_x0 = nwell[2] + 2.0 + 0.34 + RING_CLEAR_X
    nfet_pads, nfet_ring, nfet_centres = ringed_array(layout, "n", nfet_x0, pfet_ring[3] - dry_ring[3],
                                                      2, 4, 0.15, 8, True)

    nfet_middle = (nfet_centres[0] + nfet_centres[1]) / 2

    # pad port along the top edge, with a strap over every column
    pad_y0 = nwell[3] + 1.0
    vss_x0 = nfet_ring[2] + 1.0
    vss_x1 = vss_x0 + 3.0
    pad_bar = layout.rect("met4", pfet_centres[0] - STRAP_W / 2, pad_y0, nfet_middle + STRAP_W / 2,
                          pad_y0 + PORT_H)
    layout.label("met4", "PAD", (pad_bar[0] + pad_bar[2]) / 2, (pad_bar[1] + pad_bar[3]) / 2)
    for centre in pfet_centres:
        pad_strap(layout, centre, pfet_pads, pad_y0 + 0.5)
    pad_strap(layout, nfet_middle, nfet_pads, pad_y0 + 0.5)

    # VSS port on the right edge, with the nfet ring
    vss_bar = layout.rect("met3", vss_x0, nfet_ring[1], vss_x1, nfet_ring[3])
    layout.via("met1", "met3", nfet_ring[2] - 0.34, nfet_ring[1] + 0.34, vss_x0 + 0.5, nfet_ring[3] - 0.34)
    layout.label("met3", "VSS", (vss_bar[0] + vss_bar[2]) / 2, (vss_bar[1] + vss_bar[3]) / 2)

    # VDD port along the bottom edge, under the n+ ring
    vdd_bar = (pfet_ring[0], pfet_ring[1] - 1.66, pfet_ring[2], pfet_ring[1] + 0.34)
    layout.via("met1", "met3", *vdd_bar)
    layout.label("met3", "VDD", (vdd_bar[0] + vdd_bar[2]) / 2, (vdd_bar[1] + vdd_bar[3]) / 2)
    return layout
