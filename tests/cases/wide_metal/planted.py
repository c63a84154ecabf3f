#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
ACTIV = (1, 0)
PSD = (14, 0)

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


def draw(cell, spec, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*spec)).insert(db.DBox(left, bottom, right, top))


def bar_and_neighbour(cell, spec, width, space, run, length=None):
    # a bar of the given width along x, and a 0.3 um line above it facing it over the run
    length = length or run + 4
    draw(cell, spec, 0, 0, length, width)
    draw(cell, spec, 2, width + space, 2 + run, width + space + 0.3)


# space limits, 0.24 um on Metal2 to Metal5

@case
def m2_space_235(cell):
    bar_and_neighbour(cell, METAL2, 1.0, 0.235, 2.0)


@case
def m2_space_240(cell):
    bar_and_neighbour(cell, METAL2, 1.0, 0.24, 2.0)


@case
def m3_space_235(cell):
    bar_and_neighbour(cell, METAL3, 1.0, 0.235, 2.0)


@case
def m4_space_235(cell):
    bar_and_neighbour(cell, METAL4, 1.0, 0.235, 2.0)


@case
def m5_space_235(cell):
    bar_and_neighbour(cell, METAL5, 1.0, 0.235, 2.0)


@case
def m5_space_240(cell):
    bar_and_neighbour(cell, METAL5, 1.0, 0.24, 2.0)


# width and run thresholds

@case
def m2_width_390(cell):
    bar_and_neighbour(cell, METAL2, 0.39, 0.235, 2.0)


@case
def m2_width_395(cell):
    bar_and_neighbour(cell, METAL2, 0.395, 0.235, 2.0)


@case
def m2_run_1000(cell):
    bar_and_neighbour(cell, METAL2, 1.0, 0.235, 1.0)


@case
def m2_run_1005(cell):
    bar_and_neighbour(cell, METAL2, 1.0, 0.235, 1.005)


# the 0.6 um tier

@case
def m2_wide_space_595(cell):
    bar_and_neighbour(cell, METAL2, 12.0, 0.595, 12.0)


@case
def m2_wide_space_600(cell):
    bar_and_neighbour(cell, METAL2, 12.0, 0.6, 12.0)


@case
def m2_wide_width_10000(cell):
    bar_and_neighbour(cell, METAL2, 10.0, 0.5, 12.0)


@case
def m2_wide_width_10005(cell):
    bar_and_neighbour(cell, METAL2, 10.005, 0.5, 12.0)


@case
def m2_wide_run_10000(cell):
    bar_and_neighbour(cell, METAL2, 12.0, 0.5, 10.0)


@case
def m2_wide_run_10005(cell):
    bar_and_neighbour(cell, METAL2, 12.0, 0.5, 10.005)


@case
def m2_wide_short_run(cell):
    bar_and_neighbour(cell, METAL2, 20.0, 0.5, 5.0, length=20.0)


@case
def m2_long_narrow(cell):
    # 5 um wide and 30 um long, so only its length passes 10 um
    bar_and_neighbour(cell, METAL2, 5.0, 0.5, 20.0, length=30.0)


# merged planes

@case
def m2_split_strips(cell):
    draw(cell, METAL2, 0, 0, 6, 0.3)
    draw(cell, METAL2, 0, 0.3, 6, 0.6)
    draw(cell, METAL2, 2, 0.835, 5, 1.135)


@case
def m2_split_plane(cell):
    for x in (0, 6):
        for y in (0, 6):
            draw(cell, METAL2, x, y, x + 6, y + 6)
    draw(cell, METAL2, 1, 12.5, 12, 12.8)


@case
def m2_overlapping_plane(cell):
    draw(cell, METAL2, 0, 0, 12, 7)
    draw(cell, METAL2, 0, 5, 12, 12)
    draw(cell, METAL2, 1, 12.5, 12, 12.8)


@case
def m2_finger_300(cell):
    draw(cell, METAL2, 0, 0, 5, 5)
    draw(cell, METAL2, 5, 2, 9, 2.3)
    draw(cell, METAL2, 5.6, 2.535, 8.6, 2.835)


@case
def m2_finger_400(cell):
    draw(cell, METAL2, 0, 0, 5, 5)
    draw(cell, METAL2, 5, 2, 9, 2.4)
    draw(cell, METAL2, 5.6, 2.635, 8.6, 2.935)


