"""Logic bench: chop_ctrl's testbench and reset test under Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/chop_ctrl.sv"

# figure: top module and its file
BENCHES = {
    "failures": ("chop_ctrl_tb", "benches/logic/chop_ctrl_tb.sv"),
    "unknown_outputs": ("chop_ctrl_reset", "benches/logic/chop_ctrl_reset.sv"),
}

# The testbenches stop themselves on a count of clock periods. This wall limit only
# catches a simulation that hangs inside one time step.
WALL_LIMIT_S = 300


def read_figure(text, name):
    """The value of the one line 'name = N' that a testbench prints."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise ValueError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} lines '{name} = N', expected one")
    match = re.fullmatch(rf"{name} = (0|[1-9][0-9]*)", lines[0])
    if match is None:
        raise ValueError(f"unreadable line '{lines[0]}'")
    return int(match.group(1))


def check_log(text):
    """Refuse a run that Icarus stopped or that ended before its last case."""
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR", "error:")):
            raise ValueError(f"the simulation reports '{line.strip()}'")


def run_tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=WALL_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{command[0]} took more than {WALL_LIMIT_S} s") from None
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise ValueError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(name, folder):
    top, bench = BENCHES[name]
    image = folder / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(image), str(ROOT / RTL), str(ROOT / bench)],
             folder, f"{top}.compile.log")
    output = run_tool(["vvp", "-n", str(image)], folder, f"{top}.log")
    check_log(output)
    return read_figure(output, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        print("logic: neither SIGNOFF_DIR nor a folder is given", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not on PATH", file=sys.stderr)
            return 1
    try:
        figures = {name: simulate(name, folder) for name in BENCHES}
    except (OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
