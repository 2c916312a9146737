"""Behavioural model of the Slitau front end, its block characterisation and its command bench."""

import argparse
import collections
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

CLOCK_PERIOD_S = 10e-9
WINDOW_SAMPLES = 500
T_ON_S = WINDOW_SAMPLES * CLOCK_PERIOD_S
FILL_TARGET = 0.80
LOCK_FILL_MIN = 0.60
LOCK_MARGIN_S = 50e-9
LOCK_COUNT = 300
CODE_FIRST = 1
CODE_LOW = 2
CODE_HIGH = 63
SEGMENT_UNITS = (32, 16, 8, 4, 2, 1)
SEGMENTS = len(SEGMENT_UNITS)
C_PAR_F = 2e-12
C_LOCK_F = 10e-12
SENSORS_F = (2e-12, 3.3e-12, 10e-12, 22e-12, 50e-12)
NOT_LOCKED = 99
# Codes of the datasheet's table of the IP's own node capacitance
C_OWN_CODES = (2, 3, 4, 6, 9, 13, 16, 24, 32, 39, 48, 63)

# Ramp deck: branch B's sensor is never sized below this
SENSOR_B_MIN_F = 0.5e-12
# Noise deck: below this gain the first stage is not at its trip bias
STAGE_GAIN_MIN = 5.0


class ModelError(RuntimeError):
    pass


# Parameters

@dataclasses.dataclass(frozen=True)
class Parameters:
    vdd_v: float
    segment_ohm: tuple          # ladder segments from t0 (sense) to t6 (ex): 32, 16, 8, 4, 2, 1 units
    switch_on_ohm: float        # one closed ladder switch at mid-rail
    buffer_out_ohm: float       # ex output resistance, shared by both ladders
    own_cap_f: float            # core's own sense node, every switch open, charge to the trip over the trip voltage
    ladder_cap_f: tuple         # ladder capacitance lumped at t0 ... t5
    open_cap_f: tuple           # core capacitance at t0 ... t5, neighbouring switches open
    closed_cap_f: tuple         # the same with the neighbouring switches closed
    trip_frac: float            # comparator trip point, share of vdd
    delay_s: float              # comparator and XOR delay beyond the RC ramp, fixed part (an intercept)
    delay_slope_s: float = 0.0  # slope term of the delay at a ramp of 1 V/us at the trip point
    delay_power: float = 1.0    # the slope term grows as (1 V/us / slope) to this power

    def __post_init__(self):
        for name in ("segment_ohm", "ladder_cap_f", "open_cap_f", "closed_cap_f"):
            values = getattr(self, name)
            if len(values) != SEGMENTS:
                raise ModelError(f"parameter {name} needs {SEGMENTS} values, got {len(values)}")
            for value in values:
                check_value(name, value, minimum=0.0)
            object.__setattr__(self, name, tuple(float(value) for value in values))
        for value in self.segment_ohm:
            if value <= 0:
                raise ModelError(f"parameter segment_ohm must be positive, got {value!r}")
        check_value("vdd_v", self.vdd_v, minimum=0.0)
        if self.vdd_v <= 0:
            raise ModelError(f"parameter vdd_v must be positive, got {self.vdd_v!r}")
        for name in ("switch_on_ohm", "buffer_out_ohm", "own_cap_f", "delay_slope_s"):
            check_value(name, getattr(self, name), minimum=0.0)
        check_value("delay_s", self.delay_s)
        check_value("delay_power", self.delay_power)
        if not 0 < self.delay_power <= 1:
            raise ModelError(f"parameter delay_power must lie in (0, 1], got {self.delay_power!r}")
        check_value("trip_frac", self.trip_frac, minimum=0.0)
        if not 0 < self.trip_frac < 1:
            raise ModelError(f"parameter trip_frac must lie between 0 and 1, got {self.trip_frac!r}")
        if self.delay_s >= T_ON_S:
            raise ModelError(f"parameter delay_s is longer than the on-time: {self.delay_s!r}")

    @property
    def unit_ohm(self):
        return sum(self.segment_ohm) / sum(SEGMENT_UNITS)


