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
    path = train([1.0 * US, 2.5 * US, 4.0 * US], [0.8 * US, 2.0 * US, 3.9 * US],
                 [1, 3, 5], [1, 4, 5], 5, 5).write(tmp_path / "train.txt")
    result = pulses.lock(path, VDD, diff=0, conversions=3)
    rows = result.details["rows"]

    assert [row["code_a"] for row in rows] == [1, 3, 5]
    assert [row["code_b"] for row in rows] == [1, 4, 5]
    for row, width_a, width_b in zip(rows, [1.0, 2.5, 4.0], [0.8, 2.0, 3.9]):
        assert row["conversion"].t_on == pytest.approx(T_ON, abs=1e-12)
        assert row["pulse_a"].width == pytest.approx(width_a * US, abs=1e-12)
        assert row["pulse_b"].width == pytest.approx(width_b * US, abs=1e-12)
        assert not row["pulse_a"].clipped and not row["pulse_b"].clipped
    assert result.figures["final_fill_pct"] == pytest.approx(78.0, abs=1e-6)
    assert result.figures["final_code_a"] == 5
    assert result.figures["final_code_b"] == 5
    assert result.figures["settle_conversions"] == 2


def test_known_pulse_train_cli(tmp_path, capsys):
    path = train([1.0 * US, 2.5 * US, 4.0 * US], [0.8 * US, 2.0 * US, 3.9 * US],
                 [1, 3, 5], [1, 4, 5], 5, 5).write(tmp_path / "train.txt")
    assert pulses.main(["lock", str(path), "--vdd", "1.2", "--diff", "0", "--conversions", "3"]) == 0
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
    status = pulses.main(["lock", str(CASES / name), "--vdd", "1.2", "--diff", "0"])
    captured = capsys.readouterr()
    assert status != 0
    assert figure_lines(captured.out) == []
    assert name in captured.err


def test_cli_missing_file_fails(tmp_path, capsys):
    status = pulses.main(["power", str(tmp_path / "absent.txt"), "--vdd", "1.2"])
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
    cli_fails(["lock", str(CASES / name), "--vdd", "1.2", "--diff", "0"], message, capsys)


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
    cli_fails(["lock", str(path), "--vdd", "1.2", "--diff", "0"] + option, message, capsys)
    cli_fails(["offset", str(path), "--vdd", "1.2"] + option, message, capsys)
    cli_fails(["sensitivity", str(path), "--vdd", "1.2", "--dc", "500f"] + option, message, capsys)
    cli_fails(["power", str(path), "--vdd", "1.2"] + option, message, capsys)


def test_measured_count_checked(tmp_path, capsys):
    path = three_conversions(tmp_path)
    with pytest.raises(pulses.PulseError, match=r"train\.txt: --measured must be at least 1, got 0"):
        pulses.offset(path, VDD, measured=0, conversions=3)
    with pytest.raises(pulses.PulseError, match=r"train\.txt: --measured 4 is more than --conversions 3"):
        pulses.offset(path, VDD, measured=4, conversions=3)
    cli_fails(["offset", str(path), "--vdd", "1.2", "--conversions", "3", "--measured", "0"],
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
     ["lock", "--vdd", "1.2", "--diff", "0", "--conversions", "3"]),
    ("millivolts.txt", scale_signals(1000),
     r"millivolts\.txt: signal 'ex' spans 0 V to 1200 V, more than 25 % of --vdd 1\.2 V outside the rails",
     ["offset", "--vdd", "1.2", "--conversions", "3"]),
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
    cli_fails(["lock", str(path), "--vdd", str(vdd), "--diff", "0", "--conversions", "3"], message, capsys)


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
        assert pulses.lock(path, VDD, diff=0, conversions=3).figures["final_code_b"] == (9 if level > 0 else 1)
    else:
        with pytest.raises(pulses.PulseError, match=r"rail\.txt: signal 'cb3' spans .* more than 25 %"):
            pulses.lock(path, VDD, diff=0, conversions=3)


def test_steady_code_bits_and_quiet_pwm_diff_pass(tmp_path):
    path = three_conversions(tmp_path)
    result = pulses.lock(path, VDD, diff=0, conversions=3)
    assert result.figures["final_code_a"] == 9
    assert result.figures["off_phase_pulse_ns"] == 0.0


