"""Tables of the crossing runs, from the lines that `signoff sim` prints."""

import argparse
import dataclasses
import math
import re
import sys

LOCK_FIGURES = ("settle_conversions", "final_code_a", "final_code_b", "final_fill_pct")
NOT_LOCKED = 99


@dataclasses.dataclass(frozen=True)
class Budget:
    bench: str
    figure: str
    about: str
    unit: str
    low: float | None = None
    high: float | None = None

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{format_value(self.low)} to {format_value(self.high)}"
        if self.low is not None:
            return f"≥ {format_value(self.low)}"
        if self.high is not None:
            return f"≤ {format_value(self.high)}"
        return "none"

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True


# Block figures and their budgets
# A budget stated for one corner is held at every crossing, since each is the worst corner's.
BUDGETS = (
    Budget("comp", "trip_frac", "comparator trip point", "share of VDD", 0.56, 0.74),
    Budget("comp", "delay_fixed_ns", "comparator fixed delay", "ns", high=15),
    Budget("comp", "cin_ff", "comparator input capacitance", "fF", high=150),
    Budget("comp", "ipeak_ua", "comparator peak first-stage current", "µA", high=5),
    Budget("xor", "delay_ns", "XOR delay", "ns", high=2),
    Budget("xor", "skew_ab_ns", "XOR width minus edge separation, a first", "ns", -0.3, 0.3),
    Budget("xor", "skew_ba_ns", "XOR width minus edge separation, b first", "ns", -0.3, 0.3),
    Budget("exbuf", "r_out_high_ohm", "ex output resistance, high", "Ω", high=500),
    Budget("exbuf", "r_out_low_ohm", "ex output resistance, low", "Ω", high=500),
    Budget("exbuf", "rise_ns", "ex rise time into its load", "ns", high=5),
    Budget("exbuf", "fall_ns", "ex fall time into its load", "ns", high=5),
    Budget("exbuf", "bbm_on_ns", "break-before-make, rst low to ex rising", "ns", low=0.3),
    Budget("exbuf", "bbm_off_ns", "break-before-make, ex low to rst rising", "ns", low=0.3),
    Budget("reset", "discharge_us", "reset, 52 pF from 0.95 V to 1 mV", "µs", high=4),
    Budget("reset", "leak_na", "reset off leakage at 0.95 V", "nA", high=1),
    Budget("reset", "leak_rail_na", "reset off leakage at VDD", "nA"),
    Budget("reset", "drain_cap_ff", "reset drain capacitance", "fF", high=20),
    Budget("ladder_sw", "r_on_ohm", "ladder switch on-resistance at mid-rail", "Ω", high=2000),
    Budget("ladder_sw", "leak_na", "ladder switch off leakage, 0.65·VDD to VDD", "nA", high=1),
    Budget("ladder_sw", "leak_rail_na", "ladder switch off leakage, ground to VDD", "nA"),
    Budget("ladder", "r_full_kohm", "ladder full scale (1449 kΩ ± 2 % at typ only)", "kΩ"),
    Budget("ladder", "cap_ff", "ladder distributed capacitance of the larger branch, taps and straps included", "fF", high=360),
)

BLOCK_BENCHES = tuple(dict.fromkeys(budget.bench for budget in BUDGETS))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^(?P<bench>[A-Za-z]\w*) (?P<corner>[A-Za-z]\w*)(?P<at>(?: \w+=\S+)*): (?P<payload>.*)$")
FIGURE_ITEM = re.compile(rf"^(?P<name>\w+)=(?P<value>{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?)$")
LOOKS_LIKE_FIGURE = re.compile(r"^\w+=\S+$")
ROW_LINE = re.compile(r"^row \w+, ")


class CrossingError(ValueError):
    pass


@dataclasses.dataclass
class Run:
    figures: dict
    failure: str | None = None


@dataclasses.dataclass
class Report:
    runs: dict
    rows: list


def run_key(bench, corner, at=()):
    return (bench, corner, tuple(sorted(at)))


# Reading

def parse_payload(payload, where):
    """Figures of a run, or None when the text after the colon is a message and not figures."""
    items = payload.split(", ")
    if not all(LOOKS_LIKE_FIGURE.match(item) for item in items):
        return None
    figures = {}
    for item in items:
        match = FIGURE_ITEM.match(item)
        if not match:
            raise CrossingError(f"{where}: garbled figure '{item}'")
        value = match.group("value")
        figures[match.group("name")] = value if ".." in value else float(value)
    return figures


def read_report(paths):
    runs = {}
    rows = []
    for path in paths:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
        for number, line in enumerate(lines, 1):
            if ROW_LINE.match(line):
                rows.append(line)
                continue
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            at = [tuple(item.split("=", 1)) for item in match.group("at").split()]
            key = run_key(match.group("bench"), match.group("corner"), at)
            if key in runs:
                raise CrossingError(f"{path}: line {number}: a second line for {describe(key)}")
            figures = parse_payload(match.group("payload"), f"{path}: line {number}")
            if figures is None:
                runs[key] = Run({}, match.group("payload").strip())
            else:
                runs[key] = Run(figures)
    return Report(runs, rows)


