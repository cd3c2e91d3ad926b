import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

SLOW_HOT = {"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs",
            "params": {"vin": 3.0}}
RIPPLE = crossings.Row("ripple", "converter.ripple_mvpp", max=10, unit="mV", at={"iload": 0.2})
REGULATION = crossings.Row("regulation", "converter.vout_error_mv", min=-24, max=24, unit="mV",
                           at={"iload": [0.03, 0.2]})
EFFICIENCY = crossings.Row("efficiency", "converter.efficiency_pct", min=75, unit="%",
                           at={"iload": 0.1, "vin": 3.3})
ROWS = [RIPPLE, REGULATION, EFFICIENCY]


SUMMARY = "converter slow_hot iload=0.2: vout_error_mv=-3.5, ripple_mvpp=22.7 and 30 more\n"


def converter_run(printed, output=SUMMARY, returncode=0):
    return crossings.Run("slow_hot", "converter", {"iload": 0.2}, ["signoff", "sim"], returncode, output, printed)


# known output

def test_figures_of_a_run_are_read_and_judged():
    printed = ("ramp_low            =  1.734895e-01 at=  2.187695e-08\n"
               "vout_error_mv = -3.5000000000e+00\n"
               "ripple_mvpp = 2.2700000000e+01\n"
               "efficiency_pct = 8.1200000000e+01\n")
    assert crossings.parse_printed(printed) == {"ramp_low": [0.1734895], "vout_error_mv": [-3.5],
                                                "ripple_mvpp": [22.7], "efficiency_pct": [81.2]}
    assert crossings.output_errors(SUMMARY, "converter", "slow_hot") == []

    lines, failures = crossings.judge(converter_run(printed), SLOW_HOT, ROWS)
    status = {line["figure"]: (line["row"], line["status"]) for line in lines}
    assert status["vout_error_mv"] == ("regulation", "met")
    assert status["ripple_mvpp"] == ("ripple", "missed")
    assert status["efficiency_pct"] == ("", "no row here")
    assert failures == ["row ripple missed: 22.7 mV against at most 10"]


def test_printed_lines_come_from_the_deck_and_post_logs(tmp_path):
    folder = tmp_path / "spec" / "converter" / "slow_hot_iload_0.2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 85.0\nvout_error_mv = -3.5\nTotal analysis time (seconds) = 9\n")
    (folder / "post.log").write_text("switch_vds_peak_v = 2.8\n")
    assert crossings.parse_printed(crossings.printed_lines(tmp_path)) == {"vout_error_mv": [-3.5],
                                                                         "switch_vds_peak_v": [2.8]}


def test_row_applies_only_at_its_own_point():
    point = crossings.point_of(SLOW_HOT, {"iload": 0.2})
    assert crossings.applies(REGULATION, "converter", "vout_error_mv", point)
    assert not crossings.applies(EFFICIENCY, "converter", "efficiency_pct", point)
    assert not crossings.applies(REGULATION, "converter", "vout_error_mv", crossings.point_of(SLOW_HOT, {"iload": 0.1}))
    assert not crossings.applies(REGULATION, "load_step", "vout_error_mv", point)


def test_configuration_has_the_benches_and_no_rows(tmp_path):
    tables = [{"include": "signoff/x.limits.toml", "library": {"cells": ["ramp"]},
               "bench": [{"name": "converter", "deck": "benches/converter.sp", "minutes": 110}],
               "spec": [{"name": "vcf_code_step", "figure": "balance_offset.vcf_setpoint_error_mv", "max": 50}]},
              {"kind": "models", "kit": "ihp-sg13g2", "corner": [SLOW_HOT], "spec": [{"name": "ripple"}]}]
    config = tomllib.loads(crossings.crossing_config(tables, "benches/crossings.toml"))
    assert config["include"] == "benches/crossings.toml"
    assert config["kind"] == "models" and config["library"] == {"cells": ["ramp"]}
    assert config["bench"][0]["minutes"] == 110
    assert "spec" not in config and "corner" not in config


