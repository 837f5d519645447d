"""Layout of bacwin_core, the cascode amplifier core."""
import math

from sky130 import Layout, mim, mos_row, res_high_po, tap_ring

FINGER_W = 2.5
GATE_L = 0.15
STRIP = 0.33
REF_DUMMIES = 16  # on each side of M_REF, so that its stress matches that of M1's long rows
REF_FINGERS = 24
REPLICA_FINGERS = 16
RL_PITCH = 2.0
M2A_FINGERS = 14
M3_FINGERS = (17, 16)  # left and right of M2
SWITCH_STRIP = 0.29

# step switches, right of the ring: the n fingers hang from SWITCH_N_TOP, the pass pfets stand on
# SWITCH_P_Y in one n-well on VCAS, and the gate tracks run in met2 between them
SWITCH_X = 97.0
SWITCH_N_TOP = 3.0
SWITCH_P_Y = 5.6
TRACKS = {"STEP_ON": 3.395, "STEP_ON_B": 3.955}
# gate nets of the pass inverters, left to right: XPK with XNK, then XPS with XNS
PASS_GATES = ["STEP_ON", "STEP_ON_B"]


def row_width(fingers):
    """Diffusion length of a mos_row with end dummies."""
    return (fingers + 3) * 0.33 + (fingers + 2) * GATE_L


