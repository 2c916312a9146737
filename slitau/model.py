"""Behavioural model of the Slitau front end, its block characterisation and its command bench."""

import argparse
import bisect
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
    """Figures of one corner. The level tables are optional: without them the switch resistance
    and the core capacitance keep their single values at every level of the ramp."""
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
    levels_v: tuple = ()        # levels of the tables below, rising
    switch_levels_ohm: tuple = ()   # one closed switch at each level
    open_levels_f: tuple = ()   # open_cap_f at each level, one row per node
    closed_levels_f: tuple = ()     # closed_cap_f at each level, one row per node
    own_levels_v: tuple = ()    # levels of the own node's charge, from its start to the trip
    own_charge_c: tuple = ()    # charge into the core's own sense node up to each of those levels
    wire_cap_f: tuple = (0.0,) * SEGMENTS   # the analog top's wires on t0 ... t5
    ex_wire_f: float = 0.0      # the analog top's wire on ex

    def __post_init__(self):
        for name in ("segment_ohm", "ladder_cap_f", "open_cap_f", "closed_cap_f", "wire_cap_f"):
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
        for name in ("switch_on_ohm", "buffer_out_ohm", "own_cap_f", "delay_slope_s", "ex_wire_f"):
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
        self.check_tables()

    def check_tables(self):
        levels = check_levels("levels_v", self.levels_v)
        switch = check_row("switch_levels_ohm", self.switch_levels_ohm, len(levels), 0.0)
        if levels and min(switch) <= 0:
            raise ModelError("parameter switch_levels_ohm must be positive")
        tables = {}
        for name in ("open_levels_f", "closed_levels_f"):
            rows = getattr(self, name)
            if not levels and not rows:
                tables[name] = ()
                continue
            if len(rows) != SEGMENTS:
                raise ModelError(f"parameter {name} needs {SEGMENTS} rows, got {len(rows)}")
            tables[name] = tuple(check_row(name, row, len(levels), None) for row in rows)
        own_levels = check_levels("own_levels_v", self.own_levels_v)
        own = check_row("own_charge_c", self.own_charge_c, len(own_levels), None)
        object.__setattr__(self, "levels_v", levels)
        object.__setattr__(self, "switch_levels_ohm", switch)
        object.__setattr__(self, "own_levels_v", own_levels)
        object.__setattr__(self, "own_charge_c", own)
        for name, rows in tables.items():
            object.__setattr__(self, name, rows)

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


def check_levels(name, levels):
    """A level table's levels: none, or at least two, rising."""
    if not isinstance(levels, (tuple, list)):
        raise ModelError(f"parameter {name} is not a list of levels: {levels!r}")
    for value in levels:
        check_value(name, value)
    levels = tuple(float(value) for value in levels)
    if len(levels) == 1:
        raise ModelError(f"parameter {name} has one level, a table needs two or none")
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise ModelError(f"parameter {name} does not rise: {levels!r}")
    return levels


def check_row(name, row, length, minimum):
    if not isinstance(row, (tuple, list)):
        raise ModelError(f"parameter {name} is not a list of values: {row!r}")
    if len(row) != length:
        raise ModelError(f"parameter {name} needs {length} values, one per level, got {len(row)}")
    for value in row:
        check_value(name, value, minimum)
    return tuple(float(value) for value in row)


def interpolate(levels, values, level):
    """Linear in the level, held at the table's ends."""
    if level <= levels[0]:
        return values[0]
    if level >= levels[-1]:
        return values[-1]
    upper = bisect.bisect_right(levels, level)
    lower = upper - 1
    share = (level - levels[lower]) / (levels[upper] - levels[lower])
    return values[lower] + share * (values[upper] - values[lower])


# Ladder

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_HIGH:
        raise ModelError(f"code must be an integer from 0 to {CODE_HIGH}, got {code!r}")


def switch_closed(code, index):
    """Switch index (0 at the sense end) shorts its segment while code bit 5 - index is 0."""
    return not (code >> (SEGMENTS - 1 - index)) & 1


def parallel(first, second):
    return first * second / (first + second)


def switch_ohm(params, level=None):
    """One closed switch with both ends at level, or at mid-rail without a level or a table."""
    if level is None or not params.levels_v:
        return params.switch_on_ohm
    return interpolate(params.levels_v, params.switch_levels_ohm, level)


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


