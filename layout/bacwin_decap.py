"""Layout of bacwin_decap: damping resistors, MOS capacitors and the MIMs stacked above them."""
from sky130 import Layout, mim, mos_row, res_high_po

CELL = "bacwin_decap"

# MOS capacitor rows, x from the first strip
FINGER_W = 9.0
GATE_L = 4.0
FINGERS = 22
ROWS = 5
STRIP = 0.33
# Each row's upper VSS bus is the next row's lower one, with a tap strip under it.
ROW_PITCH = FINGER_W + 1.7

# damping resistors, two rows of 16 that share the VDD heads between them
RES_W = 5.73
# Magic reads the body as 0.16 shorter than drawn and asks 0.35 of it (P+ poly.1a), so 0.51 is
# the least length that passes; the kit's own 0.5 does not.
RES_L = 0.51
RES_PER_ROW = 16
RES_PITCH = 6.0
RES_ROW_GAP = 0.3

# MIMs in a 3 by 2 grid on one met3 plate; the kit's older KLayout deck flags a capm over 40 um
MIM_W = 32.0
MIM_L = 31.5
MIM_COLUMNS = 3
MIM_ROWS = 2
MIM_SPACE = 0.84

# DAMP columns beside the array, in met2, far enough out for a met3 island of their own
COLUMN_IN = 2.6
COLUMN_OUT = 3.6


def tap_strip(layout, x0, y0, x1, y1):
    """A substrate tap with its implant, li, contacts and met1."""
    layout.rect("tap", x0, y0, x1, y1)
    layout.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    layout.rect("li", x0, y0, x1, y1)
    layout.rect("met1", x0, y0, x1, y1)
    # The end contacts keep 0.12 of tap beyond them, which Magic asks in one direction (licon.7).
    if x1 - x0 > y1 - y0:
        layout.cuts("licon", x0 + 0.15, y0 + 0.06, x1 - 0.15, y1 - 0.06)
        layout.cuts("mcon", x0 + 0.1, y0 + 0.03, x1 - 0.1, y1 - 0.03)
    else:
        layout.cuts("licon", x0 + 0.06, y0 + 0.25, x1 - 0.06, y1 - 0.25)
        layout.cuts("mcon", x0 + 0.03, y0 + 0.25, x1 - 0.03, y1 - 0.25)


def gate_strap(layout, row, y_edge, sign, x0, x1):
    """A met2 strap over one gate bar of a row, tied to its li bus through a met1 island on every gate.

    The li bus alone would put kilohms in series with the gates in the middle of the row. The islands
    sit between the strips, whose met1 crosses the bar.
    """
    near, far = y_edge + sign * 0.12, y_edge + sign * 0.45
    contact = (y_edge + sign * 0.19, y_edge + sign * 0.36)
    centres = [(strip[0] + strip[1]) / 2 for strip in row.strips]
    for left, right in zip(centres, centres[1:]):
        island = layout.rect("met1", left + 0.255, near, right - 0.255, far)
        layout.cuts("mcon", island[0] + 0.06, min(contact), island[2] - 0.06, max(contact))
        layout.cuts("via", island[0] + 0.085, island[1] + 0.09, island[2] - 0.085, island[3] - 0.09)
    layout.rect("met2", x0, near, x1, far)


