"""Runner of the slitau_ctrl logic bench (cocotb on Icarus around the model) and reader of its results."""

import argparse
import dataclasses
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rtl"
CASES = BENCH / "cases.txt"
MISSES = BENCH / "known_misses.txt"
RTL = ROOT / "rtl" / "slitau_ctrl.sv"
TOP = "slitau_ctrl"
MODULE = "slitau_ctrl_bench"
CORNERS = ("typ", "slow", "fast")
TIMESCALE = ("1ns", "1ps")


class BenchError(Exception):
    """The bench ran badly or its results can't be read; no failure count is given."""


@dataclass
class Verdict:
    passed: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    missed: list = field(default_factory=list)

    @property
    def failures(self):
        return len(self.failed)


# Case and miss lists

def read_list(path, with_reason):
    """Names, one a line, from a file; '#' starts a comment. Misses need a reason after the name."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *rest = line.split(None, 1)
        reason = rest[0] if rest else ""
        if with_reason and not reason:
            raise BenchError(f"{path}:{number}: {name} has no reason")
        if name in entries:
            raise BenchError(f"{path}:{number}: {name} is listed twice")
        entries[name] = reason
    return entries


# Results

def judge(results_path, cases, misses):
    """Reads cocotb's results.xml and sorts every expected case into passed, failed or a listed miss.

    A case must end in a pass or a failed assertion. A skipped case, an error,
    any other exception (a simulator failure or a fault of the bench itself), a
    missing or an unknown case, and a listed miss that passes, stop the judgement.
    """
    path = Path(results_path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError, UnicodeDecodeError) as error:
        raise BenchError(f"can't read results file {path}: {error}") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise BenchError(f"{path}: root element <{root.tag}> is not a test suite")

    for name in misses:
        if name not in cases:
            raise BenchError(f"listed miss {name} is not a case of the bench")

    seen = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a testcase has no name")
        if name in seen:
            raise BenchError(f"{path}: case {name} appears twice")
        if name not in cases:
            raise BenchError(f"{path}: case {name} is not in the case list")
        seen[name] = case_status(case, name)

    verdict = Verdict()
    for name in cases:
        if name not in seen:
            raise BenchError(f"case {name} did not run")
        status = seen[name]
        if status == "passed":
            if name in misses:
                raise BenchError(f"listed miss {name} passed: remove it from the miss list")
            verdict.passed.append(name)
        elif name in misses:
            verdict.missed.append(name)
        else:
            verdict.failed.append(name)
    return verdict


def case_status(case, name):
    for tag in ("skipped", "error"):
        element = case.find(tag)
        if element is not None:
            raise BenchError(f"case {name} did not run to its end ({tag}: {element.get('message', '')})")
    failure = case.find("failure")
    if failure is None:
        return "passed"
    kind = failure.get("type", "")
    if kind != "AssertionError":
        raise BenchError(f"case {name} stopped on {kind or 'an unnamed failure'}: {failure.get('message', '')}")
    return "failed"


def report(verdict, misses):
    """Plain lines for failed cases and listed misses, then the figure."""
    lines = [f"failed: {name}" for name in verdict.failed]
    lines += [f"known miss: {name}  {misses[name]}" for name in verdict.missed]
    total = len(verdict.passed) + len(verdict.failed) + len(verdict.missed)
    lines.append(f"passed {len(verdict.passed)} of {total} cases")
    lines.append(f"failures = {verdict.failures}")
    return lines


# Model parameters

def show(value):
    if isinstance(value, (list, tuple)):
        return "(" + " ".join(show(item) for item in value) + ")"
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def corner_vdd(header):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError("corner header sets no vdd")
    return float(found.group(1))


def characterise_one(out, netlist, corner):
    from slitau import model

    work = out / "model" / corner
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    try:
        text = model.corner_header(corner)
    except (model.ModelError, OSError) as error:
        raise BenchError(f"no {corner} header: {error}") from None
    header.write_text(text)
    try:
        params = model.characterise(str(header), str(netlist), str(work), corner_vdd(text))
    except (model.ModelError, OSError) as error:
        raise BenchError(f"model characterisation at {corner} failed: {error}") from None
    return dataclasses.asdict(params)


def characterise(out, netlist):
    # The three corners run side by side, each in a folder of its own; their ngspice runs are
    # subprocesses, so threads are enough.
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        jobs = {corner: pool.submit(characterise_one, out, netlist, corner) for corner in CORNERS}
        table = {corner: job.result() for corner, job in jobs.items()}
    for corner in CORNERS:
        print(f"model {corner}: " + ", ".join(f"{key} {show(value)}" for key, value in table[corner].items()))
    path = out / "parameters.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path


# Simulation

def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed for {sys.executable}: {error}") from None

    for folder in (str(BENCH), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    return get_runner("icarus")


def build(simulator, out):
    try:
        simulator.build(sources=[RTL], hdl_toplevel=TOP, build_dir=out / "sim_build", always=True,
                        timescale=TIMESCALE, log_file=out / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus could not build {RTL.name} ({error}), see {out}/build.log") from None


def simulate(simulator, out, parameters, cases=None):
    results = out / "results.xml"
    results.unlink(missing_ok=True)
    try:
        simulator.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=out / "sim_build", test_dir=out,
                       results_xml=str(results), log_file=out / "sim.log", timescale=TIMESCALE,
                       testcase=cases, seed=1, extra_env={"SLITAU_RTL_PARAMETERS": str(parameters)})
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus or cocotb failed ({error}), see {out}/sim.log") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slitau.rtl_bench", description="Runs the logic bench and prints failures = N.")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="cells netlist for the model (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cases", help="comma-separated case names to run, for debugging")
    args = parser.parse_args(argv)

    try:
        out = args.out or os.environ.get("SIGNOFF_DIR")
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not out:
            raise BenchError("no run folder: give --out or set SIGNOFF_DIR")
        if not netlist or not Path(netlist).is_file():
            raise BenchError(f"no cells netlist ({netlist!r}): give --netlist or set SIGNOFF_NETLIST")
        out = Path(out).resolve()
        out.mkdir(parents=True, exist_ok=True)

        cases = list(read_list(CASES, with_reason=False))
        misses = read_list(MISSES, with_reason=True)
        if args.cases:
            wanted = [name.strip() for name in args.cases.split(",") if name.strip()]
            unknown = [name for name in wanted if name not in cases]
            if unknown:
                raise BenchError(f"not cases of the bench: {', '.join(unknown)}")
            cases = wanted
            misses = {name: reason for name, reason in misses.items() if name in cases}

        simulator = runner()
        build(simulator, out)
        parameters = characterise(out, Path(netlist).resolve())
        results = simulate(simulator, out, parameters, cases if args.cases else None)
        verdict = judge(results, cases, misses)
    except BenchError as error:
        print(f"rtl bench error: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(verdict, misses)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
