# LEF abstract writer

import argparse
import pathlib
import sys

import klayout.db as db

DBU = 0.001
SITE_WIDTH = 480
CELL_HEIGHT = 3780
PREFIX = "erhyst_"

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)

# Pin name to (DIRECTION, USE, SHAPE), in the order the pins are written
PINS = {
    "A": ("INPUT", "SIGNAL", None),
    "B": ("INPUT", "SIGNAL", None),
    "C": ("INPUT", "SIGNAL", None),
    "D": ("INPUT", "SIGNAL", None),
    "RST": ("INPUT", "SIGNAL", None),
    "Z": ("OUTPUT", "SIGNAL", None),
    "VDD": ("INOUT", "POWER", "ABUTMENT"),
    "VSS": ("INOUT", "GROUND", "ABUTMENT"),
}

GDS_HEADER = b"\x00\x06\x00\x02"


class LefError(Exception):
    pass


def um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if not fraction:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


def point_text(point):
    return f"({um(point.x)}, {um(point.y)})"


def read_gds(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"{path}: GDS file not found")

    # Check the HEADER record first, because klayout also accepts OASIS, DXF and other formats
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LefError(f"{path}: not a GDSII stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise LefError(f"{path}: unreadable GDS ({reason})") from error

    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"{path}: database unit is {layout.dbu:g} um, expected {DBU:g} um")
    return layout


def select_cells(layout, path, names=None, prefix=PREFIX):
    if names:
        for name in names:
            if layout.cell(name) is None:
                raise LefError(f"{path}: cell {name} not found")
        return sorted(set(names))

    chosen = sorted(cell.name for cell in layout.top_cells() if cell.name.startswith(prefix))
    if not chosen:
        raise LefError(f"{path}: no top cell named {prefix}*")
    return chosen


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return []
    found = [(text.string, db.Point(text.x, text.y)) for text in db.Texts(cell.begin_shapes_rec(index)).each()]
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def rectangles(shapes, what):
    boxes = []
    for polygon in shapes.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{what}: shape at {point_text(piece.bbox().p1)} is not rectilinear")
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def bounds(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top, str(polygon))


def rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(um(value) for value in box)} ;" for box in boxes]


def outline(layout, cell):
    boundary = region(layout, cell, BOUNDARY).merged()
    if boundary.is_empty():
        raise LefError(f"cell {cell.name}: no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) outline")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"cell {cell.name}: prBoundary is not a single rectangle")

    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"cell {cell.name}: outline starts at {point_text(box.p1)}, not at the origin")
    if box.height() != CELL_HEIGHT:
        raise LefError(f"cell {cell.name}: height {um(box.height())} um, expected {um(CELL_HEIGHT)} um")
    if box.width() % SITE_WIDTH:
        raise LefError(
            f"cell {cell.name}: width {um(box.width())} um is not a whole number of {um(SITE_WIDTH)} um sites"
        )
    return box.width(), box.height()


def pin_shapes(layout, cell, pins):
    shapes = sorted(region(layout, cell, METAL1_PIN).merged().each(), key=bounds)
    owners = [set() for _ in shapes]
    geometry = {}

    # Attach each label to every pin shape under it
    for name, position in labels(layout, cell, METAL1_LABEL):
        if name not in pins:
            raise LefError(f"cell {cell.name}: pin name {name!r} at {point_text(position)} is not allowed")
        hits = [index for index, polygon in enumerate(shapes) if polygon.inside(position)]
        if not hits:
            raise LefError(f"cell {cell.name}: label {name} at {point_text(position)} has no Metal1 pin shape under it")
        for index in hits:
            owners[index].add(name)
            geometry.setdefault(name, db.Region()).insert(shapes[index])

    # Reject shared and orphan pin shapes
    for polygon, names in zip(shapes, owners):
        corner = point_text(polygon.bbox().p1)
        if len(names) > 1:
            raise LefError(f"cell {cell.name}: pin shape at {corner} carries labels {', '.join(sorted(names))}")
        if not names:
            raise LefError(f"cell {cell.name}: pin shape at {corner} has no label")
    return geometry


def macro(layout, name, pins=PINS):
    cell = layout.cell(name)
    width, height = outline(layout, cell)
    geometry = pin_shapes(layout, cell, pins)

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # Write pins in table order
    for pin, (direction, use, shape) in pins.items():
        if pin not in geometry:
            continue
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if shape:
            lines.append(f"    SHAPE {shape} ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(rectangles(geometry[pin], f"cell {name}: pin {pin}"), "        ")
        lines += ["    END", f"  END {pin}"]

    # Leave Via1 out of the obstructions, because the Metal2 obstruction covers the vias
    metal1 = region(layout, cell, METAL1) - region(layout, cell, METAL1_PIN)
    metal2 = region(layout, cell, METAL2)
    obstruction = []
    for layer_name, shapes in (("Metal1", metal1), ("Metal2", metal2)):
        boxes = rectangles(shapes, f"cell {name}: {layer_name} obstruction")
        if boxes:
            obstruction += [f"    LAYER {layer_name} ;"] + rect_lines(boxes, "      ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines.append(f"END {name}")
    return lines, len(geometry), (width, height)


def write_lef(gds, out, names=None, prefix=PREFIX, pins=PINS):
    layout = read_gds(gds)
    chosen = select_cells(layout, gds, names, prefix)

    # Build the whole file first so that an error leaves no partial output
    lines = [
        f"# Generated by erhyst/views/lef.py from {gds}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    written = []
    for name in chosen:
        try:
            body, count, size = macro(layout, name, pins)
        except LefError as error:
            raise LefError(f"{gds}: {error}") from error
        lines += body + [""]
        written.append((name, count, size))
    lines.append("END LIBRARY")

    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n", newline="\n")
    return written


def main(argv=None, pins=PINS):
    parser = argparse.ArgumentParser(prog="python3 -m erhyst.views.lef", description="Write the LEF abstract of the GDS cells.")
    parser.add_argument("--gds", required=True, help="input GDS (build/gds/erhyst.gds)")
    parser.add_argument("--out", required=True, help="output LEF (views/lef/erhyst.lef)")
    parser.add_argument("--cell", action="extend", nargs="+", metavar="NAME", help=f"cells to write (default: every top cell named {PREFIX}*)")
    args = parser.parse_args(argv)

    try:
        written = write_lef(args.gds, args.out, args.cell, pins=pins)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1

    for name, count, (width, height) in written:
        print(f"lef: {name}: SIZE {um(width)} BY {um(height)}, {count} pins -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
