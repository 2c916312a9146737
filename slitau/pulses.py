"""Pulse extractor for Slitau bench waveforms (ngspice wrdata files)."""

import argparse
import dataclasses
import glob
import math
import os
import re
import sys

import numpy as np

EDGE_LEAD = 20e-9
CLIP_MARGIN = 1e-9
LOCK_MARGIN = 50e-9
LOCK_FILL_MIN = 0.60
FILL_TARGET = 0.80
CODE_BITS = 6
KEEP_LOW = 0.10
KEEP_HIGH = 0.90
REACH = 0.02
MIN_POINTS = 6
T_ON_NOMINAL = 5e-6
T_ON_TOLERANCE = 20e-9
SWING_LOW = 0.10
SWING_HIGH = 0.90
RAIL_MARGIN = 0.25
PERIOD_NOMINAL = 10e-6
DUTY_SKEW = 0.02
STEP_TOLERANCE = 1e-3
CODE_TAIL = 1e-6
CLOCK_PERIOD = 10e-9
COUNT_SLACK = 1e-9
CLIP_ZONE = 50e-9
WINDOW_SAMPLES = 500
TARGET_SAMPLES = 400
CODE_LOW = 2
CODE_HIGH = 63
DEAD_BAND_EIGHTHS = 5
TRIP_SHARE = 0.9
STEP_QUIET = 1e-6
SENSE_GROUND = 1e-3
BYTE_ORDER_MARKS = ((b"\xef\xbb\xbf", "UTF-8"), (b"\xff\xfe", "UTF-16 little-endian"),
                    (b"\xfe\xff", "UTF-16 big-endian"))


class PulseError(ValueError):
    pass


# Waveform file

def normalize_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class Waveform:
    def __init__(self, path, time, columns):
        self.path = path
        self.time = time
        self.columns = columns
        self._crossings = {}

    def signal(self, name):
        key = normalize_name(name)
        if key not in self.columns:
            have = " ".join(self.columns) or "none"
            raise PulseError(f"{self.path}: signal '{key}' missing (file has: {have})")
        return self.columns[key]

    def value_at(self, name, when):
        return np.interp(when, self.time, self.signal(name))

    def crossings(self, name, level, rising):
        key = (normalize_name(name), level, rising)
        if key not in self._crossings:
            self._crossings[key] = crossings(self.time, self.signal(name), level, rising)
        return self._crossings[key]


def read_text(path):
    with open(path, "rb") as handle:
        raw = handle.read()
    if not raw:
        raise PulseError(f"{path}: empty file, no header and no data")

    # wrdata never writes a byte-order mark, and a decoded one hides in the first header name.
    for mark, encoding in BYTE_ORDER_MARKS:
        if raw.startswith(mark):
            raise PulseError(
                f"{path}: line 1 starts with a {encoding} byte-order mark, which wrdata never writes "
                f"(file saved again by an editor or another tool?)")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = raw[:error.start].count(b"\n") + 1
        raise PulseError(
            f"{path}: line {line}: byte 0x{raw[error.start]:02x} is not UTF-8 text "
            f"(a binary file, or text in another encoding)") from None
    if "\0" in text:
        line = text[:text.index("\0")].count("\n") + 1
        raise PulseError(f"{path}: line {line}: NUL byte, a binary file and not wrdata text")

    # wrdata ends every line with a newline, so a last line without one was cut short.
    if not text.endswith("\n"):
        last = text.count("\n") + 1
        raise PulseError(f"{path}: line {last} has no newline at its end (file cut short while written?)")
    return text


def read_waveform(path):
    path = str(path)
    lines = read_text(path).splitlines()

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise PulseError(f"{path}: empty file, no header and no data")

    header_line, header = numbered[0]
    names = [normalize_name(name) for name in header]
    if names[0] != "time":
        raise PulseError(f"{path}: header must start with 'time', found '{header[0]}'")
    if names.count("time") > 1:
        raise PulseError(f"{path}: 'time' appears more than once in the header (written without wr_singlescale?)")
    for name in names:
        if names.count(name) > 1:
            raise PulseError(f"{path}: signal '{name}' appears more than once in the header")

    rows = numbered[1:]
    if not rows:
        raise PulseError(f"{path}: header but no data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise PulseError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)} (ragged row)")

    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, fields in rows:
            for name, field in zip(names, fields):
                try:
                    value = float(field)
                except ValueError:
                    value = None
                if value is None or not np.isfinite(value):
                    raise PulseError(
                        f"{path}: line {number}, signal '{name}': field '{field}' is not a finite number")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.nonzero(steps <= 0)[0][0]) + 1
        raise PulseError(
            f"{path}: line {rows[bad][0]}, signal 'time': time does not increase "
            f"({float(time[bad - 1])!r} then {float(time[bad])!r})")

    columns = {name: data[:, index] for index, name in enumerate(names)}
    return Waveform(path, time, columns)


def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# Conversions and pulses

@dataclasses.dataclass
class Conversion:
    number: int
    rise: float
    fall: float

    @property
    def t_on(self):
        return self.fall - self.rise

    @property
    def middle(self):
        return 0.5 * (self.rise + self.fall)


@dataclasses.dataclass
class Pulse:
    rise: float
    fall: float
    width: float
    clipped: bool


CODE_SIGNALS = tuple(f"{prefix}{bit}" for prefix in ("ca", "cb") for bit in range(CODE_BITS))


def check_count(path, option, count):
    if count < 1:
        raise PulseError(f"{path}: {option} must be at least 1, got {count}")


