import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

PASS, VIOLATION, UNDECIDED = 0, 1, 2


class CheckError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror.lower()}")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    return layout


def drawn(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# the named cell, or every top cell, each judged as a layout of its own
def cells_to_judge(layout, path, top):
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path}: no cell {top}")
        return [cell]
    cells = list(layout.top_cells())
    if not cells:
        raise CheckError(f"{path}: no cell")
    return cells


def run(name, paths, top, check):
    status = PASS
    for path in paths:
        try:
            status = max(status, check(path, top))
        except CheckError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = UNDECIDED
    return status