# neighbours offset along the bar, overlapping 1.0 and 1.005 um

@case
def m2_offset_1000(cell):
    draw(cell, METAL2, 0, 0, 10, 1)
    draw(cell, METAL2, 9, 1.235, 12, 1.535)
    draw(cell, METAL2, -3, 1.235, 1, 1.535)


@case
def m2_offset_1005(cell):
    draw(cell, METAL2, 0, 0, 10, 1)
    draw(cell, METAL2, 9, 1.235, 12, 1.535)
    draw(cell, METAL2, -3, 1.235, 1.005, 1.535)


# wide for 4 um, then 0.3 um wide with the lower edge flush

@case
def m2_partly_wide_1000(cell):
    draw(cell, METAL2, 0, 0, 4, 1)
    draw(cell, METAL2, 4, 0, 12, 0.3)
    draw(cell, METAL2, 3, -0.535, 12, -0.235)


@case
def m2_partly_wide_1005(cell):
    draw(cell, METAL2, 0, 0, 4, 1)
    draw(cell, METAL2, 4, 0, 12, 0.3)
    draw(cell, METAL2, 2.995, -0.535, 12, -0.235)


# a slot cut into one wide polygon

@case
def m2_notch_235(cell):
    draw(cell, METAL2, 0, 0, 2, 5)
    draw(cell, METAL2, 2, 0, 2.235, 2)
    draw(cell, METAL2, 2.235, 0, 5, 5)


@case
def m2_notch_240(cell):
    draw(cell, METAL2, 0, 0, 2, 5)
    draw(cell, METAL2, 2, 0, 2.24, 2)
    draw(cell, METAL2, 2.24, 0, 5, 5)


# a narrow arm of the bar folded back over it

@case
def m2_folded_arm(cell):
    draw(cell, METAL2, 0, 0, 6, 1)
    draw(cell, METAL2, 5.7, 1, 6, 1.535)
    draw(cell, METAL2, 1, 1.235, 6, 1.535)


# a narrow stem on a wide bar, a line along the bar ending 0.235 um from the stem,
# and a line along the stem

@case
def m2_tee_235(cell):
    draw(cell, METAL2, 0, 0, 10, 1)
    draw(cell, METAL2, 5, 1, 5.3, 6)
    draw(cell, METAL2, 1, 1.235, 4.765, 1.535)
    draw(cell, METAL2, 5.535, 1.5, 5.835, 5.5)


@case
def m2_tee_240(cell):
    draw(cell, METAL2, 0, 0, 10, 1)
    draw(cell, METAL2, 5, 1, 5.3, 6)
    draw(cell, METAL2, 1, 1.24, 4.765, 1.54)
    draw(cell, METAL2, 5.535, 1.5, 5.835, 5.5)


@case
def m2_corners(cell):
    draw(cell, METAL2, 0, 0, 5, 1)
    draw(cell, METAL2, 5.1, 1.1, 8, 1.4)
    draw(cell, METAL2, -3, -0.4, -0.1, -0.1)


# two neighbours at unequal spaces, drawn in both orders

@case
def m2_near_first(cell):
    draw(cell, METAL2, 0, 0, 20, 1)
    draw(cell, METAL2, 1, 1.25, 4, 1.55)
    draw(cell, METAL2, 10, 1.3, 16, 1.6)


@case
def m2_near_last(cell):
    draw(cell, METAL2, 0, 0, 20, 1)
    draw(cell, METAL2, 1, 1.3, 7, 1.6)
    draw(cell, METAL2, 12, 1.25, 15, 1.55)


@case
def m2_two_violations(cell):
    draw(cell, METAL2, 0, 0, 20, 1)
    draw(cell, METAL2, 1, 1.2, 4, 1.5)
    draw(cell, METAL2, 10, -0.53, 16, -0.23)


@case
def other_layers(cell):
    draw(cell, METAL2, 0, 0, 5, 1)
    draw(cell, METAL3, 0, 1.1, 5, 1.4)
    draw(cell, METAL1, 0, -0.4, 5, -0.1)


# the array's shield channel: stubs 0.3 um tall, 0.25 um from the shields on both sides