def check_levels(wave, vdd, swinging, steady=()):
    """Every signal stays near the rails of vdd, and those in swinging reach both logic levels."""
    for name in tuple(swinging) + tuple(steady):
        values = wave.signal(name)
        lowest, highest = float(values.min()), float(values.max())
        if lowest < -RAIL_MARGIN * vdd or highest > (1 + RAIL_MARGIN) * vdd:
            raise PulseError(
                f"{wave.path}: signal '{normalize_name(name)}' spans {lowest:.4g} V to {highest:.4g} V, more than "
                f"{RAIL_MARGIN * 100:.0f} % of --vdd {vdd:g} V outside the rails (a file in millivolts?)")
        if name in swinging and (lowest > SWING_LOW * vdd or highest < SWING_HIGH * vdd):
            raise PulseError(
                f"{wave.path}: signal '{normalize_name(name)}' spans {lowest:.4g} V to {highest:.4g} V and never "
                f"swings from {SWING_LOW * vdd:.4g} V to {SWING_HIGH * vdd:.4g} V ({SWING_LOW * 100:.0f} % and "
                f"{SWING_HIGH * 100:.0f} % of --vdd {vdd:g} V)")


def check_steps(wave, max_step):
    """No time step beyond the deck's largest, so no rows are missing."""
    if max_step is None:
        return
    if max_step <= 0:
        raise PulseError(f"{wave.path}: --max-step must be positive, got {max_step!r}")
    steps = np.diff(wave.time)
    wide = np.nonzero(steps > max_step * (1 + STEP_TOLERANCE))[0]
    if wide.size:
        first = int(wide[0])
        raise PulseError(
            f"{wave.path}: time step of {steps[first] * 1e9:.4g} ns from {wave.time[first] * 1e6:.6g} us to "
            f"{wave.time[first + 1] * 1e6:.6g} us, larger than the bench's largest step of "
            f"{max_step * 1e9:.4g} ns ({wide.size} such gaps; rows missing?)")


