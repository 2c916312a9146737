"""Runner of the Icarus reset test of slitau_ctrl."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "slitau_ctrl.sv", ROOT / "benches" / "rtl" / "reset_tb.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


class ResetError(Exception):
    pass


def figure(log):
    """The one unknown_outputs line of a simulation log."""
    found = [FIGURE.match(line.strip()) for line in log.splitlines()]
    values = [int(match.group(1)) for match in found if match]
    if len(values) != 1:
        raise ResetError(f"{len(values)} unknown_outputs lines in the simulation log, 1 wanted")
    return values[0]


def run(out):
    out.mkdir(parents=True, exist_ok=True)
    commands = out / "timescale.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = out / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    steps = [
        ["iverilog", "-g2012", "-Wall", "-f", str(commands), "-s", "reset_tb", "-o", str(image)]
        + [str(source) for source in SOURCES],
        ["vvp", "-n", str(image)],
    ]
    logs = []
    for step, name in zip(steps, ("compile", "simulation")):
        try:
            done = subprocess.run(step, cwd=out, capture_output=True, text=True)
        except OSError as error:
            raise ResetError(f"{name} did not run: {error}") from None
        log = done.stdout + done.stderr
        (out / f"reset_{name}.log").write_text(log)
        logs.append(log)
        if done.returncode != 0:
            raise ResetError(f"{name} exited with {done.returncode}: {log.strip()[-2000:]}")
    return logs[1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slitau.rtl_reset",
        description="Runs the reset test and prints unknown_outputs = N, the output bits ever x or z after the release.")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    out = args.out or os.environ.get("SIGNOFF_DIR")
    try:
        if not out:
            raise ResetError("no run folder: give --out or set SIGNOFF_DIR")
        log = run(Path(out).resolve())
        value = figure(log)
    except ResetError as error:
        print(f"rtl reset error: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("conversions after", "unknown after")):
            print(line)
    print(f"unknown_outputs = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
