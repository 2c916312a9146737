"""Known-answer tests for the behavioural model, its update rule and its readers."""

import dataclasses
import json
import math
import os
import pathlib
import shutil

import pytest

from slitau import model

CASES = pathlib.Path(__file__).parent / "cases"
UNIT = 23e3
UNITS = (32, 16, 8, 4, 2, 1)


def ideal(trip_frac=0.65, unit=UNIT, **changes):
    """Bare ladder to an ideal comparator: no switch, buffer, own or ladder capacitance, no delay."""
    params = model.Parameters(
        vdd_v=1.2,
        segment_ohm=tuple(units * unit for units in UNITS),
        switch_on_ohm=0.0,
        buffer_out_ohm=0.0,
        own_cap_f=0.0,
        ladder_cap_f=(0.0,) * 6,
        open_cap_f=(0.0,) * 6,
        closed_cap_f=(0.0,) * 6,
        trip_frac=trip_frac,
        delay_s=0.0,
    )
    return dataclasses.replace(params, **changes)


def typical():
    """Figures of the same size as the typical corner's characterisation."""
    return model.Parameters(
        vdd_v=1.2,
        segment_ohm=tuple(units * UNIT for units in UNITS),
        switch_on_ohm=628.0,
        buffer_out_ohm=308.0,
        own_cap_f=132e-15,
        ladder_cap_f=(71e-15, 115e-15, 62e-15, 35e-15, 22e-15, 15e-15),
        open_cap_f=(143e-15, 33e-15, 33e-15, 33e-15, 32e-15, 32e-15),
        closed_cap_f=(150e-15, 46e-15, 46e-15, 47e-15, 46e-15, 45e-15),
        trip_frac=0.6495,
        delay_s=23.5e-9,
    )


# Pulse width

@pytest.mark.parametrize("trip_frac", [0.3, 0.65, 0.72])
@pytest.mark.parametrize("code", [1, 13, 32, 63])
def test_ideal_rc_gives_the_charging_time_to_the_trip(trip_frac, code):
    expected = code * UNIT * 12e-12 * math.log(1 / (1 - trip_frac))
    assert model.pulse_s(ideal(trip_frac), code, 10e-12, c_par=2e-12) == pytest.approx(expected, rel=1e-12)


def test_ideal_rc_known_value():
    # 13 units of 23 kOhm into 12 pF to 65 % of the supply: 299 kOhm * 12 pF * ln(1/0.35)
    assert model.pulse_s(ideal(), 13, 10e-12) == pytest.approx(3.76677e-6, rel=1e-5)


def test_delay_adds_once():
    base = model.pulse_s(ideal(), 13, 10e-12)
    assert model.pulse_s(ideal(delay_s=20e-9), 13, 10e-12) - base == pytest.approx(20e-9, rel=1e-9)


def test_closed_switch_sits_in_parallel_with_its_segment():
    # code 62 closes only the 1-unit switch at the ex end
    params = ideal(switch_on_ohm=1e3)
    expected_ohm = 62 * UNIT + UNIT * 1e3 / (UNIT + 1e3)
    assert model.series_ohm(params, 62) == pytest.approx(expected_ohm, rel=1e-12)
    assert model.switches_ohm(params, 62) == pytest.approx(UNIT * 1e3 / (UNIT + 1e3), rel=1e-12)
    assert model.ladder_ohm(params, 62) == pytest.approx(62 * UNIT, rel=1e-12)


def test_buffer_resistance_carries_both_branches():
    params = ideal(buffer_out_ohm=500.0)
    log = math.log(1 / 0.35)
    alone = 13 * UNIT * 12e-12 * log
    # the other branch's 12 pF also passes the buffer's 500 Ohm
    expected = alone + 500.0 * 24e-12 * log
    assert model.pulse_s(params, 13, 10e-12) == pytest.approx(expected, rel=1e-12)
    lighter = model.pulse_s(params, 13, 10e-12, c_other=0.0)
    assert lighter == pytest.approx(alone + 500.0 * 14e-12 * log, rel=1e-12)


def test_ladder_capacitance_counts_by_its_share_of_the_resistance():
    log = math.log(1 / 0.35)
    at_sense = ideal(ladder_cap_f=(1e-12, 0, 0, 0, 0, 0))
    assert model.pulse_s(at_sense, 63, 10e-12) == pytest.approx(63 * UNIT * 13e-12 * log, rel=1e-12)
    # t5 sits one unit from ex, so 1 pF there counts as 1/63 pF
    near_ex = ideal(ladder_cap_f=(0, 0, 0, 0, 0, 1e-12))
    assert model.pulse_s(near_ex, 63, 10e-12) == pytest.approx(63 * UNIT * (12e-12 + 1e-12 / 63) * log, rel=1e-12)