def find_conversions(wave, vdd):
    level = vdd / 2

    # Every bench starts with en low, so the excitation starts in its off-phase.
    if wave.signal("ex")[0] >= level:
        raise PulseError(
            f"{wave.path}: signal 'ex' is high at the start of the file, where the excitation is still "
            f"in its off-phase (ex inverted, on-phase levels reversed?)")

    rises = wave.crossings("ex", level, True)
    falls = wave.crossings("ex", level, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        found.append(Conversion(len(found) + 1, float(rise), float(later[0])))

    for conversion in found:
        if abs(conversion.t_on - T_ON_NOMINAL) > T_ON_TOLERANCE:
            raise PulseError(
                f"{wave.path}: signal 'ex' is high for {conversion.t_on * 1e6:.6g} us in on-phase "
                f"{conversion.number}, not {T_ON_NOMINAL * 1e6:g} us within {T_ON_TOLERANCE * 1e9:g} ns "
                f"({on_phase_cause(rises, conversion)})")
    return found


def on_phase_cause(rises, conversion):
    """Tell a wrong time scale from a column that is not the excitation at all."""
    if rises.size < 2:
        return "wrong time scale, or not the excitation?"
    period = float(np.median(np.diff(rises)))
    duty = conversion.t_on / period
    if abs(period - PERIOD_NOMINAL) <= T_ON_TOLERANCE:
        if abs(duty - T_ON_NOMINAL / PERIOD_NOMINAL) < DUTY_SKEW:
            return "its period is right, so an edge of the excitation is late or early"
        return (f"it rises every {period * 1e6:.4g} us but does not look like the 100 kHz excitation, "
                f"with its 50 % duty cycle (a pwm signal saved as 'ex'?)")
    if abs(duty - T_ON_NOMINAL / PERIOD_NOMINAL) < DUTY_SKEW:
        return f"its period is {period * 1e6:.6g} us, not {PERIOD_NOMINAL * 1e6:g} us: wrong time scale?"
    return (f"its period is {period * 1e6:.6g} us and its duty cycle {duty * 100:.1f} %: "
            f"not the excitation, or a wrong time scale?")


def expect_conversions(wave, found, count, what):
    if len(found) != count:
        hint = " (run ended early?)" if len(found) < count else ""
        raise PulseError(
            f"{wave.path}: signal 'ex' has {len(found)} complete on-phases, {what} expects exactly {count}{hint}")


def measure_pulse(wave, name, conversion, vdd):
    level = vdd / 2
    start = conversion.rise - EDGE_LEAD

    # A signal already high before the ex edge is an inverted or stuck pulse, never a short one.
    if wave.value_at(name, start) >= level:
        raise PulseError(
            f"{wave.path}: signal '{normalize_name(name)}' is high {EDGE_LEAD * 1e9:.0f} ns before the ex rise "
            f"of conversion {conversion.number} (inverted polarity or swapped edges)")

    rises = wave.crossings(name, level, True)
    rises = rises[(rises > start) & (rises < conversion.fall)]
    if rises.size == 0:
        return None
    rise = float(rises[0])

    falls = wave.crossings(name, level, False)
    falls = falls[falls > rise]
    if falls.size == 0 or falls[0] >= conversion.fall - CLIP_MARGIN:
        return Pulse(rise, conversion.fall, conversion.fall - rise, True)
    fall = float(falls[0])
    return Pulse(rise, fall, fall - rise, False)


def require_pulse(wave, name, conversion, vdd):
    pulse = measure_pulse(wave, name, conversion, vdd)
    if pulse is None:
        raise PulseError(
            f"{wave.path}: signal '{normalize_name(name)}' has no pulse in conversion {conversion.number}")
    return pulse


def sample_code(wave, prefix, when, vdd):
    code = 0
    for bit in range(CODE_BITS):
        if wave.value_at(f"{prefix}{bit}", when) >= vdd / 2:
            code |= 1 << bit
    return code


def final_code(wave, prefix, vdd):
    return sample_code(wave, prefix, wave.time[-1], vdd)


def code_rows(wave, found, vdd):
    """Codes and pulses of every conversion, a missing pulse as None."""
    rows = []
    for conversion in found:
        rows.append({
            "conversion": conversion,
            "code_a": sample_code(wave, "ca", conversion.middle, vdd),
            "code_b": sample_code(wave, "cb", conversion.middle, vdd),
            "pulse_a": measure_pulse(wave, "pwm_a", conversion, vdd),
            "pulse_b": measure_pulse(wave, "pwm_b", conversion, vdd),
        })
    return rows


def check_tail(wave, found):
    """The file must reach past the code update that follows the last conversion."""
    last_fall = found[-1].fall
    tail = float(wave.time[-1]) - last_fall
    if tail < CODE_TAIL:
        raise PulseError(
            f"{wave.path}: file ends {tail * 1e6:.4g} us after the last ex fall at {last_fall * 1e6:.6g} us, "
            f"before the code update that follows it ({CODE_TAIL * 1e6:g} us needed; file cut short?)")


def codes_after(wave, rows, vdd):
    """Code pairs that follow each conversion: the next one's, and at the end of the file for the last."""
    after = [(row["code_a"], row["code_b"]) for row in rows[1:]]
    after.append((final_code(wave, "ca", vdd), final_code(wave, "cb", vdd)))
    return after


# Range logic rule

def update_code(code, count, clipped):
    """The range logic's next code, in its own integer arithmetic."""
    if clipped:
        return max(code // 2, 1)
    quotient, remainder = divmod(code * 8 * TARGET_SAMPLES, max(count, 1))
    scaled = 8 * code
    if quotient >= scaled:
        inside = quotient - scaled < DEAD_BAND_EIGHTHS
    else:
        inside = (scaled - quotient < DEAD_BAND_EIGHTHS
                  or (scaled - quotient == DEAD_BAND_EIGHTHS and remainder > 0))
    moved = code if inside else min((quotient + 4) >> 3, CODE_HIGH)
    return max(moved, CODE_LOW)


def logic_readings(pulse, conversion):
    """Counts and clip flags that the logic can have taken from one pulse.

    The logic counts synchronised 10 ns samples, so a width of w periods counts floor(w) or ceil(w),
    and we allow 1 ns more for the driver and bridge delays. Its window closes about 20 ns (the d_cosim
    delay plus the drivers) before ex falls, so a pulse ending within CLIP_ZONE of the fall may be
    taken as a clip.
    """
    if pulse is None:
        return [(0, False)]
    if pulse.clipped:
        return [(WINDOW_SAMPLES, True)]
    samples = pulse.width / CLOCK_PERIOD
    slack = 1 + COUNT_SLACK / CLOCK_PERIOD
    low = max(0, math.floor(samples - slack) + 1)
    high = min(WINDOW_SAMPLES, math.ceil(samples + slack) - 1)
    readings = [(count, False) for count in range(low, high + 1)]
    if pulse.fall > conversion.fall - CLIP_ZONE:
        readings.append((WINDOW_SAMPLES, True))
    return readings


def describe_reading(branch, pulse, readings):
    if pulse is None:
        return f"no pulse on pwm_{branch} (count 0)"
    counts = sorted({count for count, clipped in readings if not clipped})
    text = f"pwm_{branch} {pulse.width * 1e6:.4f} us"
    if counts:
        text += f" (count {counts[0]} to {counts[-1]}" + (", or a clip)" if any(c for _, c in readings) else ")")
    else:
        text += " (clipped)"
    return text


def check_code_rule(wave, rows, after, diff):
    """Every code after a conversion must follow from that conversion's pulses by the range logic's rule.

    This is also what shows that d_cosim lost no code change on its way to the analog side.
    """
    for row, (next_a, next_b) in zip(rows, after):
        conversion = row["conversion"]
        readings_a = logic_readings(row["pulse_a"], conversion)
        readings_b = logic_readings(row["pulse_b"], conversion)
        if diff and row["code_a"] != row["code_b"]:
            raise PulseError(
                f"{wave.path}: conversion {conversion.number}: code_a {row['code_a']} and code_b {row['code_b']} "
                f"differ, though both branches take one code in differential mode (a code change lost on its "
                f"way from the logic, or code bits swapped?)")
        if diff:
            shared = {update_code(row["code_a"], max(count_a, count_b), clip_a or clip_b)
                      for count_a, clip_a in readings_a for count_b, clip_b in readings_b}
            checks = [("a", row["code_a"], next_a, shared), ("b", row["code_a"], next_b, shared)]
            given = (f"the larger of {describe_reading('a', row['pulse_a'], readings_a)} and "
                     f"{describe_reading('b', row['pulse_b'], readings_b)}")
        else:
            checks = [
                ("a", row["code_a"], next_a, {update_code(row["code_a"], *reading) for reading in readings_a}),
                ("b", row["code_b"], next_b, {update_code(row["code_b"], *reading) for reading in readings_b}),
            ]
        for branch, code, next_code, allowed in checks:
            if next_code in allowed:
                continue
            if not diff:
                given = describe_reading(branch, row[f"pulse_{branch}"],
                                         readings_a if branch == "a" else readings_b)
            listed = " or ".join(str(value) for value in sorted(allowed))
            raise PulseError(
                f"{wave.path}: conversion {conversion.number}: code_{branch} goes from {code} to {next_code}, "
                f"but the range logic's rule gives {listed} from {given} (a code change lost on its way "
                f"from the logic, or code bits swapped?)")


@dataclasses.dataclass
class Result:
    figures: dict
    lines: list = dataclasses.field(default_factory=list)
    details: dict = dataclasses.field(default_factory=dict)


# Pulses outside the on-phases

@dataclasses.dataclass
class OffPulse:
    name: str
    start: float
    width: float


def high_spans(wave, name, level):
    """Stretches at or above level, as (start, end, still high at the end of the file)."""
    values = wave.signal(name)
    starts = [float(when) for when in wave.crossings(name, level, True)]
    ends = [float(when) for when in wave.crossings(name, level, False)]
    if values[0] >= level:
        starts.insert(0, float(wave.time[0]))
    still_high = bool(values[-1] >= level)
    if still_high:
        ends.append(float(wave.time[-1]))
    spans = [(start, end, False) for start, end in zip(starts, ends)]
    if still_high:
        spans[-1] = (spans[-1][0], spans[-1][1], True)
    return spans


def off_phases(wave, vdd):
    edges = [float(wave.time[0])]
    for start, end, _ in high_spans(wave, "ex", vdd / 2):
        edges += [start, end]
    edges.append(float(wave.time[-1]))
    return list(zip(edges[0::2], edges[1::2]))


def longest_off_phase_pulse(wave, vdd, names=("pwm_a", "pwm_b", "pwm_diff")):
    """Longest high time of any of names while ex is low; a pulse still high at an ex fall counts from it."""
    phases = off_phases(wave, vdd)
    longest = None
    for name in names:
        for start, end, still_high in high_spans(wave, name, vdd / 2):
            for phase_start, phase_end in phases:
                begin, stop = max(start, phase_start), min(end, phase_end)
                if stop <= begin:
                    continue

                # Its real width is unknown, and a lower bound could pass a limit that the pulse misses.
                if still_high and stop == phase_end == float(wave.time[-1]):
                    raise PulseError(
                        f"{wave.path}: signal '{normalize_name(name)}' is high in the off-phase from "
                        f"{begin * 1e6:.4f} us to the end of the file, so its width is unknown")
                if longest is None or stop - begin > longest.width:
                    longest = OffPulse(normalize_name(name), begin, stop - begin)
    return longest


# Lock

def judge_lock(codes, code_after_last, pulse, conversion):
    """Return (settle, reasons) for one judged code sequence; reasons empty when locked."""
    after = codes[1:] + [code_after_last]
    settle = 0
    for number, (code, next_code) in enumerate(zip(codes, after), 1):
        if next_code != code:
            settle = number

    reasons = []
    code = codes[-1]
    fill = pulse.width / conversion.t_on
    ideal = code * FILL_TARGET * conversion.t_on / pulse.width
    if abs(code - ideal) > 1:
        reasons.append(f"code {code} is more than one LSB from {ideal:.2f}")
    if pulse.clipped:
        reasons.append("last pulse clipped")
    elif pulse.fall > conversion.fall - LOCK_MARGIN:
        reasons.append(f"last pulse ends {(conversion.fall - pulse.fall) * 1e9:.1f} ns before the on-time does")
    if fill < LOCK_FILL_MIN:
        reasons.append(f"fill {fill * 100:.1f} % below {LOCK_FILL_MIN * 100:.0f} %")
    if code_after_last != code:
        reasons.append(f"code moves to {code_after_last} after the last conversion")
    return settle, reasons


def lock(path, vdd, diff, conversions=10, max_step=None, rule=True):
    check_count(path, "--conversions", conversions)
    wave = read_waveform(path)
    check_levels(wave, vdd, ("ex", "pwm_a", "pwm_b"), ("pwm_diff",) + CODE_SIGNALS)
    found = find_conversions(wave, vdd)
    check_steps(wave, max_step)
    expect_conversions(wave, found, conversions, "lock")
    check_tail(wave, found)

    rows = []
    for conversion in found:
        rows.append({
            "conversion": conversion,
            "code_a": sample_code(wave, "ca", conversion.middle, vdd),
            "code_b": sample_code(wave, "cb", conversion.middle, vdd),
            "pulse_a": require_pulse(wave, "pwm_a", conversion, vdd),
            "pulse_b": require_pulse(wave, "pwm_b", conversion, vdd),
        })
    after = codes_after(wave, rows, vdd)
    after_a, after_b = after[-1]
    if rule:
        check_code_rule(wave, rows, after, diff)
    codes_a = [row["code_a"] for row in rows]
    codes_b = [row["code_b"] for row in rows]
    last = rows[-1]
    last_conversion = last["conversion"]

    reasons = []
    if diff:
        for row in rows:
            if row["code_a"] != row["code_b"]:
                raise PulseError(
                    f"{path}: signals 'ca*' and 'cb*' differ in differential mode at conversion "
                    f"{row['conversion'].number} ({row['code_a']} and {row['code_b']})")
        if after_a != after_b:
            raise PulseError(f"{path}: signals 'ca*' and 'cb*' differ at the last time point ({after_a} and {after_b})")
        larger = max(last["pulse_a"], last["pulse_b"], key=lambda pulse: pulse.width)
        settle, found_reasons = judge_lock(codes_a, after_a, larger, last_conversion)
        reasons += [f"shared code: {reason}" for reason in found_reasons]
        final_fill = larger.width / last_conversion.t_on
    else:
        settle_a, reasons_a = judge_lock(codes_a, after_a, last["pulse_a"], last_conversion)
        settle_b, reasons_b = judge_lock(codes_b, after_b, last["pulse_b"], last_conversion)
        reasons += [f"branch a: {reason}" for reason in reasons_a]
        reasons += [f"branch b: {reason}" for reason in reasons_b]
        settle = max(settle_a, settle_b)
        fills = [last["pulse_a"].width / last_conversion.t_on, last["pulse_b"].width / last_conversion.t_on]
        final_fill = max(fills, key=lambda fill: abs(fill - FILL_TARGET))
    if reasons:
        settle = 99

    lines = []
    for row in rows:
        t_on = row["conversion"].t_on
        pulse_a, pulse_b = row["pulse_a"], row["pulse_b"]
        lines.append(
            f"conversion {row['conversion'].number}: code_a {row['code_a']} code_b {row['code_b']} "
            f"tpw_a {pulse_a.width * 1e6:.3f} us fill_a {pulse_a.width / t_on * 100:.1f} % "
            f"tpw_b {pulse_b.width * 1e6:.3f} us fill_b {pulse_b.width / t_on * 100:.1f} % "
            f"ton {t_on * 1e6:.3f} us clip_a {int(pulse_a.clipped)} clip_b {int(pulse_b.clipped)}")
    lines += [f"not locked, {reason}" for reason in reasons]

    off_pulse = longest_off_phase_pulse(wave, vdd)
    if off_pulse is None:
        lines.append("off-phase pulse: none")
    else:
        lines.append(f"off-phase pulse: {off_pulse.name} {off_pulse.width * 1e9:.2f} ns "
                     f"from {off_pulse.start * 1e6:.4f} us")

    figures = {
        "settle_conversions": settle,
        "final_fill_pct": final_fill * 100,
        "final_code_a": codes_a[-1],
        "final_code_b": codes_b[-1],
        "off_phase_pulse_ns": 0.0 if off_pulse is None else off_pulse.width * 1e9,
    }
    return Result(figures, lines, {"rows": rows, "reasons": reasons, "off_pulse": off_pulse})


# Measured conversions after lock

def measured_rows(wave, vdd, conversions, measured, what, rule, max_step, after=0):
    """The measured conversions, last in the run but for the after conversions that follow them."""
    found = find_conversions(wave, vdd)
    check_steps(wave, max_step)
    expect_conversions(wave, found, conversions, what)
    check_tail(wave, found)
    if rule:
        # The codes that follow the after conversions are not read, so the rule ends at their own codes.
        every = code_rows(wave, found, vdd)
        checked = len(every) - after
        check_code_rule(wave, every[:checked], codes_after(wave, every, vdd)[:checked], diff=True)

    rows = []
    for conversion in found[len(found) - after - measured:len(found) - after]:
        row = {
            "conversion": conversion,
            "code_a": sample_code(wave, "ca", conversion.middle, vdd),
            "code_b": sample_code(wave, "cb", conversion.middle, vdd),
        }
        for branch in ("a", "b"):
            pulse = require_pulse(wave, f"pwm_{branch}", conversion, vdd)
            if pulse.clipped:
                raise PulseError(
                    f"{wave.path}: signal 'pwm_{branch}' is clipped in measured conversion {conversion.number}")
            row[f"pulse_{branch}"] = pulse
        rows.append(row)

    codes = {row["code_a"] for row in rows} | {row["code_b"] for row in rows}
    if len(codes) != 1:
        listed = ", ".join(f"{row['code_a']}/{row['code_b']}" for row in rows)
        raise PulseError(
            f"{wave.path}: signals 'ca*'/'cb*' not locked over the {measured} measured conversions (codes {listed})")
    return rows


def check_measured(path, conversions, measured):
    check_count(path, "--conversions", conversions)
    check_count(path, "--measured", measured)
    if measured > conversions:
        raise PulseError(f"{path}: --measured {measured} is more than --conversions {conversions}")


def offset(path, vdd, measured=2, conversions=7, max_step=None, rule=True):
    check_measured(path, conversions, measured)
    wave = read_waveform(path)
    check_levels(wave, vdd, ("ex", "pwm_a", "pwm_b"), CODE_SIGNALS)
    rows = measured_rows(wave, vdd, conversions, measured, "offset", rule, max_step)
    widths_a = np.array([row["pulse_a"].width for row in rows])
    widths_b = np.array([row["pulse_b"].width for row in rows])
    mean_a, mean_b = widths_a.mean(), widths_b.mean()
    offset_pct = 100 * (mean_a - mean_b) / np.mean((widths_a + widths_b) / 2)

    lines = [
        f"conversion {row['conversion'].number}: code {row['code_a']} "
        f"tpw_a {row['pulse_a'].width * 1e6:.4f} us tpw_b {row['pulse_b'].width * 1e6:.4f} us"
        for row in rows
    ]
    return Result({"offset_pct": float(offset_pct)}, lines, {"rows": rows})


def rising_through(wave, name, level, conversion):
    values = wave.signal(name)
    if wave.value_at(name, conversion.rise) >= level:
        raise PulseError(
            f"{wave.path}: signal '{name}' already above {level:.4f} V at the ex rise of conversion "
            f"{conversion.number}")
    found = crossings(wave.time, values, level, True)
    found = found[(found > conversion.rise) & (found < conversion.fall)]
    if found.size == 0:
        raise PulseError(
            f"{wave.path}: signal '{name}' never reaches {level:.4f} V in conversion {conversion.number}")
    return float(found[0])


def step_span(wave, found, measured, stepped):
    """Start and end of the sensor step, which must lie in the off-phase before the stepped conversion."""
    values = wave.signal("step")
    if abs(values[0]) > STEP_QUIET or abs(values[-1] - 1) > STEP_QUIET:
        raise PulseError(
            f"{wave.path}: signal 'step' runs from {values[0]:.4g} to {values[-1]:.4g}, not from 0 to 1 "
            f"(the sensor step did not happen)")
    first = int(np.nonzero(np.abs(values) > STEP_QUIET)[0][0])
    last = int(np.nonzero(np.abs(values - 1) > STEP_QUIET)[0][-1])
    start, end = float(wave.time[first - 1]), float(wave.time[last + 1])
    span = f"signal 'step' moves from {start * 1e6:.4f} us to {end * 1e6:.4f} us"

    for conversion in found:
        if start < conversion.fall and end > conversion.rise:
            raise PulseError(f"{wave.path}: {span}, inside on-phase {conversion.number}")
    if start < measured.fall:
        raise PulseError(
            f"{wave.path}: {span}, before the last measured conversion {measured.number} ends at "
            f"{measured.fall * 1e6:.4f} us")
    if end > stepped.rise:
        raise PulseError(
            f"{wave.path}: {span}, after the stepped conversion {stepped.number} starts at "
            f"{stepped.rise * 1e6:.4f} us")

    # A node at v takes cstep*v of charge from the step. Reset holds it at a few microvolts and a ramp
    # passes 1 mV within nanoseconds, so a node above that level is not in reset. 0.5 pF at 1 mV is
    # 0.5 fC, against about 7 pC on a node at 0.9 of its trip point.
    for name in ("sense_a", "sense_b"):
        level = np.abs(wave.signal(name)[first - 1:last + 2])
        if level.max() > SENSE_GROUND:
            when = float(wave.time[first - 1 + int(np.argmax(level))])
            raise PulseError(
                f"{wave.path}: {span} while signal '{name}' is at {level.max() * 1e3:.4g} mV at "
                f"{when * 1e6:.4f} us, more than {SENSE_GROUND * 1e3:g} mV from ground (node not in reset)")
    return start, end


def stepped_times(wave, branch, measured, stepped):
    """Times of one sense node from its ex rise to 0.9 of its trip voltage, before and after the step.

    The trip voltage is the node's value when its own comparator falls in the last measured
    conversion. The level lies before either comparator moves, so their kickback stays out of it.
    """
    name = f"sense_{branch}"
    pulse = measured[f"pulse_{branch}"]
    conversion = measured["conversion"]
    level = TRIP_SHARE * float(wave.value_at(name, pulse.fall))
    before = rising_through(wave, name, level, conversion) - conversion.rise
    after = rising_through(wave, name, level, stepped) - stepped.rise
    if after <= before:
        raise PulseError(
            f"{wave.path}: signal '{name}' reaches {level:.4f} V {(before - after) * 1e9:.2f} ns sooner in "
            f"conversion {stepped.number} than in conversion {conversion.number}, though its sensor stepped up")
    return before, after, level


def sensitivity(path, vdd, dc, cnom=10e-12, cpar=2e-12, cstep=0.5e-12, measured=2, conversions=6, max_step=None,
                rule=True):
    if dc == 0:
        raise PulseError(f"{path}: sensitivity needs a nonzero --dc")
    if cstep <= 0:
        raise PulseError(f"{path}: --cstep must be positive, got {cstep!r}")
    check_measured(path, conversions, measured)
    if measured == conversions:
        raise PulseError(
            f"{path}: --measured {measured} leaves no conversion after the sensor step in --conversions {conversions}")
    wave = read_waveform(path)
    check_levels(wave, vdd, ("ex", "pwm_a", "pwm_b"), ("pwm_diff", "sense_a", "sense_b") + CODE_SIGNALS)
    rows = measured_rows(wave, vdd, conversions, measured, "sensitivity", rule, max_step, after=1)
    found = find_conversions(wave, vdd)
    c_a = cnom + dc / 2
    c_b = cnom - dc / 2

    # Stepped conversion, at the code that the last measured conversion set
    stepped = found[-1]
    last = rows[-1]
    code = last["code_a"]
    step_a = sample_code(wave, "ca", stepped.middle, vdd)
    step_b = sample_code(wave, "cb", stepped.middle, vdd)
    if step_a != code or step_b != code:
        raise PulseError(
            f"{path}: conversion {stepped.number} after the sensor step runs at code {step_a}/{step_b}, the measured "
            f"conversions at {code}, so its ramps do not give C_node at the measured code")
    start, end = step_span(wave, found, last["conversion"], stepped)

    deltas, means, skews, fits = [], [], [], []
    lines = []
    for row in rows:
        conversion = row["conversion"]
        pulse_a, pulse_b = row["pulse_a"], row["pulse_b"]

        # Differential pulse, signed by the edge order of pwm_a and pwm_b
        pulse_diff = measure_pulse(wave, "pwm_diff", conversion, vdd)
        if pulse_diff is not None and pulse_diff.clipped:
            raise PulseError(
                f"{path}: signal 'pwm_diff' is still high at the end of conversion {conversion.number}")
        width = 0.0 if pulse_diff is None else pulse_diff.width
        sign = 1.0 if pulse_a.fall > pulse_b.fall else -1.0
        deltas.append(sign * width)
        means.append((pulse_a.width + pulse_b.width) / 2)
        skews.append(width - abs(pulse_a.fall - pulse_b.fall))

        # In-run fit from the two ramps of the dC run, as a cross-check
        reference = TRIP_SHARE * float(wave.value_at("sense_b", pulse_b.fall))
        time_a = rising_through(wave, "sense_a", reference, conversion) - conversion.rise
        time_b = rising_through(wave, "sense_b", reference, conversion) - conversion.rise
        slope = (time_a - time_b) / (c_a - c_b)
        if slope <= 0:
            raise PulseError(
                f"{path}: signals 'sense_a' and 'sense_b' cross {reference:.4f} V in the wrong order for "
                f"dc {dc:.4g} F in conversion {conversion.number}")
        fit = time_b / slope - c_b - cpar
        fits.append(fit)

        lines.append(
            f"conversion {conversion.number}: code {row['code_a']} tpw_a {pulse_a.width * 1e6:.4f} us "
            f"tpw_b {pulse_b.width * 1e6:.4f} us dt {sign * width * 1e9:.3f} ns "
            f"c_own_fit {fit * 1e15:.1f} fF at {reference:.4f} V")

    # Node capacitance of each branch at its own sensor, then at cnom
    lines.append(f"sensor step of {cstep * 1e15:.4g} fF from {start * 1e6:.4f} us to {end * 1e6:.4f} us, "
                 f"before conversion {stepped.number} at code {code}")
    nodes, levels = {}, {}
    for branch, sensor in (("a", c_a), ("b", c_b)):
        before, after, level = stepped_times(wave, branch, last, stepped)
        node = cstep * before / (after - before)
        nodes[branch] = node - sensor + cnom
        levels[branch] = level
        lines.append(
            f"branch {branch}: {before * 1e6:.5f} us then {after * 1e6:.5f} us to {level:.4f} V, "
            f"c_node {node * 1e15:.1f} fF at {sensor * 1e12:.4g} pF")

    node = (nodes["a"] + nodes["b"]) / 2
    own = node - cnom - cpar
    delta, mean = np.mean(deltas), np.mean(means)
    gain_error = 100 * ((delta / mean) / (dc / node) - 1)
    figures = {
        "gain_error_pct": float(gain_error),
        "diff_skew_ns": float(np.mean(skews) * 1e9),
        "c_own_ff": float(own * 1e15),
        "c_node_a_ff": float(nodes["a"] * 1e15),
        "c_node_b_ff": float(nodes["b"] * 1e15),
        "c_own_fit_ff": float(np.mean(fits) * 1e15),
    }
    return Result(figures, lines, {"rows": rows, "step": (start, end), "levels": levels})


# Supply power

def power(path, vdd, supply="i(vdda)", first=6, last=8, conversions=8, diff=0, max_step=None, rule=True):
    check_count(path, "--conversions", conversions)
    if first < 1 or last < first or last > conversions:
        raise PulseError(
            f"{path}: power window {first} to {last} is not a range within {conversions} conversions")
    wave = read_waveform(path)
    check_levels(wave, vdd, ("ex",), ("pwm_a", "pwm_b") + CODE_SIGNALS if rule else ())
    found = find_conversions(wave, vdd)
    check_steps(wave, max_step)
    expect_conversions(wave, found, conversions, "power")
    current = wave.signal(supply)
    check_tail(wave, found)
    if rule:
        rows = code_rows(wave, found, vdd)
        check_code_rule(wave, rows, codes_after(wave, rows, vdd), diff)

    # The window ends where the next on-phase starts, so the run must reach that ex rise.
    rises = wave.crossings("ex", vdd / 2, True)
    if rises.size < last + 1:
        raise PulseError(
            f"{path}: signal 'ex' has {rises.size} rises, power over conversions {first} to {last} needs {last + 1}")
    start, stop = float(rises[first - 1]), float(rises[last])

    inside = (wave.time > start) & (wave.time < stop)
    times = np.concatenate(([start], wave.time[inside], [stop]))
    values = np.concatenate(([np.interp(start, wave.time, current)], current[inside],
                             [np.interp(stop, wave.time, current)]))
    average = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)
    analog_uw = -vdd * average * 1e6
    lines = [f"window {start * 1e6:.3f} us to {stop * 1e6:.3f} us, mean current {average * 1e6:.4f} uA"]
    return Result({"analog_uw": float(analog_uw)}, lines)


# Linearity at a fixed code

def linearity_files(paths):
    files = []
    for path in paths:
        path = str(path)
        if os.path.isdir(path):
            found = sorted(glob.glob(os.path.join(path, "linearity_*")))
            if not found:
                raise PulseError(f"{path}: no linearity_* files in this folder")
            files += found
        else:
            files.append(path)
    if not files:
        raise PulseError("linearity needs at least one file")
    return files


def fit_branch(points, branch):
    kept = [point for point in points if point[f"kept_{branch}"]]
    if len(kept) < MIN_POINTS:
        raise PulseError(
            f"signal 'pwm_{branch}': {len(kept)} points between {KEEP_LOW * 100:.0f} % and "
            f"{KEEP_HIGH * 100:.0f} % of T_on, at least {MIN_POINTS} needed")
    fills = [point[f"fill_{branch}"] for point in kept]
    if min(fills) > KEEP_LOW + REACH:
        raise PulseError(
            f"signal 'pwm_{branch}': smallest kept T_pw is {min(fills) * 100:.1f} % of T_on, "
            f"the sweep must reach {(KEEP_LOW + REACH) * 100:.0f} %")
    if max(fills) < KEEP_HIGH - REACH:
        raise PulseError(
            f"signal 'pwm_{branch}': largest kept T_pw is {max(fills) * 100:.1f} % of T_on, "
            f"the sweep must reach {(KEEP_HIGH - REACH) * 100:.0f} %")

    capacitance = np.array([point["csense"] for point in kept])
    widths = np.array([point[f"tpw_{branch}"] for point in kept])
    if np.ptp(capacitance) == 0:
        raise PulseError(f"signal 'csense_pf': every kept point of pwm_{branch} has the same value")
    slope, intercept = np.polyfit(capacitance, widths, 1)
    t_on = np.mean([point["t_on"] for point in kept])
    deviation = np.max(np.abs(widths - (slope * capacitance + intercept))) / t_on * 100
    return float(deviation), float(slope), float(intercept), len(kept)


def linearity(paths, vdd):
    points = []
    for path in linearity_files(paths):
        wave = read_waveform(path)
        check_levels(wave, vdd, ("ex",), ("pwm_a", "pwm_b"))
        csense = wave.signal("csense_pf")
        if np.ptp(csense) > 1e-9 * max(abs(csense[0]), 1.0):
            raise PulseError(f"{path}: signal 'csense_pf' is not constant")
        found = find_conversions(wave, vdd)
        expect_conversions(wave, found, 1, "linearity")
        conversion = found[0]

        point = {"path": path, "csense": float(csense[0]), "t_on": conversion.t_on}
        for branch in ("a", "b"):
            pulse = measure_pulse(wave, f"pwm_{branch}", conversion, vdd)

            # A sensor too small for the XOR dead zone gives no pulse, so we take width 0 and drop it.
            width = 0.0 if pulse is None else pulse.width
            clipped = pulse is not None and pulse.clipped
            fill = width / conversion.t_on
            point[f"tpw_{branch}"] = width
            point[f"fill_{branch}"] = fill
            point[f"clip_{branch}"] = clipped
            point[f"kept_{branch}"] = (not clipped) and KEEP_LOW <= fill <= KEEP_HIGH
        points.append(point)
    points.sort(key=lambda point: point["csense"])

    deviations = {}
    lines = []
    for point in points:
        lines.append(
            f"point {os.path.basename(point['path'])}: csense {point['csense']:.3f} pF "
            f"tpw_a {point['tpw_a'] * 1e6:.4f} us fill_a {point['fill_a'] * 100:.1f} % kept_a {int(point['kept_a'])} "
            f"tpw_b {point['tpw_b'] * 1e6:.4f} us fill_b {point['fill_b'] * 100:.1f} % kept_b {int(point['kept_b'])}")
    for branch in ("a", "b"):
        deviation, slope, intercept, count = fit_branch(points, branch)
        deviations[branch] = deviation
        lines.append(
            f"branch {branch}: {count} points, slope {slope * 1e6:.4f} us/pF, "
            f"intercept {intercept * 1e9:.2f} ns, deviation {deviation:.4f} % of T_on")

    figures = {"deviation_pct": max(deviations.values())}
    return Result(figures, lines, {"points": points, "deviations": deviations})


# Command line

SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}


