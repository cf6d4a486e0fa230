# Cell frame measurement

import argparse
import os
import re
import sys
import traceback
from decimal import Decimal
from pathlib import Path

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_dfrbp_1")
SPEC = Path(__file__).resolve().parent.parent / "doc" / "spec.rst"
SECTION = "Cell frame"

METHODS = {
    "NWell": "extent",
    "pSD": "extent",
    "Activ": "strip",
    "Metal1": "strip",
    "Cont": "contacts",
    "prBoundary": "boundary",
}
FIGURES = ("y range", "x range")
FAR = 10 ** 9


class FrameError(Exception):
    pass


# Table values

class Bound:
    TERM = re.compile(r"\s*([+-])?\s*(\d+(?:\.\d+)?)?\s*([wnk])?\s*")

    def __init__(self, text):
        self.text = text
        self.coefficients = {"": Decimal(0), "w": Decimal(0), "n": Decimal(0), "k": Decimal(0)}
        position = 0
        while position < len(text):
            match = self.TERM.match(text, position)
            sign, number, variable = match.groups()
            if match.end() == position or (number is None and variable is None):
                raise ValueError(text)
            if position > 0 and sign is None:
                raise ValueError(text)
            value = Decimal(number) if number is not None else Decimal(1)
            if sign == "-":
                value = -value
            self.coefficients[variable or ""] += value
            position = match.end()
        if position == 0:
            raise ValueError(text)
        if self.coefficients["w"] != int(self.coefficients["w"]):
            raise ValueError(text)

    def uses(self, variable):
        return self.coefficients[variable] != 0

    def evaluate(self, frame):
        length = (self.coefficients[""] + self.coefficients["n"] * frame.sites
                  + self.coefficients["k"] * frame.site_index)
        units = length / frame.dbu
        if units != units.to_integral_value():
            raise FrameError(f"value {self.text} is off the {frame.dbu} um grid")
        return int(units) + int(self.coefficients["w"]) * frame.width


class Range:
    def __init__(self, text):
        parts = re.split(r"\s+to\s+", text.strip())
        if len(parts) != 2:
            raise ValueError(text)
        self.text = text
        self.low, self.high = Bound(parts[0]), Bound(parts[1])

    def uses(self, variable):
        return self.low.uses(variable) or self.high.uses(variable)

    def evaluate(self, frame):
        return self.low.evaluate(frame), self.high.evaluate(frame)


# Specification table

def is_title(line, underline):
    return (line.strip() != "" and not line[0].isspace()
            and re.fullmatch(r"([=\-~^\"'`+*#])\1*", underline.rstrip()) is not None
            and len(underline.rstrip()) >= len(line.rstrip()))


def section_lines(path):
    if not path.is_file():
        raise FrameError(f"specification {path} not found")
    lines = path.read_text(encoding="utf-8").splitlines()
    titles = [i for i in range(len(lines) - 1) if is_title(lines[i], lines[i + 1])]
    starts = [i for i in titles if lines[i].strip() == SECTION]
    if len(starts) != 1:
        raise FrameError(f"{path}: expected one section \"{SECTION}\", found {len(starts)}")
    start = starts[0] + 2
    following = [i for i in titles if i >= start]
    end = following[0] if following else len(lines)
    return lines[start:end], start


def table_rows(path):
    lines, offset = section_lines(path)
    directives = [i for i, line in enumerate(lines) if line.startswith(".. list-table::")]
    if len(directives) != 1:
        raise FrameError(f"{path}: expected one list-table in section \"{SECTION}\", "
                         f"found {len(directives)}")

    # Collect the directive body
    body = []
    for number in range(directives[0] + 1, len(lines)):
        line = lines[number]
        if line.strip() and not line[0].isspace():
            break
        body.append((number + offset + 1, line))

    # Split options, rows and cells
    options, rows, cell_indent = {}, [], None
    for number, line in body:
        if not line.strip():
            continue
        option = re.fullmatch(r"\s+:([\w-]+):\s*(.*)", line)
        row = re.fullmatch(r"(\s+)\*\s+-(?:\s+(.*))?", line)
        cell = re.fullmatch(r"(\s+)-(?:\s+(.*))?", line)
        if option and not rows:
            options[option.group(1)] = option.group(2).strip()
        elif row:
            rows.append((number, [(row.group(2) or "").strip()]))
            cell_indent = len(row.group(1)) + 2
        elif cell and rows and len(cell.group(1)) == cell_indent:
            rows[-1][1].append((cell.group(2) or "").strip())
        elif rows and len(line) - len(line.lstrip()) > cell_indent:
            rows[-1][1][-1] = (rows[-1][1][-1] + " " + line.strip()).strip()
        else:
            raise FrameError(f"{path}:{number}: cannot parse table line: {line.strip()}")

    if options.get("header-rows") != "1":
        raise FrameError(f"{path}: the frame table needs :header-rows: 1")
    if len(rows) < 2:
        raise FrameError(f"{path}: the frame table has no rows")
    return rows


