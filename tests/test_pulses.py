"""Known-answer tests for the pulse extractor."""

import math
import pathlib
import re

import numpy as np
import pytest

from slitau import pulses

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 10e-6
T_ON = 5e-6
FIRST_RISE = 5e-6
EDGE = 1e-9
NS = 1e-9
US = 1e-6


# Synthetic waveforms

class Synthetic:
    """Piecewise-linear signals sampled on one shared, unevenly spaced time grid."""

    def __init__(self, end, step=20e-9):
        self.end = end
        self.grid = [np.arange(0.0, end, step), [end]]
        self.signals = {}

    def logic(self, name, edges, initial=0):
        times, values = [0.0], [initial * VDD]
        level = initial
        for when, new_level in sorted(edges):
            if when + EDGE / 2 >= self.end:
                break
            times += [when - EDGE / 2, when + EDGE / 2]
            values += [level * VDD, new_level * VDD]
            level = new_level
        times.append(self.end)
        values.append(level * VDD)
        self.points(name, times, values)

    def points(self, name, times, values):
        self.grid.append(np.array(times))
        self.signals[name] = ("points", np.array(times), np.array(values))

    def function(self, name, evaluate, fine=None):
        if fine is not None:
            self.grid.append(fine)
        self.signals[name] = ("function", evaluate)

    def write(self, path, drop=()):
        # Round to 10 fs first, so that near-equal points never print as one time.
        grid = np.unique(np.round(np.concatenate(self.grid), 14))
        grid = grid[(grid >= 0) & (grid <= self.end)]
        names = [name for name in self.signals if name not in drop]
        columns = [grid]
        for name in names:
            signal = self.signals[name]
            if signal[0] == "points":
                columns.append(np.interp(grid, signal[1], signal[2]))
            else:
                columns.append(signal[1](grid))
        data = np.column_stack(columns)
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + names) + "\n")
            np.savetxt(handle, data, fmt="%.12e")
        return path


def ex_rise(number):
    return FIRST_RISE + (number - 1) * PERIOD


def train(widths_a, widths_b, codes_a, codes_b, after_a, after_b, diff_edges=None, extra=None, end=None,
          t_on=T_ON):
    """Conversions with pwm pulses rising with ex. A width of None leaves the pulse high past ex.

    extra maps a pwm name to further (start, width) pulses, and end cuts the run short.
    """
    count = len(widths_a)
    end = ex_rise(count) + t_on + 4 * US if end is None else end
    wave = Synthetic(end)
    extra = extra or {}

    ex = []
    for number in range(1, count + 1):
        ex += [(ex_rise(number), 1), (ex_rise(number) + t_on, 0)]
    wave.logic("ex", ex)

    for name, widths in (("pwm_a", widths_a), ("pwm_b", widths_b)):
        edges = []
        for number, width in enumerate(widths, 1):
            rise = ex_rise(number)
            fall = rise + t_on + 0.5 * NS if width is None else rise + width
            edges += [(rise, 1), (fall, 0)]
        edges += [edge for start, width in extra.get(name, []) for edge in ((start, 1), (start + width, 0))]
        wave.logic(name, edges)
    diff_edges = list(diff_edges or [])
    diff_edges += [edge for start, width in extra.get("pwm_diff", []) for edge in ((start, 1), (start + width, 0))]
    wave.logic("pwm_diff", diff_edges)

    for prefix, codes, after in (("ca", codes_a, after_a), ("cb", codes_b, after_b)):
        sequence = list(codes) + [after]
        for bit in range(6):
            edges = []
            for number in range(1, count + 1):
                change = ex_rise(number) + T_ON + 2 * US
                edges.append((change, (sequence[number] >> bit) & 1))
            wave.logic(f"{prefix}{bit}", edges, initial=(sequence[0] >> bit) & 1)
    return wave


def figure_lines(text):
    return [line for line in text.splitlines() if "=" in line]


def rewrite(path, change):
    """Apply change(names, data) to a written waveform file and write it back."""
    lines = pathlib.Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    change(names, data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return path


def cli_fails(argv, message, capsys):
    status = pulses.main(argv)
    captured = capsys.readouterr()
    assert status == 1
    assert figure_lines(captured.out) == []
    assert "Traceback" not in captured.err
    assert re.search(message, captured.err), captured.err


# Known pulse train

def test_known_pulse_train(tmp_path):
    path = train([1.4 * US, 2.4 * US, 4.0 * US], [1.0 * US, 3.2 * US, 3.9 * US],
                 [1, 3, 5], [1, 4, 5], 5, 5).write(tmp_path / "train.txt")
    result = pulses.lock(path, VDD, diff=0, conversions=3)
    rows = result.details["rows"]

    assert [row["code_a"] for row in rows] == [1, 3, 5]
    assert [row["code_b"] for row in rows] == [1, 4, 5]
    for row, width_a, width_b in zip(rows, [1.4, 2.4, 4.0], [1.0, 3.2, 3.9]):
        assert row["conversion"].t_on == pytest.approx(T_ON, abs=1e-12)
        assert row["pulse_a"].width == pytest.approx(width_a * US, abs=1e-12)
        assert row["pulse_b"].width == pytest.approx(width_b * US, abs=1e-12)
        assert not row["pulse_a"].clipped and not row["pulse_b"].clipped
    assert result.figures["final_fill_pct"] == pytest.approx(78.0, abs=1e-6)
    assert result.figures["final_code_a"] == 5
    assert result.figures["final_code_b"] == 5
    assert result.figures["settle_conversions"] == 2


def test_known_pulse_train_cli(tmp_path, capsys):
    path = train([1.4 * US, 2.4 * US, 4.0 * US], [1.0 * US, 3.2 * US, 3.9 * US],
                 [1, 3, 5], [1, 4, 5], 5, 5).write(tmp_path / "train.txt")
    assert pulses.main(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0",
                        "--conversions", "3"]) == 0
    output = capsys.readouterr().out

    assert "conversion 3: code_a 5 code_b 5 tpw_a 4.000 us fill_a 80.0 %" in output
    figures = figure_lines(output)
    assert figures == ["settle_conversions = 2", "final_fill_pct = 78", "final_code_a = 5", "final_code_b = 5",
                       "off_phase_pulse_ns = 0"]
    for line in figures:
        assert re.fullmatch(r"[a-z_]+ = -?[0-9.e+-]+", line)


def test_v_names_and_case(tmp_path):
    path = train([4.0 * US], [4.0 * US], [5], [5], 5, 5).write(tmp_path / "train.txt")
    text = path.read_text().splitlines()
    header = " ".join(f"V({name.upper()})" if name != "time" else name for name in text[0].split())
    path.write_text("\n".join([header] + text[1:]) + "\n")
    result = pulses.lock(path, VDD, diff=0, conversions=1)
    assert result.details["rows"][0]["pulse_a"].width == pytest.approx(4.0 * US, abs=1e-12)


# Swapped edges

def test_inverted_polarity_detected(tmp_path):
    wave = train([4.0 * US] * 2, [4.0 * US] * 2, [5, 5], [5, 5], 5, 5)
    wave.logic("pwm_a", [(ex_rise(1), 0), (ex_rise(1) + 4 * US, 1),
                         (ex_rise(2), 0), (ex_rise(2) + 4 * US, 1)], initial=1)
    path = wave.write(tmp_path / "inverted.txt")
    with pytest.raises(pulses.PulseError, match=r"inverted\.txt.*'pwm_a'.*inverted polarity"):
        pulses.lock(path, VDD, diff=0, conversions=2)


def test_pulse_rising_late_is_measured_from_its_own_rise(tmp_path):
    wave = train([4.0 * US], [4.0 * US], [5], [5], 5, 5)
    wave.logic("pwm_a", [(ex_rise(1) + 300 * NS, 1), (ex_rise(1) + 4 * US, 0)])
    path = wave.write(tmp_path / "late.txt")
    row = pulses.lock(path, VDD, diff=0, conversions=1).details["rows"][0]
    assert row["pulse_a"].rise == pytest.approx(ex_rise(1) + 300 * NS, abs=1e-12)
    assert row["pulse_a"].width == pytest.approx(3.7 * US, abs=1e-12)


def test_pulse_rising_just_before_ex_is_allowed(tmp_path):
    wave = train([4.0 * US], [4.0 * US], [5], [5], 5, 5)
    wave.logic("pwm_a", [(ex_rise(1) - 10 * NS, 1), (ex_rise(1) + 4 * US, 0)])
    path = wave.write(tmp_path / "early.txt")
    row = pulses.lock(path, VDD, diff=0, conversions=1).details["rows"][0]
    assert row["pulse_a"].width == pytest.approx(4.01 * US, abs=1e-12)


# Garbled and missing input

