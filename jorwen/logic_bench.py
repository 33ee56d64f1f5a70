"""Logic bench: the correlator's RTL under its Icarus testbench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "correlator.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "correlator_tb.sv"

# The testbench stops itself after 2 s of simulated time, which takes far less than this.
TIMEOUT_S = 900

RESULT_LINE = re.compile(r"^(failures|unknown) = (\S+)$")


class BenchError(Exception):
    pass


def read_result(text):
    """Failures and unknown outputs from the testbench's closing lines, each printed once."""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"'{name} =' printed twice")
        if not value.isdigit():
            raise BenchError(f"unreadable line: {line.strip()}")
        found[name] = int(value)
    for name in ("failures", "unknown"):
        if name not in found:
            raise BenchError(f"no '{name} =' line")
    return found


def run_tool(command, folder, log_name, timeout=TIMEOUT_S):
    """Run one tool in folder, log its output and return it; any failure raises."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} not found")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from None
    output = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {done.returncode}\n{tail}")
    return output


def simulate(sources, folder, options=()):
    """Compile the sources with the testbench and run it; the testbench's result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "correlator_tb.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources),
              str(TESTBENCH)], folder, "iverilog.log")
    output = run_tool(["vvp", "-n", str(image)], folder, "vvp.log")
    return read_result(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    print(f"logic: RTL testbench in {folder}", flush=True)
    try:
        result = simulate([RTL], folder)
    except BenchError as error:
        print(f"logic: FAILED: {error}")
        return 1
    print(f"failures = {result['failures']}")
    print(f"unknown = {result['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
