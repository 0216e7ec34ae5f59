# ==============================================================================
# test_crossings.py      table of the rows at the crossings
# ==============================================================================

import math

import pytest

from sigzbp import crossings, measure

LIMITS = {
    "fo": crossings.Row("fo", 48.5, 51.5, "kHz"),
    "hd3": crossings.Row("hd3", None, -55, "dBc"),
    "rejection": crossings.Row("rejection", 40, None, "dB"),
    "rejection_stretch": crossings.Row("rejection_stretch", 55, None, "dB", stretch=True),
}


def runs(tmp_path, text, name="nominal"):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + text)
    return tmp_path


def test_each_row_at_each_crossing_with_its_worst_sample(tmp_path):
    runs(tmp_path, "fo,ss_hot_lowv,49.1,kHz,configured\nfo,ff_cold_highv,51.6,kHz,configured\n"
                   "hd3,ss_hot_lowv,-70.2,dBc,configured\n")
    runs(tmp_path, "rejection,ss_hot_lowv sample 1,61.0,dB,configured\nrejection,ss_hot_lowv sample 2,58.5,dB,configured\n"
                   "rejection_stretch,ss_hot_lowv sample 1,61.0,dB,configured\nrejection_stretch,ss_hot_lowv sample 2,54.0,dB,configured\n",
         name="supply")
    text, misses = crossings.table(LIMITS, crossings.values(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "| Row | Limit | Unit | ff_cold_highv | ss_hot_lowv |"
    assert "| fo | >= 48.5 and <= 51.5 | kHz | 51.6 MISS | 49.1 pass |" in lines
    assert "| hd3 | <= -55 | dBc | not run | -70.2 pass |" in lines
    assert "| rejection | >= 40 | dB | not run | 58.5 pass |" in lines
    assert "| rejection_stretch (stretch) | >= 55 | dB | not run | 54 MISS |" in lines
    assert misses == 1


def test_a_value_that_cannot_be_read_is_a_miss(tmp_path):
    runs(tmp_path, "hd3,tt,,dBc,configured\n")
    text, misses = crossings.table(LIMITS, crossings.values(tmp_path))
    assert "nan MISS" in text and misses == 1


def test_a_row_without_limits_and_an_empty_folder_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        crossings.values(tmp_path)
    runs(tmp_path, "ring_q,tt,6.4,,configured\n")
    with pytest.raises(measure.MeasureError, match="no limits"):
        crossings.table(LIMITS, crossings.values(tmp_path))


def test_limits_follow_the_includes_of_the_outside_configuration():
    found = crossings.rows("signoff/outside/sigzbp_outside.toml")
    assert found["hd3"].high == -55 and found["hd3"].low is None
    assert found["hd3_agree"].low == -2 and found["hd3_agree"].high == 2
    assert found["noise_stretch"].stretch
    assert found["fo_100k"].low == 97
    assert math.isinf(crossings.Row("free").margin(1.0))


def test_the_datasheet_form_is_a_list_table(tmp_path):
    runs(tmp_path, "hd3,ss_hot_lowv,-70.2,dBc,configured\n")
    text, _ = crossings.table(LIMITS, crossings.values(tmp_path), rst=True)
    assert text.splitlines() == [".. list-table::", "   :header-rows: 1", "",
                                 "   * - Row", "     - Limit", "     - Unit", "     - ss_hot_lowv",
                                 "   * - hd3", "     - <= -55", "     - dBc", "     - -70.2 pass"]