def describe(key):
    bench, corner, at = key
    return " ".join([bench, corner] + [f"{name}={value}" for name, value in at])


def lookup(report, key, names, problems):
    """The named figures of one run as floats; each missing or unusable one is added to problems."""
    run = report.runs.get(key)
    if run is None:
        problems.append(f"{describe(key)}: no line in the output")
        return None
    if run.failure is not None:
        problems.append(f"{describe(key)}: run failed: {run.failure}")
        return None
    values = {}
    for name in names:
        value = run.figures.get(name)
        if value is None:
            problems.append(f"{describe(key)}: figure {name} not printed")
        elif isinstance(value, str):
            problems.append(f"{describe(key)}: figure {name} printed more than once ({value})")
        elif not math.isfinite(value):
            problems.append(f"{describe(key)}: figure {name} is {value}")
        else:
            values[name] = value
    return values if len(values) == len(names) else None


# Tables

def format_value(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def lock_cell(values):
    if values is None:
        return "failed"
    settle = int(values["settle_conversions"])
    code_a, code_b = int(values["final_code_a"]), int(values["final_code_b"])
    code = f"{code_a}" if code_a == code_b else f"{code_a}/{code_b}"
    fill = f"{values['final_fill_pct']:.1f} %"
    if settle == NOT_LOCKED:
        return f"not locked, code {code}, {fill}"
    return f"{settle}, code {code}, {fill}"


def lock_table(report, corners, sensors, diff, problems):
    lines = ["| Sensor | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for sensor in sensors:
        cells = []
        for corner in corners:
            key = run_key("lock", corner, [("csense", sensor), ("diff", diff)])
            cells.append(lock_cell(lookup(report, key, LOCK_FIGURES, problems)))
        label = f"{sensor[:-1]} pF" if sensor.endswith("p") else sensor
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def powerdown_table(report, corners, problems):
    cells = []
    for corner in corners:
        values = lookup(report, run_key("powerdown", corner), ("idd_na",), problems)
        cells.append("failed" if values is None else format_value(values["idd_na"]))
    return ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
            "| analog supply current with en low, nA | " + " | ".join(cells) + " |"]


def block_table(report, corners, problems):
    lines = ["| Figure | Unit | Budget | " + " | ".join(corners) + " | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for budget in BUDGETS:
        cells, misses, complete = [], [], True
        for corner in corners:
            values = lookup(report, run_key(budget.bench, corner), (budget.figure,), problems)
            if values is None:
                cells.append("failed")
                complete = False
                continue
            value = values[budget.figure]
            cells.append(format_value(value))
            if not budget.holds(value):
                misses.append(corner)
        if budget.low is None and budget.high is None:
            status = "no budget"
        elif misses:
            status = "missed at " + ", ".join(misses)
        elif complete:
            status = "met"
        else:
            status = "incomplete"
        lines.append(f"| {budget.about} ({budget.bench}.{budget.figure}) | {budget.unit} | {budget.limit()} | "
                     + " | ".join(cells) + f" | {status} |")
    return lines


def tables(report, corners, sensors, diff="0.0"):
    problems = []
    sections = [
        ("Lock in single mode (settle conversions, final code, final fill)",
         lock_table(report, corners, sensors, diff, problems)),
        ("Power-down", powerdown_table(report, corners, problems)),
        ("Block figures", block_table(report, corners, problems)),
    ]
    problems = list(dict.fromkeys(problems))
    lines = []
    for title, table in sections:
        lines += [f"### {title}", ""] + table + [""]
    lines += ["### Rows as signoff judged them", ""]
    lines += [f"- {row}" for row in report.rows] if report.rows else ["- none printed"]
    lines.append("")
    if problems:
        lines += ["### Runs that failed or printed no figure", ""] + [f"- {problem}" for problem in problems] + [""]
    return lines, problems


# Command line

def names(text):
    items = [item.strip() for item in text.split(",")]
    if not all(items):
        raise argparse.ArgumentTypeError(f"empty name in {text!r}")
    return items


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m slitau.crossings")
    parser.add_argument("outputs", nargs="+", help="files holding what signoff sim printed")
    parser.add_argument("--corners", type=names, required=True)
    parser.add_argument("--sensors", type=names, required=True)
    parser.add_argument("--diff", default="0.0", help="diff as signoff prints it")
    parser.add_argument("--source", required=True, help="the commit and command that made the run")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        report = read_report(arguments.outputs)
    except (CrossingError, OSError) as error:
        print(f"slitau.crossings: error: {error}", file=sys.stderr)
        return 1
    lines, problems = tables(report, arguments.corners, arguments.sensors, arguments.diff)
    print(f"Generated by `python3 -m slitau.crossings` from {arguments.source}.")
    print()
    for line in lines:
        print(line)
    if problems:
        print(f"slitau.crossings: {len(problems)} runs failed or printed no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
