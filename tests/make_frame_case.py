# Frame test layouts from kit cells

import os
import sys
from pathlib import Path

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STEP = 0.01
FAR = 10 ** 9

# Frame bands of sg13g2_inv_1 (w = 1.44), in um
BANDS = {
    "nwell": ((31, 0), (-0.24, 1.75, 1.68, 4.17)),
    "psd_tie": ((14, 0), (-0.07, -0.18, 1.51, 0.18)),
    "psd_pmos": ((14, 0), (-0.07, 1.76, 1.51, 3.60)),
    "activ_tie": ((1, 0), (0.0, -0.15, 1.44, 0.15)),
    "activ_well": ((1, 0), (0.0, 3.63, 1.44, 3.93)),
    "rail_ground": ((8, 0), (0.0, -0.22, 1.44, 0.22)),
    "rail_supply": ((8, 0), (0.0, 3.56, 1.44, 4.00)),
    "boundary": ((189, 4), (0.0, 0.0, 1.44, 3.78)),
}
CONTACTS = {
    "cont_tie": (0.64, -0.08, 0.80, 0.08),
    "cont_well": (0.64, 3.70, 0.80, 3.86),
}
MOVES = {"left": (-STEP, 0), "right": (STEP, 0), "down": (0, -STEP), "up": (0, STEP)}

# Only the frame bands cross this x in sg13g2_inv_1
STRETCH_AT = 1.40


def copy_cell(kit, source, name):
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(source))
    cell.flatten(True)
    return layout, cell


def edit(layout, cell, layer, add=(), cut=()):
    shapes = cell.shapes(layout.layer(*layer))
    region = db.Region(shapes)
    for box in cut:
        region -= db.Region(db.DBox(*box).to_itype(layout.dbu))
    for box in add:
        region += db.Region(db.DBox(*box).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(region.merged())


def edge_strip(box, edge, direction):
    left, bottom, right, top = box
    outward = direction == "out"
    if edge == "bottom":
        return (left, bottom - STEP, right, bottom) if outward else (left, bottom, right, bottom + STEP)
    if edge == "top":
        return (left, top, right, top + STEP) if outward else (left, top - STEP, right, top)
    if edge == "left":
        return (left - STEP, bottom, left, top) if outward else (left, bottom, left + STEP, top)
    return (right, bottom, right + STEP, top) if outward else (right - STEP, bottom, right, top)


def stretch(layout, cell, at, step):
    cut = round(at / layout.dbu)
    shift = round(step / layout.dbu)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        region = db.Region(shapes)

        # Move the right part and bridge the gap, or drop the overlap
        right = (region & db.Region(db.Box(cut, -FAR, FAR, FAR))).moved(shift, 0)
        if shift > 0:
            left = region & db.Region(db.Box(-FAR, -FAR, cut, FAR))
            bridge = db.Region()
            for polygon in (region & db.Region(db.Box(cut - 1, -FAR, cut, FAR))).each():
                box = polygon.bbox()
                bridge.insert(db.Box(box.left, box.bottom, cut + shift, box.top))
        else:
            left = region & db.Region(db.Box(-FAR, -FAR, cut + shift, FAR))
            bridge = db.Region()

        shapes.clear()
        shapes.insert((left + bridge + right).merged())
        for text in texts:
            shapes.insert(text.moved(shift, 0) if text.x > cut else text)


def cases():
    # Copies that differ only in one edge by one step
    for band, (layer, box) in BANDS.items():
        for edge in ("bottom", "top", "left", "right"):
            if band == "boundary" and edge == "right":
                continue
            for direction in ("out", "in"):
                strip = edge_strip(box, edge, direction)
                change = {"add": [strip]} if direction == "out" else {"cut": [strip]}
                yield f"{band}_{edge}_{direction}", "sg13g2_inv_1", \
                    lambda layout, cell, layer=layer, change=change: edit(layout, cell, layer, **change)

    # One tie contact moved by one step, or left out
    for row, box in CONTACTS.items():
        for move, (dx, dy) in MOVES.items():
            moved = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
            yield f"{row}_{move}", "sg13g2_inv_1", \
                lambda layout, cell, box=box, moved=moved: edit(layout, cell, (6, 0), add=[moved], cut=[box])
        yield f"{row}_missing", "sg13g2_inv_1", \
            lambda layout, cell, box=box: edit(layout, cell, (6, 0), cut=[box])

    # Width one step off the site grid
    yield "width_out", "sg13g2_inv_1", lambda layout, cell: stretch(layout, cell, STRETCH_AT, STEP)
    yield "width_in", "sg13g2_inv_1", lambda layout, cell: stretch(layout, cell, STRETCH_AT, -STEP)

    # Local changes and whole cells
    yield "nwell_dip", "sg13g2_inv_1", \
        lambda layout, cell: edit(layout, cell, (31, 0), add=[(0.50, 1.74, 0.70, 1.75)])
    yield "nwell_split", "sg13g2_inv_1", \
        lambda layout, cell: edit(layout, cell, (31, 0), cut=[(0.70, 1.70, 0.72, 4.20)])
    yield "rail_notch", "sg13g2_inv_1", \
        lambda layout, cell: edit(layout, cell, (8, 0), cut=[(0.60, 0.21, 0.70, 0.22)])
    yield "psd_removed", "sg13g2_inv_1", \
        lambda layout, cell: cell.shapes(layout.layer(14, 0)).clear()
    yield "inv_copy", "sg13g2_inv_1", None
    yield "nor2_copy", "sg13g2_nor2_1", None
    yield "dfrbp_copy", "sg13g2_dfrbp_1", None


def main():
    if len(sys.argv) != 2:
        print("usage: make_frame_case.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    kit = db.Layout()
    kit.read(str(Path(os.environ["PDK_ROOT"]) / KIT_GDS))

    count = 0
    for name, source, change in cases():
        layout, cell = copy_cell(kit, source, name)
        if change is not None:
            change(layout, cell)
        layout.write(str(folder / f"{name}.gds"))
        count += 1
    print(f"make_frame_case: wrote {count} layouts to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
