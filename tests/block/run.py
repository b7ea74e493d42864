# Run the adder stage walk in Icarus through cocotb

import argparse
import os
import pathlib
import sys

from cocotb_tools.runner import get_runner
from cocotb_tools.check_results import get_results

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = "adder_stage"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drive the adder stage through every input word.")
    parser.add_argument("--netlist", default=str(ROOT / "build/block/6_final.v"))
    parser.add_argument("--verilog", default=str(ROOT / "views/verilog/erhyst.v"))
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    sources = [pathlib.Path(arguments.netlist).resolve(), pathlib.Path(arguments.verilog).resolve(), kit]
    for source in sources:
        if not source.is_file():
            print(f"block: error: {source}: Verilog file not found", flush=True)
            return 2
    print(f"block: {sources[0]} with {sources[1].name} and {kit.name}", flush=True)

    # build and run, with the logs kept in the run folder
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = get_runner("icarus")
    build_log = out / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=out / "sim", always=True,
                     timescale=("1ns", "1ps"), log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        print(build_log.read_text() if build_log.is_file() else "", flush=True)
        print(f"block: error: Icarus could not build {sources[0]} ({error})", flush=True)
        return 2

    test_log = out / "test.log"
    try:
        results = runner.test(test_module="adder_walk", hdl_toplevel=TOP, build_dir=out / "sim", test_dir=out,
                              extra_env={"PYTHONPATH": str(ROOT / "tests/block")}, seed=1, log_file=test_log)
        tests, failed = get_results(results)
    except (RuntimeError, SystemExit) as error:
        tests, failed = 0, 1
        print(f"block: error: the simulation stopped ({error})", flush=True)
    print(test_log.read_text() if test_log.is_file() else "block: no test log", flush=True)

    if tests == 0 or failed:
        print(f"block: FAIL ({failed} of {tests} tests failed)", flush=True)
        return 1
    print("block: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