def spice_value(text):
    """A number as the sign-off tool passes it on, with an optional SPICE scale (-500f, 10p)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\s*",
                         text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def mode_value(text):
    """0 or 1, also as the sign-off tool's 0.0 and 1.0."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"mode must be 0 or 1, not {text!r}") from None
    if value not in (0.0, 1.0):
        raise argparse.ArgumentTypeError(f"mode must be 0 or 1, not {text!r}")
    return int(value)


def format_number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m slitau.pulses")
    kinds = parser.add_subparsers(dest="kind", required=True)

    command = kinds.add_parser("lock")
    command.add_argument("file")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--diff", type=mode_value, required=True)
    command.add_argument("--conversions", type=int, default=10)
    command.add_argument("--max-step", type=spice_value, required=True)

    command = kinds.add_parser("offset")
    command.add_argument("file")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--measured", type=int, default=2)
    command.add_argument("--conversions", type=int, default=7)
    command.add_argument("--max-step", type=spice_value, required=True)

    command = kinds.add_parser("sensitivity")
    command.add_argument("file")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--dc", type=spice_value, required=True)
    command.add_argument("--cnom", type=spice_value, default=10e-12)
    command.add_argument("--cpar", type=spice_value, default=2e-12)
    command.add_argument("--cstep", type=spice_value, default=0.5e-12)
    command.add_argument("--measured", type=int, default=2)
    command.add_argument("--conversions", type=int, default=6)
    command.add_argument("--max-step", type=spice_value, required=True)

    command = kinds.add_parser("power")
    command.add_argument("file")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--diff", type=mode_value, required=True)
    command.add_argument("--supply", default="i(vdda)")
    command.add_argument("--first", type=int, default=6)
    command.add_argument("--last", type=int, default=8)
    command.add_argument("--conversions", type=int, default=8)
    command.add_argument("--max-step", type=spice_value, required=True)

    command = kinds.add_parser("linearity")
    command.add_argument("files", nargs="+")
    command.add_argument("--vdd", type=float, required=True)

    return parser.parse_args(argv)