def read_frame_table(path):
    rows = table_rows(path)
    header_line, header = rows[0]
    expected_header = ["Layer", "Band", "Figure"]
    if header[:3] != expected_header or len(header) < 4 or not header[3].startswith("Value"):
        raise FrameError(f"{path}:{header_line}: table header must begin with "
                         f"Layer, Band, Figure, Value, found {', '.join(header)}")
    exception_cells = header[4:]
    for name in exception_cells:
        if name not in KIT_CELLS:
            raise FrameError(f"{path}:{header_line}: column {name} is not a measured kit cell")

    bands = {}
    for number, cells in rows[1:]:
        where = f"{path}:{number}"
        if len(cells) != len(header):
            raise FrameError(f"{where}: row has {len(cells)} cells, header has {len(header)}")
        layer_text, band_name, figure, value = cells[:4]

        # Parse layer, figure and values
        layer = re.fullmatch(r"(\w+) \((\d+)/(\d+)\)", layer_text)
        if not layer or layer.group(1) not in METHODS:
            raise FrameError(f"{where}: cannot parse layer \"{layer_text}\"")
        if figure not in FIGURES:
            raise FrameError(f"{where}: cannot parse figure \"{figure}\"")
        if not band_name:
            raise FrameError(f"{where}: band name is empty")
        try:
            values = {None: Range(value)}
            for cell_name, text in zip(exception_cells, cells[4:]):
                if text:
                    values[cell_name] = Range(text)
        except ValueError as error:
            raise FrameError(f"{where}: cannot parse value \"{error}\"")
        if figure == "y range" and any(r.uses("w") or r.uses("n") or r.uses("k")
                                       for r in values.values()):
            raise FrameError(f"{where}: a y range must be a plain number range")

        # Group rows into bands
        name = layer.group(1)
        key = (name, band_name)
        band = bands.setdefault(key, {"layer": (int(layer.group(2)), int(layer.group(3))),
                                      "figures": {}})
        if band["layer"] != (int(layer.group(2)), int(layer.group(3))):
            raise FrameError(f"{where}: {name} is given two layer numbers")
        if figure in band["figures"]:
            raise FrameError(f"{where}: {name} {band_name} {figure} is given twice")
        band["figures"][figure] = values

    # Check completeness
    for key, band in bands.items():
        for figure in FIGURES:
            if figure not in band["figures"]:
                raise FrameError(f"{path}: no {figure} row for {key[0]} {key[1]}")
    present = {name for name, _ in bands}
    for name in METHODS:
        if name not in present:
            raise FrameError(f"{path}: the frame table has no {name} rows")
    boundaries = [band for key, band in bands.items() if key[0] == "prBoundary"]
    if len(boundaries) != 1:
        raise FrameError(f"{path}: the frame table needs exactly one prBoundary band")
    width = boundaries[0]["figures"]["x range"][None]
    site = width.high.coefficients["n"]
    if width.low.uses("w") or width.low.uses("n") or width.high.uses("w") or width.high.uses("k") \
            or width.low.coefficients[""] != 0 or width.high.coefficients[""] != 0 or site <= 0:
        raise FrameError(f"{path}: the prBoundary x range must read 0 to <site width>n")
    for key, band in bands.items():
        if key[0] == "Cont" and not band["figures"]["x range"][None].uses("k"):
            raise FrameError(f"{path}: the Cont {key[1]} x range must use the site index k")
    return bands, site


# Measurement