def draw():
    layout = Layout(CELL)

    # MOS capacitors: gates on DAMP, strips and taps on VSS
    rows = [mos_row(layout, "n", 0.0, index * ROW_PITCH, FINGER_W, GATE_L, FINGERS, sd=STRIP, dummies=False)
            for index in range(ROWS)]
    row_x1 = rows[0].strips[-1][1]
    top = (ROWS - 1) * ROW_PITCH + FINGER_W
    column_left = (-COLUMN_OUT, -COLUMN_IN)
    column_right = (row_x1 + COLUMN_IN, row_x1 + COLUMN_OUT)
    for index, row in enumerate(rows):
        y0 = index * ROW_PITCH
        gate_strap(layout, row, y0 + FINGER_W, 1, column_left[0], column_right[1])
        gate_strap(layout, row, y0, -1, column_left[0], column_right[1])

    # substrate taps under every VSS bus, joined at both ends
    ring_x0, ring_x1 = -1.0, row_x1 + 1.0
    tap_levels = [index * ROW_PITCH - 1.1 + 0.08 for index in range(ROWS + 1)]
    for level in tap_levels:
        tap_strip(layout, ring_x0, level, ring_x1, level + 0.34)
    for lower, upper in zip(tap_levels, tap_levels[1:]):
        tap_strip(layout, ring_x0, lower + 0.34, ring_x0 + 0.34, upper)
        tap_strip(layout, ring_x1 - 0.34, lower + 0.34, ring_x1, upper)

    # VSS rail above the array, up to the MIMs' bottom plate
    rail = (ring_x0, top + 0.8, ring_x1, top + 2.0)
    layout.rect("met1", ring_x0, top + 0.6, ring_x1, rail[3])
    layout.via("met1", "met3", *rail)

    # damping resistors below the array: DAMP heads outside, VDD heads facing each other
    upper_y0 = tap_levels[0] - 0.6 - (2 * 2.08 + RES_L)
    lower_y0 = upper_y0 - RES_ROW_GAP - (2 * 2.08 + RES_L)
    upper, lower = [], []
    for index in range(RES_PER_ROW):
        x = RES_W / 2 + index * RES_PITCH
        upper.append(res_high_po(layout, x, upper_y0, RES_W, RES_L))
        lower.append(res_high_po(layout, x, lower_y0, RES_W, RES_L))
    res_x0, res_x1 = upper[0][0][0], upper[-1][0][2]
    # the resistors' implant is carried up to the taps' own, which would be too close otherwise
    layout.rect("psdm", ring_x0 - 0.125, upper_y0 + 2 * 2.08 + RES_L, ring_x1 + 0.125, tap_levels[0])
    # one nitride cut over the array, so no narrow gaps fall between the strips
    layout.rect("npc", -0.095, lower_y0 - 0.095, RES_PITCH * (RES_PER_ROW - 1) + RES_W + 0.095,
                upper_y0 + 2 * 2.08 + RES_L + 0.095)
    damp_upper = (res_x0, upper[0][0][1], res_x1, upper[0][0][3])
    damp_lower = (res_x0, lower[0][1][1], res_x1, lower[0][1][3])
    vdd_bar = (res_x0, lower[0][0][1], res_x1, upper[0][1][3])
    for bar in (damp_upper, damp_lower, vdd_bar):
        layout.via("met1", "met2", *bar)
    for bar in (damp_upper, damp_lower):
        layout.rect("met2", column_left[0], bar[1], column_right[1], bar[3])

    # DAMP columns join the straps and the resistors, and rise to the MIMs' top plates
    for x0, x1 in (column_left, column_right):
        layout.rect("met2", x0, damp_lower[1], x1, top + 0.45)
        layout.via("met2", "met4", x0, 0.0, x1, top)

    # VDD leaves the bar in met1 under both columns
    vdd_x0, vdd_x1 = column_left[0] - 1.0, column_right[1] + 1.0
    layout.rect("met1", vdd_x0, vdd_bar[1], vdd_x1, vdd_bar[3])

    # MIMs over everything, bottom plates on VSS through the rail, top plates on DAMP
    grid_w = MIM_COLUMNS * MIM_W + (MIM_COLUMNS - 1) * MIM_SPACE
    grid_l = MIM_ROWS * MIM_L + (MIM_ROWS - 1) * MIM_SPACE
    grid_x0 = (row_x1 - grid_w) / 2
    grid_y1 = top + 0.7
    grid_y0 = grid_y1 - grid_l
    for column in range(MIM_COLUMNS):
        for index in range(MIM_ROWS):
            mim(layout, grid_x0 + column * (MIM_W + MIM_SPACE), grid_y0 + index * (MIM_L + MIM_SPACE), MIM_W, MIM_L)
    layout.rect("met3", ring_x0 - 0.5, grid_y0 - 0.3, ring_x1 + 0.5, rail[3])
    plate_top = (grid_x0 + 0.195, grid_y0 + 0.195, grid_x0 + grid_w - 0.195, grid_y1 - 0.195)
    layout.rect("met4", *plate_top)
    layout.rect("met4", column_left[0], 0.0, plate_top[0] + 1.0, top)
    layout.rect("met4", plate_top[2] - 1.0, 0.0, column_right[1], top)

    # ports
    vdd_y = (vdd_bar[1] + vdd_bar[3]) / 2
    layout.label("met1", "VDD", vdd_x0 + 0.5, vdd_y)
    layout.label("met1", "VSS", row_x1 / 2, (rail[1] + rail[3]) / 2)
    layout.label("met2", "DAMP", row_x1 / 2, (damp_upper[1] + damp_upper[3]) / 2, pin=False)
    return layout
