import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(f"{folder}/{name}.gds")


def n_plus(left, bottom, right, top_edge):
    return [(ACTIV, left, bottom, right, top_edge), (NSD, left, bottom, right, top_edge)]


def tie(left, bottom, right, top_edge):
    return [(ACTIV, left, bottom, right, top_edge), (PSD, left, bottom, right, top_edge)]


def pair(layer, width, length, space, other_width):
    return [(layer, 0, 0, length, width),
            (layer, 0, width + space, length, width + space + other_width)]


folder = sys.argv[1]

# lu.b
write(folder, "lu_near", tie(-2, 0, -1, 1) + n_plus(0, 0, 14, 1))
write(folder, "lu_far", tie(-2, 0, -1, 1) + n_plus(0, 0, 24, 1))
write(folder, "lu_corner", tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 14, 9)])
write(folder, "lu_between", tie(-1, 0, 0, 1) + n_plus(0, 0, 30, 1) + tie(30, 0, 31, 1))
write(folder, "lu_in_well", n_plus(0, 0, 10, 1) + [(NWELL, -1, -1, 11, 2)])
write(folder, "lu_no_tie", n_plus(0, 0, 10, 1) + tie(20, 0, 21, 1) + [(NWELL, 19, -1, 22, 2)])

# wide metal
write(folder, "metal2_pass", pair(METAL2, 0.5, 2, 0.30, 0.2))
write(folder, "metal2_fail", pair(METAL2, 0.5, 2, 0.20, 0.2))
write(folder, "metal2_short_run", pair(METAL2, 0.5, 2, 0.30, 0.2) + [(METAL2, 0, -0.4, 0.8, -0.2)])
write(folder, "metal2_narrow", pair(METAL2, 0.39, 2, 0.21, 0.39))
write(folder, "metal1_pass", pair(METAL1, 0.4, 3, 0.23, 0.16))
write(folder, "metal1_fail", pair(METAL1, 0.4, 3, 0.20, 0.16))
write(folder, "metal4_both_wide", pair(METAL4, 0.5, 2, 0.22, 0.5))
write(folder, "metal3_very_wide_pass", pair(METAL3, 12, 20, 0.7, 0.5))
write(folder, "metal3_very_wide_fail", pair(METAL3, 12, 20, 0.5, 0.5))
write(folder, "topmetal2_fail", pair(TOPMETAL2, 6, 60, 4, 6))

# not a layout
with open(f"{folder}/garbled.gds", "wb") as garbled:
    garbled.write(b"\x00\x06\x00\x02\x02\x58 not a stream\n" * 8)
db.Layout().write(f"{folder}/no_top.gds")
