# Build and run a cocotb test in Icarus

import os

from cocotb_tools.runner import get_runner
from cocotb_tools.check_results import get_results


def simulate(name, sources, top, module, out, environment, timescale=None):
    """Build sources and run one cocotb test module, with the logs kept in the run folder; returns an exit code."""
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = get_runner("icarus")
    build_log = out / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=out / "sim", always=True, timescale=timescale,
                     log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        print(build_log.read_text() if build_log.is_file() else "", flush=True)
        print(f"{name}: error: Icarus could not build {sources[0]} ({error})", flush=True)
        return 2

    test_log = out / "test.log"
    try:
        results = runner.test(test_module=module, hdl_toplevel=top, build_dir=out / "sim", test_dir=out,
                              extra_env=environment, seed=1, log_file=test_log)
        tests, failed = get_results(results)
    except (RuntimeError, SystemExit) as error:
        tests, failed = 0, 1
        print(f"{name}: error: the simulation stopped ({error})", flush=True)
    print(test_log.read_text() if test_log.is_file() else f"{name}: no test log", flush=True)

    if tests == 0 or failed:
        print(f"{name}: FAIL ({failed} of {tests} tests failed)", flush=True)
        return 1
    return 0