@pytest.mark.parametrize("name, message", [
    ("garbled_field.txt", r"garbled_field\.txt: line 4, signal 'pwm_a'.*not a finite number"),
    ("ragged_row.txt", r"ragged_row\.txt: line 4 has 3 fields.*ragged"),
    ("two_time_scales.txt", r"two_time_scales\.txt: 'time' appears more than once"),
    ("time_backwards.txt", r"time_backwards\.txt: line 4, signal 'time': time does not increase"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(pulses.PulseError, match=message):
        pulses.read_waveform(CASES / name)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(pulses.PulseError, match=r"empty\.txt: empty file"):
        pulses.read_waveform(path)


def test_not_a_number_fails(tmp_path):
    path = train([4.0 * US], [4.0 * US], [5], [5], 5, 5).write(tmp_path / "nan.txt")
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[2] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulses.PulseError, match=r"nan\.txt: line 6, signal 'pwm_a'"):
        pulses.read_waveform(path)


def test_missing_signal_fails(tmp_path):
    path = train([4.0 * US], [4.0 * US], [5], [5], 5, 5).write(tmp_path / "missing.txt", drop=("pwm_b",))
    with pytest.raises(pulses.PulseError, match=r"missing\.txt: signal 'pwm_b' missing"):
        pulses.lock(path, VDD, diff=0, conversions=1)


def test_missing_code_bit_fails(tmp_path):
    path = train([4.0 * US], [4.0 * US], [5], [5], 5, 5).write(tmp_path / "missing.txt", drop=("cb3",))
    with pytest.raises(pulses.PulseError, match=r"signal 'cb3' missing"):
        pulses.lock(path, VDD, diff=0, conversions=1)


def test_wrong_conversion_count_fails(tmp_path):
    path = train([4.0 * US] * 3, [4.0 * US] * 3, [5] * 3, [5] * 3, 5, 5).write(tmp_path / "short.txt")
    with pytest.raises(pulses.PulseError, match=r"short\.txt: signal 'ex' has 3 complete on-phases"):
        pulses.lock(path, VDD, diff=0, conversions=10)


@pytest.mark.parametrize("name", ["garbled_field.txt", "ragged_row.txt"])
def test_cli_fails_without_figures(name, capsys):
    status = pulses.main(["lock", str(CASES / name), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"])
    captured = capsys.readouterr()
    assert status != 0
    assert figure_lines(captured.out) == []
    assert name in captured.err


def test_cli_missing_file_fails(tmp_path, capsys):
    status = pulses.main(["power", str(tmp_path / "absent.txt"), "--vdd", "1.2", "--diff", "0", "--max-step", "20n"])
    captured = capsys.readouterr()
    assert status != 0
    assert figure_lines(captured.out) == []
    assert "absent.txt" in captured.err


@pytest.mark.parametrize("name, message", [
    ("binary_rawfile.txt", r"binary_rawfile\.txt: line 10: byte 0x8d is not UTF-8"),
    ("latin1_header.txt", r"latin1_header\.txt: line 1: byte 0xb5 is not UTF-8"),
    ("cut_last_line.txt", r"cut_last_line\.txt: line 5 has no newline"),
])
def test_damaged_bytes_fail(name, message, capsys):
    with pytest.raises(pulses.PulseError, match=message):
        pulses.read_waveform(CASES / name)
    cli_fails(["lock", str(CASES / name), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"], message, capsys)


def test_whole_last_line_without_newline_fails(tmp_path):
    path = train([4.0 * US], [4.0 * US], [5], [5], 5, 5).write(tmp_path / "nonewline.txt")
    text = path.read_text()
    path.write_text(text.rstrip("\n"))
    with pytest.raises(pulses.PulseError, match=rf"nonewline\.txt: line {text.count(chr(10))} has no newline"):
        pulses.read_waveform(path)


def test_time_order_message_shows_both_times():
    with pytest.raises(pulses.PulseError) as error:
        pulses.read_waveform(CASES / "time_backwards_close.txt")
    found = re.search(r"line 4, signal 'time': time does not increase \((\S+) then (\S+)\)", str(error.value))
    assert found
    assert found.group(1) != found.group(2)
    assert float(found.group(1)) == 1.0000000001e-06
    assert float(found.group(2)) == 1e-06


# Counts, time scale and levels

def three_conversions(tmp_path, name="train.txt"):
    return train([3.0 * US, 4.0 * US, 4.0 * US], [3.0 * US, 4.0 * US, 4.0 * US], [6, 9, 9], [6, 9, 9],
                 9, 9).write(tmp_path / name)


@pytest.mark.parametrize("count", [0, -1])
def test_conversion_count_below_one_fails(tmp_path, count, capsys):
    path = three_conversions(tmp_path)
    message = rf"train\.txt: --conversions must be at least 1, got {count}"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0, conversions=count)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD, conversions=count)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 500e-15, conversions=count)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.power(path, VDD, conversions=count)

    option = ["--conversions", str(count)]
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"] + option, message, capsys)
    cli_fails(["offset", str(path), "--vdd", "1.2", "--max-step", "20n"] + option, message, capsys)
    cli_fails(["sensitivity", str(path), "--vdd", "1.2", "--max-step", "20n", "--dc", "500f"] + option, message, capsys)
    cli_fails(["power", str(path), "--vdd", "1.2", "--diff", "0", "--max-step", "20n"] + option, message, capsys)


def test_measured_count_checked(tmp_path, capsys):
    path = three_conversions(tmp_path)
    with pytest.raises(pulses.PulseError, match=r"train\.txt: --measured must be at least 1, got 0"):
        pulses.offset(path, VDD, measured=0, conversions=3)
    with pytest.raises(pulses.PulseError, match=r"train\.txt: --measured 4 is more than --conversions 3"):
        pulses.offset(path, VDD, measured=4, conversions=3)
    cli_fails(["offset", str(path), "--vdd", "1.2", "--max-step", "20n", "--conversions", "3", "--measured", "0"],
              r"train\.txt: --measured must be at least 1", capsys)


def scale_time(factor):
    def change(names, data):
        data[:, 0] *= factor
    return change


def scale_signals(factor, only=None):
    def change(names, data):
        for index, name in enumerate(names[1:], 1):
            if only is None or name in only:
                data[:, index] *= factor
    return change


@pytest.mark.parametrize("name, change, message, command", [
    ("scaled.txt", scale_time(1e6),
     r"scaled\.txt: signal 'ex' is high for 5e\+06 us in on-phase 1, not 5 us within 20 ns",
     ["lock", "--vdd", "1.2", "--max-step", "20n", "--diff", "0", "--conversions", "3"]),
    ("millivolts.txt", scale_signals(1000),
     r"millivolts\.txt: signal 'ex' spans 0 V to 1200 V, more than 25 % of --vdd 1\.2 V outside the rails",
     ["offset", "--vdd", "1.2", "--max-step", "20n", "--conversions", "3"]),
])
def test_rescaled_file_fails(tmp_path, capsys, name, change, message, command):
    path = rewrite(three_conversions(tmp_path, name), change)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0, conversions=3)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD, conversions=3)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.power(path, VDD, conversions=3, first=1, last=2)
    cli_fails([command[0], str(path)] + command[1:], message, capsys)


@pytest.mark.parametrize("excess, passes", [(19 * NS, True), (-19 * NS, True), (21 * NS, False), (-21 * NS, False)])
def test_on_time_tolerance(tmp_path, excess, passes):
    path = train([4.0 * US] * 3, [4.0 * US] * 3, [9] * 3, [9] * 3, 9, 9, t_on=T_ON + excess).write(tmp_path / "ton.txt")
    if passes:
        rows = pulses.lock(path, VDD, diff=0, conversions=3).details["rows"]
        assert rows[0]["conversion"].t_on == pytest.approx(T_ON + excess, abs=1e-12)
    else:
        with pytest.raises(pulses.PulseError, match=r"ton\.txt: signal 'ex' is high for .* in on-phase 1"):
            pulses.lock(path, VDD, diff=0, conversions=3)


@pytest.mark.parametrize("vdd, factor", [(1200.0, 1), (VDD, 1e-3)])
def test_signals_short_of_the_logic_levels_fail(tmp_path, vdd, factor, capsys):
    path = rewrite(three_conversions(tmp_path, "levels.txt"), scale_signals(factor))
    message = r"levels\.txt: signal 'ex' spans 0 V to 1\.2 V and never swings from"
    if factor != 1:
        message = r"levels\.txt: signal 'ex' spans 0 V to 0\.0012 V and never swings from 0\.12 V to 1\.08 V"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, vdd, diff=0, conversions=3)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.power(path, vdd, conversions=3, first=1, last=2)
    cli_fails(["lock", str(path), "--vdd", str(vdd), "--max-step", "20n", "--diff", "0", "--conversions", "3"],
              message, capsys)


def test_weak_pwm_fails(tmp_path):
    path = rewrite(three_conversions(tmp_path, "weak.txt"), scale_signals(0.8, only=("pwm_b",)))
    with pytest.raises(pulses.PulseError, match=r"weak\.txt: signal 'pwm_b' spans 0 V to 0\.96 V and never swings"):
        pulses.lock(path, VDD, diff=0, conversions=3)
    with pytest.raises(pulses.PulseError, match=r"weak\.txt: signal 'pwm_b' .* never swings"):
        pulses.offset(path, VDD, conversions=3)


def test_code_bit_beyond_the_rails_fails(tmp_path):
    def raise_bit(names, data):
        data[:, names.index("cb3")] = 2.0
    path = rewrite(three_conversions(tmp_path, "bit.txt"), raise_bit)
    with pytest.raises(pulses.PulseError, match=r"bit\.txt: signal 'cb3' spans 2 V to 2 V, more than 25 %"):
        pulses.lock(path, VDD, diff=0, conversions=3)


@pytest.mark.parametrize("level, passes", [(1.24, True), (-0.24, True), (1.26, False), (-0.26, False)])
def test_rail_margin(tmp_path, level, passes):
    def set_bit(names, data):
        data[:, names.index("cb3")] = level * VDD
    path = rewrite(three_conversions(tmp_path, "rail.txt"), set_bit)
    if passes:
        result = pulses.lock(path, VDD, diff=0, conversions=3, rule=False)
        assert result.figures["final_code_b"] == (9 if level > 0 else 1)
    else:
        with pytest.raises(pulses.PulseError, match=r"rail\.txt: signal 'cb3' spans .* more than 25 %"):
            pulses.lock(path, VDD, diff=0, conversions=3, rule=False)


def test_steady_code_bits_and_quiet_pwm_diff_pass(tmp_path):
    path = three_conversions(tmp_path)
    result = pulses.lock(path, VDD, diff=0, conversions=3, rule=False)
    assert result.figures["final_code_a"] == 9
    assert result.figures["off_phase_pulse_ns"] == 0.0


# Damaged files

def locking_train(end=None, codes_a=None):
    """Ten conversions of a 10 pF sensor as the logic runs them: code 1, then 11, then 13 for good."""
    widths = [0.36 * US, 3.38 * US] + [3.985 * US] * 8
    codes = [1, 11] + [13] * 8
    return train(widths, widths, codes_a or codes, codes, 13, 13, end=end)


