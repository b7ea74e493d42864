# Build the GDS of every Erhyst cell from the PCells

import argparse
import pathlib
import sys

import klayout.db as db

from erhyst.layout.rows import TemplateError
from erhyst.pcells import LIBRARY_NAME, PCELLS, register

DRIVES = (1,)


def cell_names():
    return [f"{base}_{drive}" for _, base in PCELLS.values() for drive in DRIVES]


def build_cell(layout, pcell, name, drive):
    """Instantiate the PCell from the library and turn it into a static cell called name."""
    proxy = layout.create_cell(pcell, LIBRARY_NAME, {"drive": drive})
    if proxy is None:
        raise RuntimeError(f"PCell {pcell} not found in library {LIBRARY_NAME}")
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    static.name = name
    layout.delete_cell(proxy.cell_index())
    return static


def build(out_dir, only=None):
    register()
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    known = cell_names()
    for name in only or []:
        if name not in known:
            raise KeyError(f"unknown cell {name} (known: {' '.join(known)})")

    library = db.Layout()
    library.dbu = 0.001
    for pcell, (_, base) in PCELLS.items():
        for drive in DRIVES:
            name = f"{base}_{drive}"
            if only and name not in only:
                continue
            layout = db.Layout()
            layout.dbu = 0.001
            cell = build_cell(layout, pcell, name, drive)
            layout.write(str(out_dir / f"{name}.gds"))
            target = library.create_cell(name)
            target.copy_tree(cell)
            width = cell.bbox_per_layer(layout.layer(189, 4)).width() * layout.dbu
            print(f"built {name}: {width:.2f} um wide")
    library.write(str(out_dir / "erhyst.gds"))
    print(f"wrote {out_dir / 'erhyst.gds'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build(args.out, args.cells)
    except (KeyError, TemplateError, ValueError, RuntimeError) as error:
        print(f"erhyst.pcells.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