def channel(cell, shield, last_stub):
    draw(cell, METAL3, 0, 0, 32, shield)
    draw(cell, METAL3, 0, shield + 0.8, 32, 2 * shield + 0.8)
    x = 0.5
    for length in (0.6, 1.0, 2.0, 4.5, 9.9, last_stub):
        draw(cell, METAL3, x, shield + 0.25, x + length, shield + 0.55)
        x += length + 0.5


@case
def channel_strips(cell):
    channel(cell, 1.5, 9.9)


@case
def channel_planes(cell):
    channel(cell, 12.0, 9.9)


@case
def channel_planes_10005(cell):
    channel(cell, 12.0, 10.005)


# Metal1

@case
def m1_space_215(cell):
    bar_and_neighbour(cell, METAL1, 1.0, 0.215, 2.0)


@case
def m1_space_220(cell):
    bar_and_neighbour(cell, METAL1, 1.0, 0.22, 2.0)


@case
def m1_width_300(cell):
    bar_and_neighbour(cell, METAL1, 0.3, 0.215, 2.0)


@case
def m1_width_305(cell):
    bar_and_neighbour(cell, METAL1, 0.305, 0.215, 2.0)


@case
def m1_run_1000(cell):
    bar_and_neighbour(cell, METAL1, 1.0, 0.215, 1.0)


@case
def m1_run_1005(cell):
    bar_and_neighbour(cell, METAL1, 1.0, 0.215, 1.005)


@case
def m1_wide_space_595(cell):
    bar_and_neighbour(cell, METAL1, 12.0, 0.595, 12.0)


@case
def m1_wide_space_600(cell):
    bar_and_neighbour(cell, METAL1, 12.0, 0.6, 12.0)


# TopMetal2

@case
def tm2_space_4995(cell):
    bar_and_neighbour(cell, TOPMETAL2, 6.0, 4.995, 60.0)


@case
def tm2_space_5000(cell):
    bar_and_neighbour(cell, TOPMETAL2, 6.0, 5.0, 60.0)


@case
def tm2_width_5000(cell):
    bar_and_neighbour(cell, TOPMETAL2, 5.0, 4.995, 60.0)


@case
def tm2_width_5005(cell):
    bar_and_neighbour(cell, TOPMETAL2, 5.005, 4.995, 60.0)


@case
def tm2_run_50000(cell):
    bar_and_neighbour(cell, TOPMETAL2, 6.0, 4.995, 50.0)


@case
def tm2_run_50005(cell):
    bar_and_neighbour(cell, TOPMETAL2, 6.0, 4.995, 50.005)


# hierarchy and cells

@case
def hierarchy(cell):
    layout = cell.layout()
    child = layout.create_cell("wide_bar")
    draw(child, METAL2, 0, 0, 6, 1)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(1, 0))))
    draw(cell, METAL2, 2, 1.235, 5, 1.535)


@case
def no_metal(cell):
    draw(cell, ACTIV, 0, 0, 5, 5)
    draw(cell, (126, 0), 0, 0, 5, 5)


# layouts for both rule checks: an N+ strip with a tie at its left end, and a bar

def tied_strip(cell, length, space):
    draw(cell, ACTIV, 0, -5, length, -4.5)
    draw(cell, PSD, -0.2, -5.2, 1, -4.3)
    bar_and_neighbour(cell, METAL2, 1.0, space, 2.0)


@case
def rules_clean(cell):
    tied_strip(cell, 15, 0.24)


@case
def rules_wide_fail(cell):
    tied_strip(cell, 15, 0.235)


@case
def rules_lub_fail(cell):
    tied_strip(cell, 60, 0.24)


def build(name):
    layout = db.Layout()
    layout.dbu = 0.001
    CASES[name](layout.create_cell(name))
    return layout


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        build(name).write(str(folder / f"{name}.gds"))

    # two top cells, one of them failing
    layout = build("m2_space_240")
    m2_space_235(layout.create_cell("m2_space_235"))
    layout.write(str(folder / "two_tops.gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(folder / "no_cell.gds"))

    # 0.39 um is an odd number of 10 nm steps
    layout = db.Layout()
    layout.dbu = 0.01
    m2_space_240(layout.create_cell("coarse_grid"))
    layout.write(str(folder / "coarse_grid.gds"))

    # a readable layout in another format, under a GDS name
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    build("m2_space_235").write(str(folder / "oasis.gds"), options)


if __name__ == "__main__":
    main(Path(sys.argv[1]))