def test_own_capacitance_adds_to_the_node():
    log = math.log(1 / 0.35)
    params = ideal(own_cap_f=0.5e-12)
    assert model.pulse_s(params, 20, 10e-12) == pytest.approx(20 * UNIT * 12.5e-12 * log, rel=1e-12)


def test_closed_switch_capacitance_counts_only_while_closed():
    params = ideal(open_cap_f=(0, 10e-15, 10e-15, 10e-15, 10e-15, 10e-15),
                   closed_cap_f=(100e-15, 30e-15, 30e-15, 30e-15, 30e-15, 30e-15))
    open_all = model.node_cap_f(params, 63)
    assert open_all == pytest.approx([0, 10e-15, 10e-15, 10e-15, 10e-15, 10e-15])
    # code 31 closes switch 0 only: the sense node gets its step, t1 half of its own
    closed_first = model.node_cap_f(params, 31)
    assert closed_first == pytest.approx([100e-15, 20e-15, 10e-15, 10e-15, 10e-15, 10e-15])


def test_typical_lock_pulse_fills_near_eighty_percent():
    rows, _ = model.trajectory(typical(), 10e-12)
    assert rows[-1].code == 13
    assert 0.75 < rows[-1].fill < 0.85


@pytest.mark.parametrize("bad", [-1, 64, 13.0, True, None])
def test_code_outside_the_ladder_raises(bad):
    with pytest.raises(model.ModelError):
        model.pulse_s(ideal(), bad, 10e-12)


@pytest.mark.parametrize("bad", [float("nan"), -1e-12, float("inf")])
def test_bad_sensor_raises(bad):
    with pytest.raises(model.ModelError):
        model.pulse_s(ideal(), 13, bad)


# Count

@pytest.mark.parametrize("width, phase, expected", [
    (3.981e-6, 0.0, (399, False)),
    (3.981e-6, 0.5, (398, False)),
    (4.0e-6, 0.0, (400, False)),
    (4.0e-6, 0.25, (400, False)),
    (4.985e-6, 0.0, (499, False)),
    (4.995e-6, 0.0, (500, True)),
    (6.0e-6, 0.0, (500, True)),
    (5e-9, 0.0, (1, False)),
    (5e-9, 0.6, (0, False)),
    (0.0, 0.0, (0, False)),
])
def test_samples_high(width, phase, expected):
    assert model.samples_high(width, phase) == expected


def test_whole_periods_count_exactly():
    for periods in range(0, 501):
        assert model.samples_high(periods * 10e-9) == (periods, periods == 500)


@pytest.mark.parametrize("phase", [-0.1, 1.0, float("nan")])
def test_phase_outside_one_period_raises(phase):
    with pytest.raises(model.ModelError):
        model.samples_high(4e-6, phase)


def test_count_follows_the_pulse():
    params = ideal(delay_s=0.0)
    width = model.pulse_s(params, 13, 10e-12)
    assert model.count(params, 13, 10e-12) == (math.ceil(width / 10e-9), False)
    assert model.count(params, 63, 10e-12) == (500, True)


# Update rule

@pytest.mark.parametrize("code, count, new, inside", [
    (12, 421, 12, True),    # target 11.4014, 0.599 below: holds
    (9, 375, 9, True),      # target 9.6 exactly, 0.600 above: holds
    (4, 471, 4, True),      # target 3.397, 0.603 below: holds
    (5, 354, 6, False),     # target 5.650, 0.650 above: moves up
    (12, 423, 11, False),   # target 11.348, 0.652 below: moves down
    (4, 346, 4, True),      # target 4.624, 0.624 above: holds
    (8, 371, 9, False),     # target 8.625, 0.625 above: moves up
    (15, 384, 16, False),   # target 15.625 exactly: moves up
    (4, 474, 4, True),      # target 3.3755, 0.6245 below: holds
    (12, 422, 11, False),   # target 11.3744, 0.6256 below: moves down
])
def test_dead_band_is_exact_in_both_directions(code, count, new, inside):
    assert model.update(code, count, False) == (new, inside, inside and count >= 300)


def test_code_12_count_421_holds_and_locks():
    assert model.update(12, 421, False) == (12, True, True)


@pytest.mark.parametrize("code, halved", [(40, 20), (63, 31), (3, 1), (2, 1), (1, 1)])
def test_clip_halves_never_below_one(code, halved):
    assert model.update(code, 500, True) == (halved, False, False)


def test_count_zero_is_taken_as_one():
    assert model.update(5, 0, False) == model.update(5, 1, False)
    assert model.update(5, 0, False)[0] == 63


