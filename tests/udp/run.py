# Run the UDP walks in Icarus through cocotb

import argparse
import os
import pathlib
import sys

from cocotb_tools.runner import get_runner
from cocotb_tools.check_results import get_results

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from erhyst import catalog  # noqa: E402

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

    # build and run, with the log kept in the run folder
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = get_runner("icarus")
    build_log = out / "build.log"
    try:
        runner.build(sources=[verilog, wrapper], hdl_toplevel=TOP, build_dir=out / "sim", always=True,
                     log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        print(build_log.read_text() if build_log.is_file() else "", flush=True)
        print(f"udp: error: Icarus could not build {verilog} ({error})", flush=True)
        return 2

    test_log = out / "test.log"
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tests/udp")]),
        "ERHYST_PHASES": str(pathlib.Path(arguments.phases).resolve()),
        "ERHYST_CELLS": " ".join(arguments.cells),
    }
    try:
        results = runner.test(test_module="udp_walk", hdl_toplevel=TOP, build_dir=out / "sim", test_dir=out,
                              extra_env=environment, seed=1, log_file=test_log)
        tests, failed = get_results(results)
    except (RuntimeError, SystemExit) as error:
        tests, failed = 0, 1
        print(f"udp: error: the simulation stopped ({error})", flush=True)
    print(test_log.read_text() if test_log.is_file() else "udp: no test log", flush=True)

    if tests == 0 or failed:
        print(f"udp: FAIL ({failed} of {tests} tests failed)", flush=True)
        return 1
    print(f"udp: PASS ({len(arguments.cells)} cells)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
