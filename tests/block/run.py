# Run the adder stage walk in Icarus through cocotb

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from icarus import simulate  # noqa: E402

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
    status = simulate("block", sources, TOP, "adder_walk", out, {"PYTHONPATH": str(ROOT / "tests/block")},
                      timescale=("1ns", "1ps"))
    if status:
        return status
    print("block: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
