#!/usr/bin/env python3
# ============================================================================
# cdac_array.py  common-centroid layout of the MIM DAC array
# ============================================================================
"""Draw cdac_array: 1085 cap_mim_m3_1 units and a dummy ring, in GDS.

Run from the project root: python3 layout/cdac_array.py [OUT.gds]
"""

import argparse
import pathlib

import gdstk

# ---------------------------------------------------------------- layers
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

# ---------------------------------------------------------------- unit cell
# Dimensions in um, relative to the lower left corner of the unit's capm.
UNIT = 1.5               # capm side, as in spice/cdac_array.py
PLATE_MARGIN = 0.14      # met3 around capm (capm.3)
TAB_X = -0.5             # left end of the tab that holds the bottom-plate via
VIA = 0.2                # via2 and via3 cut
VIA_X = -0.4             # left edge of the tab via, 0.2 from capm
TAB_HALF = 0.165         # tab height / 2: via plus 0.065 enclosure
STRAP_X = (0.55, 0.95)   # top-plate strap on metal4, over the capm centre
TRACK = 0.14             # bus track width on metal2
PAD_HALF = 0.14          # track widened around a via2 (via plus 0.04)
SLOTS = (0.05, 0.40, 0.75, 1.10, 1.45)   # track centres under the plate

# The tab is the only met3 that reaches towards the left neighbour; it must
# stay 1.34 um from that neighbour's capm (Magic's capm.11), which sets the
# column pitch. Rows only need 1.48 um between capm (capm.2b).
PITCH_X = 3.35
PITCH_Y = 3.0

# ---------------------------------------------------------------- array plan
ROWS = 17                # active rows -17 .. 17
COLUMNS = 15             # active columns -15 .. 15
GROUPS = ["bot9", "bot8", "bot7", "bot6", "bot5", "bot4", "bot3", "bot2",
          "bot1", "bot0", "botd", "bots"]
COUNTS = {"bot9": 512, "bot8": 256, "bot7": 128, "bot6": 64, "bot5": 32,
          "bot4": 16, "bot3": 8, "bot2": 4, "bot1": 2, "bot0": 1, "botd": 1,
          "bots": 61}

# Magic couples a bus track to the top straps all along its length, under the
# plates too. Each row r > 0 and its mirror -r therefore hold bot9 on
# alternate columns and one partner group on the others, so that every track
# runs the full row with 15 or 16 units on it and its coupling to top follows
# the unit count. Rows 1 and 0 hold the small groups.
PARTNER = {1: "mixed", 2: "bot7", 3: "bot8", 4: "bot6", 5: "bot8", 6: "bot7",
           7: "bot8", 8: "bots", 9: "bot8", 10: "bot7", 11: "bot8", 12: "bot6",
           13: "bot8", 14: "bot7", 15: "bot8", 16: "bot5", 17: "bot8"}

# Odd rows have one column more on the bot9 parity. Its unit goes to the
# partner, in an inner column, because the units next to the dummy ring couple
# more to top and the edge must hold the groups in proportion (62 of its 128
# units are bot9 and 32 are bot8).
SPARE = {1: -13, 3: 11, 5: -9, 7: 7, 9: -5, 11: 3, 13: -1, 15: 13, 17: -11}

# Collectors left of the array, nearest first.
COLLECTOR_ORDER = ["bot9", "bot8", "bot7", "bot6", "bot5", "bots", "bot4",
                   "bot3", "bot2", "bot1", "bot0", "botd"]
COLLECTOR_W = 0.4
COLLECTOR_PITCH = 0.8
# Magic couples nothing beyond 8 um (sidehalo), so the collectors keep that
# far from the top-plate metal of the dummy column.
COLLECTOR_GAP = 8.2

DUMMY_SLOT = 2


def ruler_group(index):
    """Group of the index-th (from 1) partner slot of the mixed rows."""
    zeros = (index & -index).bit_length() - 1
    return ["bot4", "bot3", "bot2"][zeros] if zeros < 3 else "bots"


def placement():
    """Group of every active unit, keyed by (row, column)."""
    groups = {}
    for row in range(1, ROWS + 1):
        partner_columns = []
        for column in range(-COLUMNS, COLUMNS + 1):
            msb = (row + column) % 2 == 0 and column != SPARE.get(row)
            if msb:
                groups[row, column] = "bot9"
            else:
                partner_columns.append(column)
        for index, column in enumerate(partner_columns, start=1):
            partner = PARTNER[row]
            groups[row, column] = ruler_group(index) if partner == "mixed" else partner

    # centre row: bot0 and botd flank the centre unit, since a single
    # unit cannot sit on the centre beside the shift capacitor
    centre = {0: "bots", -1: "bot0", 1: "botd", -2: "bot1", 2: "bot1",
              -9: "bot9", 9: "bot9"}
    for column in range(-COLUMNS, COLUMNS + 1):
        groups[0, column] = centre.get(column, "bots")

    for (row, column), group in list(groups.items()):
        if row > 0:
            groups[-row, -column] = group
    return groups


# ---------------------------------------------------------------- drawing
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)),
                                      (round(x1, 3), round(y1, 3)),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)),
                                  layer=layer[0], texttype=layer[1]))


