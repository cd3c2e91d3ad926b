import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_merge_with_sums():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    pairs = [fields for fields in merged if fields[2] == "inp" and "l=2u" in fields]
    assert len(pairs) == 1
    params = dict(field.split("=") for field in pairs[0] if "=" in field)
    assert float(params["w"]) == pytest.approx(30e-6)
    assert params["ng"] == "3"
    drain, source = pairs[0][1], pairs[0][3]
    areas = {drain: float(params["ad"]), source: float(params["as"])}
    assert areas["out"] == pytest.approx(3e-12)
    assert areas["tail"] == pytest.approx(6e-12)


def test_other_gate_or_length_stays_apart():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    mos = [fields for fields in merged if fields[5].startswith("sg13")]
    assert len(mos) == 3


def test_dummies_dropped_and_capacitors_kept():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    assert not any(line.startswith("Xdummy") for line in lines)
    assert not any(line.startswith("Xrdummy") for line in lines)
    assert sum(line.startswith("C") for line in lines) == 2
    assert any(" rppd " in line for line in lines)


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X1 a b c d sg13_lv_nmos w=1x l=1u"])


def test_missing_input_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