def core_cap_f(params, node, closed_side, level=None):
    """Core capacitance at one node with closed_side of its neighbouring switches closed."""
    if level is None or not params.levels_v:
        open_f, closed_f = params.open_cap_f[node], params.closed_cap_f[node]
    else:
        open_f = interpolate(params.levels_v, params.open_levels_f[node], level)
        closed_f = interpolate(params.levels_v, params.closed_levels_f[node], level)
    neighbours = 2 if 0 < node else 1
    core = open_f if node else 0.0
    return core + closed_side * (closed_f - open_f) / neighbours


def node_cap_f(params, code, levels=None):
    """Ladder, wire and core capacitance at t0 ... t5, without the core's own sense node (C_own).

    With levels (one per node) the core's part is taken at each node's level.
    """
    check_code(code)
    caps = []
    for node in range(SEGMENTS):
        neighbours = [index for index in (node - 1, node) if 0 <= index < SEGMENTS]
        closed = sum(switch_closed(code, index) for index in neighbours)
        level = None if levels is None else levels[node]
        caps.append(params.ladder_cap_f[node] + params.wire_cap_f[node] + core_cap_f(params, node, closed, level))
    return caps


def ladder_share_f(params, code, c_other):
    """Capacitance that adds to the sense node's, from the Elmore delay of the ladder and buffer.

    Each node counts with the resistance it shares with the sense node's path to the buffer,
    over the whole series resistance. The other branch and the ex wire charge through the buffer too.
    """
    links = link_ohm(params, code)
    total = series_ohm(params, code)
    share = 0.0
    for node, cap in enumerate(node_cap_f(params, code)):
        share += cap * (params.buffer_out_ohm + sum(links[node:])) / total
    return share + (c_other + params.ex_wire_f) * params.buffer_out_ohm / total


def check_cap(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} must be a finite capacitance of at least 0 F, got {value!r}")


def other_node_f(params, c_sense, c_par=C_PAR_F, c_other=None):
    c_other = c_sense if c_other is None else c_other
    check_cap("c_other", c_other)
    return c_other + c_par + params.own_cap_f + params.wire_cap_f[0]


def node_total_f(params, code, c_sense, c_par=C_PAR_F, c_other=None, other_f=None):
    """C_sense + C_par + C_own + share at mid-rail; the other branch's node is other_f, or built from c_other."""
    check_cap("c_sense", c_sense)
    check_cap("c_par", c_par)
    if other_f is None:
        other_f = other_node_f(params, c_sense, c_par, c_other)
    check_cap("other_f", other_f)
    return c_sense + c_par + params.own_cap_f + ladder_share_f(params, code, other_f)


# Ramp over its levels

def check_leak(leak_ohm):
    if isinstance(leak_ohm, bool) or not isinstance(leak_ohm, (int, float)) or math.isnan(leak_ohm) or leak_ohm <= 0:
        raise ModelError(f"sensor leakage must be a resistance above 0 Ohm, got {leak_ohm!r}")


def ramp_state(params, code, level):
    """Series resistance and Elmore time constant (own node left out) with the sense node at level.

    Each closed switch is taken at the level of its own two taps. Those follow the sense node
    up the ladder, so they come from a second pass over the resistances of the first.
    """
    vex = params.vdd_v
    closed = [switch_closed(code, index) for index in range(SEGMENTS)]
    node_levels = [level] * (SEGMENTS + 1)
    passes = 2 if params.levels_v else 1
    for _ in range(passes):
        links = [parallel(segment, switch_ohm(params, (node_levels[index] + node_levels[index + 1]) / 2))
                 if closed[index] else segment for index, segment in enumerate(params.segment_ohm)]
        total = sum(links) + params.buffer_out_ohm
        below = 0.0
        for index, link in enumerate(links):
            node_levels[index] = level + (vex - level) * below / total
            below += link
        node_levels[SEGMENTS] = level + (vex - level) * below / total
    above = params.buffer_out_ohm
    elmore = 0.0
    caps = node_cap_f(params, code, node_levels if params.levels_v else None)
    for node in reversed(range(SEGMENTS)):
        above += links[node]
        elmore += caps[node] * above
    return total, elmore