def test_locking_train_passes(tmp_path):
    path = locking_train().write(tmp_path / "lock.txt")
    result = pulses.lock(path, VDD, diff=0, max_step=20 * NS)
    assert result.figures["settle_conversions"] == 2
    assert result.figures["final_code_a"] == 13


def swap_columns(first, second):
    def change(names, data):
        one, other = names.index(first), names.index(second)
        data[:, [one, other]] = data[:, [other, one]]
    return change


def test_swapped_code_bits_fail(tmp_path, capsys):
    path = rewrite(locking_train().write(tmp_path / "bits.txt"), swap_columns("ca0", "ca1"))
    message = (r"bits\.txt: conversion 1: code_a goes from 2 to 11, but the range logic's rule gives 22 or 23 "
               r"from pwm_a 0\.3600 us \(count 35 to 37\)")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0)
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"], message, capsys)


def test_lost_code_change_fails(tmp_path):
    path = locking_train(codes_a=[1, 11] + [12] * 8).write(tmp_path / "lost.txt")
    with pytest.raises(pulses.PulseError, match=r"lost\.txt: conversion 2: code_a goes from 11 to 12, .*gives 13"):
        pulses.lock(path, VDD, diff=0)


def write_without_rows(path, start, stop):
    lines = pathlib.Path(path).read_text().splitlines()
    kept = [line for line in lines[1:] if not start < float(line.split()[0]) < stop]
    pathlib.Path(path).write_text("\n".join(lines[:1] + kept) + "\n")
    return path


def test_missing_rows_fail(tmp_path, capsys):
    fall = ex_rise(10) + 3.985 * US
    path = write_without_rows(locking_train().write(tmp_path / "gap.txt"), fall - 250 * NS, fall + 50 * NS)

    # Read across the gap, the last pwm fall moves by about 100 ns.
    blind = pulses.lock(path, VDD, diff=0, max_step=None)
    assert blind.figures["final_fill_pct"] == pytest.approx(100 * (3.985 - 0.1) / 5, abs=0.2)

    message = (r"gap\.txt: time step of 3\d\d(\.\d+)? ns from 98\.7\d* us .* larger than the bench's largest "
               r"step of 20 ns")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0, max_step=20 * NS)
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"], message, capsys)


def test_missing_rows_fail_offset(tmp_path):
    fall = ex_rise(7) + 4.0 * US
    path = write_without_rows(bench_offset_train().write(tmp_path / "gap.txt"), fall - 250 * NS, fall + 50 * NS)
    assert pulses.offset(path, VDD, max_step=None).figures["offset_pct"] != pytest.approx(100 * 0.04 / 4.02, abs=0.01)
    with pytest.raises(pulses.PulseError, match=r"gap\.txt: time step of .* larger than the bench's largest step"):
        pulses.offset(path, VDD, max_step=20 * NS)


@pytest.mark.parametrize("argv, message", [
    (["--vdd", "1.2", "--diff", "0"], r"--max-step"),
    (["--vdd", "1.2", "--diff", "0", "--max-step", "fast"], r"--max-step.*not a number"),
])
def test_max_step_needed(tmp_path, capsys, argv, message):
    path = locking_train().write(tmp_path / "lock.txt")
    with pytest.raises(SystemExit) as stop:
        pulses.main(["lock", str(path)] + argv)
    assert stop.value.code == 2
    captured = capsys.readouterr()
    assert figure_lines(captured.out) == []
    assert re.search(message, captured.err), captured.err


def test_max_step_not_positive_fails(tmp_path):
    path = locking_train().write(tmp_path / "lock.txt")
    with pytest.raises(pulses.PulseError, match=r"lock\.txt: --max-step must be positive"):
        pulses.lock(path, VDD, diff=0, max_step=0.0)


@pytest.mark.parametrize("tail, passes", [(20 * NS, False), (0.9 * US, False), (1.1 * US, True)])
def test_file_cut_after_last_ex_fall(tmp_path, capsys, tail, passes):
    path = locking_train(end=ex_rise(10) + T_ON + tail).write(tmp_path / "cut.txt")
    if passes:
        assert pulses.lock(path, VDD, diff=0).figures["settle_conversions"] == 2
        return
    message = (rf"cut\.txt: file ends {tail / US:.4g} us after the last ex fall at 100 us, before the code update "
               r"that follows it \(1 us needed; file cut short\?\)")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0)
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD, conversions=10)
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"], message, capsys)


@pytest.mark.parametrize("mark, encoding", [(b"\xef\xbb\xbf", "UTF-8"), (b"\xff\xfe", "UTF-16 little-endian")])
def test_byte_order_mark_fails(tmp_path, capsys, mark, encoding):
    path = locking_train().write(tmp_path / "bom.txt")
    path.write_bytes(mark + path.read_bytes())
    message = rf"bom\.txt: line 1 starts with a {encoding} byte-order mark"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.read_waveform(path)
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"], message, capsys)


def test_inverted_ex_fails(tmp_path, capsys):
    def invert(names, data):
        data[:, names.index("ex")] = VDD - data[:, names.index("ex")]
    path = rewrite(locking_train().write(tmp_path / "inverted.txt"), invert)
    message = (r"inverted\.txt: signal 'ex' is high at the start of the file.*"
               r"\(ex inverted, on-phase levels reversed\?\)")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0)
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"], message, capsys)


def test_ex_swapped_with_pwm_fails(tmp_path, capsys):
    path = rewrite(locking_train().write(tmp_path / "swapped.txt"), swap_columns("ex", "pwm_a"))
    message = (r"swapped\.txt: signal 'ex' is high for 0\.36 us in on-phase 1, not 5 us within 20 ns \(it rises every "
               r"10 us but does not look like the 100 kHz excitation")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0)
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0"], message, capsys)


def test_late_ex_edge_named(tmp_path):
    path = train([4.0 * US] * 3, [4.0 * US] * 3, [10] * 3, [10] * 3, 10, 10, t_on=T_ON + 50 * NS).write(
        tmp_path / "late.txt")
    message = (r"late\.txt: signal 'ex' is high for 5\.05 us in on-phase 1, .*"
               r"\(its period is right, so an edge of the excitation is late or early\)")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0, conversions=3)


def test_doubled_time_scale_named(tmp_path):
    path = rewrite(locking_train().write(tmp_path / "slow.txt"), scale_time(2))
    with pytest.raises(pulses.PulseError, match=r"slow\.txt: .*its period is 20 us, not 10 us: wrong time scale\?"):
        pulses.lock(path, VDD, diff=0)


# Lock judge

def test_settle_at_four_locked(tmp_path):
    codes = [1, 3, 6, 8] + [9] * 6
    widths = [0.5 * US, 1.3 * US, 2.7 * US, 3.6 * US] + [4.0 * US] * 6
    path = train(widths, widths, codes, codes, 9, 9).write(tmp_path / "settle.txt")
    result = pulses.lock(path, VDD, diff=0, rule=False)
    assert result.details["reasons"] == []
    assert result.figures["settle_conversions"] == 4
    assert result.figures["final_fill_pct"] == pytest.approx(80.0, abs=1e-6)
    assert result.figures["final_code_a"] == 9


def test_settle_zero_when_code_never_moves(tmp_path):
    path = train([4.0 * US] * 10, [4.0 * US] * 10, [9] * 10, [9] * 10, 9, 9).write(tmp_path / "still.txt")
    assert pulses.lock(path, VDD, diff=0).figures["settle_conversions"] == 0


def single_mode_pair(tmp_path, swap):
    """Branch A settles at 5 with a 70 % fill, branch B at 1 with 82 %."""
    codes_a, widths_a = [1, 2, 3, 4, 5] + [6] * 5, [0.6 * US, 1.1 * US, 1.7 * US, 2.3 * US] + [3.5 * US] * 6
    codes_b, widths_b = [1, 10] + [10] * 8, [0.4 * US] + [4.1 * US] * 9
    if swap:
        codes_a, widths_a, codes_b, widths_b = codes_b, widths_b, codes_a, widths_a
    return train(widths_a, widths_b, codes_a, codes_b, codes_a[-1], codes_b[-1]).write(tmp_path / "pair.txt")


@pytest.mark.parametrize("swap", [False, True])
def test_single_mode_takes_worse_branch(tmp_path, swap):
    result = pulses.lock(single_mode_pair(tmp_path, swap), VDD, diff=0, rule=False)
    assert result.details["reasons"] == []
    assert result.figures["settle_conversions"] == 5
    assert result.figures["final_fill_pct"] == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_single_mode_one_branch_unlocked(tmp_path, swap):
    codes_a, widths_a = [9] * 10, [4.0 * US] * 10
    codes_b, widths_b = [9] * 10, [4.0 * US] * 9 + [None]
    if swap:
        codes_a, widths_a, codes_b, widths_b = codes_b, widths_b, codes_a, widths_a
    path = train(widths_a, widths_b, codes_a, codes_b, 9, 9).write(tmp_path / "pair.txt")
    result = pulses.lock(path, VDD, diff=0, rule=False)
    assert result.figures["settle_conversions"] == 99
    branch = "a" if swap else "b"
    assert any(reason.startswith(f"branch {branch}: last pulse clipped") for reason in result.details["reasons"])


@pytest.mark.parametrize("swap", [False, True])
def test_differential_mode_judges_larger_pulse(tmp_path, swap):
    codes = [1, 4, 9] + [9] * 7
    widths_large = [0.5 * US, 1.8 * US, 3.9 * US] + [4.0 * US] * 7
    widths_small = [0.45 * US, 1.7 * US, 3.0 * US] + [3.0 * US] * 7
    widths_a, widths_b = (widths_small, widths_large) if swap else (widths_large, widths_small)
    path = train(widths_a, widths_b, codes, codes, 9, 9).write(tmp_path / "diff.txt")
    result = pulses.lock(path, VDD, diff=1, rule=False)
    assert result.details["reasons"] == []
    assert result.figures["settle_conversions"] == 2
    assert result.figures["final_fill_pct"] == pytest.approx(80.0, abs=1e-6)