def test_codes_stay_inside_two_to_sixty_three():
    for code in range(1, 64):
        for count in range(0, 501):
            new, _, _ = model.update(code, count, False)
            assert 2 <= new <= 63, (code, count, new)
    assert model.update(1, 400, False)[0] == 2
    assert model.update(40, 1, False)[0] == 63


def test_code_one_never_locks():
    # code 1 holds its target (1.338 and 1.333) inside the band, but the clamp moves it to 2
    assert model.update(1, 299, False) == (2, True, False)
    assert model.update(1, 300, False) == (2, True, False)
    # at code 2 the band starts at 305 counts, where the code holds and locks
    assert model.update(2, 304, False) == (3, False, False)
    assert model.update(2, 305, False) == (2, True, True)


# Trajectories

@pytest.mark.parametrize("c_sense", [2e-12, 10e-12, 50e-12])
def test_typical_parameters_lock_within_five_conversions(c_sense):
    rows, settle = model.trajectory(typical(), c_sense)
    assert len(rows) == 10
    assert rows[0].code == 1
    assert settle <= 5
    assert rows[-1].locked
    assert 0.6 <= rows[-1].fill < 1.0


def test_settle_counts_the_last_changing_conversion():
    rows, settle = model.trajectory(typical(), 10e-12)
    assert [row.code for row in rows[:3]] == [1, 11, 13]
    assert settle == 2


def test_settle_is_99_when_the_last_pulse_fails_the_lock_judge():
    # a 2 pF sensor with the ladder at a tenth of its value stops at code 63 with a short pulse
    params = dataclasses.replace(typical(), segment_ohm=tuple(units * 2.3e3 for units in UNITS))
    rows, settle = model.trajectory(params, 2e-12)
    assert rows[-1].code == 63
    assert settle == model.NOT_LOCKED


def test_differential_takes_the_larger_count_in_either_order():
    rows_ab, settle_ab = model.trajectory(typical(), 10e-12, diff=True, c_sense_b=12e-12)
    rows_ba, settle_ba = model.trajectory(typical(), 12e-12, diff=True, c_sense_b=10e-12)
    alone, _ = model.trajectory(typical(), 12e-12, c_sense_b=10e-12)
    assert [row.code for row in rows_ab] == [row.code for row in rows_ba] == [row.code for row in alone]
    assert [row.count for row in rows_ab] == [row.count for row in rows_ba]
    assert settle_ab == settle_ba


def test_differential_clip_on_either_branch_holds_the_shared_code():
    # with 200 kOhm units, 50 pF clips already at code 1 while 2 pF does not
    params = dataclasses.replace(typical(), segment_ohm=tuple(units * 200e3 for units in UNITS))
    for c_a, c_b in ((2e-12, 50e-12), (50e-12, 2e-12)):
        rows, settle = model.trajectory(params, c_a, diff=True, c_sense_b=c_b, conversions=3)
        assert [row.code for row in rows] == [1, 1, 1]
        assert [row.count for row in rows] == [500, 500, 500]
        assert settle == model.NOT_LOCKED
    alone, _ = model.trajectory(params, 2e-12, c_sense_b=50e-12, conversions=3)
    assert alone[1].code > 1


# Parameters and characterisation outputs

def test_parameters_refuse_nan():
    with pytest.raises(model.ModelError, match="trip_frac"):
        dataclasses.replace(typical(), trip_frac=float("nan"))
    with pytest.raises(model.ModelError, match="own_cap_f"):
        dataclasses.replace(typical(), own_cap_f=float("nan"))


@pytest.mark.parametrize("changes", [
    {"trip_frac": 1.0}, {"trip_frac": 0.0}, {"switch_on_ohm": -1.0}, {"delay_s": 6e-6},
    {"delay_power": 0.0}, {"delay_power": 1.5}, {"delay_slope_s": -1e-9}, {"delay_s": float("inf")},
    {"segment_ohm": (1.0,) * 5}, {"segment_ohm": (0.0,) * 6}, {"ladder_cap_f": (0.0,) * 7},
    {"vdd_v": 0.0}, {"buffer_out_ohm": "308"},
])
def test_parameters_refuse_out_of_range(changes):
    with pytest.raises(model.ModelError):
        dataclasses.replace(typical(), **changes)


def characterisation_folder(tmp_path, blocks, ramp, delays=True):
    shutil.copy(CASES / blocks, tmp_path / "model_blocks.log")
    shutil.copy(CASES / ramp, tmp_path / "model_ramp.log")
    if delays:
        for name, _ in model.DELAY_RAMPS:
            shutil.copy(CASES / f"model_delay_{name}_typ.txt", tmp_path / f"model_delay_{name}.log")
    return tmp_path


