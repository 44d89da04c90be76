"""Writes the GDS cases of tests/wide_space.test into the folder named on the command line.

Each case is one cell, named by the second argument (space_case when there is none), with boxes
on the metal layers only. Sizes are in um.
"""

import os
import sys

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0)}


CELL = sys.argv[2] if len(sys.argv) > 2 else "space_case"


def write(folder, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, left, bottom, right, top in boxes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(os.path.join(folder, name + ".gds"))


# a line of the given width from y = 0 up, centred on x = 0, and a neighbour centred above it
def beside(layer, width, gap, neighbour_width, neighbour_height=0.3, length=4.0):
    half = neighbour_width / 2.0
    return [(layer, -length / 2.0, 0.0, length / 2.0, width),
            (layer, -half, width + gap, half, width + gap + neighbour_height)]


# two TopMetal2 plates joined at their right ends by a 4 um bar, as the driver's ground plates are
def plates(height, gap, length=60.0):
    return [("TopMetal2", 0.0, 0.0, length, height),
            ("TopMetal2", 0.0, height + gap, length, 2 * height + gap),
            ("TopMetal2", length, 0.0, length + 4.0, 2 * height + gap)]


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # the driver's cascode base strap beside a unit's emitter pad
    write(folder, "m2_pad_0235", beside("Metal2", 1.18, 0.235, 1.85, 1.555))
    write(folder, "m2_pad_0240", beside("Metal2", 1.18, 0.24, 1.85, 1.555))

    write(folder, "m2_width_0390", beside("Metal2", 0.39, 0.235, 1.85))
    write(folder, "m2_width_0395", beside("Metal2", 0.395, 0.235, 1.85))
    write(folder, "m2_run_1000", beside("Metal2", 1.18, 0.235, 1.0))
    write(folder, "m2_run_1005", beside("Metal2", 1.18, 0.235, 1.005))
    write(folder, "m2_wide_0595", beside("Metal2", 10.005, 0.595, 10.005, 0.5, 12.0))
    write(folder, "m2_wide_0600", beside("Metal2", 10.005, 0.6, 10.005, 0.5, 12.0))
    write(folder, "m2_wide_width_10", beside("Metal2", 10.0, 0.595, 10.005, 0.5, 12.0))
    write(folder, "m2_wide_run_10", beside("Metal2", 10.005, 0.595, 10.0, 0.5, 12.0))

    # Metal1 has its own limits, 0.22 um beside a line wider than 0.3 um
    write(folder, "m1_0215", beside("Metal1", 0.305, 0.215, 1.85))
    write(folder, "m1_0220", beside("Metal1", 0.305, 0.22, 1.85))
    write(folder, "m1_width_0300", beside("Metal1", 0.3, 0.215, 1.85))
    write(folder, "m1_run_1000", beside("Metal1", 0.305, 0.215, 1.0))
    write(folder, "m1_wide_0595", beside("Metal1", 10.005, 0.595, 10.005, 0.5, 12.0))

    boxes = []
    for step, layer in enumerate(("Metal3", "Metal4", "Metal5")):
        boxes += [(name, left + 10.0 * step, bottom, right + 10.0 * step, top)
                  for name, left, bottom, right, top in beside(layer, 1.18, 0.235, 1.85)]
    write(folder, "m3_to_m5", boxes)

    write(folder, "tm2_slit_4995", plates(5.005, 4.995))
    write(folder, "tm2_slit_5000", plates(5.005, 5.0))
    write(folder, "tm2_run_50", plates(5.005, 4.995, 50.0))
    write(folder, "tm2_run_50005", plates(5.005, 4.995, 50.005))
    write(folder, "tm2_width_5", plates(5.0, 4.995))
    write(folder, "tm2_inductor", plates(5.005, 4.995) + [("IND", -1.0, -1.0, 65.0, 16.0)])


if __name__ == "__main__":
    main()