def own_charge_steps(params, top):
    """(level, charge) of each step of the own node's charge table below top, at the step's middle."""
    steps = []
    levels, charges = params.own_levels_v, params.own_charge_c
    for index in range(len(levels) - 1):
        lower, upper = levels[index], min(levels[index + 1], top)
        if upper <= lower:
            break
        charge = (charges[index + 1] - charges[index]) * (upper - lower) / (levels[index + 1] - levels[index])
        steps.append(((lower + upper) / 2, charge))
    return steps


# The closed switches' capacitance rises steeply where the PMOS turns on, so the ramp needs more
# points than its smooth parts would.
QUADRATURE_POINTS = 32


def legendre_points(count):
    """Gauss-Legendre nodes and weights on [0, 1]."""
    points = []
    for index in range(count):
        x = math.cos(math.pi * (index + 0.75) / (count + 0.5))
        for _ in range(100):
            previous, value = 1.0, x
            for order in range(2, count + 1):
                previous, value = value, ((2 * order - 1) * x * value - (order - 1) * previous) / order
            slope = count * (x * value - previous) / (x * x - 1)
            step = value / slope
            x -= step
            if abs(step) < 1e-15:
                break
        points.append(((1 - x) / 2, 1 / ((1 - x * x) * slope * slope)))
    return sorted(points)


LEGENDRE = legendre_points(QUADRATURE_POINTS)


def ramp_integrals(params, code, c_sense, c_par=C_PAR_F, c_other=None, leak_ohm=math.inf, level=None, other_f=None):
    """Time for the sense node to charge from 0 V to level (default the trip), and ∂t/∂C_sense.

    Where the other branch carries the same sensor (c_other and other_f not given), ∂t/∂C_sense
    takes both sensors as they step together, as in the sensitivity bench.

    dt = τ(V)·dV / (V_ex − V − V·R(V)/R_leak), with τ(V) the Elmore time constant of the node
    at level V. The integral runs in u = ln(V∞/(V∞ − V)), V∞ = V_ex/(1 + R/R_leak) with R at the
    trip, so that a constant ladder gives exactly the closed form. Both are inf where the node
    never reaches level.
    """
    check_code(code)
    check_cap("c_sense", c_sense)
    check_cap("c_par", c_par)
    check_leak(leak_ohm)
    other = other_node_f(params, c_sense, c_par, c_other) if other_f is None else other_f
    check_cap("other_f", other)
    trip = params.trip_frac * params.vdd_v
    top = trip if level is None else level
    vex = params.vdd_v
    direct = c_sense + c_par + (0.0 if params.own_levels_v else params.own_cap_f)

    def drive(value, total):
        return vex - value - value * total / leak_ohm

    reference, _ = ramp_state(params, code, trip)
    final = vex / (1 + reference / leak_ohm)
    if top >= final:
        return math.inf, math.inf
    span = math.log(final / (final - top))
    time = 0.0
    gain = 0.0
    shared = params.buffer_out_ohm if c_other is None and other_f is None else 0.0
    for position, weight in LEGENDRE:
        value = final * (1 - math.exp(-position * span))
        total, elmore = ramp_state(params, code, value)
        remaining = drive(value, total)
        if remaining <= 0:
            return math.inf, math.inf
        factor = weight * span * (final - value) / remaining
        time += factor * (total * direct + elmore + (other + params.ex_wire_f) * params.buffer_out_ohm)
        gain += factor * (total + shared)
    for value, charge in own_charge_steps(params, top):
        total, _ = ramp_state(params, code, value)
        remaining = drive(value, total)
        if remaining <= 0:
            return math.inf, math.inf
        time += charge * total / remaining
    if drive(top, ramp_state(params, code, top)[0]) <= 0:
        return math.inf, math.inf
    return time, gain


def ramp_s(params, code, c_sense, c_par=C_PAR_F, c_other=None, leak_ohm=math.inf, level=None, other_f=None):
    return ramp_integrals(params, code, c_sense, c_par, c_other, leak_ohm, level, other_f)[0]


def node_f(params, code, c_sense, c_par=C_PAR_F, c_other=None, level=None):
    """C_node as the sensitivity bench reads it: time to level over its change per farad of sensor.

    Without c_other both branches' sensors step, as in the bench, and the buffer's share of the
    other branch then counts against C_node (about R_out/R of it, 0.1 % at the lock code).
    """
    time, gain = ramp_integrals(params, code, c_sense, c_par, c_other, level=level)
    return time / gain