# Lock judge

def test_settle_at_four_locked(tmp_path):
    codes = [1, 3, 6, 8] + [9] * 6
    widths = [0.5 * US, 1.3 * US, 2.7 * US, 3.6 * US] + [4.0 * US] * 6
    path = train(widths, widths, codes, codes, 9, 9).write(tmp_path / "settle.txt")
    result = pulses.lock(path, VDD, diff=0)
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
    result = pulses.lock(single_mode_pair(tmp_path, swap), VDD, diff=0)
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
    result = pulses.lock(path, VDD, diff=0)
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
    result = pulses.lock(path, VDD, diff=1)
    assert result.details["reasons"] == []
    assert result.figures["settle_conversions"] == 2
    assert result.figures["final_fill_pct"] == pytest.approx(80.0, abs=1e-6)


def test_differential_mode_needs_one_code(tmp_path):
    path = train([4.0 * US] * 10, [4.0 * US] * 10, [9] * 10, [9] * 9 + [8], 9, 9).write(tmp_path / "split.txt")
    with pytest.raises(pulses.PulseError, match=r"split\.txt: signals 'ca\*' and 'cb\*' differ .* conversion 10"):
        pulses.lock(path, VDD, diff=1)


def test_clipped_final_pulse_rejected(tmp_path):
    codes = [1, 5, 9, 12] + [12] * 6
    widths = [0.4 * US, 2.2 * US, 3.8 * US] + [None] * 7
    path = train(widths, widths, codes, codes, 12, 12).write(tmp_path / "clipped.txt")
    result = pulses.lock(path, VDD, diff=0)
    assert result.details["rows"][-1]["pulse_a"].clipped
    assert result.figures["settle_conversions"] == 99


def test_pulse_ending_inside_margin_rejected(tmp_path):
    widths = [4.0 * US] * 9 + [T_ON - 30 * NS]
    path = train(widths, widths, [5] * 10, [5] * 10, 5, 5).write(tmp_path / "margin.txt")
    result = pulses.lock(path, VDD, diff=0)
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
    result = pulses.lock(path, VDD, diff=0)
    assert result.figures["final_fill_pct"] == pytest.approx(57.0, abs=1e-6)
    assert result.figures["final_code_a"] == 63
    assert result.figures["settle_conversions"] == 99


def test_code_off_by_more_than_one_lsb_rejected(tmp_path):
    widths = [3.5 * US] * 10
    path = train(widths, widths, [20] * 10, [20] * 10, 20, 20).write(tmp_path / "lsb.txt")
    result = pulses.lock(path, VDD, diff=0)
    assert result.details["reasons"] == [
        "branch a: code 20 is more than one LSB from 22.86",
        "branch b: code 20 is more than one LSB from 22.86",
    ]
    assert result.figures["settle_conversions"] == 99


def test_low_fill_within_one_lsb_rejected(tmp_path):
    widths = [2.9 * US] * 10
    path = train(widths, widths, [2] * 10, [2] * 10, 2, 2).write(tmp_path / "low.txt")
    result = pulses.lock(path, VDD, diff=0)
    assert result.details["reasons"] == ["branch a: fill 58.0 % below 60 %", "branch b: fill 58.0 % below 60 %"]
    assert result.figures["settle_conversions"] == 99


def test_code_moving_after_last_conversion_rejected(tmp_path):
    path = train([4.0 * US] * 10, [4.0 * US] * 10, [9] * 10, [9] * 10, 9, 10).write(tmp_path / "moves.txt")
    assert pulses.lock(path, VDD, diff=0).figures["settle_conversions"] == 99


# Off-phase pulses

def ex_fall(number):
    return ex_rise(number) + T_ON


def off_phase_lock(tmp_path, extra, widths=None):
    widths = widths or [4.0 * US] * 3
    path = train(widths, widths, [9] * 3, [9] * 3, 9, 9, extra=extra).write(tmp_path / "off.txt")
    return pulses.lock(path, VDD, diff=0, conversions=3)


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
    result = off_phase_lock(tmp_path, {}, widths)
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
    cli_fails(["lock", str(path), "--vdd", "1.2", "--diff", "0", "--conversions", "3"], message, capsys)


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
    expected, found = pulses.lock(clean, VDD, diff=0), pulses.lock(noisy, VDD, diff=0)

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
    result = pulses.offset(path, VDD)
    assert result.figures["offset_pct"] == pytest.approx(100 * 0.04 / 4.02, abs=1e-6)
    for row in result.details["rows"]:
        assert row["pulse_a"].fall == pytest.approx(row["conversion"].rise + 4.04 * US, abs=1e-12)
        assert row["pulse_b"].fall == pytest.approx(row["conversion"].rise + 4.0 * US, abs=1e-12)


