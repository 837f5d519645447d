"""Layout of bacwin_follower: MF in an isolated p-well, MS in two rows, the gate network and both MIMs."""
from sky130 import Layout, mim, mos_row, res_high_po

CELL = "bacwin_follower"

# MS rows, x from the first strip
MS_FINGERS = 20
MS_LENGTH = 0.5
ROW_HEIGHT = 7.7

# MF isolated well, x and y of its diffusion
MF_X = 20.35
MF_Y = ROW_HEIGHT
# The hole is MF's p-well, 5.35 by 7.1 um, whose junction to the deep n-well the
# follower bench adds (37.985 um2, 24.9 um). Keep the bench in step when it changes.
HOLE = (-0.8, -0.7, 4.55, 6.4)   # from the MF diffusion corner
DNWELL_OVER_HOLE = 1.1           # nwell.6 asks 1.03
NWELL_OVER_DNWELL = 0.45         # nwell.5a asks 0.4


def tap_strip(layout, kind, x0, y0, x1, y1):
    """A straight tap with its implant, li, contacts and met1."""
    implant = "psdm" if kind == "p" else "nsdm"
    layout.rect("tap", x0, y0, x1, y1)
    layout.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    layout.rect("li", x0, y0, x1, y1)
    layout.rect("met1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        layout.cuts("licon", x0 + 0.08, y0 + 0.06, x1 - 0.08, y1 - 0.06)
        layout.cuts("mcon", x0 + 0.1, y0 + 0.03, x1 - 0.1, y1 - 0.03)
    else:
        layout.cuts("licon", x0 + 0.06, y0 + 0.08, x1 - 0.06, y1 - 0.08)
        layout.cuts("mcon", x0 + 0.03, y0 + 0.1, x1 - 0.03, y1 - 0.1)


def single_mos(layout, kind, x0, y0, width, length):
    """One finger lying along x: a strip below the gate, one above, and the gate pad on the left.

    The strips are 0.29 wide, so that ad and as are 0.29 times the width. Returns the met1 of the
    lower and upper strips and the li of the gate pad.
    """
    strip = 0.29
    implant = "nsdm" if kind == "n" else "psdm"
    x1 = x0 + width
    top = y0 + 2 * strip + length
    layout.rect("diff", x0, y0, x1, top)
    layout.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)

    # strips
    metals = []
    for bottom in (y0, y0 + strip + length):
        cut_bottom = bottom + 0.06
        layout.cuts("licon", x0 + 0.12, cut_bottom, x1 - 0.12, cut_bottom + 0.17)
        layout.rect("li", x0 + 0.04, cut_bottom, x1 - 0.04, cut_bottom + 0.17)
        layout.cuts("mcon", x0 + 0.1, cut_bottom, x1 - 0.1, cut_bottom + 0.17)
        metals.append(layout.rect("met1", x0 + 0.04, cut_bottom - 0.03, x1 - 0.04, cut_bottom + 0.2))

    # gate and its pad, 0.235 from the diffusion (licon.9 on p, kept on n too)
    gate_y0 = y0 + strip
    middle = gate_y0 + length / 2
    licon_x0 = x0 - 0.235 - 0.17
    layout.rect("poly", licon_x0 - 0.08, gate_y0, x1 + 0.13, gate_y0 + length)
    layout.rect("poly", licon_x0 - 0.08, middle - 0.165, licon_x0 + 0.25, middle + 0.165)
    layout.rect("npc", licon_x0 - 0.1, middle - 0.185, licon_x0 + 0.27, middle + 0.185)
    layout.rect("licon", licon_x0, middle - 0.085, licon_x0 + 0.17, middle + 0.085)
    pad = layout.rect("li", licon_x0 - 0.08, middle - 0.085, licon_x0 + 0.25, middle + 0.085)
    return metals[0], metals[1], pad