class Frame:
    def __init__(self, dbu, width, site):
        self.dbu = Decimal(str(dbu))
        self.width = width
        site_units = site / self.dbu
        if site_units != site_units.to_integral_value():
            raise FrameError(f"site width {site} is off the {self.dbu} um grid")
        site_units = int(site_units)
        self.whole = width > 0 and width % site_units == 0

        # Round a partial site to the nearest one, so that the tie contacts are still compared.
        self.sites = (width + site_units // 2) // site_units
        self.site_index = 0


def number(units, dbu):
    text = f"{Decimal(units) * dbu:.3f}"
    return text[:-1] if text.endswith("0") else text


def show_bound(units, bound, frame):
    if not bound.uses("w"):
        return number(units, frame.dbu)
    offset = units - int(bound.coefficients["w"]) * frame.width
    if offset == 0:
        return "w"
    sign = "+" if offset > 0 else "-"
    return f"w {sign} {number(abs(offset), frame.dbu)}"


def show_range(pair, expected, frame):
    if pair is None:
        return "none"
    return f"{show_bound(pair[0], expected.low, frame)} to {show_bound(pair[1], expected.high, frame)}"


def line_at(y):
    return db.Region(db.Box(-FAR, y - 1, FAR, y + 1))


def slab_intervals(pieces, bottom, top):
    clipped = (pieces & db.Region(db.Box(-FAR, bottom, FAR, top))).merged()
    intervals = []
    for polygon in clipped.each():
        if not polygon.is_box():
            return None
        intervals.append((polygon.bbox().left, polygon.bbox().right))
    return sorted(intervals)


def measure_extent(region, y):
    pieces = region.overlapping(line_at(y))
    if pieces.is_empty():
        return None, None, "no shape at the band"
    box = pieces.bbox()
    note = f"{pieces.count()} separate shapes" if pieces.count() > 1 else ""
    return (box.left, box.right), (box.bottom, box.top), note


def measure_strip(region, y):
    pieces = region.overlapping(line_at(y))
    if pieces.is_empty():
        return None, None, "no shape at the band"
    levels = sorted({edge.p1.y for edge in pieces.edges().each()}
                    | {edge.p2.y for edge in pieces.edges().each()})
    middle = max(i for i in range(len(levels) - 1) if levels[i] <= y)
    reference = slab_intervals(pieces, levels[middle], levels[middle + 1])
    if reference is None or len(reference) != 1:
        box = pieces.bbox()
        return (box.left, box.right), (levels[middle], levels[middle + 1]), "not one rectangle"

    # Grow the band while the width stays the same
    low, high = middle, middle + 1
    while low > 0 and slab_intervals(pieces, levels[low - 1], levels[low]) == reference:
        low -= 1
    while high < len(levels) - 1 and slab_intervals(pieces, levels[high], levels[high + 1]) == reference:
        high += 1
    return reference[0], (levels[low], levels[high]), ""


def measure_contacts(region, y_range):
    pieces = region.overlapping(db.Region(db.Box(-FAR, y_range[0], FAR, y_range[1])))
    boxes = sorted((p.bbox() for p in pieces.each()), key=lambda box: (box.left, box.bottom))
    note = "" if all(p.is_box() for p in pieces.each()) else "contact is not a rectangle"
    return boxes, note


def show_contacts(boxes, frame):
    if not boxes:
        return "none"
    lefts = [box.left for box in boxes]
    sizes = {box.width() for box in boxes}
    steps = {b - a for a, b in zip(lefts, lefts[1:])}
    if len(boxes) > 1 and len(sizes) == 1 and len(steps) == 1:
        start, size, step = lefts[0], sizes.pop(), steps.pop()
        return (f"{number(start, frame.dbu)} + {number(step, frame.dbu)}k to "
                f"{number(start + size, frame.dbu)} + {number(step, frame.dbu)}k, "
                f"k = 0 to {len(boxes) - 1}")
    return ", ".join(f"{number(b.left, frame.dbu)} to {number(b.right, frame.dbu)}" for b in boxes)


def measure_cell(layout, cell, bands, site, choose):
    dbu = layout.dbu
    regions = {}
    for (name, band_name), band in bands.items():
        index = layout.find_layer(*band["layer"])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            raise FrameError(f"{cell.name}: no {name} ({band['layer'][0]}/{band['layer'][1]}) shapes")
        regions[name] = region

    # Take the width from the boundary
    boundary = regions["prBoundary"]
    frame = Frame(dbu, boundary.bbox().right, site)
    rows = []
    for (name, band_name), band in bands.items():
        method = METHODS[name]
        expected_x = choose(band["figures"]["x range"])
        expected_y = choose(band["figures"]["y range"])
        wanted_y = expected_y.evaluate(frame)
        middle = (wanted_y[0] + wanted_y[1]) // 2
        region = regions[name]

        if method == "contacts":
            boxes, note = measure_contacts(region, wanted_y)
            spans = sorted({(box.bottom, box.top) for box in boxes})
            shown_y = ", ".join(show_range(s, expected_y, frame) for s in spans) or "none"
            rows.append((name, band_name, "y range", shown_y, show_range(wanted_y, expected_y, frame),
                         spans == [wanted_y], note))
            wanted_x = []
            for k in range(frame.sites):
                frame.site_index = k
                wanted_x.append(expected_x.evaluate(frame))
            frame.site_index = 0
            measured_x = [(box.left, box.right) for box in boxes]
            expected_text = (f"{expected_x.low.text} to {expected_x.high.text}, "
                             f"k = 0 to {frame.sites - 1}")
            rows.append((name, band_name, "x range", show_contacts(boxes, frame), expected_text,
                         measured_x == wanted_x, note))
            continue

        if method == "boundary":
            box = region.bbox()
            measured_x, measured_y = (box.left, box.right), (box.bottom, box.top)
            note = "" if region.count() == 1 and next(region.each()).is_box() else "not one rectangle"
            rows.append((name, band_name, "y range", show_range(measured_y, expected_y, frame),
                         show_range(wanted_y, expected_y, frame), measured_y == wanted_y, note))
            if frame.whole:
                wanted_x = expected_x.evaluate(frame)
                rows.append((name, band_name, "x range", show_range(measured_x, expected_x, frame),
                             show_range(wanted_x, expected_x, frame), measured_x == wanted_x, note))
            else:
                rows.append((name, band_name, "x range", show_range(measured_x, expected_x, frame),
                             expected_x.text, False,
                             f"width is not a whole number of {site} um sites"))
            continue

        measure = measure_extent if method == "extent" else measure_strip
        measured_x, measured_y, note = measure(region, middle)
        wanted_x = expected_x.evaluate(frame)
        rows.append((name, band_name, "y range", show_range(measured_y, expected_y, frame),
                     show_range(wanted_y, expected_y, frame), measured_y == wanted_y, note))
        rows.append((name, band_name, "x range", show_range(measured_x, expected_x, frame),
                     show_range(wanted_x, expected_x, frame), measured_x == wanted_x, note))
    return frame, rows


# Report

def report(cell_name, frame, rows, own_values=()):
    print(f"{cell_name}: w = {number(frame.width, frame.dbu)} um, "
          f"{frame.sites if frame.whole else 'not whole'} sites")
    differences = 0
    for name, band_name, figure, measured, expected, equal, note in rows:
        if equal and not note:
            result = "ok" if (name, band_name, figure) not in own_values else "ok (cell value)"
        else:
            differences += 1
            result = f"FAIL ({note})" if note else "FAIL"
        print("  ".join([cell_name.ljust(16), name.ljust(10), band_name.ljust(13), figure.ljust(7),
                         measured.ljust(20), expected.ljust(20), result]))
    return differences


def read_layout(path):
    if not path.is_file():
        raise FrameError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FrameError(f"cannot read layout {path}: {error}")
    return layout


def check_kit(bands, site):
    if not os.environ.get("PDK_ROOT"):
        raise FrameError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT_GDS
    print(f"frame: measuring kit cells in {path}")
    layout = read_layout(path)
    failed = []
    for cell_name in KIT_CELLS:
        cell = layout.cell(cell_name)
        if cell is None:
            raise FrameError(f"{path}: no cell {cell_name}")

        # Prefer the cell's own column where it has a value
        def choose(values, cell_name=cell_name):
            return values.get(cell_name, values[None])

        own = {(name, band_name, figure)
               for (name, band_name), band in bands.items()
               for figure, values in band["figures"].items() if cell_name in values}
        frame, rows = measure_cell(layout, cell, bands, site, choose)
        if report(cell_name, frame, rows, own):
            failed.append(cell_name)
    return failed


def check_cells(paths, bands, site):
    failed, errors = [], []
    for path in paths:
        path = Path(path)
        print(f"frame: measuring {path}")
        try:
            layout = read_layout(path)
            cell = layout.cell(path.stem)
            if cell is None or not cell.is_top():
                raise FrameError(f"{path}: no top cell named {path.stem}")
            frame, rows = measure_cell(layout, cell, bands, site, lambda values: values[None])
        except FrameError as error:
            print(f"frame: error: {error}", file=sys.stderr)
            errors.append(path.stem)
            continue
        if report(path.stem, frame, rows):
            failed.append(path.stem)
    return failed, errors


def main():
    parser = argparse.ArgumentParser(description="Measure the cell frame against the specification.")
    parser.add_argument("--spec", type=Path, default=SPEC, help="specification with the frame table")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("kit", help="measure the kit cells")
    cells = modes.add_parser("cell", help="measure TEWA cell layouts")
    cells.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args()

    bands, site = read_frame_table(arguments.spec)
    print(f"frame: {sum(len(b['figures']) for b in bands.values())} figures read from "
          f"{arguments.spec.name}, section \"{SECTION}\"")
    if arguments.mode == "kit":
        failed, errors = check_kit(bands, site), []
    else:
        failed, errors = check_cells(arguments.gds, bands, site)

    if errors:
        print(f"frame: ERROR, not measured: {' '.join(errors)}")
        return 2
    if failed:
        print(f"frame: FAIL, differences in {' '.join(failed)}")
        return 1
    print("frame: PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FrameError as error:
        print(f"frame: error: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        traceback.print_exc()
        sys.exit(2)