# Offset

def test_offset_equal_edges_is_zero(tmp_path):
    path = train([3.0 * US, 4.0 * US, 4.0 * US], [3.0 * US, 4.0 * US, 4.0 * US],
                 [6, 9, 9], [6, 9, 9], 9, 9).write(tmp_path / "equal.txt")
    assert pulses.offset(path, VDD, conversions=3).figures["offset_pct"] == 0.0


@pytest.mark.parametrize("swap, sign", [(False, 1), (True, -1)])
def test_offset_sign(tmp_path, swap, sign):
    long, short = [3.0 * US, 4.04 * US, 4.04 * US], [3.0 * US, 4.0 * US, 4.0 * US]
    widths_a, widths_b = (short, long) if swap else (long, short)
    path = train(widths_a, widths_b, [6, 9, 9], [6, 9, 9], 9, 9).write(tmp_path / "offset.txt")
    expected = 100 * 0.04 / 4.02
    assert pulses.offset(path, VDD, conversions=3).figures["offset_pct"] == pytest.approx(sign * expected, abs=1e-6)


def bench_offset_train(end=None):
    """The offset bench's run: seven on-phases, locked in the last two."""
    widths_a, widths_b = [0.5 * US, 2.0 * US] + [4.04 * US] * 5, [0.5 * US, 2.0 * US] + [4.0 * US] * 5
    codes = [1, 4] + [9] * 5
    return train(widths_a, widths_b, codes, codes, 9, 9, end=end)


def test_offset_bench_run(tmp_path, capsys):
    path = bench_offset_train().write(tmp_path / "offset.txt")
    assert pulses.main(["offset", str(path), "--vdd", "1.2", "--conversions", "7", "--measured", "2"]) == 0
    output = capsys.readouterr().out
    assert figure_lines(output) == [f"offset_pct = {100 * 0.04 / 4.02:.6g}"]
    assert "conversion 6: code 9" in output and "conversion 7: code 9" in output


@pytest.mark.parametrize("end, count", [(ex_rise(6) + 1 * US, 5), (ex_rise(7) + 4.9 * US, 6)])
def test_offset_run_ended_early_fails(tmp_path, end, count, capsys):
    path = bench_offset_train(end).write(tmp_path / "early.txt")
    message = rf"early\.txt: signal 'ex' has {count} complete on-phases, offset expects exactly 7 \(run ended early\?\)"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD, conversions=7)
    cli_fails(["offset", str(path), "--vdd", "1.2", "--conversions", "7"], message, capsys)


def test_offset_run_too_long_fails(tmp_path):
    path = train([4.0 * US] * 8, [4.0 * US] * 8, [9] * 8, [9] * 8, 9, 9).write(tmp_path / "long.txt")
    message = r"long\.txt: signal 'ex' has 8 complete on-phases, offset expects exactly 7$"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.offset(path, VDD, conversions=7)


def test_offset_needs_one_code(tmp_path):
    path = train([3.0 * US, 4.0 * US, 4.0 * US], [3.0 * US, 4.0 * US, 4.0 * US],
                 [6, 8, 9], [6, 8, 9], 9, 9).write(tmp_path / "moving.txt")
    with pytest.raises(pulses.PulseError, match=r"moving\.txt.*not locked"):
        pulses.offset(path, VDD, conversions=3)


# Sensitivity

ALPHA = 0.65
LADDER = 13 * 23e3
DELAY = 10 * NS
SKEW = 0.3 * NS
XOR_DELAY = 1 * NS
C_OWN = 150e-15
CNOM, CPAR = 10e-12, 2e-12