def test_differential_mode_needs_one_code(tmp_path):
    path = train([4.0 * US] * 10, [4.0 * US] * 10, [9] * 10, [9] * 9 + [8], 9, 9).write(tmp_path / "split.txt")
    with pytest.raises(pulses.PulseError, match=r"split\.txt: signals 'ca\*' and 'cb\*' differ .* conversion 10"):
        pulses.lock(path, VDD, diff=1, rule=False)


def test_clipped_final_pulse_rejected(tmp_path):
    codes = [1, 5, 9, 12] + [12] * 6
    widths = [0.4 * US, 2.2 * US, 3.8 * US] + [None] * 7
    path = train(widths, widths, codes, codes, 12, 12).write(tmp_path / "clipped.txt")
    result = pulses.lock(path, VDD, diff=0, rule=False)
    assert result.details["rows"][-1]["pulse_a"].clipped
    assert result.figures["settle_conversions"] == 99


def test_pulse_ending_inside_margin_rejected(tmp_path):
    widths = [4.0 * US] * 9 + [T_ON - 30 * NS]
    path = train(widths, widths, [5] * 10, [5] * 10, 5, 5).write(tmp_path / "margin.txt")
    result = pulses.lock(path, VDD, diff=0, rule=False)
    assert not result.details["rows"][-1]["pulse_a"].clipped
    assert result.details["reasons"] == [
        "branch a: last pulse ends 30.0 ns before the on-time does",
        "branch b: last pulse ends 30.0 ns before the on-time does",
    ]
    assert result.figures["settle_conversions"] == 99


def test_end_stop_at_57_percent_rejected(tmp_path):
    codes = [1, 2, 4, 8, 16, 32] + [63] * 4
    widths = [0.05 * US, 0.1 * US, 0.2 * US, 0.4 * US, 0.8 * US, 1.5 * US] + [2.85 * US] * 4
    path = train(widths, widths, codes, codes, 63, 63).write(tmp_path / "endstop.txt")
    result = pulses.lock(path, VDD, diff=0, rule=False)
    assert result.figures["final_fill_pct"] == pytest.approx(57.0, abs=1e-6)
    assert result.figures["final_code_a"] == 63
    assert result.figures["settle_conversions"] == 99


def test_code_off_by_more_than_one_lsb_rejected(tmp_path):
    widths = [3.5 * US] * 10
    path = train(widths, widths, [20] * 10, [20] * 10, 20, 20).write(tmp_path / "lsb.txt")
    result = pulses.lock(path, VDD, diff=0, rule=False)
    assert result.details["reasons"] == [
        "branch a: code 20 is more than one LSB from 22.86",
        "branch b: code 20 is more than one LSB from 22.86",
    ]
    assert result.figures["settle_conversions"] == 99


def test_low_fill_within_one_lsb_rejected(tmp_path):
    widths = [2.9 * US] * 10
    path = train(widths, widths, [2] * 10, [2] * 10, 2, 2).write(tmp_path / "low.txt")
    result = pulses.lock(path, VDD, diff=0, rule=False)
    assert result.details["reasons"] == ["branch a: fill 58.0 % below 60 %", "branch b: fill 58.0 % below 60 %"]
    assert result.figures["settle_conversions"] == 99


def test_code_moving_after_last_conversion_rejected(tmp_path):
    path = train([4.0 * US] * 10, [4.0 * US] * 10, [9] * 10, [9] * 10, 9, 10).write(tmp_path / "moves.txt")
    assert pulses.lock(path, VDD, diff=0, rule=False).figures["settle_conversions"] == 99


# Range logic rule

@pytest.mark.parametrize("code, count, clipped, expected", [
    (1, 36, False, 11),
    (13, 382, False, 13),
    (13, 381, False, 14),
    (13, 420, False, 13),
    (13, 421, False, 12),
    (15, 384, False, 16),
    (15, 385, False, 15),
    (13, 0, False, 63),
    (60, 300, False, 63),
    (1, 390, False, 2),
    (13, 200, True, 6),
    (2, 498, True, 1),
    (1, 498, True, 1),
])
def test_update_code_known(code, count, clipped, expected):
    # 13 at 381 and 421 and 15 at 384 lie 0.625 or just beyond from the code; 15 at 384 exactly.
    assert pulses.update_code(code, count, clipped) == expected


@pytest.mark.parametrize("width, counts", [(3.995 * US, [399, 400]), (4.0 * US, [399, 400, 401]),
                                           (0.3549 * US, [35, 36])])
def test_logic_readings_known(width, counts):
    conversion = pulses.Conversion(1, 0.0, T_ON)
    pulse = pulses.Pulse(0.0, width, width, False)
    assert pulses.logic_readings(pulse, conversion) == [(count, False) for count in counts]


@pytest.mark.parametrize("width, passes", [(3.805 * US, False), (3.815 * US, True), (3.825 * US, True)])
def test_held_code_needs_its_count(tmp_path, width, passes):
    # Code 13 holds from 382 samples up and moves to 14 at 381 and below.
    path = train([width] * 3, [4.0 * US] * 3, [13] * 3, [13] * 3, 13, 13).write(tmp_path / "held.txt")
    if passes:
        assert pulses.lock(path, VDD, diff=0, conversions=3).figures["final_code_a"] == 13
    else:
        with pytest.raises(pulses.PulseError, match=r"conversion 1: code_a goes from 13 to 13, .*gives 14 from "
                                                    r"pwm_a 3\.8050 us \(count 380 to 381\)"):
            pulses.lock(path, VDD, diff=0, conversions=3)


@pytest.mark.parametrize("margin, code, passes", [
    (30 * NS, 6, True), (30 * NS, 10, True), (30 * NS, 13, False), (60 * NS, 11, True), (60 * NS, 6, False),
])
def test_pulse_near_ex_fall_may_count_as_clip(tmp_path, margin, code, passes):
    widths = [T_ON - margin, 4.0 * US]
    path = train(widths, [4.0 * US] * 2, [13, code], [13, 13], code, 13).write(tmp_path / "edge.txt")
    if passes:
        assert pulses.lock(path, VDD, diff=0, conversions=2).figures["final_code_a"] == code
    else:
        with pytest.raises(pulses.PulseError, match=rf"conversion 1: code_a goes from 13 to {code}, "):
            pulses.lock(path, VDD, diff=0, conversions=2)


def shared_code_train(swap, codes):
    """Differential run: the codes follow the larger pulse, branch A's unless swapped."""
    larger, smaller = [1.0 * US, 3.2 * US, 4.0 * US], [0.6 * US, 2.0 * US, 3.0 * US]
    widths_a, widths_b = (smaller, larger) if swap else (larger, smaller)
    return train(widths_a, widths_b, codes, codes, codes[-1], codes[-1])


@pytest.mark.parametrize("swap", [False, True])
def test_differential_codes_follow_larger_count(tmp_path, swap):
    path = shared_code_train(swap, [1, 4, 5]).write(tmp_path / "shared.txt")
    assert pulses.lock(path, VDD, diff=1, conversions=3).figures["final_code_a"] == 5


@pytest.mark.parametrize("swap", [False, True])
def test_differential_codes_from_smaller_count_fail(tmp_path, swap):
    # The smaller pulse, 60 samples at code 1, would give 7.
    path = shared_code_train(swap, [1, 7, 7]).write(tmp_path / "smaller.txt")
    with pytest.raises(pulses.PulseError, match=r"conversion 1: code_a goes from 1 to 7, .*gives 4 from the larger"):
        pulses.lock(path, VDD, diff=1, conversions=3)


@pytest.mark.parametrize("swap", [False, True])
def test_single_mode_codes_per_branch(tmp_path, swap):
    widths_a, widths_b = [1.4 * US, 2.4 * US, 4.0 * US], [1.0 * US, 3.2 * US, 3.9 * US]
    codes_a, codes_b = [1, 3, 5], [1, 4, 5]
    if swap:
        widths_a, widths_b, codes_a, codes_b = widths_b, widths_a, codes_b, codes_a
    path = train(widths_a, widths_b, codes_a, codes_b, 5, 5).write(tmp_path / "single.txt")
    assert pulses.lock(path, VDD, diff=0, conversions=3).figures["final_code_a"] == 5

    # Branch codes taken from the other branch's pulses
    path = train(widths_a, widths_b, codes_b, codes_a, 5, 5).write(tmp_path / "crossed.txt")
    with pytest.raises(pulses.PulseError, match=r"conversion 1: code_a goes from 1 to \d, "):
        pulses.lock(path, VDD, diff=0, conversions=3)


def test_offset_lost_code_change_fails(tmp_path, capsys):
    path = rewrite(bench_offset_train().write(tmp_path / "offset.txt"), swap_columns("cb0", "cb1"))
    message = r"offset\.txt: conversion 1: code_a 1 and code_b 2 differ, though both branches take one code"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD)
    cli_fails(["offset", str(path), "--vdd", "1.2", "--max-step", "20n"], message, capsys)


# Off-phase pulses

def ex_fall(number):
    return ex_rise(number) + T_ON


def off_phase_lock(tmp_path, extra, widths=None, rule=True):
    widths = widths or [4.0 * US] * 3
    path = train(widths, widths, [9] * 3, [9] * 3, 9, 9, extra=extra).write(tmp_path / "off.txt")
    return pulses.lock(path, VDD, diff=0, conversions=3, rule=rule)


