import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import startup_record  # noqa: E402


def run_folder(tmp_path, run_log, post_log=None):
    folder = tmp_path / "spec" / "startup" / "tt_iload_0.2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return tmp_path


def test_figures_from_the_deck_and_the_post(tmp_path):
    folder = run_folder(tmp_path,
                        "powerup_vds_peak_v  =  2.815826e+00 at=  1.100130e-05\n"
                        "vcf_error_at_enable_mv = -1.620553515e+03\nother_v = 4\n",
                        "vout_peak_v = 1.2041\nsettle_us = 38.5\n")
    found, post_text = startup_record.figures(folder)
    assert found == {"powerup_vds_peak_v": pytest.approx(2.815826), "vcf_error_at_enable_mv": pytest.approx(-1620.553515),
                     "vout_peak_v": pytest.approx(1.2041), "settle_us": pytest.approx(38.5)}
    assert post_text.startswith("vout_peak_v")


def test_a_failed_post_keeps_its_reason(tmp_path):
    folder = run_folder(tmp_path, "switching_vds_peak_v=  4.371009e+00 at=  1.301993e-05\n",
                        "post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run\n")
    found, post_text = startup_record.figures(folder)
    assert found == {"switching_vds_peak_v": pytest.approx(4.371009)}
    assert "outside 1.2" in post_text


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(startup_record.RecordError):
        startup_record.figures(tmp_path)