def own_f(params, code, c_sense=C_LOCK_F, c_par=C_PAR_F, level=None):
    """C_own at a code: C_node less the sensor and the parasitic, timed to level (default 0.9 of the trip)."""
    level = OWN_LEVEL_SHARE * params.trip_frac * params.vdd_v if level is None else level
    return node_f(params, code, c_sense, c_par, level=level) - c_sense - c_par


def trip_slope(params, code, c_sense, c_par=C_PAR_F, c_other=None, leak_ohm=math.inf):
    """Slope of the sense node at the trip point, from the time constant just below it as the delay deck reads it."""
    trip = params.trip_frac * params.vdd_v
    below = trip - (SLOPE_EARLY_V + SLOPE_LATE_V) / 2
    total, elmore = ramp_state(params, code, below)
    other = other_node_f(params, c_sense, c_par, c_other)
    own = own_cap_at(params, below) if params.own_levels_v else params.own_cap_f
    tau = total * (c_sense + c_par + own) + elmore + (other + params.ex_wire_f) * params.buffer_out_ohm
    trip_total, _ = ramp_state(params, code, trip)
    return (params.vdd_v - trip - trip * trip_total / leak_ohm) / tau


def own_cap_at(params, level):
    """Incremental capacitance of the own node at level, from its charge table."""
    levels, charges = params.own_levels_v, params.own_charge_c
    upper = min(max(bisect.bisect_right(levels, level), 1), len(levels) - 1)
    return (charges[upper] - charges[upper - 1]) / (levels[upper] - levels[upper - 1])


# Pulse and count

def delay(params, slope_v_per_s):
    """t_d = t_fixed + t_slope·(1 V/us / slope)^p."""
    return params.delay_s + params.delay_slope_s * (REFERENCE_SLOPE_V_PER_S / slope_v_per_s) ** params.delay_power


def pulse_s(params, code, c_sense, c_par=C_PAR_F, c_other=None, leak_ohm=math.inf):
    """T_pw = ramp to the trip + t_d(slope at the trip); inf where the node never trips.

    With constant figures the ramp is τ·ln(1/(1−α)), τ = (R_ladder + R_switches + R_out)·(C_sense
    + C_par + C_own + share). c_other is the sensor on the other branch (default: the same),
    which loads the buffer too. leak_ohm is a resistor across the sensor.
    """
    ramp = ramp_s(params, code, c_sense, c_par, c_other, leak_ohm)
    if math.isinf(ramp):
        return math.inf
    slope = trip_slope(params, code, c_sense, c_par, c_other, leak_ohm)
    return ramp + delay(params, slope)


def samples_high(width_s, phase=0.0):
    """Clock samples inside the window that see the pulse high, and whether the last one does.

    The samples fall phase clock periods after the pulse rises, then every period. A pulse can't
    outlast the on-time, because the XOR ends it with ex, so an infinite width (a node that never
    trips) counts as a clip.
    """
    if isinstance(phase, bool) or not isinstance(phase, (int, float)) or not 0 <= phase < 1:
        raise ModelError(f"phase must lie in [0, 1) clock periods, got {phase!r}")
    if math.isnan(width_s) or width_s < 0:
        raise ModelError(f"pulse width must be a number and not negative, got {width_s!r}")
    # Rounded first, so that a width of exactly n periods never counts n + 1 by a last-bit error.
    periods = round(min(width_s, T_ON_S) / CLOCK_PERIOD_S - phase, 9)
    high = max(0, math.ceil(periods))
    high = min(high, WINDOW_SAMPLES)
    return high, high == WINDOW_SAMPLES


def count(params, code, c_sense, phase=0.0, c_par=C_PAR_F, c_other=None, leak_ohm=math.inf):
    return samples_high(pulse_s(params, code, c_sense, c_par, c_other, leak_ohm), phase)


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