@pytest.mark.parametrize("extra, name, start, width", [
    ({"pwm_a": [(ex_fall(1) + 0.2 * NS, 3 * NS), (ex_fall(2) + 0.2 * NS, 7 * NS)]}, "pwm_a", ex_fall(2) + 0.2 * NS, 7),
    ({"pwm_a": [(ex_fall(1) + 0.2 * NS, 7 * NS), (ex_fall(2) + 0.2 * NS, 3 * NS)]}, "pwm_a", ex_fall(1) + 0.2 * NS, 7),
    ({"pwm_b": [(ex_fall(1) + 0.2 * NS, 2 * NS), (ex_fall(3) + 0.2 * NS, 5 * NS)]}, "pwm_b", ex_fall(3) + 0.2 * NS, 5),
    ({"pwm_b": [(ex_fall(1) + 0.2 * NS, 5 * NS), (ex_fall(3) + 0.2 * NS, 2 * NS)]}, "pwm_b", ex_fall(1) + 0.2 * NS, 5),
    ({"pwm_a": [(ex_fall(2) + 0.2 * NS, 3 * NS)], "pwm_b": [(ex_fall(2) + 0.3 * NS, 8 * NS)]}, "pwm_b",
     ex_fall(2) + 0.3 * NS, 8),
    ({"pwm_a": [(ex_fall(2) + 0.2 * NS, 8 * NS)], "pwm_b": [(ex_fall(2) + 0.3 * NS, 3 * NS)]}, "pwm_a",
     ex_fall(2) + 0.2 * NS, 8),
    ({"pwm_diff": [(ex_fall(2) + 0.5 * NS, 4 * NS)]}, "pwm_diff", ex_fall(2) + 0.5 * NS, 4),
    ({"pwm_a": [(ex_rise(3) - 2 * US, 6 * NS)], "pwm_b": [(ex_fall(1) + 0.2 * NS, 2 * NS)]}, "pwm_a",
     ex_rise(3) - 2 * US, 6),
    ({"pwm_diff": [(1 * US, 9 * NS)]}, "pwm_diff", 1 * US, 9),
])
def test_off_phase_pulse_known(tmp_path, extra, name, start, width):
    result = off_phase_lock(tmp_path, extra)
    assert result.figures["off_phase_pulse_ns"] == pytest.approx(width, abs=1e-4)
    assert result.details["off_pulse"].name == name
    assert result.details["off_pulse"].start == pytest.approx(start, abs=1e-13)


def test_off_phase_pulse_none(tmp_path, capsys):
    result = off_phase_lock(tmp_path, {})
    assert result.figures["off_phase_pulse_ns"] == 0.0
    assert result.details["off_pulse"] is None
    assert "off-phase pulse: none" in result.lines


def test_pulse_still_high_after_ex_fall_counts_from_it(tmp_path):
    widths = [4.0 * US, T_ON + 6 * NS, 4.0 * US]
    result = off_phase_lock(tmp_path, {}, widths, rule=False)
    assert result.details["rows"][1]["pulse_a"].clipped
    assert result.figures["off_phase_pulse_ns"] == pytest.approx(6, abs=1e-4)
    assert result.details["off_pulse"].start == pytest.approx(ex_fall(2), abs=1e-13)


def test_off_phase_pulse_at_end_of_file_fails(tmp_path, capsys):
    end = ex_fall(3) + 4 * US
    extra = {"pwm_b": [(end - 1 * US, 2 * US)]}
    path = train([4.0 * US] * 3, [4.0 * US] * 3, [9] * 3, [9] * 3, 9, 9, extra=extra).write(tmp_path / "open.txt")
    message = r"open\.txt: signal 'pwm_b' is high in the off-phase from 33\.0000 us to the end of the file"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.lock(path, VDD, diff=0, conversions=3)
    cli_fails(["lock", str(path), "--vdd", "1.2", "--max-step", "20n", "--diff", "0", "--conversions", "3"],
              message, capsys)


def residue(count, width_a, width_b):
    """A short pulse after every ex fall and one in each off-phase, unequal on the two branches."""
    extra = {"pwm_a": [], "pwm_b": []}
    for number in range(1, count + 1):
        extra["pwm_a"] += [(ex_fall(number) + 0.2 * NS, width_a), (ex_rise(number + 1) - 2 * US, width_a)]
        extra["pwm_b"] += [(ex_fall(number) + 0.2 * NS, width_b), (ex_rise(number + 1) - 2 * US, width_b)]
    return extra


@pytest.mark.parametrize("width_a, width_b", [(2 * NS, 9 * NS), (9 * NS, 2 * NS)])
def test_off_phase_pulses_leave_lock_figures(tmp_path, width_a, width_b):
    codes = [1, 3, 6, 8] + [9] * 6
    widths_a = [0.5 * US, 1.3 * US, 2.7 * US, 3.6 * US] + [4.0 * US] * 6
    widths_b = [0.4 * US, 1.2 * US, 2.6 * US, 3.5 * US] + [3.9 * US] * 6
    clean = train(widths_a, widths_b, codes, codes, 9, 9).write(tmp_path / "clean.txt")
    noisy = train(widths_a, widths_b, codes, codes, 9, 9, extra=residue(10, width_a, width_b)).write(
        tmp_path / "noisy.txt")
    expected, found = pulses.lock(clean, VDD, diff=0, rule=False), pulses.lock(noisy, VDD, diff=0, rule=False)

    assert found.figures["settle_conversions"] == expected.figures["settle_conversions"] == 4
    assert found.figures["final_fill_pct"] == expected.figures["final_fill_pct"]
    assert found.figures["off_phase_pulse_ns"] == pytest.approx(9, abs=1e-4)
    for row, clean_row in zip(found.details["rows"], expected.details["rows"]):
        assert row["pulse_a"] == clean_row["pulse_a"]
        assert row["pulse_b"] == clean_row["pulse_b"]
    assert found.details["rows"][-1]["pulse_a"].width == pytest.approx(4.0 * US, abs=1e-12)
    assert found.details["rows"][-1]["pulse_b"].width == pytest.approx(3.9 * US, abs=1e-12)


@pytest.mark.parametrize("width_a, width_b", [(2 * NS, 9 * NS), (9 * NS, 2 * NS)])
def test_off_phase_pulses_leave_offset(tmp_path, width_a, width_b):
    widths_a, widths_b = [3.0 * US] + [4.04 * US] * 6, [3.0 * US] + [4.0 * US] * 6
    codes = [6] + [9] * 6
    path = train(widths_a, widths_b, codes, codes, 9, 9, extra=residue(7, width_a, width_b)).write(
        tmp_path / "offset.txt")
    result = pulses.offset(path, VDD, rule=False)
    assert result.figures["offset_pct"] == pytest.approx(100 * 0.04 / 4.02, abs=1e-6)
    for row in result.details["rows"]:
        assert row["pulse_a"].fall == pytest.approx(row["conversion"].rise + 4.04 * US, abs=1e-12)
        assert row["pulse_b"].fall == pytest.approx(row["conversion"].rise + 4.0 * US, abs=1e-12)


# Offset

def test_offset_equal_edges_is_zero(tmp_path):
    path = train([3.0 * US, 4.0 * US, 4.0 * US], [3.0 * US, 4.0 * US, 4.0 * US],
                 [6, 9, 9], [6, 9, 9], 9, 9).write(tmp_path / "equal.txt")
    assert pulses.offset(path, VDD, conversions=3, rule=False).figures["offset_pct"] == 0.0


@pytest.mark.parametrize("swap, sign", [(False, 1), (True, -1)])
def test_offset_sign(tmp_path, swap, sign):
    long, short = [3.0 * US, 4.04 * US, 4.04 * US], [3.0 * US, 4.0 * US, 4.0 * US]
    widths_a, widths_b = (short, long) if swap else (long, short)
    path = train(widths_a, widths_b, [6, 9, 9], [6, 9, 9], 9, 9).write(tmp_path / "offset.txt")
    expected = 100 * 0.04 / 4.02
    result = pulses.offset(path, VDD, conversions=3, rule=False)
    assert result.figures["offset_pct"] == pytest.approx(sign * expected, abs=1e-6)


def bench_offset_train(end=None):
    """The offset bench's run: seven on-phases, locked in the last two."""
    widths_a, widths_b = [1.0 * US, 1.8 * US] + [4.04 * US] * 5, [1.0 * US, 1.8 * US] + [4.0 * US] * 5
    codes = [1, 4] + [9] * 5
    return train(widths_a, widths_b, codes, codes, 9, 9, end=end)


def test_offset_bench_run(tmp_path, capsys):
    path = bench_offset_train().write(tmp_path / "offset.txt")
    assert pulses.main(["offset", str(path), "--vdd", "1.2", "--max-step", "20n",
                        "--conversions", "7", "--measured", "2"]) == 0
    output = capsys.readouterr().out
    assert figure_lines(output) == [f"offset_pct = {100 * 0.04 / 4.02:.6g}"]
    assert "conversion 6: code 9" in output and "conversion 7: code 9" in output


@pytest.mark.parametrize("end, count", [(ex_rise(6) + 1 * US, 5), (ex_rise(7) + 4.9 * US, 6)])
def test_offset_run_ended_early_fails(tmp_path, end, count, capsys):
    path = bench_offset_train(end).write(tmp_path / "early.txt")
    message = rf"early\.txt: signal 'ex' has {count} complete on-phases, offset expects exactly 7 \(run ended early\?\)"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD, conversions=7)
    cli_fails(["offset", str(path), "--vdd", "1.2", "--max-step", "20n", "--conversions", "7"], message, capsys)


def test_offset_run_too_long_fails(tmp_path):
    path = train([4.0 * US] * 8, [4.0 * US] * 8, [9] * 8, [9] * 8, 9, 9).write(tmp_path / "long.txt")
    message = r"long\.txt: signal 'ex' has 8 complete on-phases, offset expects exactly 7$"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD, conversions=7)