def test_characterisation_logs_give_the_parameters(tmp_path):
    folder = characterisation_folder(tmp_path, "model_blocks_typ.txt", "model_ramp_typ.txt")
    params = model.read_characterisation(folder)
    assert params.trip_frac == pytest.approx(0.649458)
    assert params.own_cap_f == pytest.approx(138.961e-15, rel=1e-5)
    assert params.unit_ohm == pytest.approx(23.0e3, rel=1e-3)
    assert params.switch_on_ohm == pytest.approx(628.3, rel=1e-4)
    # the closed switch at 0 V, at the trip and at the supply, as the blocks deck swept it
    assert model.switch_ohm(params, 0.0) == pytest.approx(179.526, rel=1e-5)
    assert model.switch_ohm(params, 0.77935) == pytest.approx(820.43, rel=1e-4)
    assert model.switch_ohm(params, 1.2) == pytest.approx(386.626, rel=1e-5)
    assert params.wire_cap_f == pytest.approx((10e-15, 8e-15, 8e-15, 8e-15, 8e-15, 8e-15))
    assert params.ex_wire_f == pytest.approx(30e-15)
    assert params.own_levels_v[-1] == pytest.approx(0.77935)
    # the typical corner's bench printed these for the delay fit, tpw_model_ns = 4059.18 at code 13
    # and c_own_code13_ff = 758.777
    assert params.delay_s == pytest.approx(-4.73822e-9, rel=1e-4)
    assert params.delay_slope_s == pytest.approx(16.8719e-9, rel=1e-4)
    assert params.delay_power == pytest.approx(0.22)
    assert model.pulse_s(params, 13, 10e-12) == pytest.approx(4059.18e-9, rel=1e-5)
    assert model.own_f(params, 13) == pytest.approx(758.777e-15, rel=1e-5)
    lines = model.delay_lines(folder, params)
    assert lines[-1] == "delay_lock_residual_ns = 1.03413"


def test_missing_delay_log_raises(tmp_path):
    folder = characterisation_folder(tmp_path, "model_blocks_typ.txt", "model_ramp_typ.txt")
    (folder / "model_delay_slow_50p.log").unlink()
    with pytest.raises(OSError):
        model.read_characterisation(folder)


# Delay fit

def delay_points(fixed, term, power, slopes):
    return [(slope, fixed + term * (1e6 / slope) ** power) for slope in slopes]


@pytest.mark.parametrize("fixed, term, power", [(5e-9, 10e-9, 0.5), (-11e-9, 23.5e-9, 0.17), (2e-9, 4e-9, 1.0)])
def test_delay_fit_recovers_a_known_law(fixed, term, power):
    slopes = (3.2e6, 1.2e6, 0.29e6, 0.027e6)
    found = model.fit_delay(delay_points(fixed, term, power, slopes))
    assert found == pytest.approx((fixed, term, power), rel=1e-6, abs=1e-15)


def test_delay_fit_slope_term_grows_for_slow_ramps():
    params = dataclasses.replace(typical(), delay_s=5e-9, delay_slope_s=10e-9, delay_power=0.5)
    assert model.delay(params, 1e6) == pytest.approx(15e-9)
    assert model.delay(params, 0.01e6) == pytest.approx(105e-9)
    assert model.delay(params, 100e6) == pytest.approx(6e-9)


def test_delay_fit_order_of_the_ramps_does_not_matter():
    points = delay_points(5e-9, 10e-9, 0.5, (3.2e6, 1.2e6, 0.29e6, 0.027e6))
    assert model.fit_delay(points) == pytest.approx(model.fit_delay(points[::-1]))


@pytest.mark.parametrize("points, message", [
    ([(1e6, 1e-8), (0.1e6, 2e-8)], "at least 3 ramps"),
    ([(1e6, 1e-8), (0.8e6, 2e-8), (0.5e6, 3e-8)], "slopes span only"),
    ([(1e6, 1e-8), (0.1e6, float("nan")), (0.01e6, 3e-8)], "unusable"),
    ([(1e6, 1e-8), (-0.1e6, 2e-8), (0.01e6, 3e-8)], "unusable"),
])
def test_delay_fit_refuses_bad_ramps(points, message):
    with pytest.raises(model.ModelError, match=message):
        model.fit_delay(points)


