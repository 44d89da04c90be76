"""Writes the GDS cases of tests/hbt_wiring.test into the folder named on the command line.

Every cell here is drawn for the test: npn13G2 and the rsil_ and cmim_ cells are stand-ins with
pin boxes, contacts and markers only, so that the wiring between them has a resistance that
can be worked out by hand. Wires are 0.5 um wide, and lengths are in um.
"""

import os
import sys

import klayout.db as db

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "RES": (24, 0), "MIM": (36, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "Metal5.text": (67, 25),
}
WIDTH = 0.5
TOP = "hbt_case"

# pin boxes of the stand-in HBT, left edge of the collector at x = -0.5
NPN_PINS = {"C": (-0.5, -0.25, 0.0, 0.25), "B": (-0.5, -1.75, 0.0, -1.25), "E": (-0.5, -3.25, 0.0, -2.75)}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.npn = None
        self.rsil = None
        self.rsil_cuts = None
        self.cmim = None

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, name, left, bottom, right, top):
        cell.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def npn_cell(self):
        if self.npn is None:
            self.npn = self.layout.create_cell("npn13G2")
            for terminal, (left, bottom, right, top) in NPN_PINS.items():
                self.box(self.npn, "Metal1.pin", left, bottom, right, top)
                self.npn.shapes(self.layer("Metal1.text")).insert(
                    db.DText(terminal, db.DTrans(db.DVector((left + right) / 2, (bottom + top) / 2))))
        return self.npn

    def place_npn(self, name, trans, base, emitter):
        """An HBT whose base and emitter each run 2 um to a label of their own."""
        instance = self.top.insert(db.DCellInstArray(self.npn_cell().cell_index(), trans))
        instance.set_property(61, name)
        for terminal, net in (("B", base), ("E", emitter)):
            left, bottom, right, top = NPN_PINS[terminal]
            wire = db.DBox(left - 2.0, bottom, left, top).transformed(trans)
            self.top.shapes(self.layer("Metal1")).insert(wire)
            end = trans * db.DPoint(left - 1.75, (bottom + top) / 2)
            self.label("Metal1.text", net, end.x, end.y)

    def rsil_cell(self, overlap=-0.25, poly=True):
        """A resistor with its heads at x 0..0.5 and 5.5..6; the RES marker reaches `overlap`
        into each head contact (negative: a gap between them)."""
        if self.rsil is None:
            self.rsil = self.layout.create_cell("rsil_w1_l4")
            if poly:
                self.box(self.rsil, "GatPoly", -0.25, -0.5, 6.25, 0.5)
            self.box(self.rsil, "RES", 0.5 - overlap, -0.5, 5.5 + overlap, 0.5)
            for left in (0.0, 5.5):
                self.box(self.rsil, "Cont", left, -0.25, left + 0.5, 0.25)
                self.box(self.rsil, "Metal1", left, -0.25, left + 0.5, 0.25)
        return self.rsil

    def place_rsil(self, name, trans, **options):
        instance = self.top.insert(db.DCellInstArray(self.rsil_cell(**options).cell_index(), trans))
        instance.set_property(61, name)

    def rsil_cuts_cell(self):
        """A resistor whose heads hold three 0.16 um cuts in a row, as the kit's 1 um rsil does,
        under Metal1 pads at x 0..0.98 and 5.52..6.5, the cuts 0.07 um in from each pad end."""
        if self.rsil_cuts is None:
            self.rsil_cuts = self.layout.create_cell("rsil_w1_l4p4")
            self.box(self.rsil_cuts, "GatPoly", -0.07, -0.5, 6.57, 0.5)
            self.box(self.rsil_cuts, "RES", 1.05, -0.5, 5.45, 0.5)
            for pad in (0.0, 5.52):
                self.box(self.rsil_cuts, "Metal1", pad, -0.25, pad + 0.98, 0.25)
                for left in (0.07, 0.41, 0.75):
                    self.box(self.rsil_cuts, "Cont", pad + left, -0.08, pad + left + 0.16, 0.08)
        return self.rsil_cuts

    def cmim_cell(self):
        """A capacitor whose Metal5 plate covers MIM from 0 to 5 um."""
        if self.cmim is None:
            self.cmim = self.layout.create_cell("cmim_w5_l5")
            self.box(self.cmim, "MIM", 0.0, 0.0, 5.0, 5.0)
            self.box(self.cmim, "Metal5", -0.6, -0.6, 5.6, 5.6)
        return self.cmim

    def metal1(self, left, bottom, right, top):
        self.box(self.top, "Metal1", left, bottom, right, top)

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