def test_offset_needs_one_code(tmp_path):
    path = train([3.0 * US, 4.0 * US, 4.0 * US], [3.0 * US, 4.0 * US, 4.0 * US],
                 [6, 8, 9], [6, 8, 9], 9, 9).write(tmp_path / "moving.txt")
    with pytest.raises(pulses.PulseError, match=r"moving\.txt.*not locked"):
        pulses.offset(path, VDD, conversions=3, rule=False)


# Sensitivity

ALPHA = 0.65
LADDER = 13 * 23e3
DELAY = 10 * NS
SKEW = 0.3 * NS
XOR_DELAY = 1 * NS
C_OWN = 150e-15
CNOM, CPAR, CSTEP = 10e-12, 2e-12, 0.5e-12
TRIP = math.log(1 / (1 - ALPHA))
NODE = CNOM + CPAR + C_OWN


def ramp_pair(dc, count=3, end=None, extra_a=0.0, ladder_a=1.0, ladder=1.0, kick=None, step=CSTEP,
              step_at=None, step_to=1.0, held=None, codes=None, after=None):
    """RC ramps charged from ex with an own node capacitance, and the pulses they give.

    Both sensors grow by step before the last conversion, while the step node runs from 0 to step_to
    in 100 ns from step_at (by default in the middle of that off-phase). extra_a is capacitance added
    to sense_a and ladder_a a factor on branch A's ladder, as a circuit asymmetry would be, and ladder
    a factor on both. kick = (column, volts) adds a step to that sense node when branch B trips, and
    held = (column, volts) leaves it at volts through the off-phase before the last conversion.
    codes are those of the conversions (13 by default) and after the one that follows the last.
    """
    end = ex_rise(count) + T_ON + 4 * US if end is None else end
    step_at = ex_fall(count - 1) + 2.45 * US if step_at is None else step_at
    codes = [13] * count if codes is None else codes
    after = codes[-1] if after is None else after
    wave = Synthetic(end)
    rises = np.array([ex_rise(number) for number in range(1, count + 1)])
    fine = np.concatenate([np.arange(rise - 2 * NS, rise + T_ON + 2 * NS, 2 * NS) for rise in rises])
    wave.grid.append(fine)

    def tau(branch, sensor):
        if branch == "a":
            return LADDER * ladder * ladder_a * (sensor + extra_a + CPAR + C_OWN)
        return LADDER * ladder * (sensor + CPAR + C_OWN)

    sensors = {"a": CNOM + dc / 2, "b": CNOM - dc / 2}
    taus = {branch: np.array([tau(branch, sensor)] * (count - 1) + [tau(branch, sensor + step)])
            for branch, sensor in sensors.items()}
    falls = {branch: rises + taus[branch] * TRIP + DELAY for branch in taus}
    kicks = falls["b"] - DELAY
    quiet = (ex_fall(count - 1), ex_rise(count))

    def sense(branch):
        name = f"sense_{branch}"
        bump = kick[1] if kick and kick[0] == name else 0.0
        level = held[1] if held and held[0] == name else 0.0

        def evaluate(grid):
            values = np.zeros_like(grid)
            values[(grid > quiet[0]) & (grid < quiet[1])] = level
            for start, tau_value, kicked in zip(rises, taus[branch], kicks):
                inside = (grid >= start) & (grid <= start + T_ON)
                values[inside] = VDD * (1 - np.exp(-(grid[inside] - start) / tau_value))
                values[inside & (grid >= kicked)] += bump
            return values
        return evaluate

    wave.logic("ex", [edge for start in rises for edge in ((start, 1), (start + T_ON, 0))])
    for branch in ("a", "b"):
        wave.function(f"sense_{branch}", sense(branch))
        wave.logic(f"pwm_{branch}", [edge for start, fall in zip(rises, falls[branch])
                                     for edge in ((start, 1), (fall, 0))])
    diff_edges = []
    for fall_a, fall_b in zip(falls["a"], falls["b"]):
        first, second = sorted((fall_a, fall_b))
        diff_edges += [(first + XOR_DELAY, 1), (second + XOR_DELAY + SKEW, 0)]
    wave.logic("pwm_diff", diff_edges)
    wave.points("step", [0.0, step_at, step_at + 100 * NS, end], [0.0, 0.0, step_to, step_to])

    sequence = list(codes) + [after]
    for prefix in ("ca", "cb"):
        for bit in range(6):
            edges = [(ex_fall(number) + 250 * NS, (sequence[number] >> bit) & 1) for number in range(1, count + 1)]
            wave.logic(f"{prefix}{bit}", edges, initial=(sequence[0] >> bit) & 1)

    # The XOR skew widens pwm_diff, so it shows up in the gain as well.
    width_a = tau("a", sensors["a"]) * TRIP + DELAY
    width_b = tau("b", sensors["b"]) * TRIP + DELAY
    delta = math.copysign(abs(width_a - width_b) + SKEW, width_a - width_b)
    node = NODE + extra_a / 2
    expected_gain = 100 * ((delta / ((width_a + width_b) / 2)) / (dc / node) - 1)
    return wave, expected_gain


@pytest.mark.parametrize("dc", [500e-15, -500e-15, 250e-15, -250e-15])
def test_sensitivity_ramp_pair(tmp_path, dc):
    wave, expected_gain = ramp_pair(dc)
    path = wave.write(tmp_path / "ramps.txt")
    result = pulses.sensitivity(path, VDD, dc, CNOM, CPAR, CSTEP, conversions=3)
    figures = result.figures

    # Both nodes are timed at 0.9 of the trip point, which the pulse passes 10 ns before it ends.
    for branch in ("a", "b"):
        assert result.details["levels"][branch] == pytest.approx(0.9 * ALPHA * VDD, abs=2e-3)
    assert result.details["step"] == pytest.approx((22.45 * US, 22.55 * US), abs=1 * NS)

    # C_node of each branch at 10 pF, exactly that of the ramps: dc/2 taken off with its sign
    assert figures["c_node_a_ff"] == pytest.approx(NODE * 1e15, abs=0.5)
    assert figures["c_node_b_ff"] == pytest.approx(NODE * 1e15, abs=0.5)
    assert figures["c_own_ff"] == pytest.approx(C_OWN * 1e15, abs=0.5)
    assert figures["c_own_fit_ff"] == pytest.approx(C_OWN * 1e15, abs=2)
    assert figures["gain_error_pct"] == pytest.approx(expected_gain, abs=0.02)
    assert figures["diff_skew_ns"] == pytest.approx(SKEW / NS, abs=1e-3)


@pytest.mark.parametrize("cstep, factor", [(0.25e-12, 0.5), (1e-12, 2.0)])
def test_sensitivity_node_scales_with_the_step(tmp_path, cstep, factor):
    # The same ramps read with a step of half or twice their own give half or twice C_node.
    wave, _ = ramp_pair(250e-15)
    path = wave.write(tmp_path / "ramps.txt")
    figures = pulses.sensitivity(path, VDD, 250e-15, CNOM, CPAR, cstep, conversions=3).figures
    assert figures["c_node_a_ff"] == pytest.approx((factor * (NODE + 125e-15) - 125e-15) * 1e15, abs=1)
    assert figures["c_node_b_ff"] == pytest.approx((factor * (NODE - 125e-15) + 125e-15) * 1e15, abs=1)


def test_sensitivity_bench_run(tmp_path, capsys):
    wave, expected_gain = ramp_pair(-500e-15, count=6)
    path = wave.write(tmp_path / "ramps.txt")
    assert pulses.main(["sensitivity", str(path), "--vdd", "1.2", "--max-step", "20n", "--dc=-500f",
                        "--conversions", "6", "--measured", "2", "--cstep", "0.5p"]) == 0
    output = capsys.readouterr().out
    figures = figure_lines(output)
    assert [line.split(" =")[0] for line in figures] == [
        "gain_error_pct", "diff_skew_ns", "c_own_ff", "c_node_a_ff", "c_node_b_ff", "c_own_fit_ff"]
    assert float(figures[0].split("=")[1]) == pytest.approx(expected_gain, abs=0.02)
    assert "conversion 4: code 13" in output and "conversion 5: code 13" in output
    assert "conversion 3:" not in output
    assert "before conversion 6 at code 13" in output


def test_sensitivity_run_ended_early_fails(tmp_path, capsys):
    wave, _ = ramp_pair(500e-15, count=6, end=ex_rise(6) + 2 * US)
    path = wave.write(tmp_path / "early.txt")
    message = r"early\.txt: signal 'ex' has 5 complete on-phases, sensitivity expects exactly 6 \(run ended early\?\)"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 500e-15, CNOM, CPAR, conversions=6)
    cli_fails(["sensitivity", str(path), "--vdd", "1.2", "--max-step", "20n", "--dc", "500f", "--conversions", "6"],
              message, capsys)


def test_sensitivity_needs_a_conversion_after_the_measured_ones(tmp_path):
    wave, _ = ramp_pair(500e-15)
    path = wave.write(tmp_path / "ramps.txt")
    with pytest.raises(pulses.PulseError, match=r"--measured 3 leaves no conversion after the sensor step"):
        pulses.sensitivity(path, VDD, 500e-15, measured=3, conversions=3)


def test_sensitivity_millivolt_sense_fails(tmp_path):
    wave, _ = ramp_pair(500e-15)
    path = rewrite(wave.write(tmp_path / "sense.txt"), scale_signals(1000, only=("sense_a",)))
    with pytest.raises(pulses.PulseError, match=r"sense\.txt: signal 'sense_a' spans .* outside the rails"):
        pulses.sensitivity(path, VDD, 500e-15, CNOM, CPAR, conversions=3)


def test_sensitivity_swapped_sensors_fail(tmp_path):
    wave, _ = ramp_pair(500e-15)
    path = wave.write(tmp_path / "ramps.txt")
    with pytest.raises(pulses.PulseError, match=r"'sense_a' and 'sense_b' cross .* in the wrong order"):
        pulses.sensitivity(path, VDD, -500e-15, CNOM, CPAR, conversions=3)