def test_pulse_takes_the_delay_at_its_own_slope():
    params = ideal(delay_s=2e-9, delay_slope_s=10e-9, delay_power=1.0)
    tau = 13 * UNIT * 12e-12
    slope = 1.2 * (1 - 0.65) / tau
    expected = tau * math.log(1 / 0.35) + 2e-9 + 10e-9 * 1e6 / slope
    assert model.pulse_s(params, 13, 10e-12, c_par=2e-12) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("blocks, ramp, message", [
    ("model_blocks_no_trip.txt", "model_ramp_typ.txt", "figures missing: trip_v, trip_frac"),
    ("model_blocks_typ.txt", "model_ramp_nan.txt", "own_cap_f' is not finite"),
    ("model_blocks_typ.txt", "model_ramp_garbled.txt", "delay_s' is not a number"),
    ("model_blocks_typ.txt", "model_ramp_failed_measure.txt", "failed!"),
    ("model_blocks_typ.txt", "model_ramp_timestep.txt", "Timestep too small"),
])
def test_damaged_characterisation_raises(tmp_path, blocks, ramp, message):
    folder = characterisation_folder(tmp_path, blocks, ramp)
    with pytest.raises(model.ModelError, match=message):
        model.read_characterisation(folder)


def test_missing_characterisation_log_raises(tmp_path):
    shutil.copy(CASES / "model_blocks_typ.txt", tmp_path / "model_blocks.log")
    with pytest.raises(OSError):
        model.read_characterisation(tmp_path)


def test_figure_printed_twice_raises(tmp_path):
    text = (CASES / "model_ramp_typ.txt").read_text()
    path = tmp_path / "twice.log"
    path.write_text(text + "figure delay_s = 2.4E-08\n")
    with pytest.raises(model.ModelError, match="printed twice"):
        model.read_figures(path, model.RAMP_FIGURES)


def test_template_needs_every_value():
    with pytest.raises(model.ModelError, match="TRIP_V"):
        model.fill_template("Vbias top 0 @TRIP_V@\n", {}, "deck")
    assert model.fill_template("V @A@ @A@ @B@", {"A": 1, "B": "x"}, "deck") == "V 1 1 x"


# Lock runs of the transistors

def test_lock_run_reader():
    codes, fills, settle = model.read_lock_run(CASES / "model_lock_post_typ_2p.txt")
    assert codes == [1, 31, 37, 39, 38, 38, 38, 38, 38, 38]
    assert fills[0] == pytest.approx(2.7)
    assert fills[3] == pytest.approx(81.3)
    assert settle == 4