def strip(length, labelled=True, poly=True):
    """C pin, a straight strip of `length`, the head contact of a resistor."""
    case = Case()
    case.place_npn("q1", db.DTrans(), "b1", "e1")
    case.metal1(0.0, -0.25, length, 0.25)
    case.place_rsil("r1", db.DTrans(db.DVector(length, 0.0)), poly=poly)
    if labelled:
        case.label("Metal1.text", "c", length + 0.25, 0.0)
    return case


def head_cuts(length):
    """C pin, a straight strip of `length`, the three-cut head of a resistor labelled on its middle cut."""
    case = Case()
    case.place_npn("q1", db.DTrans(), "b1", "e1")
    case.metal1(0.0, -0.25, length, 0.25)
    instance = case.top.insert(db.DCellInstArray(case.rsil_cuts_cell().cell_index(),
                                                 db.DTrans(db.DVector(length, 0.0))))
    instance.set_property(61, "r1")
    case.label("Metal1.text", "c", length + 0.49, 0.0)
    return case


def via_stack():
    """C pin up through one 0.19 um cut of each of Via1 to Via4 onto a capacitor's plate."""
    case = Case()
    case.place_npn("q1", db.DTrans(), "b1", "e1")
    x, y, half = -0.25, 0.0, 0.095
    for name in ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4"):
        case.box(case.top, name, x - half, y - half, x + half, y + half)
    case.top.insert(db.DCellInstArray(case.cmim_cell().cell_index(), db.DTrans(db.DVector(-2.5, -2.5))))
    case.label("Metal5.text", "c", 2.0, 2.0)
    return case


def trunk(first, second, length):
    """Two collectors on stubs of `first` and `second` um, joined left and right of a 0.5 um
    junction square, and a trunk of `length` um from the junction down to a resistor head."""
    case = Case()
    case.place_npn("q1", db.DTrans(db.DVector(-first, 0.0)), "b1", "e1")
    case.place_npn("q2", db.DTrans(db.DTrans.R180, db.DVector(WIDTH + second, 0.0)), "b2", "e2")
    case.metal1(-first, -0.25, WIDTH + second, 0.25)
    case.metal1(0.0, -0.25 - length, WIDTH, -0.25)
    case.place_rsil("r1", db.DTrans(db.DTrans.R270, db.DVector(0.25, -0.25 - length)))
    case.label("Metal1.text", "c", 0.25, -0.5 - length)
    return case


def tied(terminals):
    """An HBT with the pins `terminals` joined on one Metal1 bar and no label anywhere."""
    case = Case()
    case.top.insert(db.DCellInstArray(case.npn_cell().cell_index(), db.DTrans())).set_property(61, "q1")
    boxes = [NPN_PINS[terminal] for terminal in terminals]
    case.metal1(-0.5, min(box[1] for box in boxes), 0.0, max(box[3] for box in boxes))
    return case


def head(overlap):
    """The strip case with the RES marker reaching `overlap` um into the head contacts."""
    case = Case()
    case.place_npn("q1", db.DTrans(), "b1", "e1")
    case.metal1(0.0, -0.25, 10.0, 0.25)
    case.place_rsil("r1", db.DTrans(db.DVector(10.0, 0.0)), overlap=overlap)
    case.label("Metal1.text", "c", 10.25, 0.0)
    return case


def main(folder):
    os.makedirs(folder, exist_ok=True)
    cases = {
        "strip": strip(20.0),
        "unlabelled": strip(20.0, labelled=False),
        "no_poly": strip(20.0, poly=False),
        "head_cuts": head_cuts(20.0),
        "via_stack": via_stack(),
        "trunk_long_first": trunk(60.0, 30.0, 40.0),
        "trunk_long_second": trunk(30.0, 60.0, 40.0),
        "dummy": tied("CBE"),
        "tied_base_emitter": tied("BE"),
        "head_over": head(0.5),
        "head_touch": head(0.0),
        "head_past": head(0.005),
    }
    for name, case in cases.items():
        case.write(os.path.join(folder, name + ".gds"))
    garbage = bytes(range(256)) * 8
    with open(os.path.join(folder, "garbage.gds"), "wb") as handle:
        handle.write(garbage)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