def test_sensitivity_zero_dc_fails(tmp_path):
    wave, _ = ramp_pair(500e-15)
    path = wave.write(tmp_path / "ramps.txt")
    with pytest.raises(pulses.PulseError, match="nonzero --dc"):
        pulses.sensitivity(path, VDD, 0.0, CNOM, CPAR, conversions=3)


def fit_gain(figures, expected_gain, dc):
    """The gain error that the in-run fit of C_own would have given."""
    node = CNOM + CPAR + figures["c_own_ff"] * 1e-15
    ratio = (expected_gain / 100 + 1) * dc / node
    return 100 * (ratio / (dc / (CNOM + CPAR + figures["c_own_fit_ff"] * 1e-15)) - 1)


@pytest.mark.parametrize("dc, sign", [(250e-15, 1), (-250e-15, -1), (500e-15, 1), (-500e-15, -1)])
@pytest.mark.parametrize("extra_a, ladder_a, size, node_a", [
    (10e-15, 1.0, 4.0, NODE + 10e-15),
    (0.0, 1.001, 4.85, NODE),
])
def test_sensitivity_asymmetric_pair(tmp_path, dc, sign, extra_a, ladder_a, size, node_a):
    wave, expected_gain = ramp_pair(dc, extra_a=extra_a, ladder_a=ladder_a)
    path = wave.write(tmp_path / "asymmetric.txt")
    figures = pulses.sensitivity(path, VDD, dc, CNOM, CPAR, conversions=3).figures

    # Either asymmetry is about 12 fF against 250 fF, plus the XOR skew of 0.3 ns in 78 ns.
    assert expected_gain == pytest.approx(sign * size * 250e-15 / abs(dc), abs=0.5)
    assert figures["gain_error_pct"] == pytest.approx(expected_gain, abs=0.02)
    assert figures["c_node_a_ff"] == pytest.approx(node_a * 1e15, abs=0.5)
    assert figures["c_node_b_ff"] == pytest.approx(NODE * 1e15, abs=0.5)
    assert figures["c_own_ff"] == pytest.approx((C_OWN + extra_a / 2) * 1e15, abs=0.5)

    # The fit from the dC run's own ramps hides it.
    assert abs(fit_gain(figures, expected_gain, dc)) < 0.5


@pytest.mark.parametrize("column, step", [
    ("sense_a", 0.04), ("sense_a", -0.04), ("sense_b", 0.04), ("sense_b", -0.04),
])
def test_sensitivity_kickback_after_level(tmp_path, column, step):
    # The step comes when branch B trips, after both nodes passed 0.9 of the trip.
    clean, _ = ramp_pair(250e-15)
    kicked, _ = ramp_pair(250e-15, kick=(column, step))
    expected = pulses.sensitivity(clean.write(tmp_path / "clean.txt"), VDD, 250e-15, conversions=3).figures
    found = pulses.sensitivity(kicked.write(tmp_path / "kicked.txt"), VDD, 250e-15, conversions=3).figures
    for name in ("c_own_ff", "c_node_a_ff", "c_node_b_ff", "c_own_fit_ff"):
        assert found[name] == pytest.approx(expected[name], abs=0.1)
    assert found["gain_error_pct"] == pytest.approx(expected["gain_error_pct"], abs=1e-3)


def test_sensitivity_kickback_sits_between_levels(tmp_path):
    # Main sense_a is kicked above 0.9 of the trip and below the trip, where a level at B's trip reads it.
    wave, _ = ramp_pair(250e-15)
    path = wave.write(tmp_path / "ramps.txt")
    result = pulses.sensitivity(path, VDD, 250e-15, conversions=3)
    signals = pulses.read_waveform(path)
    for row in result.details["rows"]:
        kick = row["pulse_b"].fall - DELAY
        trip = signals.value_at("sense_b", row["pulse_b"].fall)
        assert 0.9 * trip < signals.value_at("sense_a", kick) < trip


def border_ladder(dc):
    """A ladder factor that puts the larger pulse at 381.5 clock periods, where code 13 may go to 14."""
    return (381.5 * 10 * NS - DELAY) / (LADDER * (CNOM + abs(dc) / 2 + CPAR + C_OWN) * TRIP)


@pytest.mark.parametrize("dc", [250e-15, -250e-15])
def test_sensitivity_stepped_conversion_at_another_code_fails(tmp_path, dc, capsys):
    # Both moves after the last measured conversion follow the rule, so only the code check stops the run.
    held, _ = ramp_pair(dc, ladder=border_ladder(dc), codes=[13, 13, 13])
    pulses.sensitivity(held.write(tmp_path / "held.txt"), VDD, dc, conversions=3)

    moved, _ = ramp_pair(dc, ladder=border_ladder(dc), codes=[13, 13, 14])
    path = moved.write(tmp_path / "moved.txt")
    message = (r"moved\.txt: conversion 3 after the sensor step runs at code 14/14, the measured conversions "
               r"at 13")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, dc, conversions=3)
    cli_fails(["sensitivity", str(path), "--vdd", "1.2", "--max-step", "20n", f"--dc={dc * 1e15:g}f",
               "--conversions", "3"], message, capsys)


def test_sensitivity_code_after_the_stepped_conversion_not_read(tmp_path):
    # 40 follows from no pulse of the run, yet nothing reads it.
    moved, _ = ramp_pair(250e-15, after=40)
    clean, _ = ramp_pair(250e-15)
    found = pulses.sensitivity(moved.write(tmp_path / "moved.txt"), VDD, 250e-15, conversions=3).figures
    expected = pulses.sensitivity(clean.write(tmp_path / "clean.txt"), VDD, 250e-15, conversions=3).figures
    assert found == expected


@pytest.mark.parametrize("column", ["sense_a", "sense_b"])
@pytest.mark.parametrize("volts, passes", [(5e-3, False), (1.5e-3, False), (0.5e-3, True)])
def test_sensitivity_step_off_ground_fails(tmp_path, column, volts, passes):
    wave, _ = ramp_pair(250e-15, held=(column, volts))
    path = wave.write(tmp_path / "held.txt")
    if passes:
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)
        return
    message = (rf"held\.txt: signal 'step' moves from 22\.4500 us to 22\.5500 us while signal '{column}' is at "
               rf"{volts * 1e3:g} mV at .* more than 1 mV from ground \(node not in reset\)")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)


@pytest.mark.parametrize("step_at, message", [
    (ex_rise(2) + 1 * US, r"signal 'step' moves from 16\.0000 us to 16\.1000 us, inside on-phase 2"),
    (ex_rise(3) - 50 * NS, r"signal 'step' moves from 24\.9500 us to 25\.0500 us, inside on-phase 3"),
    (ex_rise(2) - 2 * US, r"signal 'step' moves from 13\.0000 us to 13\.1000 us, before the last measured "
                          r"conversion 2 ends at 20\.0000 us"),
    (ex_rise(3) + T_ON + 1 * US, r"signal 'step' moves from 31\.0000 us to 31\.1000 us, after the stepped "
                                 r"conversion 3 starts at 25\.0000 us"),
])
def test_sensitivity_step_out_of_place_fails(tmp_path, step_at, message):
    wave, _ = ramp_pair(250e-15, step_at=step_at)
    path = wave.write(tmp_path / "placed.txt")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)


@pytest.mark.parametrize("step_to, message", [
    (0.0, r"signal 'step' runs from 0 to 0, not from 0 to 1 \(the sensor step did not happen\)"),
    (0.5, r"signal 'step' runs from 0 to 0\.5, not from 0 to 1"),
])
def test_sensitivity_missing_step_fails(tmp_path, step_to, message, capsys):
    wave, _ = ramp_pair(250e-15, step_to=step_to)
    path = wave.write(tmp_path / "flat.txt")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)
    cli_fails(["sensitivity", str(path), "--vdd", "1.2", "--max-step", "20n", "--dc", "250f", "--conversions", "3"],
              message, capsys)


@pytest.mark.parametrize("step", [0.0, -CSTEP])
def test_sensitivity_sensor_not_stepped_up_fails(tmp_path, step):
    # The step node moves, but the ramps of the last conversion are no slower.
    wave, _ = ramp_pair(250e-15, step=step)
    path = wave.write(tmp_path / "unstepped.txt")
    message = (r"unstepped\.txt: signal 'sense_a' reaches 0\.\d+ V [\d.]+ ns sooner in conversion 3 than in "
               r"conversion 2, though its sensor stepped up")
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)


@pytest.mark.parametrize("column", ["step", "sense_b", "pwm_diff"])
def test_sensitivity_missing_column_fails(tmp_path, capsys, column):
    wave, _ = ramp_pair(250e-15)
    path = wave.write(tmp_path / "missing.txt", drop=(column,))
    message = rf"missing\.txt: signal '{column}' missing"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)
    cli_fails(["sensitivity", str(path), "--vdd", "1.2", "--max-step", "20n", "--dc", "250f", "--conversions", "3"],
              message, capsys)


@pytest.mark.parametrize("column, field", [("step", "0.3.1"), ("sense_a", "nan")])
def test_sensitivity_garbled_input_fails(tmp_path, column, field):
    wave, _ = ramp_pair(250e-15)
    path = wave.write(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    fields = lines[40].split()
    fields[index] = field
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulses.PulseError, match=rf"garbled\.txt: line 41, signal '{column}': field '{field}'"):
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)


def test_sensitivity_code_off_the_rule_fails(tmp_path):
    wave, _ = ramp_pair(250e-15, codes=[13, 13, 15])
    path = wave.write(tmp_path / "moved.txt")
    with pytest.raises(pulses.PulseError, match=r"moved\.txt: conversion 2: code_a goes from 13 to 15, .*gives 13 "):
        pulses.sensitivity(path, VDD, 250e-15, conversions=3)


# Power