def trajectory(params, c_sense, conversions=10, diff=False, c_sense_b=None, phase=0.0, c_par=C_PAR_F,
               leak_ohm=math.inf, widths=None):
    """Conversions after enable and the settle index as the lock bench prints it.

    In single mode the rows are branch A's, and c_sense_b (default: the same sensor) only loads
    the shared buffer. In differential mode the rows follow the branch with the larger count.
    leak_ohm is a resistor across each sensor. widths, if given, keeps branch A's pulse widths by
    code for further runs of the same sensors at other phases.
    """
    if isinstance(conversions, bool) or not isinstance(conversions, int) or conversions < 1:
        raise ModelError(f"conversions must be a positive integer, got {conversions!r}")
    c_sense_b = c_sense if c_sense_b is None else c_sense_b
    code = CODE_FIRST
    rows = []
    widths = {} if widths is None else widths
    for _ in range(conversions):
        if code not in widths:
            widths[code] = pulse_s(params, code, c_sense, c_par, c_other=c_sense_b, leak_ohm=leak_ohm)
        width_a = widths[code]
        high_a, clip_a = samples_high(width_a, phase)
        width, high, clipped = width_a, high_a, clip_a
        if diff:
            width_b = pulse_s(params, code, c_sense_b, c_par, c_other=c_sense, leak_ohm=leak_ohm)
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


# Sensor leakage that slows the lock

LEAK_SENSORS_F = (2e-12, 10e-12, 50e-12)
LEAK_SETTLE_MAX = 3
LEAK_TOP_OHM = 1e10
LEAK_BOTTOM_OHM = 1e4
LEAK_STEPS_PER_DECADE = 100
LEAK_TOLERANCE = 1e-3
LEAK_CASE_OHM = 5e6
# The clock samples the pulse at a phase that the corner's delays set, so every tenth is tried
LEAK_PHASES = tuple(step / 10 for step in range(10))


def slow_phase(params, c_sense, leak_ohm):
    """The first sampling phase at which the lock takes more than three conversions, or None."""
    widths = {}
    for phase in LEAK_PHASES:
        _, settle = trajectory(params, c_sense, phase=phase, leak_ohm=leak_ohm, widths=widths)
        if settle > LEAK_SETTLE_MAX:
            return phase
    return None


def slow_lock(params, c_sense, leak_ohm):
    return slow_phase(params, c_sense, leak_ohm) is not None


def leak_threshold_ohm(params, c_sense):
    """Largest resistor across the sensor at which the lock takes more than three conversions at
    some sampling phase.

    The search steps down from 10 GOhm, 100 steps a decade, to the first slow lock, and then
    halves the step that it crossed to 0.1 %. A slow island narrower than one step above that
    point would be missed.
    """
    if slow_lock(params, c_sense, math.inf):
        raise ModelError(f"{sensor_name(c_sense)} takes more than {LEAK_SETTLE_MAX} conversions without leakage")
    fast = LEAK_TOP_OHM
    steps = round(math.log10(LEAK_TOP_OHM / LEAK_BOTTOM_OHM) * LEAK_STEPS_PER_DECADE)
    for step in range(1, steps + 1):
        value = LEAK_TOP_OHM * 10 ** (-step / LEAK_STEPS_PER_DECADE)
        if slow_lock(params, c_sense, value):
            slow = value
            break
        fast = value
    else:
        raise ModelError(f"{sensor_name(c_sense)} locks within {LEAK_SETTLE_MAX} conversions down to "
                         f"{LEAK_BOTTOM_OHM:g} Ohm of leakage")
    while fast / slow > 1 + LEAK_TOLERANCE:
        middle = math.sqrt(fast * slow)
        if slow_lock(params, c_sense, middle):
            slow = middle
        else:
            fast = middle
    return slow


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

# Level tables: every 1/24 of the supply, from the DC sweep of the closed switches and a slow
# ramp of every core port
LEVEL_STEPS = 24
LEVELS = range(LEVEL_STEPS + 1)
CAP_RAMP_V_PER_S = 1e6
CAP_RAMP_START_S = 0.1e-6
CAP_RAMP_MARGIN_V = 0.05
# Own-node charge levels closer than this to the start or the trip are left out
OWN_LEVEL_GAP_V = 0.01
# Level of C_own, as the sensitivity bench times its sense nodes: this share of the trip voltage
OWN_LEVEL_SHARE = 0.9

