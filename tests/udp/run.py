# Run the UDP walks in Icarus through cocotb

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from erhyst import catalog  # noqa: E402
from icarus import simulate  # noqa: E402

TOP = "udp_top"


def wrapper_text(names):
    lines = [f"module {TOP};"]
    for name in names:
        cell = catalog.cell(name)
        lines.append(f"  reg {', '.join(f'{name}_{pin}' for pin in cell.gate.pins)};")
        lines.append(f"  wire {name}_{catalog.OUTPUT_PIN};")
        ports = [f".{pin}({name}_{pin})" for pin in (*cell.gate.pins, catalog.OUTPUT_PIN)]
        lines.append(f"  {name} {name} ({', '.join(ports)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Walk every cell's UDP model against the reference model.")
    parser.add_argument("--verilog", default=str(ROOT / "views/verilog/erhyst.v"))
    parser.add_argument("--phases", default=str(ROOT / "tests/cases/phases"))
    parser.add_argument("--cells", nargs="*", default=list(catalog.CELLS), metavar="CELL")
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    verilog = pathlib.Path(arguments.verilog).resolve()
    if not verilog.is_file():
        print(f"udp: error: {verilog}: Verilog file not found", flush=True)
        return 2
    try:
        for name in arguments.cells:
            catalog.cell(name)
    except catalog.CatalogError as error:
        print(f"udp: error: {error}", flush=True)
        return 2
    wrapper = out / f"{TOP}.v"
    wrapper.write_text(wrapper_text(arguments.cells))

    # build and run, with the logs kept in the run folder
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tests/udp")]),
        "ERHYST_PHASES": str(pathlib.Path(arguments.phases).resolve()),
        "ERHYST_CELLS": " ".join(arguments.cells),
    }
    status = simulate("udp", [verilog, wrapper], TOP, "udp_walk", out, environment)
    if status:
        return status
    print(f"udp: PASS ({len(arguments.cells)} cells)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