def power_train(complete=8):
    """The power bench's run: complete on-phases, and the next ex rise that ends the window."""
    count = complete + 1
    return train([4.0 * US] * count, [4.0 * US] * count, [9] * count, [9] * count, 9, 9,
                 end=ex_rise(count) + 1 * US)


def test_power_constant_current_over_window(tmp_path):
    wave = power_train()
    start, stop = ex_rise(6), ex_rise(9)
    times = [0.0, start - 200 * NS, start - 100 * NS, stop + 100 * NS, stop + 200 * NS, wave.end]
    wave.points("i(vdda)", times, [-50e-6, -50e-6, -10e-6, -10e-6, -50e-6, -50e-6])
    wave.grid.append(np.linspace(start, start + 1 * US, 2000))
    path = wave.write(tmp_path / "power.txt")
    figures = pulses.power(path, VDD, "i(vdda)", 6, 8).figures
    assert figures["analog_uw"] == pytest.approx(12.0, abs=1e-9)


def test_power_is_a_time_average(tmp_path):
    wave = power_train()
    start, stop = ex_rise(6), ex_rise(9)
    wave.points("i(vdda)", [0.0, start, stop, wave.end], [0.0, 0.0, -20e-6, -20e-6])

    # Dense points near the window start pull a plain sample mean well below the time average.
    wave.grid.append(np.linspace(start, start + 1 * US, 5000))
    path = wave.write(tmp_path / "ramp.txt")
    figures = pulses.power(path, VDD, "I(VDDA)", 6, 8).figures
    assert figures["analog_uw"] == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("end, message", [
    (ex_rise(9) - 1 * US, r"'ex' has 8 rises, power over conversions 6 to 8 needs 9"),
    (ex_rise(8) + 1 * US, r"'ex' has 7 complete on-phases, power expects exactly 8 \(run ended early\?\)"),
])
def test_power_run_ended_early_fails(tmp_path, end, message, capsys):
    wave = power_train()
    wave.end = end
    wave.points("i(vdda)", [0.0, end], [-10e-6, -10e-6])
    path = wave.write(tmp_path / "early.txt")
    with pytest.raises(pulses.PulseError, match=r"early\.txt: signal " + message):
        pulses.power(path, VDD, "i(vdda)", 6, 8, conversions=8)
    cli_fails(["power", str(path), "--vdd", "1.2", "--diff", "0", "--max-step", "20n", "--conversions", "8"],
              message, capsys)


def test_power_run_too_long_fails(tmp_path):
    wave = power_train(complete=9)
    wave.points("i(vdda)", [0.0, wave.end], [-10e-6, -10e-6])
    path = wave.write(tmp_path / "long.txt")
    message = r"long\.txt: signal 'ex' has 9 complete on-phases, power expects exactly 8$"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.power(path, VDD, "i(vdda)", 6, 8, conversions=8)


def test_power_window_beyond_the_run_fails(tmp_path):
    path = power_train().write(tmp_path / "window.txt")
    message = r"window\.txt: power window 6 to 9 is not a range within 8 conversions"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.power(path, VDD, "i(vdda)", 6, 9, conversions=8)


def test_power_missing_supply_fails(tmp_path):
    path = power_train().write(tmp_path / "nosupply.txt")
    with pytest.raises(pulses.PulseError, match=r"nosupply\.txt: signal 'i\(vdda\)' missing"):
        pulses.power(path, VDD, "i(vdda)", 6, 8)


@pytest.mark.parametrize("branch", ["a", "b"])
def test_power_code_off_the_rule_fails(tmp_path, capsys, branch):
    # Code 9 holds at 400 samples, so a step to 10 after conversion 4 can't come from the logic.
    codes = [9] * 4 + [10] * 5
    wave = train([4.0 * US] * 9, [4.0 * US] * 9, codes if branch == "a" else [9] * 9,
                 codes if branch == "b" else [9] * 9, 10 if branch == "a" else 9, 10 if branch == "b" else 9,
                 end=ex_rise(9) + 1 * US)
    wave.points("i(vdda)", [0.0, wave.end], [-10e-6, -10e-6])
    path = wave.write(tmp_path / "power.txt")
    message = rf"power\.txt: conversion 4: code_{branch} goes from 9 to 10, but the range logic's rule gives 9 from "
    with pytest.raises(pulses.PulseError, match=message):
        pulses.power(path, VDD, "i(vdda)", 6, 8, diff=0)
    cli_fails(["power", str(path), "--vdd", "1.2", "--diff", "0", "--max-step", "20n"], message, capsys)


def test_power_bench_run(tmp_path, capsys):
    wave = power_train()
    wave.points("i(vdda)", [0.0, wave.end], [-10e-6, -10e-6])
    path = wave.write(tmp_path / "power.txt")
    assert pulses.main(["power", str(path), "--vdd", "1.2", "--diff", "0", "--max-step", "20n"]) == 0
    assert figure_lines(capsys.readouterr().out) == ["analog_uw = 12"]


# Linearity

LINEAR_CAPS = [5 + 5 * index for index in range(9)]


def linearity_file(path, csense_pf, width_a, width_b):
    end = 8 * US
    rise = 1 * US
    wave = Synthetic(end)
    wave.logic("ex", [(rise, 1), (rise + T_ON, 0)])
    for name, width in (("pwm_a", width_a), ("pwm_b", width_b)):
        fall = rise + T_ON + 0.5 * NS if width is None else rise + width
        wave.logic(name, [(rise, 1), (fall, 0)])
    wave.points("csense_pf", [0.0, end], [csense_pf, csense_pf])
    return wave.write(path)


def bowed_width(csense_pf, bow):
    """Line from 11 % to 88.5 % of T_on over 5 to 45 pF, plus a quadratic bow of size bow."""
    position = (csense_pf - 25) / 20
    return T_ON * (0.4975 + 0.3875 * position) + bow * (position ** 2 - 0.5)


def linearity_sweep(folder, bow_a, bow_b, caps=LINEAR_CAPS, extremes=True):
    folder.mkdir(exist_ok=True)
    for csense_pf in caps:
        linearity_file(folder / f"linearity_{csense_pf:05.1f}.txt", csense_pf,
                       bowed_width(csense_pf, bow_a), bowed_width(csense_pf, bow_b))
    if extremes:
        linearity_file(folder / "linearity_000.5.txt", 0.5, 0.15 * US, 0.15 * US)
        linearity_file(folder / "linearity_060.0.txt", 60.0, None, None)
    return folder


def bow_deviation(bow):
    # Nine even points on [-1, 1] under x^2 give a flat fit at 5/12, so the worst residual is 7/12.
    return 7 / 12 * bow / T_ON * 100


@pytest.mark.parametrize("bow_a, bow_b", [(60 * NS, 30 * NS), (30 * NS, 60 * NS)])
def test_linearity_known_bow(tmp_path, bow_a, bow_b):
    folder = linearity_sweep(tmp_path / "sweep", bow_a, bow_b)
    result = pulses.linearity([folder], VDD)
    assert result.figures["deviation_pct"] == pytest.approx(bow_deviation(60 * NS), abs=1e-6)
    assert result.details["deviations"]["a"] == pytest.approx(bow_deviation(bow_a), abs=1e-6)
    assert result.details["deviations"]["b"] == pytest.approx(bow_deviation(bow_b), abs=1e-6)
    kept = [point["csense"] for point in result.details["points"] if point["kept_a"]]
    assert kept == LINEAR_CAPS


def test_linearity_cli_lists_points(tmp_path, capsys):
    folder = linearity_sweep(tmp_path / "sweep", 60 * NS, 30 * NS)
    files = sorted(str(path) for path in folder.iterdir())
    assert pulses.main(["linearity", "--vdd", "1.2"] + files) == 0
    output = capsys.readouterr().out
    assert figure_lines(output) == ["deviation_pct = 0.7"]
    assert sum(line.startswith("point ") for line in output.splitlines()) == 11


def test_linearity_too_few_points_fails(tmp_path):
    folder = linearity_sweep(tmp_path / "sweep", 60 * NS, 30 * NS, caps=[5, 15, 25, 35, 45])
    with pytest.raises(pulses.PulseError, match=r"'pwm_a': 5 points.*at least 6"):
        pulses.linearity([folder], VDD)


def test_linearity_short_of_low_end_fails(tmp_path):
    folder = linearity_sweep(tmp_path / "sweep", 60 * NS, 30 * NS, caps=LINEAR_CAPS[2:])
    with pytest.raises(pulses.PulseError, match=r"'pwm_a': smallest kept T_pw is 30\.1 %"):
        pulses.linearity([folder], VDD)


def test_linearity_short_of_high_end_fails(tmp_path):
    folder = linearity_sweep(tmp_path / "sweep", 60 * NS, 30 * NS, caps=LINEAR_CAPS[:-2])
    with pytest.raises(pulses.PulseError, match=r"'pwm_a': largest kept T_pw"):
        pulses.linearity([folder], VDD)


def test_linearity_empty_folder_fails(tmp_path):
    with pytest.raises(pulses.PulseError, match="no linearity_"):
        pulses.linearity([tmp_path], VDD)


# Values as the sign-off tool passes them on

def test_spice_value_scales():
    assert pulses.spice_value("-500f") == pytest.approx(-500e-15)
    assert pulses.spice_value("250f") == pytest.approx(250e-15)
    assert pulses.spice_value("10p") == pytest.approx(10e-12)
    assert pulses.spice_value("1.5meg") == pytest.approx(1.5e6)
    assert pulses.spice_value("2e-12") == pytest.approx(2e-12)


def test_spice_value_garbled():
    with pytest.raises(Exception):
        pulses.spice_value("5 pico")


def test_mode_value_forms():
    assert pulses.mode_value("0.0") == 0
    assert pulses.mode_value("1") == 1
    with pytest.raises(Exception):
        pulses.mode_value("0.5")
    with pytest.raises(Exception):
        pulses.mode_value("single")