@pytest.mark.parametrize("case, message", [
    ("model_lock_post_order.txt", "out of order"),
    ("model_lock_post_no_settle.txt", "0 settle_conversions lines"),
    ("model_lock_post_garbled.txt", "unreadable conversion line"),
])
def test_damaged_lock_run_raises(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_lock_run(CASES / case)


# Corner header

def test_corner_header_matches_signoff_slow():
    expected = (CASES / "model_header_slow.txt").read_text().replace("@PDK_ROOT@", os.environ["PDK_ROOT"])
    assert model.corner_header("slow") == expected


def test_corner_header_typ_and_fast():
    typ = model.corner_header("typ")
    assert "cornerMOSlv.lib mos_tt\n" in typ and "cornerRES.lib res_typ\n" in typ and "dio_tt\n" in typ
    assert typ.endswith(".option seed=1 klu\n.temp 27\n.param vdd=1.2\n")
    fast = model.corner_header("fast")
    assert "cornerCAP.lib cap_bcs\n" in fast and fast.endswith(".temp 85\n.param vdd=1.32\n")


def test_unknown_corner_raises():
    with pytest.raises(model.ModelError, match="corner 'absent' found 0 times"):
        model.corner_header("absent")


# Bench read-outs

def test_ramp_check_reads_the_deck_code(tmp_path):
    folder = characterisation_folder(tmp_path, "model_blocks_typ.txt", "model_ramp_typ.txt")
    params = model.read_characterisation(folder)
    code, deck, predicted = model.ramp_check(folder, params)
    assert code == 13
    assert deck == pytest.approx(4.03422e-6)
    assert predicted == pytest.approx(deck, rel=2e-3)


def typ_model_and_lock_run(tmp_path, run):
    """A typ model-bench folder, and the 2 pF transistor lock run at tmp_path / run."""
    folder = tmp_path / "runs" / "typ"
    folder.mkdir(parents=True)
    characterisation_folder(folder, "model_blocks_typ.txt", "model_ramp_typ.txt")
    lock = tmp_path / run
    lock.mkdir(parents=True)
    shutil.copy(CASES / "model_lock_post_typ_2p.txt", lock / "post.log")
    return folder, lock


def test_trajectories_beside_lock_runs(tmp_path):
    folder, lock = typ_model_and_lock_run(tmp_path, "lock/typ_csense_2p_diff_0.0")
    lines = model.trajectories([folder], tmp_path / "lock")
    assert lines[0].startswith("== typ: model from")
    assert lines[1] == ("   2p model      : codes 1 25 36 38 38 38 38 38 38 38 "
                        "fill 3.0 55.9 75.7 80.5 80.5 80.5 80.5 80.5 80.5 80.5 % settle 3")
    assert lines[2].startswith("   2p transistors: codes 1 31 37 39 38 38 38 38 38 38 fill 2.7 67.1")
    assert lines[2].endswith(f"% settle 4 ({lock})")
    assert lines[4] == f" 3.3p transistors: no run in {tmp_path / 'lock'}"
    assert len(lines) == 11


def test_trajectories_take_the_first_folder_that_has_the_run(tmp_path):
    folder, later = typ_model_and_lock_run(tmp_path, "later/typ_csense_2p_diff_0")
    lines = model.trajectories([folder], [tmp_path / "empty", tmp_path / "later"])
    assert lines[2].endswith(f"% settle 4 ({later})")


# Ramp over its levels

def levels_params(switch_ohm=None, closed0_f=None, **changes):
    """ideal() with level tables at 0, 0.6 and 1.2 V: the switch and the closed capacitance at node 0."""
    levels = (0.0, 0.6, 1.2)
    closed = [(0.0,) * 3] * 6
    if closed0_f is not None:
        closed[0] = closed0_f
    return ideal(levels_v=levels, switch_levels_ohm=switch_ohm or (1e-3,) * 3,
                 open_levels_f=((0.0,) * 3,) * 6, closed_levels_f=tuple(closed), **changes)


def integral(function, top, steps=20000):
    """Midpoint rule from 0 to top, independent of the model's own quadrature."""
    width = top / steps
    return sum(function((step + 0.5) * width) for step in range(steps)) * width


def test_flat_tables_give_the_single_figures():
    flat = levels_params(switch_ohm=(1e3,) * 3)
    single = ideal(switch_on_ohm=1e3)
    for code in (1, 13, 31, 62):
        assert model.pulse_s(flat, code, 10e-12) == pytest.approx(model.pulse_s(single, code, 10e-12), rel=1e-9)


def test_switch_resistance_is_taken_at_the_ramp_level():
    # code 31 closes only switch 0, beside the sense node, so its taps sit at the sense level; its
    # resistance rises from 1 to 5 kOhm over the supply
    params = levels_params(switch_ohm=(1e3, 3e3, 5e3))
    rest = 31 * UNIT
    vex, trip = 1.2, 0.65 * 1.2

    def rate(level):
        switch = model.parallel(32 * UNIT, 1e3 + 4e3 * level / 1.2)
        return (rest + switch) * 12e-12 / (vex - level)

    expected = integral(rate, trip)
    found = model.ramp_s(params, 31, 10e-12)
    assert found == pytest.approx(expected, rel=1e-5)
    # 3 kOhm at mid-rail all the way would be 0.07 % off, far outside that tolerance
    mid = (rest + model.parallel(32 * UNIT, 3e3)) * 12e-12 * math.log(1 / 0.35)
    assert abs(found / mid - 1) > 5e-4


def test_closed_switch_capacitance_is_taken_at_the_ramp_level():
    # 0 fF at 0 V rising to 400 fF at the supply on the sense node while switch 0 is closed
    params = levels_params(closed0_f=(0.0, 200e-15, 400e-15))
    total = 31 * UNIT + model.parallel(32 * UNIT, 1e-3)
    trip, log = 0.65 * 1.2, math.log(1 / 0.35)
    slope = 400e-15 / 1.2
    expected = total * (12e-12 * log + slope * (1.2 * log - trip))
    assert model.ramp_s(params, 31, 10e-12) == pytest.approx(expected, rel=1e-9)
    # with switch 0 open the table does not count
    assert model.ramp_s(params, 63, 10e-12) == pytest.approx(63 * UNIT * 12e-12 * log, rel=1e-9)


def test_own_charge_near_the_trip_counts_more_than_near_0_v():
    # the same 100 fC into the own node either in the first 10 mV or in the last 10 mV below the trip
    trip = 0.65 * 1.2
    early = ideal(own_levels_v=(0.0, 0.01, trip), own_charge_c=(0.0, 100e-15, 100e-15))
    late = ideal(own_levels_v=(0.0, trip - 0.01, trip), own_charge_c=(0.0, 0.0, 100e-15))
    bare = model.ramp_s(ideal(), 13, 10e-12)
    resistance = 13 * UNIT
    assert model.ramp_s(early, 13, 10e-12) - bare == pytest.approx(100e-15 * resistance / (1.2 - 0.005), rel=1e-9)
    assert model.ramp_s(late, 13, 10e-12) - bare == pytest.approx(
        100e-15 * resistance / (1.2 - trip + 0.005), rel=1e-9)


def test_own_charge_table_of_one_capacitance_gives_the_single_figure():
    trip = 0.65 * 1.2
    levels = tuple(trip * step / 24 for step in range(25))
    table = ideal(own_levels_v=levels, own_charge_c=tuple(0.5e-12 * level for level in levels))
    single = ideal(own_cap_f=0.5e-12)
    assert model.ramp_s(table, 20, 10e-12) == pytest.approx(model.ramp_s(single, 20, 10e-12), rel=2e-4)


def test_wires_add_to_their_nodes():
    log = math.log(1 / 0.35)
    params = ideal(wire_cap_f=(10e-15, 0, 0, 0, 0, 63e-15))
    # 10 fF on the sense node counts whole, 63 fF one unit from ex as 1 fF
    assert model.ramp_s(params, 63, 10e-12) == pytest.approx(63 * UNIT * 12.011e-12 * log, rel=1e-9)


def test_own_capacitance_as_the_sensitivity_bench_reads_it():
    # with both sensors stepping, the buffer's share of the other branch drops out of C_node
    params = ideal(own_cap_f=0.5e-12, buffer_out_ohm=500.0)
    assert model.own_f(params, 20) == pytest.approx(0.5e-12, rel=1e-9)
    # with the other branch held, C_node carries the buffer's share of it too
    node = model.node_f(params, 20, 10e-12, c_other=10e-12, level=0.5)
    total = 20 * UNIT + 500.0
    assert node == pytest.approx(12.5e-12 * (1 + 500.0 / total), rel=1e-9)


# Sensor leakage

def test_no_leakage_gives_the_old_ramp():
    params = typical()
    for code in (1, 13, 40):
        plain = model.pulse_s(params, code, 2e-12)
        assert model.pulse_s(params, code, 2e-12, leak_ohm=math.inf) == plain
        assert model.pulse_s(params, code, 2e-12, leak_ohm=1e15) == pytest.approx(plain, rel=1e-7)


def test_leak_that_halves_the_final_voltage_gives_the_closed_form():
    # R_leak = R: the node heads for VDD/2 with tau = R/2 * C, and trips at 0.3 VDD
    params = ideal(trip_frac=0.3)
    resistance = 13 * UNIT
    expected = resistance / 2 * 12e-12 * math.log(0.6 / (0.6 - 0.36))
    assert model.pulse_s(params, 13, 10e-12, leak_ohm=resistance) == pytest.approx(expected, rel=1e-12)
    # the same without the leak is shorter: 299 kOhm * 12 pF * ln(1/0.7)
    assert model.pulse_s(params, 13, 10e-12) == pytest.approx(resistance * 12e-12 * math.log(1 / 0.7), rel=1e-12)


def test_leak_slows_the_slope_at_the_trip():
    params = ideal(trip_frac=0.3, delay_slope_s=10e-9, delay_power=1.0)
    resistance = 13 * UNIT
    tau = resistance * 12e-12
    slope = (1.2 - 0.36 - 0.36) / tau
    ramp = resistance / 2 * 12e-12 * math.log(0.6 / (0.6 - 0.36))
    expected = ramp + 10e-9 * 1e6 / slope
    assert model.pulse_s(params, 13, 10e-12, leak_ohm=resistance) == pytest.approx(expected, rel=1e-12)


def test_leak_that_keeps_the_node_below_the_trip_clips():
    # R_leak = R/2 holds the node at VDD/3, below the trip at 0.65 VDD
    params = ideal()
    assert model.pulse_s(params, 13, 10e-12, leak_ohm=13 * UNIT / 2) == math.inf
    assert model.count(params, 13, 10e-12, leak_ohm=13 * UNIT / 2) == (500, True)


@pytest.mark.parametrize("bad", [0.0, -1e6, float("nan"), "5e6", True])
def test_bad_leakage_raises(bad):
    with pytest.raises(model.ModelError, match="leakage"):
        model.pulse_s(ideal(), 13, 10e-12, leak_ohm=bad)


def test_leak_threshold_is_the_largest_slow_resistance():
    params = typical()
    threshold = model.leak_threshold_ohm(params, 10e-12)
    assert model.slow_lock(params, 10e-12, threshold)
    assert not model.slow_lock(params, 10e-12, threshold * (1 + 2 * model.LEAK_TOLERANCE))
    assert not model.slow_lock(params, 10e-12, model.LEAK_TOP_OHM)
    # a leak of about a tenth of the ladder's 300 kOhm at the lock code bends the ramp that far
    assert 0.2e6 < threshold < 3e6


def test_leak_threshold_refuses_a_sensor_that_is_slow_without_leakage():
    # with the ladder at a tenth of its value 2 pF never locks
    params = dataclasses.replace(typical(), segment_ohm=tuple(units * 2.3e3 for units in UNITS))
    with pytest.raises(model.ModelError, match="without leakage"):
        model.leak_threshold_ohm(params, 2e-12)


# Level tables of the parameters

@pytest.mark.parametrize("changes, message", [
    ({"levels_v": (0.0,), "switch_levels_ohm": (1.0,)}, "one level"),
    ({"levels_v": (0.0, 0.6, 0.6)}, "does not rise"),
    ({"switch_levels_ohm": (1e3, 1e3)}, "one per level"),
    ({"switch_levels_ohm": (1e3, 0.0, 1e3)}, "must be positive"),
    ({"closed_levels_f": ((0.0,) * 3,) * 5}, "needs 6 rows"),
    ({"open_levels_f": ((0.0, float("nan"), 0.0),) * 6}, "not finite"),
    ({"own_levels_v": (0.0, 0.5), "own_charge_c": (0.0,)}, "one per level"),
    ({"wire_cap_f": (1e-15,) * 5}, "needs 6 values"),
])
def test_level_tables_refuse_bad_rows(changes, message):
    with pytest.raises(model.ModelError, match=message):
        dataclasses.replace(levels_params(switch_ohm=(1e3, 1e3, 1e3)), **changes)


def test_parameters_survive_the_logic_bench_json(tmp_path):
    folder = characterisation_folder(tmp_path, "model_blocks_typ.txt", "model_ramp_typ.txt")
    params = model.read_characterisation(folder)
    again = model.Parameters(**json.loads(json.dumps(dataclasses.asdict(params))))
    assert again == params
    assert model.pulse_s(again, 1, 2e-12) == model.pulse_s(params, 1, 2e-12)


# Damaged level figures and wire loads

def damaged_copy(tmp_path, case, name, drop=None, replace=None):
    text = (CASES / case).read_text()
    lines = []
    for line in text.splitlines():
        if drop and line.startswith(drop):
            continue
        if replace and line.startswith(replace[0]):
            line = replace[1]
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("log, drop, replace, message", [
    ("model_blocks.log", "figure switch_on_ohm_7 ", None, "figures missing: switch_on_ohm_7"),
    ("model_blocks.log", "figure closed2_f_20 ", None, "figures missing: closed2_f_20"),
    ("model_blocks.log", None, ("figure open1_f_3 ", "figure open1_f_3 = 4.2E-14fF"), "open1_f_3' is not a number"),
    ("model_ramp.log", "figure own_charge9_c ", None, "figures missing: own_charge9_c"),
    ("model_ramp.log", "figure wire_ta3_f ", None, "figures missing: wire_ta3_f"),
    ("model_ramp.log", None, ("figure own_trip_charge_c ", "figure own_trip_charge_c = inf"), "not finite"),
])
def test_damaged_level_figures_raise(tmp_path, log, drop, replace, message):
    folder = characterisation_folder(tmp_path, "model_blocks_typ.txt", "model_ramp_typ.txt")
    case = "model_blocks_typ.txt" if log == "model_blocks.log" else "model_ramp_typ.txt"
    damaged_copy(folder, case, log, drop, replace)
    with pytest.raises(model.ModelError, match=message):
        model.read_characterisation(folder)


def test_wire_loads_of_the_analog_top():
    loads = model.wire_loads()
    assert loads["sense_a"] == pytest.approx(10e-15)
    assert loads["tb5"] == pytest.approx(8e-15)
    assert loads["ex"] == pytest.approx(30e-15)


@pytest.mark.parametrize("text, message", [
    ("Cw_ex ex vss 30f\nCw_sense_a sense_a vss 10f\n", "no wire capacitor on ta1"),
    ("Cw_ta1 ta1 vss 8ff\n", "not a SPICE number"),
    ("Cw_ta1 ta1 vss 8f\nCw_ta1_again ta1 vss 8f\n", "two wire capacitors"),
])
def test_damaged_wire_loads_raise(tmp_path, text, message):
    path = tmp_path / "slitau_afe.spice"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.wire_loads(path)


def test_spice_numbers():
    assert model.spice_number("8f", "x") == pytest.approx(8e-15)
    assert model.spice_number("1.5p", "x") == pytest.approx(1.5e-12)
    assert model.spice_number("2Meg", "x") == pytest.approx(2e6)
    assert model.spice_number("3e-15", "x") == pytest.approx(3e-15)