def origin(row, column):
    return column * PITCH_X, row * PITCH_Y


def draw_unit(drawing, x, y, slot_y, dummy):
    drawing.box(CAPM, x, y, x + UNIT, y + UNIT)
    drawing.box(MET3, x - PLATE_MARGIN, y - PLATE_MARGIN,
                x + UNIT + PLATE_MARGIN, y + UNIT + PLATE_MARGIN)
    drawing.box(MET3, x + TAB_X, y + slot_y - TAB_HALF, x - PLATE_MARGIN,
                y + slot_y + TAB_HALF)
    drawing.box(VIA3, x + 0.65, y + 0.65, x + 0.85, y + 0.85)
    via = (x + VIA_X, y + slot_y - VIA / 2, x + VIA_X + VIA, y + slot_y + VIA / 2)
    if dummy:
        # plate tied up to the strap through via3 on the tab
        drawing.box(VIA3, *via)
        drawing.box(MET4, x + VIA_X - 0.065, y + slot_y - TAB_HALF,
                    x + STRAP_X[1], y + slot_y + TAB_HALF)
    else:
        drawing.box(VIA2, *via)
        drawing.box(MET2, via[0] - 0.085, y + slot_y - PAD_HALF,
                    via[2] + 0.085, y + slot_y + PAD_HALF)


def track_slots(groups):
    """Track slot of each group in each row."""
    slots = {}
    for row in range(-ROWS, ROWS + 1):
        present = [g for g in GROUPS if any(groups[row, c] == g
                                             for c in range(-COLUMNS, COLUMNS + 1))]
        if len(present) > len(SLOTS):
            raise ValueError(f"row {row} needs {len(present)} tracks")
        chosen = [1, 3] if len(present) == 2 else range(len(present))
        for group, slot in zip(present, chosen):
            slots[row, group] = slot
    return slots


def build(library):
    cell = library.new_cell("cdac_array")
    drawing = Drawing(cell)
    groups = placement()
    for group, count in COUNTS.items():
        placed = sum(1 for g in groups.values() if g == group)
        if placed != count:
            raise ValueError(f"{group}: {placed} units placed, {count} expected")
    slots = track_slots(groups)

    # units and dummy ring
    # Dummies have both plates on top, so LVS drops them and they load no
    # plate driver. On a bottom net a dummy would take the straps' coupling
    # to top into that one group.
    for row in range(-ROWS - 1, ROWS + 2):
        for column in range(-COLUMNS - 1, COLUMNS + 2):
            x, y = origin(row, column)
            group = groups.get((row, column))
            slot = DUMMY_SLOT if group is None else slots[row, group]
            draw_unit(drawing, x, y, SLOTS[slot], group is None)

    # top-plate straps and spine
    bottom = origin(-ROWS - 1, 0)[1] + 0.55
    spine_y = origin(ROWS + 1, 0)[1] + 1.3
    for column in range(-COLUMNS - 1, COLUMNS + 2):
        x = origin(0, column)[0]
        drawing.box(MET4, x + STRAP_X[0], bottom, x + STRAP_X[1], spine_y + 1.0)
    left = origin(0, -COLUMNS - 1)[0] + STRAP_X[0]
    right = origin(0, COLUMNS + 1)[0] + STRAP_X[1]
    drawing.box(MET4, left, spine_y, right, spine_y + 1.0)
    drawing.label(MET4_LABEL, "top", (left + right) / 2, spine_y + 0.5)

    # collectors
    field = origin(0, -COLUMNS - 1)[0] + TAB_X - COLLECTOR_GAP
    collector_x = {g: field - k * COLLECTOR_PITCH - COLLECTOR_W
                   for k, g in enumerate(COLLECTOR_ORDER)}
    port_y = origin(-ROWS - 1, 0)[1] - 1.0
    for group in GROUPS:
        rows = [r for (r, g) in slots if g == group]
        top_y = origin(max(rows), 0)[1] + SLOTS[slots[max(rows), group]] + PAD_HALF
        x = collector_x[group]
        drawing.box(MET3, x, port_y, x + COLLECTOR_W, top_y + 0.1)
        drawing.label(MET3_LABEL, group, x + COLLECTOR_W / 2, port_y + 0.3)

    # bus tracks, one per group and row, from its collector to its last unit
    for (row, group), slot in slots.items():
        columns = [c for c in range(-COLUMNS, COLUMNS + 1) if groups[row, c] == group]
        y = origin(row, 0)[1] + SLOTS[slot]
        x0 = collector_x[group] + (COLLECTOR_W - VIA) / 2
        x1 = origin(row, max(columns))[0] + VIA_X + VIA + 0.085
        drawing.box(MET2, x0 - 0.085, y - TRACK / 2, x1, y + TRACK / 2)
        drawing.box(MET2, x0 - 0.085, y - PAD_HALF, x0 + VIA + 0.085, y + PAD_HALF)
        drawing.box(VIA2, x0, y - VIA / 2, x0 + VIA, y + VIA / 2)

    # lower left corner at the origin
    (left, bottom), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-left, -bottom)
    for label in cell.labels:
        label.origin = (round(label.origin[0] - left, 3), round(label.origin[1] - bottom, 3))
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="build/layout/cdac_array.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    build(library)
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    main()
