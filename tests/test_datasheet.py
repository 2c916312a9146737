import pathlib

import pytest

from slitau import datasheet
from slitau.datasheet import DatasheetError, Row, Value

CASES = pathlib.Path(__file__).parent / "cases"


def row(low=None, high=None, name="r"):
    return Row(name, name, "bench.figure", "", low, high, ("typ", "slow", "fast"), False, "")


# Worst figure of a row
@pytest.mark.parametrize("order", [(1.0, 4.0), (4.0, 1.0)])
def test_worst_of_a_maximum_is_the_largest(order):
    values = [Value("r", "typ", number) for number in order]
    assert datasheet.worst(row(high=5), values).value == 4.0


@pytest.mark.parametrize("order", [(-0.5, 2.0), (2.0, -0.5)])
def test_worst_of_a_minimum_is_the_smallest(order):
    values = [Value("r", "typ", number) for number in order]
    assert datasheet.worst(row(low=0), values).value == -0.5


@pytest.mark.parametrize("order", [(-1.28, 1.23), (1.23, -1.28)])
def test_worst_of_a_band_is_the_nearer_edge(order):
    values = [Value("r", "typ", number) for number in order]
    assert datasheet.worst(row(low=-3, high=3), values).value == -1.28


@pytest.mark.parametrize("order", [(-1.2, 1.3), (1.3, -1.2)])
def test_worst_of_a_band_takes_the_upper_edge_too(order):
    values = [Value("r", "slow", number) for number in order]
    assert datasheet.worst(row(low=-3, high=3), values).value == 1.3


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst(row(high=1), [])


# Values file
def test_values_by_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    offsets = [value for value in values if value.row == "offset"]
    assert [value.corner for value in offsets] == ["typ", "typ", "slow", "slow"]
    settle = [value for value in values if value.row == "settle"]
    cell = datasheet.corner_cell(row(high=5, name="settle"), settle, "typ")
    assert cell == "4 (csense=2p diff=0)"


def test_corner_free_value_fills_every_corner():
    values = [value for value in datasheet.read_values(CASES / "datasheet_values.csv")
              if value.row == "core_area"]
    for corner in datasheet.CORNERS:
        assert datasheet.corner_cell(row(name="core_area"), values, corner) == "3827.3"


def test_missing_corner_says_so():
    values = [Value("powerdown", "typ", 3.3)]
    assert datasheet.corner_cell(row(high=200), values, "slow") == "no figure"


def typ_only(low=None, high=None):
    return Row("m", "m", "model.figure", "", low, high, ("typ",), False, "typ only")


def test_corner_not_set_takes_the_extra_figure_marked():
    mine = [Value("m", "typ", -0.14)]
    extra = [Value("m", "slow", 0.53), Value("m", "typ", 9.0)]
    assert datasheet.corner_cell(typ_only(-2, 2), mine, "typ", extra) == "-0.14"
    assert datasheet.corner_cell(typ_only(-2, 2), mine, "slow", extra) == "0.53 †"
    assert datasheet.corner_cell(typ_only(-2, 2), mine, "fast", extra) == "—"


def test_table_lists_the_reason_for_fewer_corners():
    configuration = {"rows": [typ_only(-2, 2)], "values": [Value("m", "typ", -0.14)],
                     "statuses": {"m": "pass"}, "sources": {"m": "model"}}
    table = datasheet.row_table([configuration], "run 1")
    assert "| -0.14 | — | — | pass | model |" in table
    assert "- `m` at typ only: typ only." in table


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_nan.csv",
                                  "datasheet_values_short.csv", "no_such_file.csv"])
def test_damaged_values_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / name)


# Statuses
def test_statuses_include_stretch_rows():
    statuses = datasheet.read_statuses(CASES / "datasheet_report.json")
    assert statuses == {"settle": "pass", "rtl_bench": "fail", "settle_3": "missed",
                        "noise": "not measured"}


def test_report_without_spec_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"checks": {}}')
    with pytest.raises(DatasheetError):
        datasheet.read_statuses(report)


# Bench logs
def test_linearity_points_and_fit():
    points, (slope, intercept) = datasheet.read_linearity(CASES / "datasheet_linearity.log")
    assert points == [(2.0, 0.4, False), (10.0, 1.2, True), (30.0, 3.2, True)]
    assert slope == pytest.approx(0.1)
    assert intercept == pytest.approx(0.2)


def test_linearity_without_fit_fails():
    with pytest.raises(DatasheetError):
        datasheet.read_linearity(CASES / "datasheet_linearity_no_fit.log")


def test_trajectory():
    assert datasheet.read_trajectory(CASES / "datasheet_lock.log") == [
        (1, 1, 7.2), (2, 11, 67.6), (3, 13, 79.6)]


def test_trajectory_with_a_gap_fails():
    with pytest.raises(DatasheetError):
        datasheet.read_trajectory(CASES / "datasheet_lock_gap.log")


