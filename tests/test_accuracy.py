# ==============================================================================
# test_accuracy.py       option sets against the accuracy reference
# ==============================================================================

import pytest

from sigzbp import accuracy, measure

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, name, text):
    path = tmp_path / f"{name}.csv"
    path.write_text(HEADER + text)
    return path


REFERENCE = """fo,tt,50.0,kHz,schematic
q,tt,6.4,,schematic
gain,ss_cold,12.0,dB,schematic
hd3,tt,-80.0,dBc,schematic
rejection,tt sample 1,63.0,dB,schematic
rejection_stretch,tt sample 1,63.0,dB,schematic
idd,tt,222.0,uA,schematic
"""


# ------------------------------------------------------------------ differences

def test_known_differences_in_their_units(tmp_path):
    reference = accuracy.read_values(values(tmp_path, "reference", REFERENCE))
    candidate = accuracy.read_values(values(tmp_path, "candidate", """fo,tt,50.05,kHz,schematic
q,tt,6.432,,schematic
gain,ss_cold,11.99,dB,schematic
hd3,tt,-77.5,dBc,schematic
rejection,tt sample 1,63.5,dB,schematic
"""))
    found = {entry.row: entry for entry in accuracy.compare(reference, candidate)}
    assert found["fo"].difference == pytest.approx(0.1)
    assert found["q"].difference == pytest.approx(0.5)
    assert found["gain"].difference == pytest.approx(-0.01)
    assert found["hd3"].difference == pytest.approx(2.5)
    assert found["rejection"].difference == pytest.approx(0.5)
    assert [found[row].within for row in ("fo", "q", "gain", "hd3", "rejection")] == [False, True, True, False, True]


def test_rows_without_a_tolerance_are_left_out(tmp_path):
    found = accuracy.read_values(values(tmp_path, "reference", REFERENCE))
    assert ("idd", "tt") not in found
    assert ("rejection_stretch", "tt sample 1") not in found
    assert found[("rejection", "tt sample 1")] == 63.0


def test_the_100k_rows_take_their_own_tolerances(tmp_path):
    reference = accuracy.read_values(values(tmp_path, "reference", "fo_100k,ss_cold,98.0,kHz,configured\n"
                                                                   "q_100k,ss_cold,6.80,,configured\n"
                                                                   "idd_hf,ss_cold,222.0,uA,configured\n"))
    candidate = {("fo_100k", "ss_cold"): 98.1, ("q_100k", "ss_cold"): 6.82, ("idd_hf", "ss_cold"): 222.4}
    found = {entry.row: entry for entry in accuracy.compare(reference, candidate)}
    assert found["fo_100k"].difference == pytest.approx(0.10204, abs=1e-4)
    assert not found["fo_100k"].within
    assert found["q_100k"].within and found["idd_hf"].within


def test_a_parameter_set_by_at_leaves_the_corner(tmp_path):
    found = accuracy.read_values(values(tmp_path, "reference", "fo,tt tmax=20n,50.0,kHz,schematic\n"
                                                               "rejection,ss_cold tmax=20n sample 2,62.0,dB,schematic\n"))
    assert set(found) == {("fo", "tt"), ("rejection", "ss_cold sample 2")}


def test_a_miss_counts_in_either_direction(tmp_path):
    low = {("gain", "tt"): 12.0}
    high = {("gain", "tt"): 12.03}
    assert not accuracy.compare(low, high)[0].within
    assert not accuracy.compare(high, low)[0].within
    assert accuracy.compare(high, {("gain", "tt"): 12.015})[0].within


def test_a_folder_of_runs_merges_its_values(tmp_path):
    (tmp_path / "nominal" / "spec").mkdir(parents=True)
    (tmp_path / "supply" / "spec").mkdir(parents=True)
    (tmp_path / "nominal" / "spec" / "values.csv").write_text(HEADER + "fo,tt,50.0,kHz,schematic\n")
    (tmp_path / "supply" / "spec" / "values.csv").write_text(HEADER + "rejection,tt sample 1,63.0,dB,schematic\n")
    assert accuracy.read_values(tmp_path) == {("fo", "tt"): 50.0, ("rejection", "tt sample 1"): 63.0}
    (tmp_path / "supply" / "spec" / "values.csv").write_text(HEADER + "fo,tt,50.1,kHz,schematic\n")
    with pytest.raises(measure.MeasureError, match="repeats fo at tt"):
        accuracy.read_values(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        accuracy.read_values(tmp_path)


# ------------------------------------------------------------------ command

def test_check_fails_only_on_the_named_set(tmp_path, capsys):
    reference = values(tmp_path, "reference", "fo,tt,50.0,kHz,schematic\n")
    close = values(tmp_path, "close", "fo,tt,50.01,kHz,schematic\n")
    far = values(tmp_path, "far", "fo,tt,50.1,kHz,schematic\n")
    out = tmp_path / "record.md"
    arguments = [str(reference), f"close={close}", f"far={far}", "--out", str(out)]
    assert accuracy.main(arguments + ["--check", "close"]) == 0
    assert accuracy.main(arguments + ["--check", "far"]) == 1
    assert "| fo | tt | 50 | 50.1 | +0.2000 % | 0.05 % | NO |" in out.read_text()


def test_check_of_an_unknown_set_fails(tmp_path):
    reference = values(tmp_path, "reference", "fo,tt,50.0,kHz,schematic\n")
    with pytest.raises(measure.MeasureError):
        accuracy.main([str(reference), f"close={reference}", "--check", "chosen"])


# ------------------------------------------------------------------ bad input

def test_a_row_missing_from_the_candidate_fails(tmp_path):
    reference = accuracy.read_values(values(tmp_path, "reference", REFERENCE))
    candidate = accuracy.read_values(values(tmp_path, "candidate", "fo,tt,50.0,kHz,schematic\n"))
    with pytest.raises(measure.MeasureError, match="no gain at ss_cold"):
        accuracy.compare(reference, candidate)


@pytest.mark.parametrize("text", ["", "fo,tt,fast,kHz,schematic\n", "fo,tt,nan,kHz,schematic\n",
                                  "idd,tt,222.0,uA,schematic\n"])
def test_garbled_or_empty_values_fail(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        accuracy.read_values(values(tmp_path, "bad", text))


def test_a_file_without_its_columns_or_missing_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("name,value\nfo,50\n")
    with pytest.raises(measure.MeasureError):
        accuracy.read_values(path)
    with pytest.raises(measure.MeasureError):
        accuracy.read_values(tmp_path / "none.csv")