def check_value(name, value, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    if minimum is not None and value < minimum:
        raise ModelError(f"parameter {name} is below {minimum}: {value!r}")


# Ladder

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_HIGH:
        raise ModelError(f"code must be an integer from 0 to {CODE_HIGH}, got {code!r}")


def switch_closed(code, index):
    """Switch index (0 at the sense end) shorts its segment while code bit 5 - index is 0."""
    return not (code >> (SEGMENTS - 1 - index)) & 1


def parallel(first, second):
    return first * second / (first + second)


def link_ohm(params, code):
    check_code(code)
    return [parallel(segment, params.switch_on_ohm) if switch_closed(code, index) else segment
            for index, segment in enumerate(params.segment_ohm)]


def ladder_ohm(params, code):
    check_code(code)
    return sum(segment for index, segment in enumerate(params.segment_ohm) if not switch_closed(code, index))


def switches_ohm(params, code):
    check_code(code)
    return sum(parallel(segment, params.switch_on_ohm)
               for index, segment in enumerate(params.segment_ohm) if switch_closed(code, index))


def series_ohm(params, code):
    return ladder_ohm(params, code) + switches_ohm(params, code) + params.buffer_out_ohm


def node_cap_f(params, code):
    """Ladder and core capacitance at t0 ... t5, without the core's own sense node (C_own)."""
    check_code(code)
    caps = []
    for node in range(SEGMENTS):
        neighbours = [index for index in (node - 1, node) if 0 <= index < SEGMENTS]
        closed = sum(switch_closed(code, index) for index in neighbours)
        step = (params.closed_cap_f[node] - params.open_cap_f[node]) / len(neighbours)
        core = params.open_cap_f[node] if node else 0.0
        caps.append(params.ladder_cap_f[node] + core + closed * step)
    return caps


def ladder_share_f(params, code, c_other):
    """Capacitance that adds to the sense node's, from the Elmore delay of the ladder and buffer.

    Each node counts with the resistance it shares with the sense node's path to the buffer,
    over the whole series resistance. The other branch charges through the buffer too.
    """
    links = link_ohm(params, code)
    total = series_ohm(params, code)
    share = 0.0
    for node, cap in enumerate(node_cap_f(params, code)):
        share += cap * (params.buffer_out_ohm + sum(links[node:])) / total
    return share + c_other * params.buffer_out_ohm / total


def check_cap(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} must be a finite capacitance of at least 0 F, got {value!r}")


def node_total_f(params, code, c_sense, c_par=C_PAR_F, c_other=None, other_f=None):
    """C_sense + C_par + C_own + share; the other branch's node is other_f, or built from c_other."""
    check_cap("c_sense", c_sense)
    check_cap("c_par", c_par)
    if other_f is None:
        c_other = c_sense if c_other is None else c_other
        check_cap("c_other", c_other)
        other_f = c_other + c_par + params.own_cap_f
    check_cap("other_f", other_f)
    return c_sense + c_par + params.own_cap_f + ladder_share_f(params, code, other_f)


# Pulse and count

def ramp_slope(params, tau_s):
    """Slope of the sense node at the trip point: VDD·(1−α)/τ."""
    return params.vdd_v * (1 - params.trip_frac) / tau_s


def delay(params, slope_v_per_s):
    """t_d = t_fixed + t_slope·(1 V/us / slope)^p."""
    return params.delay_s + params.delay_slope_s * (REFERENCE_SLOPE_V_PER_S / slope_v_per_s) ** params.delay_power


def pulse_s(params, code, c_sense, c_par=C_PAR_F, c_other=None):
    """T_pw = τ·ln(1/(1−α)) + t_d(slope), τ = (R_ladder + R_switches + R_out)·(C_sense + C_par + C_own + share).

    c_other is the sensor on the other branch (default: the same), which loads the buffer too.
    """
    tau = series_ohm(params, code) * node_total_f(params, code, c_sense, c_par, c_other)
    return tau * math.log(1 / (1 - params.trip_frac)) + delay(params, ramp_slope(params, tau))


def samples_high(width_s, phase=0.0):
    """Clock samples inside the window that see the pulse high, and whether the last one does.

    The samples fall phase clock periods after the pulse rises, then every period. A pulse can't
    outlast the on-time, because the XOR ends it with ex.
    """
    if isinstance(phase, bool) or not isinstance(phase, (int, float)) or not 0 <= phase < 1:
        raise ModelError(f"phase must lie in [0, 1) clock periods, got {phase!r}")
    if not math.isfinite(width_s) or width_s < 0:
        raise ModelError(f"pulse width must be finite and not negative, got {width_s!r}")
    # Rounded first, so that a width of exactly n periods never counts n + 1 by a last-bit error.
    periods = round(min(width_s, T_ON_S) / CLOCK_PERIOD_S - phase, 9)
    high = max(0, math.ceil(periods))
    high = min(high, WINDOW_SAMPLES)
    return high, high == WINDOW_SAMPLES


def count(params, code, c_sense, phase=0.0, c_par=C_PAR_F, c_other=None):
    return samples_high(pulse_s(params, code, c_sense, c_par, c_other), phase)


# Range logic, in exactly the integer arithmetic of the RTL

def update(code, count, clipped):
    if clipped:
        return max(code // 2, 1), False, False
    divisor = max(count, 1)
    quotient, remainder = divmod(code * 3200, divisor)
    scaled = 8 * code
    if quotient >= scaled:
        inside = quotient - scaled < 5
    else:
        inside = (scaled - quotient) < 5 or ((scaled - quotient) == 5 and remainder > 0)
    moved = code if inside else min((quotient + 4) >> 3, CODE_HIGH)
    new = max(moved, CODE_LOW)
    locked = inside and count >= LOCK_COUNT and new == code
    return new, inside, locked


Conversion = collections.namedtuple("Conversion", "code tpw_s count fill locked")


def trajectory(params, c_sense, conversions=10, diff=False, c_sense_b=None, phase=0.0, c_par=C_PAR_F):
    """Conversions after enable and the settle index as the lock bench prints it.

    In single mode the rows are branch A's, and c_sense_b (default: the same sensor) only loads
    the shared buffer. In differential mode the rows follow the branch with the larger count.
    """
    if isinstance(conversions, bool) or not isinstance(conversions, int) or conversions < 1:
        raise ModelError(f"conversions must be a positive integer, got {conversions!r}")
    c_sense_b = c_sense if c_sense_b is None else c_sense_b
    code = CODE_FIRST
    rows = []
    for _ in range(conversions):
        width_a = pulse_s(params, code, c_sense, c_par, c_other=c_sense_b)
        high_a, clip_a = samples_high(width_a, phase)
        width, high, clipped = width_a, high_a, clip_a
        if diff:
            width_b = pulse_s(params, code, c_sense_b, c_par, c_other=c_sense)
            high_b, clip_b = samples_high(width_b, phase)
            if high_b > high_a:
                width, high = width_b, high_b
            clipped = clip_a or clip_b
        new_code, _, locked = update(code, high, clipped)
        if diff:
            locked = locked and high_a > 0 and high_b > 0
        rows.append(Conversion(code, width, high, min(width, T_ON_S) / T_ON_S, locked))
        code = new_code
    return rows, settle_index(rows, code)


def settle_index(rows, code_after):
    """Index of the last conversion that changed the code, or 99 where the lock bench's judge fails."""
    settle = 0
    following = [row.code for row in rows[1:]] + [code_after]
    for number, (row, next_code) in enumerate(zip(rows, following), 1):
        if next_code != row.code:
            settle = number
    last = rows[-1]
    ideal = last.code * FILL_TARGET * T_ON_S / last.tpw_s
    if (abs(last.code - ideal) > 1 or code_after != last.code or last.fill < LOCK_FILL_MIN
            or last.tpw_s > T_ON_S - LOCK_MARGIN_S):
        return NOT_LOCKED
    return settle


# Corner header for runs outside signoff

def corner_header(name, limits="signoff/slitau.limits.toml", config="signoff/slitau.toml"):
    """Header text as signoff writes it for one corner of the limits file."""
    limits_path = project_path(limits)
    with open(limits_path, "rb") as handle:
        table = tomllib.load(handle)
    corners = [corner for corner in table.get("corner", []) if corner.get("name") == name]
    if len(corners) != 1:
        raise ModelError(f"{limits_path}: corner '{name}' found {len(corners)} times, not once")
    corner = corners[0]
    unknown = set(corner) - {"name", "process", "vdd", "temp", "res", "cap", "hbt"}
    if unknown:
        raise ModelError(f"{limits_path}: corner '{name}' has keys this header can't write: {sorted(unknown)}")
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise ModelError(f"{limits_path}: corner '{name}' has no {key}")
    process = corner["process"]
    if process not in ("tt", "ss", "ff"):
        raise ModelError(f"{limits_path}: corner '{name}': no diode corner for process '{process}'")

    options = "seed=1"
    config_path = project_path(config)
    with open(config_path, "rb") as handle:
        extra = tomllib.load(handle).get("spice", {}).get("options")
    if extra:
        options += " " + extra

    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option {options}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    return "\n".join(lines) + "\n"


def project_path(path):
    path = pathlib.Path(path)
    return path if path.is_absolute() else ROOT / path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    return pathlib.Path(root)


# ngspice runs

FAILURES = re.compile(
    r"failed!|^\s*error|timestep too small|simulation\(s\) aborted|not available or has zero length"
    r"|no such (vector|variable)|unable to find definition",
    re.IGNORECASE)
FIGURE = re.compile(r"^figure (\w+) = (.*)$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class Runner:
    """Writes decks from benches/model into one folder and runs them one after the other."""

    def __init__(self, header, netlist, workdir):
        self.header = pathlib.Path(header).resolve()
        self.netlist = None if netlist is None else pathlib.Path(netlist).resolve()
        self.workdir = pathlib.Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        for path in (self.header, self.netlist):
            if path is not None and not path.is_file():
                raise ModelError(f"{path}: no such file")
        self.defined = set()
        if self.netlist is not None:
            self.defined = {name.lower() for name in SUBCKT.findall(self.netlist.read_text())}
        self.environment = spice_environment(self.workdir)
        self.cpu_s = {}

    def temperature_c(self):
        found = re.findall(r"^\.temp\s+(\S+)\s*$", self.header.read_text(), re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{self.header}: {len(found)} .temp lines, not one")
        try:
            return float(found[0])
        except ValueError:
            raise ModelError(f"{self.header}: .temp '{found[0]}' is not a number") from None

    def includes(self, cells):
        """Schematics of the cells that the netlist doesn't hold."""
        return "\n".join(f".include {ROOT / 'analog' / (cell + '.spice')}"
                         for cell in cells if cell not in self.defined)

    def first_stage_node(self):
        """Comparator A's first-stage output inside instance xcore: flat in an extraction."""
        if "slitau_core" in self.defined and re.search(r"\bxcomp_a_x1\b", self.netlist.read_text()):
            return "xcore.xcomp_a_x1"
        return "xcore.xcomp_a.x1"

    def run(self, name, values, figures, label=None):
        template = DECKS / f"{name}.sp"
        name = label or name
        text = template.read_text()
        values = dict(values, HEADER=self.header, NETLIST=self.netlist or "")
        if "@STDCELLS@" in text:
            values["STDCELLS"] = stdcells()
        deck = fill_template(text, values, template)
        if self.netlist is None:
            deck = re.sub(r"^\.include \n", "", deck, flags=re.MULTILINE)
        deck_path = self.workdir / f"model_{name}.sp"
        log_path = self.workdir / f"model_{name}.log"
        deck_path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.workdir, env=self.environment,
                                  capture_output=True, text=True, errors="replace")
        except OSError as error:
            raise ModelError(f"ngspice could not start for {deck_path}: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log_path.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ModelError(f"{log_path}: ngspice exited with {done.returncode}")
        return read_figures(log_path, figures)


def fill_template(text, values, where):
    wanted = set(re.findall(r"@(\w+)@", text))
    missing = wanted - set(values)
    if missing:
        raise ModelError(f"{where}: no value for {sorted(missing)}")
    for key in wanted:
        text = text.replace(f"@{key}@", str(values[key]))
    return text


def read_figures(log_path, names):
    """Figures printed as 'figure NAME = VALUE'; a failure line, a garbled or missing figure raises."""
    text = pathlib.Path(log_path).read_text(errors="replace")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURES.search(line):
            raise ModelError(f"{log_path}: line {number}: {line.strip()}")
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"{log_path}: line {number}: unreadable figure line '{line}'")
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise ModelError(f"{log_path}: line {number}: figure '{name}' printed twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{log_path}: line {number}: figure '{name}' is not a number: '{value}'") from None
        if not math.isfinite(number_value):
            raise ModelError(f"{log_path}: line {number}: figure '{name}' is not finite: '{value}'")
        found[name] = number_value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{log_path}: figures missing: {', '.join(missing)}")
    return found


def spice_environment(workdir):
    """signoff's ngspice set-up where it is given, else one of our own with the kit's OSDI models."""
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = pathlib.Path(workdir) / "spiceinit"
    init.mkdir(exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        lines.append(f"osdi {path}")
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment["SPICE_USERINIT_DIR"] = str(init)
    return environment


def stdcells():
    path = pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    return path


def code_bits(code):
    check_code(code)
    return {f"CA{bit}": (code >> bit) & 1 for bit in range(SEGMENTS)}


# Characterisation

BLOCK_FIGURES = (
    ["vdd_v", "trip_v", "trip_frac", "buffer_out_ohm"]
    + [f"segment{index}_ohm" for index in range(SEGMENTS)]
    + [f"switch{index}_on_ohm" for index in range(SEGMENTS)]
    + [f"{kind}{index}_f" for kind in ("ladder", "open", "closed") for index in range(SEGMENTS)]
)
RAMP_FIGURES = ["code_a", "sensor_b_f", "ramp_a_s", "width_a_s", "delay_s", "slope_a_v_per_s", "ramp_b_s",
                "start_b_v", "own_cap_f"]
DELAY_FIGURES = ["code", "sensor_f", "on_time_s", "ramp_s", "width_s", "delay_s", "slope_v_per_s"]
BLOCK_CELLS = ("slitau_exbuf", "slitau_ladders", "slitau_core")

# Ramps of the delay fit: code 1 with three sensors, and a slow ramp like a lock at the
# longest span, since every lock ramp of the 5 us span has nearly the same slope
DELAY_RAMPS = (("code1_2p", 2e-12), ("code1_10p", 10e-12), ("code1_50p", 50e-12), ("slow_50p", 50e-12))
SLOW_RAMP_ON_S = 20e-6
DELAY_SLOPE_SPREAD = 10.0
REFERENCE_SLOPE_V_PER_S = 1e6
# Exponents tried by the fit, 0.05 to 1 in steps of 0.01
DELAY_POWERS = tuple(step / 100 for step in range(5, 101))
# Slope levels below the trip point
SLOPE_EARLY_V = 0.06
SLOPE_LATE_V = 0.02


def block_parameters(blocks, own_cap_f, delay_s, delay_slope_s=0.0, delay_power=1.0):
    return Parameters(
        vdd_v=blocks["vdd_v"],
        segment_ohm=tuple(blocks[f"segment{index}_ohm"] for index in range(SEGMENTS)),
        switch_on_ohm=sum(blocks[f"switch{index}_on_ohm"] for index in range(SEGMENTS)) / SEGMENTS,
        buffer_out_ohm=blocks["buffer_out_ohm"],
        own_cap_f=own_cap_f,
        ladder_cap_f=tuple(blocks[f"ladder{index}_f"] for index in range(SEGMENTS)),
        open_cap_f=tuple(blocks[f"open{index}_f"] for index in range(SEGMENTS)),
        closed_cap_f=tuple(blocks[f"closed{index}_f"] for index in range(SEGMENTS)),
        trip_frac=blocks["trip_frac"],
        delay_s=delay_s,
        delay_slope_s=delay_slope_s,
        delay_power=delay_power,
    )


def final_code(params, c_sense=C_LOCK_F):
    rows, _ = trajectory(params, c_sense)
    return rows[-1].code


def ramp_values(blocks):
    """Code and branch B's sensor for the ramp deck, from the DC and AC figures alone.

    The ramp runs at the 10 pF lock code that these figures give with the AC capacitance of the
    sense port and no delay. That code sets the ramp's slope, and the delay hardly moves with a
    code more or less.
    """
    provisional = block_parameters(blocks, own_cap_f=blocks["open0_f"], delay_s=0.0)
    code = final_code(provisional)
    tau = series_ohm(provisional, code) * node_total_f(provisional, code, C_LOCK_F)
    lighter = node_total_f(provisional, CODE_HIGH, 0.0, c_par=0.0, other_f=C_LOCK_F + C_PAR_F + blocks["open0_f"])
    sensor_b = tau / series_ohm(provisional, CODE_HIGH) - lighter
    if sensor_b < SENSOR_B_MIN_F:
        raise ModelError(f"ramp deck: branch B's sensor comes out at {sensor_b:.3g} F, too small for a lock slope")
    return code, sensor_b


def slow_ramp_code(params, c_sense):
    """Code at which c_sense fills 80 % of the slow ramp's on-time, the model's delay left out."""
    def error(code):
        return abs(pulse_s(params, code, c_sense) - FILL_TARGET * SLOW_RAMP_ON_S)
    return min(range(CODE_FIRST, CODE_HIGH + 1), key=error)


def delay_runs(params):
    """Name, code, sensor and on-time of each ramp of the delay fit."""
    runs = []
    for name, c_sense in DELAY_RAMPS:
        if name.startswith("code1"):
            runs.append((name, CODE_FIRST, c_sense, T_ON_S))
        else:
            runs.append((name, slow_ramp_code(params, c_sense), c_sense, SLOW_RAMP_ON_S))
    return runs


def fit_delay(points):
    """t_fixed, t_slope and p of t_d = t_fixed + t_slope·(1 V/us / slope)^p over (slope, delay) pairs.

    For each p of DELAY_POWERS the two linear terms come from least squares, and the p with the
    smallest sum of squares wins. The comparator's first stage sits between a single-pole
    amplifier (p = 1) and a slow one that integrates the ramp (p = 0.5), and the transistors put p
    lower still, so a fixed power does not serve.
    """
    if len(points) < 3:
        raise ModelError(f"delay fit needs at least 3 ramps, got {len(points)}")
    slopes = [slope for slope, _ in points]
    for slope, value in points:
        if not (math.isfinite(slope) and math.isfinite(value)) or slope <= 0:
            raise ModelError(f"delay fit: ramp with slope {slope!r} V/s and delay {value!r} s is unusable")
    if max(slopes) / min(slopes) < DELAY_SLOPE_SPREAD:
        raise ModelError(f"delay fit: slopes span only {max(slopes) / min(slopes):.3g} times, "
                         f"not {DELAY_SLOPE_SPREAD:g}, so the slope term is not determined")
    ys = [value for _, value in points]
    best = None
    for power in DELAY_POWERS:
        xs = [(REFERENCE_SLOPE_V_PER_S / slope) ** power for slope in slopes]
        mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
        term = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
        fixed = mean_y - term * mean_x
        squares = sum((y - fixed - term * x) ** 2 for x, y in zip(xs, ys))
        if best is None or squares < best[0]:
            best = (squares, fixed, term, power)
    return best[1:]


def delay_points(figures):
    return [(run["slope_v_per_s"], run["delay_s"]) for run in figures.values()]


def fitted_parameters(blocks, ramp, delays):
    fixed, term, power = fit_delay(delay_points(delays))
    return block_parameters(blocks, ramp["own_cap_f"], fixed, term, power)


def characterise(header_path, netlist_path, workdir, vdd, runner=None):
    """Parameters of one corner from block simulations through its header and netlist."""
    runner = runner or Runner(header_path, netlist_path, workdir)
    blocks = runner.run("blocks", {"INCLUDES": runner.includes(BLOCK_CELLS)}, BLOCK_FIGURES)
    check_vdd(blocks, vdd, runner.workdir / "model_blocks.log")
    code, sensor_b = ramp_values(blocks)
    trip = blocks["trip_v"]
    levels = {"INCLUDES": runner.includes(BLOCK_CELLS), "TRIP_V": f"{trip:.9g}",
              "EARLY_V": f"{trip - SLOPE_EARLY_V:.9g}", "LATE_V": f"{trip - SLOPE_LATE_V:.9g}"}
    values = dict(levels, SENSOR_B=f"{sensor_b:.6g}", CODE=code)
    values.update(code_bits(code))
    ramp = runner.run("ramp", values, RAMP_FIGURES)

    provisional = block_parameters(blocks, ramp["own_cap_f"], 0.0)
    delays = {}
    for name, ramp_code, c_sense, on_s in delay_runs(provisional):
        expected = pulse_s(provisional, ramp_code, c_sense)
        stop = 1e-6 + min(on_s, 1.5 * expected + 0.3e-6)
        values = dict(levels, CODE=ramp_code, SENSOR=f"{c_sense:.6g}", ON_S=f"{on_s:.6g}",
                      STOP_S=f"{stop:.6g}", STEP_S=f"{min(10e-9, expected / 200):.3g}")
        values.update(code_bits(ramp_code))
        delays[name] = runner.run("delay", values, DELAY_FIGURES, label=f"delay_{name}")
    return fitted_parameters(blocks, ramp, delays)


def characterise_corner(name, netlist_path, workdir, limits="signoff/slitau.limits.toml"):
    """characterise() at one corner of the limits file, for runs that signoff gives no header."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / f"header_{name}.spice"
    header.write_text(corner_header(name, limits))
    vdd = re.search(r"^\.param vdd=(\S+)$", header.read_text(), re.MULTILINE)
    return characterise(header, netlist_path, workdir, float(vdd.group(1)))


def check_vdd(blocks, vdd, where):
    if abs(blocks["vdd_v"] - vdd) > 1e-6 * max(abs(vdd), 1.0):
        raise ModelError(f"{where}: the header's vdd is {blocks['vdd_v']:g} V, not {vdd:g} V")


def read_characterisation(folder):
    """Parameters again from the deck logs that a characterisation left in its folder."""
    folder = pathlib.Path(folder)
    blocks = read_figures(folder / "model_blocks.log", BLOCK_FIGURES)
    ramp = read_figures(folder / "model_ramp.log", RAMP_FIGURES)
    delays = {name: read_figures(folder / f"model_delay_{name}.log", DELAY_FIGURES) for name, _ in DELAY_RAMPS}
    return fitted_parameters(blocks, ramp, delays)


def delay_lines(folder, params):
    """Each ramp of the fit with the fit's residual, then the residual at the 10 pF lock ramp."""
    folder = pathlib.Path(folder)
    lines = []
    for name, _ in DELAY_RAMPS:
        run = read_figures(folder / f"model_delay_{name}.log", DELAY_FIGURES)
        residual = run["delay_s"] - delay(params, run["slope_v_per_s"])
        lines.append(f"delay ramp {name}: code {run['code']:g}, slope {run['slope_v_per_s'] * 1e-6:.4g} V/us, "
                     f"delay {run['delay_s'] * 1e9:.3f} ns, fit residual {residual * 1e9:+.3f} ns")
    ramp = read_figures(folder / "model_ramp.log", RAMP_FIGURES)
    residual = ramp["delay_s"] - delay(params, ramp["slope_a_v_per_s"])
    lines.append(f"delay at the 10 pF lock ramp (code {ramp['code_a']:g}, slope "
                 f"{ramp['slope_a_v_per_s'] * 1e-6:.4g} V/us, not in the fit): {ramp['delay_s'] * 1e9:.3f} ns")
    lines.append(f"delay_lock_residual_ns = {residual * 1e9:.6g}")
    return lines


def ramp_check(folder, params):
    """Ramp time of the ramp deck's branch A against the model's, at the deck's code."""
    ramp = read_figures(pathlib.Path(folder) / "model_ramp.log", RAMP_FIGURES)
    code = int(ramp["code_a"])
    if code != ramp["code_a"]:
        raise ModelError(f"{folder}: ramp deck code {ramp['code_a']!r} is not an integer")
    node = node_total_f(params, code, C_LOCK_F, other_f=ramp["sensor_b_f"] + params.own_cap_f)
    model = series_ohm(params, code) * node * math.log(1 / (1 - params.trip_frac))
    return code, ramp["ramp_a_s"], model


# Noise estimate

BOLTZMANN = 1.380649e-23
KT_C_RANGE = (0.8, 1.25)


@dataclasses.dataclass(frozen=True)
class NoiseEstimate:
    sense_noise_v: float
    kt_c_v: float
    stage_gain: float
    sigma_v: float
    slope_v_per_s: float
    sigma_t_s: float
    node_f: float
    width_s: float
    noise_f: float


def noise_estimate(runner, params, code, c_sense=C_LOCK_F, c_par=C_PAR_F):
    """Input-referred noise in farads: comparator .noise at its trip bias, over the ramp slope.

    This is an estimate. ngspice's devices are silent in a transient, so the figure comes from
    the small-signal noise of the first stage and of the ladder with the node capacitance.
    """
    values = {"INCLUDES": runner.includes(("slitau_ladders", "slitau_core")),
              "TRIP_V": f"{params.trip_frac * params.vdd_v:.9g}", "STAGE": runner.first_stage_node()}
    values.update(code_bits(code))
    figures = runner.run("noise", values, ["stage_gain", "stage_noise_v", "sense_noise_v", "stage_v", "sense_v"])
    log_path = runner.workdir / "model_noise.log"
    log = log_path.read_text()
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise ModelError(f"{log_path}: the noise run did not use the sparse solver")
    gain = figures["stage_gain"]
    if gain < STAGE_GAIN_MIN:
        raise ModelError(f"{log_path}: first-stage gain {gain:.3g} at the trip bias, "
                         "so the stage is not in its high-gain region")
    node = node_total_f(params, code, c_sense, c_par)
    kt_c = math.sqrt(BOLTZMANN * (runner.temperature_c() + 273.15) / node)
    ratio = figures["sense_noise_v"] / kt_c
    if not KT_C_RANGE[0] < ratio < KT_C_RANGE[1]:
        raise ModelError(f"{log_path}: sense-node noise {figures['sense_noise_v'] * 1e6:.3g} uV against "
                         f"{kt_c * 1e6:.3g} uV of kT/C, so the ladder's noise is missing or wrong")
    sigma_v = figures["stage_noise_v"] / gain
    slope = params.vdd_v * (1 - params.trip_frac) / (series_ohm(params, code) * node)
    sigma_t = sigma_v / slope
    width = pulse_s(params, code, c_sense, c_par)
    return NoiseEstimate(figures["sense_noise_v"], kt_c, gain, sigma_v, slope, sigma_t, node, width,
                         node * sigma_t / width)


# Transistor conversion

def transistor_pulse_s(runner, code, c_sense=C_LOCK_F, label="conversion"):
    """pwm_a width of one conversion of the analog top with c_sense and 2 pF on both branches."""
    values = {"INCLUDES": runner.includes(BLOCK_CELLS + ("slitau_afe",)), "SENSOR": f"{c_sense:.6g}"}
    values.update(code_bits(code))
    figures = runner.run("conversion", values, ["width_a_s", "width_b_s", "on_time_s"], label=label)
    width, on_time = figures["width_a_s"], figures["on_time_s"]
    if not 0 < width < on_time - LOCK_MARGIN_S:
        raise ModelError(f"{runner.workdir / ('model_' + label + '.log')}: pwm_a width {width:.6g} s does not end "
                         f"inside the on-time of {on_time:.6g} s")
    return width


def error_pct(model_s, transistors_s):
    return 100 * (model_s - transistors_s) / transistors_s


# Command bench

def sensor_name(c_sense):
    return f"{c_sense * 1e12:g}p"


def trajectory_line(label, rows, settle):
    codes = " ".join(str(row.code) for row in rows)
    fills = " ".join(f"{row.fill * 100:.1f}" for row in rows)
    return f"{label}: codes {codes} fill {fills} % settle {settle}"


def parameter_lines(params, code):
    share = ladder_share_f(params, code, C_LOCK_F + C_PAR_F + params.own_cap_f)
    return [
        f"r_unit_kohm = {params.unit_ohm / 1e3:.6g}",
        f"r_on_kohm = {params.switch_on_ohm / 1e3:.6g}",
        f"r_out_ohm = {params.buffer_out_ohm:.6g}",
        f"c_own_ff = {params.own_cap_f * 1e15:.6g}",
        f"c_share_ff = {share * 1e15:.6g}",
        f"trip_frac = {params.trip_frac:.6g}",
        f"delay_fixed_ns = {params.delay_s * 1e9:.6g}",
        f"delay_slope_ns = {params.delay_slope_s * 1e9:.6g}",
        f"delay_power = {params.delay_power:.6g}",
    ]


def bench(environment):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ModelError(f"environment lacks {', '.join(missing)}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
    started = time.monotonic()
    runner = Runner(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"])
    params = characterise(runner.header, runner.netlist, runner.workdir, vdd, runner=runner)

    lines = []
    code = final_code(params)
    lines += parameter_lines(params, code)
    ramp_code, ramp_deck, ramp_model = ramp_check(runner.workdir, params)
    lines.append(f"ramp to the trip at code {ramp_code} with 10 pF, ramp deck: block transient {ramp_deck * 1e6:.4f} us, "
                 f"model {ramp_model * 1e6:.4f} us")
    for c_sense in SENSORS_F:
        rows, settle = trajectory(params, c_sense)
        lines.append(trajectory_line(f"trajectory {sensor_name(c_sense)}", rows, settle))
    lines.append(f"lock_code_10p = {code}")
    for table_code in C_OWN_CODES:
        own = params.own_cap_f + ladder_share_f(params, table_code, C_LOCK_F + C_PAR_F + params.own_cap_f)
        lines.append(f"c_own_code{table_code}_ff = {own * 1e15:.6g}")

    lines += delay_lines(runner.workdir, params)

    model = pulse_s(params, code, C_LOCK_F)
    transistors = transistor_pulse_s(runner, code)
    lines.append(f"tpw_model_ns = {model * 1e9:.6g}")
    lines.append(f"tpw_transistor_ns = {transistors * 1e9:.6g}")
    lines.append(f"tpw_error_pct = {error_pct(model, transistors):.6g}")

    # the ends of the range: 2 pF at code 1, 2 and 50 pF at their lock codes
    checks = [("code1", CODE_FIRST, 2e-12)]
    checks += [(sensor_name(c_sense), final_code(params, c_sense), c_sense) for c_sense in (2e-12, 50e-12)]
    for name, check_code_value, c_sense in checks:
        model = pulse_s(params, check_code_value, c_sense)
        transistors = transistor_pulse_s(runner, check_code_value, c_sense, label=f"conversion_{name}")
        lines.append(f"{sensor_name(c_sense)} at code {check_code_value}: model {model * 1e9:.2f} ns, "
                     f"transistors {transistors * 1e9:.2f} ns")
        lines.append(f"tpw_error_{name}_pct = {error_pct(model, transistors):.6g}")

    noise = noise_estimate(runner, params, code)
    lines.append(f"sense-node noise {noise.sense_noise_v * 1e6:.2f} uV against {noise.kt_c_v * 1e6:.2f} uV of kT/C, "
                 "so the ladder's rhigh devices make their thermal noise")
    lines.append("noise_ff is an estimate: .noise of the comparator's first stage and the ladder at the trip "
                 "bias, 1 Hz to 10 GHz, referred to the input by the stage gain and divided by the model's ramp slope")
    lines.append(f"noise_gain = {noise.stage_gain:.6g}")
    lines.append(f"noise_uv = {noise.sigma_v * 1e6:.6g}")
    lines.append(f"jitter_ns = {noise.sigma_t_s * 1e9:.6g}")
    lines.append(f"noise_ff = {noise.noise_f * 1e15:.6g}")
    spent = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in runner.cpu_s.items())
    lines.append(f"ngspice cpu {sum(runner.cpu_s.values()):.1f} s ({spent}), {time.monotonic() - started:.1f} s wall")
    return lines


# Trajectories beside the transistor lock runs

CONVERSION_LINE = re.compile(
    r"^conversion (\d+): code_a (\d+) code_b (\d+) tpw_a ([-+.\deE]+) us fill_a ([-+.\deE]+) % ")
SETTLE_LINE = re.compile(r"^settle_conversions = (\d+)$")


def read_lock_run(path):
    """Codes, fills and settle figure of branch A from a lock bench's post.log."""
    path = pathlib.Path(path)
    codes, fills, settles = [], [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("conversion "):
            match = CONVERSION_LINE.match(line)
            if not match:
                raise ModelError(f"{path}: line {number}: unreadable conversion line '{line}'")
            if int(match.group(1)) != len(codes) + 1:
                raise ModelError(f"{path}: line {number}: conversion {match.group(1)} out of order")
            try:
                fill = float(match.group(5))
            except ValueError:
                raise ModelError(f"{path}: line {number}: fill '{match.group(5)}' is not a number") from None
            if not math.isfinite(fill):
                raise ModelError(f"{path}: line {number}: fill '{match.group(5)}' is not finite")
            codes.append(int(match.group(2)))
            fills.append(fill)
        elif line.startswith("settle_conversions"):
            match = SETTLE_LINE.match(line)
            if not match:
                raise ModelError(f"{path}: line {number}: unreadable settle line '{line}'")
            settles.append(int(match.group(1)))
    if not codes:
        raise ModelError(f"{path}: no conversion lines")
    if len(settles) != 1:
        raise ModelError(f"{path}: {len(settles)} settle_conversions lines, not one")
    return codes, fills, settles[0]


def find_lock_run(lock_runs, corner, name):
    """The first lock run of this corner and sensor in single mode, as signoff sim or run names it."""
    for folder in lock_runs:
        for mode in ("diff_0.0", "diff_0"):
            post = pathlib.Path(folder) / f"{corner}_csense_{name}_{mode}" / "post.log"
            if post.is_file():
                return post
    return None


def trajectories(folders, lock_runs):
    if isinstance(lock_runs, (str, pathlib.Path)):
        lock_runs = [lock_runs]
    lines = []
    for folder in folders:
        folder = pathlib.Path(folder)
        corner = folder.name
        params = read_characterisation(folder)
        lines.append(f"== {corner}: model from {folder}")
        for c_sense in SENSORS_F:
            name = sensor_name(c_sense)
            rows, settle = trajectory(params, c_sense)
            lines.append(trajectory_line(f"{name:>5} model      ", rows, settle))
            post = find_lock_run(lock_runs, corner, name)
            if post is not None:
                codes, fills, settled = read_lock_run(post)
                lines.append(f"{name:>5} transistors: codes {' '.join(map(str, codes))} fill "
                             f"{' '.join(f'{fill:.1f}' for fill in fills)} % settle {settled} ({post.parent})")
            else:
                lines.append(f"{name:>5} transistors: no run in {', '.join(map(str, lock_runs))}")
    return lines


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m slitau.model")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kinds.add_parser("bench", help="signoff command bench: reads SIGNOFF_HEADER, _NETLIST, _DIR, _VDD")
    command = kinds.add_parser("trajectories", help="model trajectories of model-bench run folders")
    command.add_argument("folders", nargs="+")
    command.add_argument("--lock-runs", action="append",
                         help="folder of lock runs, searched in the order given")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.kind == "bench":
            lines = bench(os.environ)
        else:
            lines = trajectories(arguments.folders, arguments.lock_runs or ["build/corners/spec/lock"])
    except (ModelError, OSError) as error:
        print(f"slitau.model {arguments.kind}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