def tap_strip(layout, x0, y0, x1, y1, kind="p", metal=False):
    """A substrate (kind "p") or well (kind "n") tap strip in tap and li, contacted along its length."""
    layout.rect("tap", x0, y0, x1, y1)
    layout.rect("li", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        layout.cuts("licon", x0 + 0.08, y0 + 0.06, x1 - 0.08, y1 - 0.06)
    else:
        layout.cuts("licon", x0 + 0.06, y0 + 0.25, x1 - 0.06, y1 - 0.25)
    layout.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if metal:
        layout.cuts("mcon", x0 + 0.1, y0 + 0.03, x1 - 0.1, y1 - 0.03)
        layout.rect("met1", x0, y0, x1, y1)


def gate_pad(layout, x0, x1, y_row):
    """A met1 pad at an end of the lower li gate bus of a row at y_row, with an mcon and a via to the strap."""
    layout.rect("met1", x0, y_row - 0.405, x1, y_row - 0.145)
    layout.rect("mcon", x1 - 0.23, y_row - 0.36, x1 - 0.06, y_row - 0.19)
    layout.rect("via", x0 + 0.1, y_row - 0.35, x0 + 0.25, y_row - 0.2)


def gate_bus(layout, rows, x0, x1, y_row):
    """The lower li gate bus of the rows at y_row, strapped in met2.

    The li bus alone would put hundreds of ohms in series with the gate, so it is widened down to the
    source strips' ends and tied to the met2 strap under every fourth drain strip, where the drain's
    met1 stops short of the bus. Every fourth keeps the li's share of M1's gate resistance under an
    ohm, at a quarter of the islands' coupling to the sources.
    """
    layout.rect("li", x0, y_row - 0.55, x1, y_row - 0.19)
    layout.rect("met2", x0, y_row - 0.47, x1, y_row - 0.13)
    for row in rows:
        drains = [strip for strip in row.strips if strip[2] == "d"]
        for strip_x0, strip_x1, _ in drains[1::4]:
            centre = (strip_x0 + strip_x1) / 2
            if not x0 < centre < x1:
                continue
            layout.rect("met1", centre - 0.2, y_row - 0.455, centre + 0.2, y_row - 0.19)
            layout.rect("mcon", centre - 0.085, y_row - 0.41, centre + 0.085, y_row - 0.24)
            layout.rect("via", centre - 0.075, y_row - 0.4, centre + 0.075, y_row - 0.25)


def top_gate_bus(layout, row, x0, x1, y_top):
    """The upper li gate bus of a row whose diffusion ends at y_top, strapped in met2 from x0 to x1.

    gate_bus turned over: the islands sit over every fourth strip that falls to the lower bus.
    """
    layout.rect("li", row.gates[0][0], y_top + 0.19, row.gates[-1][1], y_top + 0.55)
    layout.rect("met2", x0, y_top + 0.13, x1, y_top + 0.47)
    falling = [strip for strip in row.strips if strip[2] == "d"]
    for strip_x0, strip_x1, _ in falling[1::4]:
        centre = (strip_x0 + strip_x1) / 2
        layout.rect("met1", centre - 0.2, y_top + 0.19, centre + 0.2, y_top + 0.455)
        layout.rect("mcon", centre - 0.085, y_top + 0.24, centre + 0.085, y_top + 0.41)
        layout.rect("via", centre - 0.075, y_top + 0.25, centre + 0.075, y_top + 0.4)


def li_to_met2(layout, x, y):
    """mcon, met1 pad and via from a li shape at (x, y) up to met2."""
    layout.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    layout.rect("met1", x - 0.165, y - 0.13, x + 0.165, y + 0.13)
    layout.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    layout.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def hanging_finger(layout, centre, top, w, l):
    """One n finger hanging from top on SWITCH_STRIP strips, its gate contact above it, left of the
    centre. Returns the x of the source (left) and drain (right) strips."""
    half = l / 2
    layout.rect("diff", centre - half - SWITCH_STRIP, top - w, centre + half + SWITCH_STRIP, top)
    layout.rect("nsdm", centre - half - SWITCH_STRIP - 0.125, top - w - 0.125,
                centre + half + SWITCH_STRIP + 0.125, top + 0.125)
    strips = []
    for x in (centre - half - SWITCH_STRIP / 2, centre + half + SWITCH_STRIP / 2):
        layout.cuts("licon", x - 0.085, top - w + 0.06, x + 0.085, top - 0.06)
        layout.rect("li", x - 0.085, top - w - 0.02, x + 0.085, top + 0.02)
        layout.cuts("mcon", x - 0.085, top - w + 0.06, x + 0.085, top - 0.06)
        strips.append(x)
    layout.rect("poly", centre - half, top - w - 0.13, centre + half, top + 0.56)
    layout.rect("poly", centre - 0.265, top + 0.23, centre + 0.005, top + 0.56)
    layout.rect("npc", centre - 0.315, top + 0.21, centre + 0.055, top + 0.58)
    layout.rect("licon", centre - 0.215, top + 0.31, centre - 0.045, top + 0.48)
    return strips


def stack_to_met4(layout, x0, y0, x1, y1):
    """met2 down to an island of met3 and up to met4, for a MIM's top plate."""
    layout.rect("met2", x0, y0, x1, y1)
    layout.cuts("via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    layout.rect("met3", x0, y0, x1, y1)
    layout.cuts("via3", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    layout.rect("met4", x0, y0, x1, y1)


def dummy_run(layout, x_from, y0, count, step, tie_y):
    """Dummy fingers that carry a row's diffusion on from its outer strip edge at x_from, leftwards
    (step -1) or rightwards (step 1), on M1's finger and strip.

    A poly bar above the row joins the gates, and li joins the bar and every strip to a tap strip at
    tie_y, above or below the row. Returns the far edge of the diffusion.
    """
    pitch = GATE_L + STRIP
    far = x_from + step * count * pitch
    x0, x1 = sorted((x_from, far))
    layout.rect("diff", x0, y0, x1, y0 + FINGER_W)
    layout.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + FINGER_W + 0.125)

    # gates and their bar, contacted along its length
    top = y0 + FINGER_W
    gates = [sorted((x_from + step * index * pitch, x_from + step * (index * pitch + GATE_L)))
             for index in range(count)]
    for gate_x0, gate_x1 in gates:
        layout.rect("poly", gate_x0, y0 - 0.13, gate_x1, top + 0.11)
    bar_x0, bar_x1 = min(gate[0] for gate in gates), max(gate[1] for gate in gates)
    layout.rect("poly", bar_x0, top + 0.11, bar_x1, top + 0.44)
    layout.cuts("licon", bar_x0 + 0.08, top + 0.19, bar_x1 - 0.08, top + 0.36)
    li_x0, li_x1 = sorted((x_from, far - step * 0.08))
    layout.rect("li", li_x0, top + 0.19, li_x1, top + 0.36)

    # strips, each in li from the bar to the tap strip
    for index in range(count):
        edge = x_from + step * (index * pitch + GATE_L)
        centre = edge + step * STRIP / 2
        layout.cuts("licon", centre - 0.085, y0 + 0.06, centre + 0.085, top - 0.06)
        layout.rect("li", centre - 0.085, min(y0 - 0.02, tie_y), centre + 0.085, max(top + 0.36, tie_y))
    return far


def draw():
    layout = Layout("bacwin_core")

    # M1, two rows of 60 fingers with a tap strip between them
    m1_left = mos_row(layout, "n", 0.0, 0.0, FINGER_W, GATE_L, 60, dummy_to_source=False)
    gap_x0 = m1_left.strips[-1][1]
    m1_right = mos_row(layout, "n", gap_x0 + 1.14, 0.0, FINGER_W, GATE_L, 60, dummy_to_source=False)
    m1_x1 = m1_right.strips[-1][1]
    middle = (gap_x0 + m1_right.strips[0][0]) / 2
    top = FINGER_W

    # SRC: both source buses joined and widened
    layout.rect("met1", 0.0, -1.6, m1_x1, -0.6)

    # VGATE: one li bus under both rows, strapped in met2 and met3
    gate_bus(layout, (m1_left, m1_right), -0.8, m1_x1 + 0.8, 0.0)
    gate_pad(layout, -0.8, -0.1, 0.0)
    gate_pad(layout, middle - 0.3, middle + 0.3, 0.0)
    gate_pad(layout, m1_x1 + 0.1, m1_x1 + 0.8, 0.0)

    # M2 right above M1, its source bus on M1's drain bus, which is D1
    m2_x0 = round((m1_x1 - row_width(80)) / 2, 2)
    m2_y0 = top + 1.7
    m2 = mos_row(layout, "n", m2_x0, m2_y0, FINGER_W, GATE_L, 80, dummy_to_source=False, breaks=(M2A_FINGERS,))
    m2_x1 = m2.strips[-1][1]
    layout.rect("met1", 0.0, top + 0.6, m1_x1, top + 1.1)

    # M2's gate bus in two at the D1 strip after M2A: VCAS on the left, VKEEP on the right
    split = m2.strips[M2A_FINGERS + 1]
    gate_bus(layout, (m2,), m2_x0 - 0.8, split[0], m2_y0)
    gate_bus(layout, (m2,), split[1], m2_x1 + 0.8, m2_y0)
    gate_pad(layout, m2_x0 - 0.8, m2_x0 - 0.1, m2_y0)
    gate_pad(layout, m2_x1 + 0.1, m2_x1 + 0.8, m2_y0)
    band = (m2_y0 - 0.545, m2_y0 + 0.255)
    stack_to_met4(layout, m2_x0 - 0.8, band[0], m2_x0 - 0.1, band[1])
    stack_to_met4(layout, m2_x1 + 0.1, band[0], m2_x1 + 0.8, band[1])

    # M3 in two rows beside M2, on M2's level, so that its D1 strips fall straight onto M1's
    # drain bus and VDD leaves upwards. The rows have no end dummies, because the schematic has
    # none for them, and their gates are taken from above, which leaves the band under them to
    # the VCAS and VKEEP routes.
    m3_rows = []
    m3_top = m2_y0 + FINGER_W
    right_x0 = m1_x1 - (M3_FINGERS[1] + 1) * STRIP - M3_FINGERS[1] * GATE_L
    for fingers, x0 in zip(M3_FINGERS, (0.0, right_x0)):
        m3_rows.append(mos_row(layout, "n", x0, m2_y0, FINGER_W, GATE_L, fingers, dummies=False,
                               drain_up=False, gate_bars=("top",)))
    m3_left, m3_right = m3_rows

    # VSTEER: each row's upper gate bus strapped in met2 out to a stack at its outer end
    steer_drops = [(-0.8, -0.1), (m1_x1 + 0.1, m1_x1 + 0.8)]
    top_gate_bus(layout, m3_left, steer_drops[0][0], m3_left.strips[-1][1], m3_top)
    top_gate_bus(layout, m3_right, m3_right.strips[0][0], steer_drops[1][1], m3_top)
    for x0, x1 in steer_drops:
        stack_to_met4(layout, x0, m3_top + 0.15, x1, m3_top + 0.85)

    # R_L: four strips and a dummy at each end, right above M2's drain bus (OUT)
    out_y0, out_y1 = m2.top_bus[1], m2.top_bus[3]
    rl_y0 = out_y1 + 0.15
    centre = m1_x1 / 2
    heads = []
    for index in range(6):
        x = centre + (index - 2.5) * RL_PITCH
        upper, bottom = res_high_po(layout, x, rl_y0, 1.41, 0.84)
        if index in (0, 5):
            # the dummy is shorted by met1 over its whole length and tied to LD
            layout.rect("met1", bottom[0], bottom[1], bottom[2], upper[3])
        else:
            layout.rect("met1", bottom[0], out_y0, bottom[2], bottom[1] + 0.1)
        heads.append((bottom, upper))
    # one implant and marker over the whole array, so no gaps fall between the strips
    rpm = (heads[0][0][0] - 0.25, rl_y0 - 0.2, heads[-1][0][2] + 0.25, heads[0][1][3] + 0.23)
    layout.rect("rpm", *rpm)
    layout.rect("psdm", *rpm)
    ld_y0 = heads[0][1][3] - 0.5
    layout.rect("met1", heads[0][1][0], ld_y0, heads[-1][1][2], ld_y0 + 0.5)

    # M_REF in line with M1, and XMRC above it in line with M2
    # M_REF's drain bus is XMRC's source bus (REF_LOW), as M1's is M2's (D1).
    # XMRC is centred over M_REF on the same finger pitch, so its strips line up with M_REF's.
    ref_gap = m1_x1 + 0.57
    ref_x0 = m1_x1 + 1.14 + REF_DUMMIES * (GATE_L + STRIP)
    mrc_x0 = ref_x0 + (REF_FINGERS - REPLICA_FINGERS) / 2 * (GATE_L + STRIP)
    mref = mos_row(layout, "n", ref_x0, 0.0, FINGER_W, GATE_L, REF_FINGERS, dummies=False)
    mrc = mos_row(layout, "n", mrc_x0, m2_y0, FINGER_W, GATE_L, REPLICA_FINGERS, dummies=False)
    ends = []
    for row, y0, tie_y in ((mref, 0.0, top + 0.6), (mrc, m2_y0, top + 0.94)):
        left = dummy_run(layout, row.strips[0][0], y0, REF_DUMMIES, -1, tie_y)
        right = dummy_run(layout, row.strips[-1][1], y0, REF_DUMMIES, 1, tie_y)
        layout.rect("npc", left - 0.02, y0 + FINGER_W + 0.09, right + 0.02, y0 + FINGER_W + 0.46)
        ends.append(right)
    right = max(ends)
    riser = (right + 0.2, right + 1.2)

    # substrate ring and the tap strips between M1 and M2 and beside M_REF
    # The ring grows by whole contact pitches, so that the contacts at its corners keep their enclosure,
    # and keeps 0.3 um clear of the VBIAS riser.
    inner = (-1.1, -1.9, m1_x1 + 1.1 + 0.34 * math.ceil((riser[1] - 0.8 - m1_x1) / 0.34), ld_y0 + 1.4)
    ring = tap_ring(layout, "p", *inner)
    tap_strip(layout, inner[0], top + 0.6, inner[2], top + 0.94)
    tap_strip(layout, middle - 0.17, 0.0, middle + 0.17, top + 0.6)
    tap_strip(layout, ref_gap - 0.17, 0.0, ref_gap + 0.17, top + 0.6)

    # end dummies: their outer strips and gates on VSS, in li to the ring or a tap strip
    def centre_of(strip):
        return (strip[0] + strip[1]) / 2
    layout.rect("li", inner[0], 0.9, centre_of(m1_left.strips[0]), 1.2)
    layout.rect("li", centre_of(m1_left.strips[-1]) - 0.085, 0.9, middle, 1.2)
    layout.rect("li", middle, 0.9, centre_of(m1_right.strips[0]) + 0.085, 1.2)
    layout.rect("li", centre_of(m1_right.strips[-1]) - 0.085, 0.9, ref_gap, 1.2)
    layout.rect("li", m2_x0 - 1.3, m2_y0 + 0.9, centre_of(m2.strips[0]) + 0.085, m2_y0 + 1.2)
    layout.rect("li", m2_x0 - 1.3, top + 0.94, m2_x0 - 1.0, m2_y0 + 1.2)
    layout.rect("li", centre_of(m2.strips[-1]) - 0.085, m2_y0 + 0.9, m2_x1 + 1.3, m2_y0 + 1.2)
    layout.rect("li", m2_x1 + 1.0, top + 0.94, m2_x1 + 1.3, m2_y0 + 1.2)

    # R_ISO beside the ring, its lower head on the VGATE strap
    riso_x = ring[0] - 1.3
    riso_top, _ = res_high_po(layout, riso_x, -1.0, 0.35, 4.0)
    layout.rect("met1", riso_x - 0.16, -0.42, riso_x + 0.16, -0.13)
    layout.rect("via", riso_x - 0.075, -0.35, riso_x + 0.075, -0.2)
    layout.rect("met2", riso_x - 0.2, -0.47, -0.8, -0.13)

    # the met3 strap carries VGATE along the rows from the DC block at the left end
    layout.rect("met3", riso_x - 0.35, -1.2, m1_x1 + 0.8, -0.13)
    via2_x = [riso_x + 0.6] + [(x0 + x1) / 2 for x0, x1, role in m1_left.strips[3::8] + m1_right.strips[3::8]]
    for x in via2_x:
        layout.rect("via2", x - 0.1, -0.4, x + 0.1, -0.2)

    # DC block below the left half, VGATE on its top plate
    cap_top = ring[1] - 2.8
    cdc_x0 = riso_x - 0.5
    cdc_top, cdc_bottom = mim(layout, cdc_x0, cap_top - 31.6, 31.6, 31.6)
    layout.rect("met3", riso_x - 0.35, -3.4, riso_x + 0.35, -0.13)
    layout.cuts("via3", riso_x - 0.23, -3.28, riso_x + 0.23, -2.82)
    layout.rect("met4", riso_x - 0.35, cdc_top[3] - 0.5, riso_x + 0.35, -2.7)

    # cascode decoupling below the right half, VSS on its bottom plate
    ccas_x0 = cdc_bottom[2] + 2.0
    ccas_top, ccas_bottom = mim(layout, ccas_x0 + 0.2, cap_top - 32.0, 32.0, 32.0)
    vcas_x = ring[2] + 0.7
    mrc_drain = (mrc.strips[1][0] + mrc.strips[1][1]) / 2
    layout.rect("met2", mrc_drain - 0.3, m2_y0 - 0.42, vcas_x + 0.2, m2_y0 - 0.13)
    stack_to_met4(layout, vcas_x - 0.35, -3.4, vcas_x + 0.35, -2.7)
    layout.rect("met4", ccas_top[2] - 0.5, ccas_top[3] - 0.5, ccas_top[2] + 0.5, -2.7)
    layout.rect("met4", ccas_top[2] - 0.5, -3.4, vcas_x + 0.35, -2.7)
    vss_x = (ccas_bottom[0] + ccas_bottom[2]) / 2
    layout.rect("met3", vss_x - 2.0, ccas_bottom[3] - 0.5, vss_x + 2.0, ring[1] - 0.2)
    layout.rect("met1", vss_x - 2.0, ring[1] - 1.0, vss_x + 2.0, ring[1] + 0.1)
    layout.via("met1", "met3", vss_x - 2.0, ring[1] - 1.0, vss_x + 2.0, ring[1] - 0.2)

    # M2A's VCAS, from CCAS's top plate up through M1 and along under M2's gate bus
    rise = (ccas_top[0], ccas_top[0] + 1.0)
    layout.rect("met4", rise[0], ccas_top[3] - 0.5, rise[1], band[1])
    layout.rect("met4", m2_x0 - 0.8, band[0], rise[1], band[1])

    # VKEEP and VSTEER decoupling right of CCAS, VSS on their bottom plates through the ring
    # and the tap strip that carries the ring's lower side on under the switches
    ckeep_top, ckeep_bottom = mim(layout, ccas_bottom[2] + 2.2, cap_top - 31.6, 31.6, 31.6)
    csteer_top, csteer_bottom = mim(layout, ckeep_bottom[2] + 2.2, cap_top - 31.6, 31.6, 31.6)
    vss_tap_x1 = (csteer_bottom[0] + csteer_bottom[2]) / 2 + 2.5
    tap_strip(layout, ring[2], ring[1], vss_tap_x1, inner[1], metal=True)
    for bottom in (ckeep_bottom, csteer_bottom):
        vss_x = (bottom[0] + bottom[2]) / 2
        layout.rect("met3", vss_x - 2.0, bottom[3] - 0.5, vss_x + 2.0, ring[1] - 0.2)
        layout.rect("met1", vss_x - 2.0, ring[1] - 1.0, vss_x + 2.0, ring[1] + 0.1)
        layout.via("met1", "met3", vss_x - 2.0, ring[1] - 1.0, vss_x + 2.0, ring[1] - 0.2)

    # M_REF's sources to the ring
    layout.rect("met1", mref.bottom_bus[0], inner[1], mref.bottom_bus[2], mref.bottom_bus[1])

    # gates of M_REF (VBIAS) and XMRC (VCAS), each through a pad under the drain strip
    for row, y0 in ((mref, 0.0), (mrc, m2_y0)):
        gate_x0, gate_x1 = row.gates[0][0], row.gates[-1][1]
        drain = (row.strips[1][0] + row.strips[1][1]) / 2
        layout.rect("li", gate_x0, y0 - 0.55, gate_x1, y0 - 0.19)
        layout.rect("met1", drain - 0.2, y0 - 0.455, drain + 0.2, y0 - 0.19)
        layout.rect("mcon", drain - 0.085, y0 - 0.41, drain + 0.085, y0 - 0.24)
        layout.rect("via", drain - 0.075, y0 - 0.4, drain + 0.075, y0 - 0.25)
        layout.rect("met2", drain - 0.3, y0 - 0.47, drain + 0.3, y0 - 0.13)

    # VBIAS from R_ISO's upper head, along the top of the ring, to XMRC's drain and M_REF's gate
    # The pin is on the met3 strap, so the 1.2 mA reference enters on met3 and reaches XMRC's drain
    # bus, widened to 1 um, through a stack of nine vias. R_ISO's head carries no DC current.
    mref_drain = (mref.strips[1][0] + mref.strips[1][1]) / 2
    layout.rect("met2", mref_drain - 0.3, -0.47, riser[1], -0.13)
    layout.rect("via2", riser[0] + 0.2, -0.4, riser[0] + 0.4, -0.2)
    vbias_bus = layout.rect("met1", mrc.top_bus[0], mrc.top_bus[1], riser[1], mrc.top_bus[3] + 0.5)
    layout.via("met1", "met3", riser[0], vbias_bus[1], riser[1], vbias_bus[3])
    vbias_y = ld_y0 + 0.7
    layout.rect("met3", riser[0], -0.6, riser[1], vbias_y + 0.5)
    layout.rect("met3", riso_x - 0.3, vbias_y, riser[1], vbias_y + 0.5)
    layout.rect("met3", riso_x - 0.3, riso_top[3] - 0.6, riso_x + 0.3, vbias_y + 0.5)
    layout.via("met1", "met3", riso_x - 0.3, riso_top[3] - 0.6, riso_x + 0.3, riso_top[3])

    # step switches right of the ring
    # Three inverters share a pair of gate tracks in met2: STEP_ON's, which makes STEP_ON_B, at
    # the right in its own n-well on VDD, and the two pass inverters, whose pfets stand in one
    # n-well on VCAS, tapped along the top, with their n fingers hanging below them.
    vdd_y = ring[3] + 0.6
    track_ends = {net: [] for net in TRACKS}
    pass_rows = []
    row_x = SWITCH_X
    for net in PASS_GATES:
        row = mos_row(layout, "p", row_x, SWITCH_P_Y, 6.0, GATE_L, 8, sd=SWITCH_STRIP, dummies=False,
                      drain_up=False, gate_bars=("bottom",))
        middle_x = (row.strips[0][0] + row.strips[-1][1]) / 2
        source, drain = hanging_finger(layout, middle_x, SWITCH_N_TOP, 4.0, GATE_L)
        layout.rect("met1", source - 0.115, ring[1], source + 0.115, SWITCH_N_TOP + 0.04)
        layout.rect("met1", drain - 0.115, SWITCH_N_TOP - 4.04, drain + 0.115, row.bottom_bus[3])
        # the n finger's gate contact joins the pfet's gate bar in li, tapped at its net's track
        layout.rect("li", middle_x - 0.5, SWITCH_N_TOP + 0.23, middle_x - 0.045, row.gate_ends[0][3])
        li_to_met2(layout, middle_x - 0.295, TRACKS[net])
        track_ends[net].append(middle_x - 0.455)
        pass_rows.append(row)
        row_x = row.strips[-1][1] + 1.5
    keep, steer = pass_rows
    well = (SWITCH_X - 0.6, SWITCH_P_Y - 0.6, steer.strips[-1][1] + 0.6, SWITCH_P_Y + 7.4)
    layout.rect("nwell", *well)
    tap_strip(layout, well[0] + 0.3, keep.top_bus[1] + 0.055, well[2] - 0.3, keep.top_bus[3] - 0.105,
              kind="n", metal=True)

    # VCAS from the riser beside the ring to the well's tap strip
    layout.rect("met2", vcas_x - 0.2, -3.4, vcas_x + 0.2, keep.top_bus[3])
    layout.rect("met2", vcas_x - 0.2, keep.top_bus[1], well[0] + 1.1, keep.top_bus[3])
    layout.via("met1", "met2", well[0] + 0.3, keep.top_bus[1], well[0] + 1.1, keep.top_bus[3])

    # STEP_ON's inverter, its gate on the STEP_ON track and its drains on the STEP_ON_B track,
    # its well 1.7 um clear of the VCAS well
    inverter_x = well[2] + 2.5
    p_y0 = SWITCH_N_TOP + 0.8
    source, drain = hanging_finger(layout, inverter_x, SWITCH_N_TOP, 0.42, GATE_L)
    layout.rect("met1", source - 0.115, ring[1], source + 0.115, SWITCH_N_TOP + 0.04)
    layout.rect("met1", drain - 0.115, SWITCH_N_TOP - 0.42 - 0.04, drain + 0.115, SWITCH_N_TOP + 0.04)
    half = 0.125 + SWITCH_STRIP
    layout.rect("diff", inverter_x - half, p_y0, inverter_x + half, p_y0 + 1.0)
    layout.rect("psdm", inverter_x - half - 0.125, p_y0 - 0.125, inverter_x + half + 0.125, p_y0 + 1.125)
    layout.rect("poly", inverter_x - 0.125, SWITCH_N_TOP + 0.4, inverter_x + 0.125, p_y0 + 1.13)
    for x in (inverter_x - 0.27, inverter_x + 0.27):
        layout.cuts("licon", x - 0.085, p_y0 + 0.06, x + 0.085, p_y0 + 0.94)
        layout.rect("li", x - 0.085, p_y0 - 0.02, x + 0.085, p_y0 + 1.02)
        layout.cuts("mcon", x - 0.085, p_y0 + 0.06, x + 0.085, p_y0 + 0.94)
        layout.rect("met1", x - 0.115, p_y0 - 0.04, x + 0.115, p_y0 + 1.04)
    layout.rect("li", inverter_x + 0.135, SWITCH_N_TOP - 0.02, inverter_x + 0.355, p_y0 + 0.02)
    layout.rect("li", inverter_x - 0.215, SWITCH_N_TOP + 0.23, inverter_x - 0.045, SWITCH_N_TOP + 0.56)
    li_to_met2(layout, inverter_x - 0.13, TRACKS["STEP_ON"])
    output_y = TRACKS["STEP_ON_B"]
    layout.rect("met1", inverter_x + 0.11, output_y - 0.13, inverter_x + 0.43, output_y + 0.13)
    layout.rect("via", inverter_x + 0.195, output_y - 0.075, inverter_x + 0.345, output_y + 0.075)
    track_ends["STEP_ON"] += [inverter_x - 0.29, inverter_x + 1.5]
    track_ends["STEP_ON_B"] += [inverter_x + 0.11, inverter_x + 0.43]
    for net, ends in track_ends.items():
        layout.rect("met2", min(ends), TRACKS[net] - 0.13, max(ends), TRACKS[net] + 0.13)

    # its n-well on VDD, tapped above the pfet, and VDD up to the rail
    tap_strip(layout, inverter_x - 0.6, p_y0 + 1.4, inverter_x + 0.6, p_y0 + 1.74, kind="n", metal=True)
    layout.rect("nwell", inverter_x - 0.8, SWITCH_N_TOP + 0.45, inverter_x + 0.8, p_y0 + 2.0)
    layout.rect("met1", inverter_x - 0.385, p_y0 + 1.0, inverter_x - 0.155, p_y0 + 1.4)
    layout.rect("met1", inverter_x - 0.5, p_y0 + 1.4, inverter_x + 0.5, vdd_y + 0.5)

    # VKEEP from the keep pfet's drain bus along under M2 to M2B's end of the gate bus, and down
    # to its cap; VSTEER from the steer pfet's drain bus over the core to both M3 rows, and down
    keep_drop = (SWITCH_X - 3.4, SWITCH_X - 2.4)
    layout.rect("met1", keep_drop[0], keep.bottom_bus[1], SWITCH_X, keep.bottom_bus[3])
    layout.via("met1", "met4", keep_drop[0], keep.bottom_bus[1], keep_drop[1], keep.bottom_bus[3])
    layout.rect("met4", m2_x1 + 0.1, band[0], keep_drop[1], band[1])
    layout.rect("met4", keep_drop[0], ckeep_top[3] - 0.5, keep_drop[1], keep.bottom_bus[3])
    steer_drop = (steer.strips[-1][1] - 1.2, steer.strips[-1][1] - 0.1)
    steer_y = (rl_y0 + 2.2, rl_y0 + 2.8)  # over R_L's bodies, clear of its OUT heads
    layout.via("met1", "met4", steer_drop[0], steer.bottom_bus[1], steer_drop[1], steer.bottom_bus[3])
    layout.rect("met4", steer_drop[0], csteer_top[3] - 0.5, steer_drop[1], steer_y[1])
    layout.rect("met4", steer_drops[0][0], steer_y[0], steer_drop[1], steer_y[1])
    for x0, x1 in steer_drops:
        layout.rect("met4", x0, m3_top + 0.15, x1, steer_y[1])

    # VDD: the M3 rows' drain buses up through the ring to a rail above it, which runs on to the
    # STEP_ON inverter
    risers = []
    for row in m3_rows:
        x = (row.top_bus[0] + row.top_bus[2]) / 2
        layout.via("met1", "met2", x - 0.5, row.top_bus[1] + 0.05, x + 0.5, row.top_bus[3])
        layout.rect("met2", x - 0.5, row.top_bus[1] + 0.05, x + 0.5, vdd_y + 0.5)
        layout.via("met1", "met2", x - 0.5, vdd_y, x + 0.5, vdd_y + 0.5)
        risers.append(x)
    layout.rect("met1", risers[0] - 0.5, vdd_y, inverter_x + 0.5, vdd_y + 0.5)

    # ports
    layout.label("met1", "VDD", centre, vdd_y + 0.25)
    layout.label("met1", "VSS", ring[0] + 0.17, (ring[1] + ring[3]) / 2)
    layout.label("met1", "SRC", middle, -1.1)
    layout.label("met1", "OUT", centre, (out_y0 + out_y1) / 2)
    layout.label("met1", "LD", centre, ld_y0 + 0.25)
    layout.label("met3", "VBIAS", riso_x, vbias_y + 0.25)
    layout.label("met4", "VGATE", (cdc_top[0] + cdc_top[2]) / 2, (cdc_top[1] + cdc_top[3]) / 2)
    layout.label("met3", "IN", cdc_bottom[0] + 0.1, (cdc_bottom[1] + cdc_bottom[3]) / 2)
    layout.label("met4", "VCAS", (ccas_top[0] + ccas_top[2]) / 2, (ccas_top[1] + ccas_top[3]) / 2)
    layout.label("met2", "STEP_ON", inverter_x + 1.3, TRACKS["STEP_ON"])
    layout.label("met1", "D1", 5.0, top + 0.85, pin=False)
    layout.label("met1", "REF_LOW", mref_drain, top + 0.85, pin=False)
    return layout
