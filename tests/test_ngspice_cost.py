import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ngspice_cost  # noqa: E402

TAIL = "Note: Simulation executed from .control section\n"


def run_log(folder, name, *times):
    path = folder / name / "run.log"
    path.parent.mkdir(parents=True)
    body = "".join(f"Total analysis time (seconds) = {time}\n" for time in times)
    path.write_text("No. of Data Rows : 1201\n" + body + TAIL)
    return path


def test_total_of_two_runs(tmp_path):
    run_log(tmp_path, "tt_iload_0.2", "90")
    run_log(tmp_path, "slow_iload_0.2", "30")
    costs = ngspice_cost.costs([tmp_path])
    assert sum(costs.values()) == pytest.approx(120.0)
    assert ngspice_cost.report(costs).splitlines()[0] == "ngspice CPU: 2.0 min over 2 runs"


@pytest.mark.parametrize("first, second", [("600", "60"), ("60", "600")])
def test_costliest_run_is_listed_first(tmp_path, first, second):
    run_log(tmp_path, "a", first)
    run_log(tmp_path, "b", second)
    lines = ngspice_cost.report(ngspice_cost.costs([tmp_path])).splitlines()
    costly = "a" if first == "600" else "b"
    assert lines[1].strip().startswith("10.0 min") and lines[1].endswith(costly)
    assert lines[2].strip().startswith("1.0 min")


def test_totals_before_and_after_a_reset_add_up(tmp_path):
    log = run_log(tmp_path, "two_circuits", "10", "25")
    assert ngspice_cost.run_seconds(log) == 35.0


def test_run_stopped_after_its_first_circuit_fails(tmp_path):
    log = run_log(tmp_path, "stopped", "10")
    log.write_text(log.read_text().replace(TAIL, "Reset re-loads circuit\n"))
    with pytest.raises(ngspice_cost.CostError, match="closing note"):
        ngspice_cost.run_seconds(log)


def test_log_without_its_time_fails(tmp_path):
    run_log(tmp_path, "good", "60")
    crashed = tmp_path / "crashed" / "run.log"
    crashed.parent.mkdir()
    crashed.write_text("Error: no such vector\n")
    with pytest.raises(ngspice_cost.CostError, match="crashed"):
        ngspice_cost.costs([tmp_path])
    assert ngspice_cost.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("garbled", ["abc", "nan", "-5"])
def test_garbled_time_fails(tmp_path, garbled):
    log = run_log(tmp_path, "a", garbled)
    with pytest.raises(ngspice_cost.CostError):
        ngspice_cost.run_seconds(log)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(ngspice_cost.CostError, match="no run.log"):
        ngspice_cost.costs([tmp_path])