def nwell_ring(layout, outer, hole):
    """An n-well drawn as four sides around a hole, so that the hole is p-well."""
    x0, y0, x1, y1 = outer
    hx0, hy0, hx1, hy1 = hole
    layout.rect("nwell", x0, y0, x1, hy0)
    layout.rect("nwell", x0, hy1, x1, y1)
    layout.rect("nwell", x0, hy0, hx0, hy1)
    layout.rect("nwell", hx1, hy0, x1, hy1)


def draw():
    layout = Layout(CELL)

    # current sink MS: two rows of 20 fingers that share the OUT bus between them
    lower = mos_row(layout, "n", 0, 0, 6, MS_LENGTH, MS_FINGERS, dummies=False, drain_up=True)
    upper = mos_row(layout, "n", 0, ROW_HEIGHT, 6, MS_LENGTH, MS_FINGERS, dummies=False, drain_up=False)
    row_x1 = lower.strips[-1][1]

    # VBIAS straps at both ends join the four gate buses. The right one is split round the
    # OUT bus and bridged in met2.
    gate_x0 = lower.gates[0][0]
    gate_x1 = lower.gates[-1][1]
    left = (-0.6, -0.3)
    right = (row_x1 + 0.3, row_x1 + 0.6)
    buses = [lower.gate_ends[1], lower.gate_ends[0], upper.gate_ends[1], upper.gate_ends[0]]
    for _, c0, _, c1 in buses:
        layout.rect("li", left[0], c0, gate_x0, c1)
        layout.rect("li", gate_x1, c0, right[1], c1)
        for strap in (left, right):
            middle = (strap[0] + strap[1]) / 2
            layout.rect("mcon", middle - 0.085, c0, middle + 0.085, c1)
    bottom_bus = lower.bottom_bus
    out_bus = lower.top_bus
    layout.rect("met1", left[0], -0.4, left[1], 14.1)
    layout.rect("met1", right[0], -0.4, right[1], out_bus[1] - 0.2)
    layout.rect("met1", right[0], out_bus[3] + 0.2, right[1], 14.1)
    middle = (right[0] + right[1]) / 2
    for y in (out_bus[1] - 1.0, out_bus[3] + 0.65):
        layout.rect("via", middle - 0.075, y, middle + 0.075, y + 0.15)
    layout.rect("met2", right[0], out_bus[1] - 1.085, right[1], out_bus[3] + 0.885)

    # substrate taps on VSS below and above the rows
    tap_x0, tap_x1 = -1.2, 17.6
    tap_strip(layout, "p", tap_x0, bottom_bus[1] - 0.34, tap_x1, bottom_bus[1])
    top_bus = upper.top_bus
    tap_strip(layout, "p", tap_x0, top_bus[3], tap_x1, top_bus[3] + 0.34)
    layout.label("met1", "VSS", 8.0, bottom_bus[1] - 0.17)

    # The two tap strips must also meet in metal, or the upper row's sources reach VSS
    # only through the substrate.
    layout.rect("met1", -1.9, bottom_bus[1] - 0.84, -1.5, top_bus[3] + 0.34)
    layout.rect("met1", -1.9, top_bus[3], tap_x0, top_bus[3] + 0.34)

    # VBIAS decoupling XCBIAS on the left, top plate to the strap, bottom plate to the taps
    cbias_x1 = -2.6
    cbias_y0 = 6.85 - 31.5 / 2
    top, bottom = mim(layout, cbias_x1 - 31.5, cbias_y0, 31.5, 31.5)
    layout.label("met4", "VBIAS", (top[0] + top[2]) / 2, (top[1] + top[3]) / 2)
    layout.via("met1", "met4", -1.1, 3.0, -0.3, 3.8)
    layout.rect("met4", top[2] - 1.0, 3.0, -0.3, 3.8)
    vss_box = (-2.2, bottom_bus[1] - 0.84, -1.2, bottom_bus[1])
    layout.rect("met1", vss_box[0], vss_box[1], tap_x0 + 0.1, bottom_bus[1])
    layout.via("met1", "met3", *vss_box)
    layout.rect("met3", bottom[2] - 0.5, vss_box[1], vss_box[2], vss_box[3])

    # follower MF: drains (VDD) rise to the upper bus, sources (OUT) fall to the OUT bus, gate below
    follower = mos_row(layout, "n", MF_X, MF_Y, 6, 0.15, 8, dummies=False, drain_up=False,
                       gate_bars=("bottom",))
    mf_out = follower.bottom_bus
    mf_vdd = follower.top_bus
    layout.rect("met1", row_x1, mf_out[1], MF_X, mf_out[3])
    layout.label("met1", "OUT", (row_x1 + MF_X) / 2 - 0.5, (mf_out[1] + mf_out[3]) / 2)

    # isolated p-well: taps on OUT at the left, n-well ring on VDD, deep n-well under it all
    hole = (MF_X + HOLE[0], MF_Y + HOLE[1], MF_X + HOLE[2], MF_Y + HOLE[3])
    tap_strip(layout, "p", MF_X - 0.64, MF_Y - 0.55, MF_X - 0.30, MF_Y + 6.2)
    layout.rect("met1", MF_X - 0.64, mf_out[1], MF_X - 0.30, MF_Y - 0.45)
    layout.rect("met1", MF_X - 0.64, mf_out[1], MF_X, mf_out[3])
    deep = tuple(hole[i] + (-DNWELL_OVER_HOLE if i < 2 else DNWELL_OVER_HOLE) for i in range(4))
    layout.rect("dnwell", *deep)
    outer = tuple(deep[i] + (-NWELL_OVER_DNWELL if i < 2 else NWELL_OVER_DNWELL) for i in range(4))
    nwell_ring(layout, outer, hole)
    ntap = (MF_X - 0.5, hole[3] + 0.25, MF_X + 4.67, hole[3] + 0.59)
    tap_strip(layout, "n", *ntap)
    layout.rect("met1", ntap[0], mf_vdd[1], ntap[2], ntap[3])
    layout.label("met1", "VDD", MF_X + 2.0, mf_vdd[3] - 0.1)

    # gate leaves MF on li at the right and turns up to met1
    gx1 = follower.gate_ends[0][2]
    c0, c1 = follower.gate_ends[0][1], follower.gate_ends[0][3]
    layout.rect("li", gx1, c0, MF_X + 4.75, c1)
    layout.rect("mcon", MF_X + 4.5, c0, MF_X + 4.67, c1)
    route_x0, route_y0, route_y1 = MF_X + 4.44, MF_Y - 0.42, MF_Y - 0.19

    # fast-charge switch XMSW in an n-well tongue on the right, GATE strip below, VFG above
    switch_x0 = deep[2] + 0.55
    switch_y0 = route_y0 - 0.03
    _, vfg_strip, switch_pad = single_mos(layout, "p", switch_x0, switch_y0, 4.0, 0.15)
    layout.rect("nwell", outer[2] - 0.9, switch_y0 - 0.35, switch_x0 + 4.3, switch_y0 + 0.95)

    # gate resistor XRB, GATE head at the bottom level with the route
    res_x = switch_x0 + 4.0 + 1.6
    res_y0 = route_y1 + 0.145 - 2.08
    vfg_head, gate_head = res_high_po(layout, res_x, res_y0, 0.69, 9.5)
    layout.rect("met1", route_x0, route_y0, gate_head[2], route_y1)
    layout.rect("met1", route_x0, route_y0, route_x0 + 0.46, route_y1 + 0.03)
    layout.label("met1", "VFG", (vfg_head[0] + vfg_head[2]) / 2, (vfg_head[1] + vfg_head[3]) / 2)

    # VFG from the switch up beside the resistor to its upper head
    column = (switch_x0 + 4.4, switch_x0 + 4.7)
    layout.rect("met1", vfg_strip[2] - 0.3, vfg_strip[1], column[1], vfg_strip[3])
    layout.rect("met1", column[0], vfg_strip[1], column[1], vfg_head[1] + 0.8)
    layout.rect("met1", column[0], vfg_head[1] + 0.5, vfg_head[2], vfg_head[1] + 0.8)

    # input coupling XCC right of the resistor, bottom plate to the GATE head through a met3 tab
    cc_x0 = res_x + 1.4
    cc_y0 = 0.0
    cc_top, cc_bottom = mim(layout, cc_x0, cc_y0, 15.7, 15.7)
    layout.label("met4", "IN", (cc_top[0] + cc_top[2]) / 2, (cc_top[1] + cc_top[3]) / 2)
    stack = (gate_head[0], gate_head[1] + 0.05, gate_head[2], gate_head[1] + 0.75)
    layout.via("met1", "met3", *stack)
    layout.rect("met3", stack[0], stack[1], cc_bottom[0] + 0.5, stack[3])

    # switch driver: XMDP on the ring's upper n-well, XMDN above it on the substrate
    driver_x0 = MF_X + 3.45
    dp_y0 = outer[3] + 0.25
    dp_vdd, dp_out, dp_pad = single_mos(layout, "p", driver_x0, dp_y0, 2.0, 0.15)
    layout.rect("nwell", driver_x0 - 1.0, outer[3] - 0.15, driver_x0 + 2.5, dp_y0 + 0.73 + 0.22)
    dn_y0 = dp_y0 + 0.73 + 0.22 + 0.45
    dn_out, dn_vss, dn_pad = single_mos(layout, "n", driver_x0, dn_y0, 1.0, 0.15)
    layout.rect("li", dp_pad[0], dp_pad[1], dp_pad[2], dn_pad[3])
    middle = (dp_pad[3] + dn_pad[1]) / 2
    layout.rect("mcon", dp_pad[0] + 0.08, middle - 0.085, dp_pad[0] + 0.25, middle + 0.085)
    layout.rect("met1", dp_pad[0] - 0.1, middle - 0.15, dp_pad[2], middle + 0.15)
    layout.label("met1", "FAST_CHARGE", dp_pad[0] + 0.05, middle)

    # driver supplies: VDD down to the MF bus, VSS up to a substrate tap joined to the MS taps
    layout.rect("met1", driver_x0 + 0.2, ntap[1], driver_x0 + 1.2, dp_vdd[3])
    vss_tap = (16.9, dn_vss[3] + 0.4, driver_x0 + 1.5, dn_vss[3] + 0.74)
    tap_strip(layout, "p", *vss_tap)
    layout.rect("met1", driver_x0 + 0.1, dn_vss[1], driver_x0 + 0.9, vss_tap[1])
    layout.rect("met1", 16.9, top_bus[3], 17.24, vss_tap[1])

    # FAST_CHARGE_B: driver drains joined, then down the ring's right side to the switch gate pad
    layout.rect("met1", driver_x0 + 0.5, dp_out[1], driver_x0 + 0.8, dn_out[3])
    fcb_x = (outer[2] - 0.55, outer[2] - 0.25)
    layout.rect("met1", dp_out[0], dp_out[1], fcb_x[1], dp_out[3])
    layout.rect("li", switch_pad[0], switch_pad[1], switch_pad[2], switch_pad[3] + 0.7)
    pad_x = (switch_pad[0] + switch_pad[2]) / 2
    layout.rect("mcon", pad_x - 0.085, switch_pad[3] + 0.45, pad_x + 0.085, switch_pad[3] + 0.62)
    layout.rect("met1", min(fcb_x[0], pad_x - 0.145), switch_pad[3] + 0.42, max(fcb_x[1], pad_x + 0.145), switch_pad[3] + 0.65)
    layout.rect("met1", fcb_x[0], switch_pad[3] + 0.42, fcb_x[1], dp_out[3])
    return layout