BLOCK_FIGURES = (
    ["vdd_v", "trip_v", "trip_frac", "buffer_out_ohm"]
    + [f"segment{index}_ohm" for index in range(SEGMENTS)]
    + [f"switch{index}_on_ohm" for index in range(SEGMENTS)]
    + [f"ladder{index}_f" for index in range(SEGMENTS)]
    + [f"level{step}_v" for step in LEVELS]
    + [f"switch_on_ohm_{step}" for step in LEVELS]
    + [f"{kind}{index}_f_{step}" for kind in ("open", "closed") for index in range(SEGMENTS) for step in LEVELS]
)
RAMP_FIGURES = ["code_a", "sensor_b_f", "ramp_a_s", "width_a_s", "delay_s", "slope_a_v_per_s", "ramp_b_s",
                "start_b_v", "own_cap_f", "own_trip_v", "own_trip_charge_c"]
# Wire loads of the analog top, as the decks print them: sense and taps of branch A, then ex
WIRE_NETS = ("sense_a", "ta1", "ta2", "ta3", "ta4", "ta5", "ex")
WIRE_FIGURES = [f"wire_{net}_f" for net in WIRE_NETS]
AFE_SCHEMATIC = ROOT / "analog" / "slitau_afe.spice"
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


def grid_levels(vdd):
    return [vdd * step / LEVEL_STEPS for step in LEVELS]


def level_table(blocks, kind):
    return tuple(tuple(blocks[f"{kind}{index}_f_{step}"] for step in LEVELS) for index in range(SEGMENTS))


def block_parameters(blocks, own_cap_f, delay_s, delay_slope_s=0.0, delay_power=1.0, own=((), ()),
                     wires=None):
    """Parameters from the blocks deck's figures; the single core capacitances are those at half the trip."""
    levels = tuple(blocks[f"level{step}_v"] for step in LEVELS)
    open_levels, closed_levels = level_table(blocks, "open"), level_table(blocks, "closed")
    half = blocks["trip_v"] / 2
    wires = wires or {}
    return Parameters(
        vdd_v=blocks["vdd_v"],
        segment_ohm=tuple(blocks[f"segment{index}_ohm"] for index in range(SEGMENTS)),
        switch_on_ohm=sum(blocks[f"switch{index}_on_ohm"] for index in range(SEGMENTS)) / SEGMENTS,
        buffer_out_ohm=blocks["buffer_out_ohm"],
        own_cap_f=own_cap_f,
        ladder_cap_f=tuple(blocks[f"ladder{index}_f"] for index in range(SEGMENTS)),
        open_cap_f=tuple(interpolate(levels, row, half) for row in open_levels),
        closed_cap_f=tuple(interpolate(levels, row, half) for row in closed_levels),
        trip_frac=blocks["trip_frac"],
        delay_s=delay_s,
        delay_slope_s=delay_slope_s,
        delay_power=delay_power,
        levels_v=levels,
        switch_levels_ohm=tuple(blocks[f"switch_on_ohm_{step}"] for step in LEVELS),
        open_levels_f=open_levels,
        closed_levels_f=closed_levels,
        own_levels_v=own[0],
        own_charge_c=own[1],
        wire_cap_f=tuple(wires.get(net, 0.0) for net in WIRE_NETS[:SEGMENTS]),
        ex_wire_f=wires.get("ex", 0.0),
    )


def block_values(vdd):
    """Template values of the blocks deck: the level sweep and the ramp's read-out lines."""
    levels = grid_levels(vdd)
    step = vdd / LEVEL_STEPS
    end = CAP_RAMP_START_S + (vdd + 2 * CAP_RAMP_MARGIN_V) / CAP_RAMP_V_PER_S
    switch_lines, cap_lines = [], []
    for index, level in zip(LEVELS, levels):
        switch_lines += [f"meas dc on_at{index} find on_level at={level:.9g}",
                         f'echo "figure level{index}_v = {level:.9g}"',
                         f'echo "figure switch_on_ohm_{index} = $&on_at{index}"']
        time = CAP_RAMP_START_S + (level + CAP_RAMP_MARGIN_V) / CAP_RAMP_V_PER_S
        for kind in ("open", "closed"):
            for node in range(SEGMENTS):
                cap_lines += [f"meas tran {kind}{node}_at{index} find {kind}{node} at={time:.9g}",
                              f'echo "figure {kind}{node}_f_{index} = $&{kind}{node}_at{index}"']
    return {"LEVEL_STEP_V": f"{step:.9g}", "LEVEL_STOP_V": f"{vdd + step / 2:.9g}", "RAMP_START_S": f"{CAP_RAMP_START_S:.9g}",
            "RAMP_END_S": f"{end:.9g}", "RAMP_STOP_S": f"{end:.9g}", "RAMP_SLOPE": f"{CAP_RAMP_V_PER_S:.9g}",
            "SWITCH_LEVELS": "\n".join(switch_lines), "CAP_LEVELS": "\n".join(cap_lines)}


