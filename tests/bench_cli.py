# Command line of a cell bench, outside signoff

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(module, *arguments):
    """Run python3 -m module with the arguments and no SIGNOFF_ variables, and print what it printed."""
    command = [sys.executable, "-m", module, *map(str, arguments)]
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    print("running", " ".join(command[2:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=variables, timeout=300)
    print(done.stdout + done.stderr)
    return done
