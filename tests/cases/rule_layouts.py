"""Types out the small layouts that the layout-rule tests run on, as GDS files in the folder given."""

import random
import sys
from pathlib import Path

import klayout.db as db

# GDS numbers from the SG13G2 layer table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "unmapped": (1000, 0),
}


def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def strip(x_tie, far):
    """A ptap 1 um square at x_tie and an N+ strip whose far end lies `far` um from it."""
    return tie(x_tie, 0, x_tie + 1, 1) + [("Activ", (x_tie + 2, 0, x_tie + 1 + far, 1))]


def beside(layer, x, width, space, length, run=None, y=0.0):
    """A wide line and a 0.25 um neighbour at `space`, sharing `run` um from y."""
    run = length if run is None else run
    return [(layer, (x, y, x + width, y + length)),
            (layer, (x + width + space, y, x + width + space + 0.25, y + run))]


CASES = {
    # LU.b
    "lu_pass": strip(0, 15.0),
    "lu_fail": strip(0, 20.5),
    "lu_diagonal": tie(0, 0, 1, 1) + [("Activ", (1.5, 1.5, 10, 13))],
    "lu_nwell": [
        ("Activ", (0, 0, 16, 1)), ("pSD", (-0.2, -0.2, 1, 1.2)),
        ("NWell", (30, -10, 80, 10)), ("Activ", (35, 0, 75, 1)),
        ("NWell", (16.5, -2, 20, 3)), *tie(17, 0, 18, 1),
    ],
    "lu_second_worse": strip(0, 12.0) + strip(100, 17.5),
    "lu_first_worse": strip(0, 17.5) + strip(100, 12.0),
    "lu_two_equal": strip(0, 17.5) + strip(100, 17.5),
    "lu_nsd_block": strip(0, 15.0) + [("Activ", (0, 40, 30, 41)), ("nSD.block", (-1, 39, 31, 42))],
    "lu_no_tie": [("Activ", (0, 0, 10, 1))],
    "lu_unmapped": strip(0, 15.0) + [("unmapped", (0, 5, 5, 10))],

    # wide metal
    "wm_pass": beside("Metal1", 0, 0.5, 0.25, 5),
    "wm_metal2_fail": [("Metal2", (0, 0, 0.5, 2)), ("Metal2", (0.73, -4, 0.98, 6))],
    "wm_narrow": beside("Metal1", 0, 0.30, 0.21, 5),
    "wm_just_wide": beside("Metal1", 0, 0.31, 0.21, 5),
    "wm_short_run": [("Metal2", (0, 0, 0.5, 10)), ("Metal2", (0.73, 3, 0.98, 3.9))],
    "wm_ten_fail": beside("Metal3", 0, 12, 0.55, 20, run=15),
    "wm_ten_pass": beside("Metal3", 0, 12, 0.60, 20, run=15),
    "wm_ten_short_run": beside("Metal3", 0, 12, 0.55, 20, run=9),
    "wm_topmetal2_fail": beside("TopMetal2", 0, 6, 4.9, 60),
    "wm_topmetal2_inductor": beside("TopMetal2", 0, 6, 4.9, 60) + [("IND", (-10, -10, 30, 70))],
    "wm_second_worse": beside("Metal2", 0, 0.5, 0.30, 5) + beside("Metal2", 20, 0.5, 0.26, 5)
    + beside("Metal1", 0, 0.5, 0.25, 5, y=20) + beside("Metal4", 0, 0.5, 0.25, 5, y=40),
    "wm_first_worse": beside("Metal2", 0, 0.5, 0.26, 5) + beside("Metal2", 20, 0.5, 0.30, 5)
    + beside("Metal1", 0, 0.5, 0.23, 5, y=20) + beside("Metal4", 0, 0.5, 0.27, 5, y=40),
    "wm_no_metal": [("Activ", (0, 0, 10, 1))],
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name.upper())
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        layout.write(str(folder / f"{name}.gds"))

    # bytes from a fixed seed, so that the garbled file is the same on every run
    (folder / "garbled.gds").write_bytes(random.Random(13).randbytes(4096))
    whole = (folder / "lu_pass.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])


if __name__ == "__main__":
    write(sys.argv[1])