def own_steps(vdd, trip):
    """Grid levels at which the ramp deck reads the own node's charge."""
    return [step for step, level in zip(LEVELS, grid_levels(vdd))
            if OWN_LEVEL_GAP_V < level < trip - OWN_LEVEL_GAP_V]


def own_lines(vdd, trip):
    lines = []
    for step in own_steps(vdd, trip):
        level = grid_levels(vdd)[step]
        lines += [f"meas tran own_cross{step} when v(sense_b)={level:.9g} rise=1 td=0.5u",
                  f"meas tran own_charge{step} integ i(vown_b) from=release to=own_cross{step}",
                  f'echo "figure own_level{step}_v = {level:.9g}"',
                  f'echo "figure own_charge{step}_c = $&own_charge{step}"']
    return "\n".join(lines)


def own_figures(vdd, trip):
    return [f"own_{kind}{step}_{unit}" for step in own_steps(vdd, trip) for kind, unit in (("level", "v"), ("charge", "c"))]


def own_table(blocks, ramp):
    """Levels and charge of the own node from its start to the trip."""
    steps = own_steps(blocks["vdd_v"], blocks["trip_v"])
    levels = [ramp["start_b_v"]] + [ramp[f"own_level{step}_v"] for step in steps] + [ramp["own_trip_v"]]
    charges = [0.0] + [ramp[f"own_charge{step}_c"] for step in steps] + [ramp["own_trip_charge_c"]]
    return tuple(levels), tuple(charges)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