def ramp_pair(dc, count=3, end=None):
    """RC ramps charged from ex with an own node capacitance, and the pulses they give."""
    tau_a = LADDER * (CNOM + dc / 2 + CPAR + C_OWN)
    tau_b = LADDER * (CNOM - dc / 2 + CPAR + C_OWN)
    trip = math.log(1 / (1 - ALPHA))
    end = ex_rise(count) + T_ON + 4 * US if end is None else end
    wave = Synthetic(end)
    rises = [ex_rise(number) for number in range(1, count + 1)]

    wave.logic("ex", [edge for rise in rises for edge in ((rise, 1), (rise + T_ON, 0))])
    falls_a = [rise + tau_a * trip + DELAY for rise in rises]
    falls_b = [rise + tau_b * trip + DELAY for rise in rises]
    wave.logic("pwm_a", [edge for rise, fall in zip(rises, falls_a) for edge in ((rise, 1), (fall, 0))])
    wave.logic("pwm_b", [edge for rise, fall in zip(rises, falls_b) for edge in ((rise, 1), (fall, 0))])
    diff_edges = []
    for fall_a, fall_b in zip(falls_a, falls_b):
        first, second = sorted((fall_a, fall_b))
        diff_edges += [(first + XOR_DELAY, 1), (second + XOR_DELAY + SKEW, 0)]
    wave.logic("pwm_diff", diff_edges)

    def sense(tau):
        def evaluate(grid):
            values = np.zeros_like(grid)
            for rise in rises:
                inside = (grid >= rise) & (grid <= rise + T_ON)
                values[inside] = VDD * (1 - np.exp(-(grid[inside] - rise) / tau))
            return values
        return evaluate

    fine = np.concatenate([np.arange(rise, rise + T_ON, 1 * NS) for rise in rises])
    wave.function("sense_a", sense(tau_a), fine)
    wave.function("sense_b", sense(tau_b))
    for prefix in ("ca", "cb"):
        for bit in range(6):
            wave.logic(f"{prefix}{bit}", [], initial=(13 >> bit) & 1)

    # The XOR skew widens pwm_diff, so it shows up in the gain as well.
    node = CNOM + CPAR + C_OWN
    mean_width = LADDER * node * trip + DELAY
    delta = math.copysign(LADDER * abs(dc) * trip + SKEW, dc)
    expected_gain = 100 * ((delta / mean_width) / (dc / node) - 1)
    return wave, expected_gain


@pytest.mark.parametrize("dc", [500e-15, -500e-15, 250e-15])
def test_sensitivity_ramp_pair(tmp_path, dc):
    wave, expected_gain = ramp_pair(dc)
    path = wave.write(tmp_path / "ramps.txt")
    figures = pulses.sensitivity(path, VDD, dc, CNOM, CPAR, conversions=3).figures
    assert figures["c_own_ff"] == pytest.approx(C_OWN * 1e15, abs=2)
    assert figures["gain_error_pct"] == pytest.approx(expected_gain, abs=0.02)
    assert figures["diff_skew_ns"] == pytest.approx(SKEW / NS, abs=1e-3)


def test_sensitivity_bench_run(tmp_path, capsys):
    wave, expected_gain = ramp_pair(-500e-15, count=7)
    path = wave.write(tmp_path / "ramps.txt")
    assert pulses.main(["sensitivity", str(path), "--vdd", "1.2", "--dc=-500f", "--conversions", "7"]) == 0
    gain = [line for line in figure_lines(capsys.readouterr().out) if line.startswith("gain_error_pct")]
    assert float(gain[0].split("=")[1]) == pytest.approx(expected_gain, abs=0.02)


def test_sensitivity_run_ended_early_fails(tmp_path, capsys):
    wave, _ = ramp_pair(500e-15, count=7, end=ex_rise(7) + 2 * US)
    path = wave.write(tmp_path / "early.txt")
    message = r"early\.txt: signal 'ex' has 6 complete on-phases, sensitivity expects exactly 7 \(run ended early\?\)"
    with pytest.raises(pulses.PulseError, match=message):
        pulses.sensitivity(path, VDD, 500e-15, CNOM, CPAR, conversions=7)
    cli_fails(["sensitivity", str(path), "--vdd", "1.2", "--dc", "500f", "--conversions", "7"], message, capsys)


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
    cli_fails(["power", str(path), "--vdd", "1.2", "--conversions", "8"], message, capsys)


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