def test_goal_makes_a_stretch_row_binding():
    tables = [{"spec": [{"name": "switch_vds_stress", "figure": "converter.switch_vds_peak_v", "max": 3.2,
                         "stretch": True, "at": {"iload": 0.2}},
                        {"name": "ripple_stretch", "figure": "converter.ripple_mvpp", "max": 5,
                         "stretch": True, "at": {"iload": 0.2}}],
               "goal": [{"figure": "spec.switch_vds_stress", "max": 3.0}]}]
    rows = crossings.rows_of(tables)
    lines, failures = crossings.judge(converter_run("switch_vds_peak_v = 3.1\nripple_mvpp = 6\n"), SLOW_HOT, rows)
    assert [line["status"] for line in lines] == ["missed", "missed"]
    assert failures == ["row switch_vds_stress missed: 3.1 V against at most 3"]


# garbled or missing output

@pytest.mark.parametrize("output, message", [
    ("converter slow_hot iload=0.2: ngspice: timestep too small; see run.log\n", "timestep too small"),
    ("SIGNOFF ERROR: deck of bench converter: there is no file benches/converter.sp\n", "SIGNOFF ERROR"),
    ("", "no line for converter at slow_hot"),
    ("converter fast iload=0.2: ripple_mvpp=1.2\n", "no line for converter at slow_hot"),
])
def test_run_that_stopped_fails_and_judges_nothing(output, message):
    assert any(message in error for error in crossings.output_errors(output, "converter", "slow_hot"))
    stale = "vout_error_mv = 0\nripple_mvpp = 0\n"
    lines, failures = crossings.judge(converter_run(stale, output, returncode=1), SLOW_HOT, ROWS)
    assert "signoff sim exited with 1" in failures
    assert all(line["value"] is None for line in lines)
    assert {line["row"]: line["status"] for line in lines} == {
        "ripple": "failed: the run did not complete", "regulation": "failed: the run did not complete"}


def test_completed_run_without_its_figure_fails():
    lines, failures = crossings.judge(converter_run("vout_error_mv = 1\n"), SLOW_HOT, ROWS)
    assert "row ripple: ripple_mvpp was not printed" in failures
    assert {"figure": "ripple_mvpp", "value": None, "unit": "mV", "row": "ripple", "limit": "at most 10",
            "status": "failed: not printed"} in lines
    _, failures = crossings.judge(converter_run(""), SLOW_HOT, ROWS)
    assert "the run printed no figure" in failures


@pytest.mark.parametrize("raw", ["none", "nan", "inf", "1.2.3", "-"])
def test_value_that_is_not_a_number_fails(raw):
    lines, failures = crossings.judge(converter_run(f"vout_error_mv = -3.5\nripple_mvpp = {raw}\n"), SLOW_HOT, ROWS)
    ripple = [line for line in lines if line["figure"] == "ripple_mvpp"]
    assert ripple[0]["value"] is None and ripple[0]["status"].startswith("failed")
    assert "ripple_mvpp is not a finite number" in failures


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.load_toml(tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(crossings.CrossingError):
        crossings.load_toml(garbled)


# worst case

@pytest.mark.parametrize("row, low, high, expected", [
    (RIPPLE, 4.0, 22.7, 22.7),
    (EFFICIENCY, 70.0, 81.0, 70.0),
    (REGULATION, -20.0, 5.0, -20.0),
    (REGULATION, -5.0, 21.0, 21.0),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_value_is_the_one_nearest_its_bound(row, low, high, expected, reverse):
    values = [high, low] if reverse else [low, high]
    assert crossings.worst(values, row) == expected


@pytest.mark.parametrize("values", [[3.0, None], [None, 3.0]])
def test_unreadable_value_is_the_worst(values):
    assert crossings.worst(values, RIPPLE) is None


@pytest.mark.parametrize("printed", ["ripple_mvpp = 4\nripple_mvpp = 12\n", "ripple_mvpp = 12\nripple_mvpp = 4\n"])
def test_figure_printed_twice_is_judged_by_its_worst(printed):
    lines, failures = crossings.judge(converter_run(printed + "vout_error_mv = 1\n"), SLOW_HOT, ROWS)
    ripple = [line for line in lines if line["figure"] == "ripple_mvpp"][0]
    assert ripple["value"] == 12.0 and ripple["status"] == "missed"


def test_change_during_the_runs_is_found():
    before = {"cells/balance_core.spice": [1, 10], "benches/converter.sp": [1, 20]}
    after = {"cells/balance_core.spice": [2, 11], "benches/converter.sp": [1, 20], "cells/new.spice": [3, 5]}
    assert crossings.changed_between(before, after) == ["cells/balance_core.spice", "cells/new.spice"]