WIRE_LINE = re.compile(r"^\s*(cw_\w+)\s+(\S+)\s+vss\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def spice_number(text, where):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"{where}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def wire_loads(path=AFE_SCHEMATIC):
    """Wire capacitors of the analog top, by net, as its schematic writes them from the top's extraction."""
    path = pathlib.Path(path)
    loads = {}
    for name, net, value in WIRE_LINE.findall(path.read_text()):
        if net in loads:
            raise ModelError(f"{path}: net {net} has two wire capacitors")
        loads[net] = spice_number(value, f"{path}: {name}")
    missing = [net for net in WIRE_NETS + ("sense_b", "tb1", "tb2", "tb3", "tb4", "tb5") if net not in loads]
    if missing:
        raise ModelError(f"{path}: no wire capacitor on {', '.join(missing)}")
    return loads


def wire_values(loads):
    """Deck lines that place the wire loads on the same nets, and print branch A's and ex's."""
    elements = "\n".join(f"Cw_{net} {net} 0 {value:.6g}" for net, value in sorted(loads.items()))
    figures = "\n".join(f'echo "figure wire_{net}_f = {loads[net]:.6g}"' for net in WIRE_NETS)
    return {"WIRES": elements, "WIRE_FIGURES": figures}


def wires_from(ramp):
    return {net: ramp[f"wire_{net}_f"] for net in WIRE_NETS}


def final_code(params, c_sense=C_LOCK_F):
    rows, _ = trajectory(params, c_sense)
    return rows[-1].code


def ramp_values(blocks):
    """Code and branch B's sensor for the ramp deck, from the DC and AC figures alone.

    The ramp runs at the 10 pF lock code that these figures give with the AC capacitance of the
    sense port and no delay. That code sets the ramp's slope, and the delay hardly moves with a
    code more or less.
    """
    own = interpolate(grid_levels(blocks["vdd_v"]), level_table(blocks, "open")[0], blocks["trip_v"] / 2)
    provisional = block_parameters(blocks, own_cap_f=own, delay_s=0.0)
    code = final_code(provisional)
    tau = series_ohm(provisional, code) * node_total_f(provisional, code, C_LOCK_F)
    lighter = node_total_f(provisional, CODE_HIGH, 0.0, c_par=0.0, other_f=C_LOCK_F + C_PAR_F + own)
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


def ramp_parameters(blocks, ramp, delay_s=0.0, delay_slope_s=0.0, delay_power=1.0):
    return block_parameters(blocks, ramp["own_cap_f"], delay_s, delay_slope_s, delay_power,
                            own=own_table(blocks, ramp), wires=wires_from(ramp))


def fitted_parameters(blocks, ramp, delays):
    fixed, term, power = fit_delay(delay_points(delays))
    return ramp_parameters(blocks, ramp, fixed, term, power)


def ramp_figures(blocks):
    return RAMP_FIGURES + WIRE_FIGURES + own_figures(blocks["vdd_v"], blocks["trip_v"])


def characterise(header_path, netlist_path, workdir, vdd, runner=None):
    """Parameters of one corner from block simulations through its header and netlist."""
    runner = runner or Runner(header_path, netlist_path, workdir)
    if "slitau_afe" in runner.defined:
        raise ModelError(f"{runner.netlist}: holds slitau_afe, but the model takes the top's wires "
                         f"from {AFE_SCHEMATIC}")
    wires = wire_values(wire_loads())
    values = dict(block_values(vdd), INCLUDES=runner.includes(BLOCK_CELLS))
    blocks = runner.run("blocks", values, BLOCK_FIGURES)
    check_vdd(blocks, vdd, runner.workdir / "model_blocks.log")
    code, sensor_b = ramp_values(blocks)
    trip = blocks["trip_v"]
    levels = dict(wires, INCLUDES=runner.includes(BLOCK_CELLS), TRIP_V=f"{trip:.9g}",
                  EARLY_V=f"{trip - SLOPE_EARLY_V:.9g}", LATE_V=f"{trip - SLOPE_LATE_V:.9g}")
    values = dict(levels, SENSOR_B=f"{sensor_b:.6g}", CODE=code, OWN_LEVELS=own_lines(vdd, trip))
    values.update(code_bits(code))
    ramp = runner.run("ramp", values, ramp_figures(blocks))

    provisional = ramp_parameters(blocks, ramp)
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
    ramp = read_figures(folder / "model_ramp.log", ramp_figures(blocks))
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
    other = ramp["sensor_b_f"] + params.own_cap_f + params.wire_cap_f[0]
    return code, ramp["ramp_a_s"], ramp_s(params, code, C_LOCK_F, other_f=other)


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
    own = own_f(params, code)
    return [
        f"r_unit_kohm = {params.unit_ohm / 1e3:.6g}",
        f"r_on_kohm = {params.switch_on_ohm / 1e3:.6g}",
        f"r_on_trip_kohm = {switch_ohm(params, params.trip_frac * params.vdd_v) / 1e3:.6g}",
        f"r_out_ohm = {params.buffer_out_ohm:.6g}",
        f"c_own_ff = {params.own_cap_f * 1e15:.6g}",
        f"c_share_ff = {(own - params.own_cap_f) * 1e15:.6g}",
        f"c_own_lock_ff = {own * 1e15:.6g}",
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
        lines.append(f"c_own_code{table_code}_ff = {own_f(params, table_code) * 1e15:.6g}")

    lines += delay_lines(runner.workdir, params)

    thresholds = {}
    for c_sense in LEAK_SENSORS_F:
        name = sensor_name(c_sense)
        thresholds[name] = leak_threshold_ohm(params, c_sense)
        phase = slow_phase(params, c_sense, thresholds[name])
        rows, settle = trajectory(params, c_sense, phase=phase, leak_ohm=thresholds[name])
        lines.append(trajectory_line(f"trajectory {name} with {thresholds[name] / 1e6:.4g} MOhm across it, "
                                     f"sampled {phase:g} of a period after the pulse rises", rows, settle))
        lines.append(f"leak_3conv_{name}_mohm = {thresholds[name] / 1e6:.6g}")
    worst = max(thresholds, key=thresholds.get)
    lines.append(f"the {worst} sensor is the first to lock slower as the leakage grows")
    rows, settle = trajectory(params, 2e-12, leak_ohm=LEAK_CASE_OHM)
    lines.append(trajectory_line(f"trajectory 2p with {LEAK_CASE_OHM / 1e6:g} MOhm across it", rows, settle))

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