def run(arguments):
    if arguments.vdd <= 0:
        where = arguments.file if arguments.kind != "linearity" else " ".join(arguments.files)
        raise PulseError(f"{where}: --vdd must be positive, got {arguments.vdd}")
    if arguments.kind == "lock":
        return lock(arguments.file, arguments.vdd, arguments.diff, arguments.conversions, arguments.max_step)
    if arguments.kind == "offset":
        return offset(arguments.file, arguments.vdd, arguments.measured, arguments.conversions, arguments.max_step)
    if arguments.kind == "sensitivity":
        return sensitivity(arguments.file, arguments.vdd, arguments.dc, arguments.cnom, arguments.cpar,
                           arguments.cstep, arguments.measured, arguments.conversions, arguments.max_step)
    if arguments.kind == "power":
        return power(arguments.file, arguments.vdd, arguments.supply, arguments.first, arguments.last,
                     arguments.conversions, arguments.diff, arguments.max_step)
    return linearity(arguments.files, arguments.vdd)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        result = run(arguments)
    except (PulseError, OSError) as error:
        print(f"slitau.pulses {arguments.kind}: error: {error}", file=sys.stderr)
        return 1

    for line in result.lines:
        print(line)
    for name, value in result.figures.items():
        print(f"{name} = {format_number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