def test_figure_missing_fails():
    with pytest.raises(DatasheetError):
        datasheet.read_figure(CASES / "datasheet_lock.log", "offset_pct")
    assert datasheet.read_figure(CASES / "datasheet_lock.log", "settle_conversions") == 2


# Template
def test_template_marker_left_over_fails(tmp_path):
    template = tmp_path / "sheet.md"
    template.write_text("@ROWS@ and @AREA@\n")
    with pytest.raises(DatasheetError):
        datasheet.render(template, {"ROWS": "x"})
    assert datasheet.render(template, {"ROWS": "x", "AREA": "1"}) == "x and 1\n"


# Tables of the model's own capacitance and of the coefficients

def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_own_capacitance_table_by_code_and_corner(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["c_own_code13_ff = 424.9", "c_own_code2_ff = 572.2", "noise_ff = 1.6"])
    slow = write_log(tmp_path / "slow.log", ["c_own_code2_ff = 590.4", "c_own_code13_ff = 440.0"])
    table = datasheet.own_capacitance_table({"slow": slow, "typ": typ}).splitlines()
    assert table[0] == "| Code | typ, fF | slow, fF |"
    assert table[2] == "| 2 | 572 | 590 |"
    assert table[3] == "| 13 | 425 | 440 |"


def test_own_capacitance_table_needs_the_same_codes(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["c_own_code13_ff = 424.9", "c_own_code2_ff = 572.2"])
    slow = write_log(tmp_path / "slow.log", ["c_own_code13_ff = 440.0"])
    with pytest.raises(datasheet.DatasheetError, match="differ"):
        datasheet.own_capacitance_table({"typ": typ, "slow": slow})


def test_own_capacitance_table_without_figures_fails(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["noise_ff = 1.6"])
    with pytest.raises(datasheet.DatasheetError, match="no c_own_codeN_ff"):
        datasheet.own_capacitance_table({"typ": typ})


def test_coefficient_table_signs_and_corners(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["tpw_ns = 3985.5", "supply_coeff_pct_per_v = 39.737",
                                           "temp_coeff_ppm_per_k = -880.93"])
    fast = write_log(tmp_path / "fast.log", ["tpw_ns = 4001.2", "supply_coeff_pct_per_v = 12.5",
                                            "temp_coeff_ppm_per_k = 140.2"])
    table = datasheet.coefficient_table({"fast": fast, "typ": typ}).splitlines()
    assert table[0] == "| Figure | Unit | typ | fast |"
    assert table[3] == "| Supply coefficient of T_pw | %/V | +39.7 | +12.5 |"
    assert table[4] == "| Temperature coefficient of T_pw | ppm/K | -881 | +140 |"


def test_coefficient_table_with_a_figure_missing_fails(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["tpw_ns = 3985.5", "supply_coeff_pct_per_v = 39.737"])
    with pytest.raises(datasheet.DatasheetError, match="temp_coeff_ppm_per_k"):
        datasheet.coefficient_table({"typ": typ})


# Table of the leakage that slows the lock

def test_leakage_table_by_sensor_and_corner(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["leak_3conv_2p_mohm = 79.6045", "leak_3conv_10p_mohm = 0.789201",
                                           "leak_3conv_50p_mohm = 0.32406", "noise_ff = 1.6"])
    fast = write_log(tmp_path / "fast.log", ["leak_3conv_50p_mohm = 0.2", "leak_3conv_10p_mohm = 1.25",
                                            "leak_3conv_2p_mohm = 6.125"])
    table = datasheet.leakage_table({"fast": fast, "typ": typ}).splitlines()
    assert table[0] == "| Sensor | typ, MΩ | fast, MΩ |"
    assert table[2] == "| 2 pF | 79.6 | 6.12 |"
    assert table[3] == "| 10 pF | 0.789 | 1.25 |"
    assert table[4] == "| 50 pF | 0.324 | 0.2 |"


def test_leakage_table_with_a_figure_missing_fails(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["leak_3conv_2p_mohm = 79.6", "leak_3conv_50p_mohm = 0.324"])
    with pytest.raises(datasheet.DatasheetError, match="no leak_3conv_10p_mohm"):
        datasheet.leakage_table({"typ": typ})


def test_leakage_table_with_a_garbled_figure_fails(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["leak_3conv_2p_mohm = 79,6", "leak_3conv_10p_mohm = 0.789",
                                           "leak_3conv_50p_mohm = 0.324"])
    with pytest.raises(datasheet.DatasheetError, match="no leak_3conv_2p_mohm"):
        datasheet.leakage_table({"typ": typ})


def test_leakage_table_refuses_a_resistance_of_zero(tmp_path):
    typ = write_log(tmp_path / "typ.log", ["leak_3conv_2p_mohm = 0", "leak_3conv_10p_mohm = 0.789",
                                           "leak_3conv_50p_mohm = 0.324"])
    with pytest.raises(datasheet.DatasheetError, match="not a positive resistance"):
        datasheet.leakage_table({"typ": typ})
