# ==============================================================================
# test_sweeps.py         spectrum, intermodulation and alias figures
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from sigzbp import measure, records, sweeps

RATE = 500e3
PERIOD = 1 / RATE


def wave(count, *tones):
    """Sum of (amplitude, Hz, phase) cosines at the clock's instants."""
    time = np.arange(count) * PERIOD
    return sum(amplitude * np.cos(2 * math.pi * frequency * time + phase) for amplitude, frequency, phase in tones)


# ------------------------------------------------------------------ spectrum figures

def test_spectrum_figures_of_known_harmonics():
    values = 0.1 + wave(1000, (0.4, 50e3, 0.2), (0.004, 100e3, 1.0), (4e-4, 150e3, 2.0), (2e-5, 200e3, 0.5), (1e-5, 250e3, 0.0))
    figures = sweeps.spectrum_figures(values, RATE, 50e3)
    assert figures.fundamental == pytest.approx(0.4, rel=1e-9)
    assert figures.harmonics[2] == pytest.approx(0.004, rel=1e-9)
    assert figures.hd3_dbc == pytest.approx(-60.0, abs=1e-6)
    assert figures.hd5_dbc == pytest.approx(20 * math.log10(1e-5 / 0.4), abs=1e-6)
    total = math.sqrt(0.004**2 + 4e-4**2 + 2e-5**2 + 1e-5**2) / 0.4
    assert figures.thd_dbc == pytest.approx(20 * math.log10(total), abs=1e-6)
    assert figures.sfdr_db == pytest.approx(40.0, abs=1e-6)


def test_sfdr_takes_the_largest_spur_whichever_comes_first():
    for below, above in ((1e-3, 1e-4), (1e-4, 1e-3)):
        values = wave(1000, (0.4, 50e3, 0.0), (4e-5, 150e3, 0.0), (below, 30e3, 0.0), (above, 220e3, 0.0))
        assert sweeps.spectrum_figures(values, RATE, 50e3).sfdr_db == pytest.approx(20 * math.log10(400), abs=1e-6)


def test_spectrum_figures_refuse_broken_cycles_and_a_missing_tone():
    with pytest.raises(measure.MeasureError):
        sweeps.spectrum_figures(wave(1003, (0.4, 50e3, 0.0), (4e-4, 150e3, 0.0)), RATE, 50e3)
    with pytest.raises(measure.MeasureError):
        sweeps.spectrum_figures(wave(1000, (0.4, 20e3, 0.0), (4e-4, 150e3, 0.0)), RATE, 50e3)


def test_spectrum_figures_refuse_a_tone_that_folds_onto_a_harmonic():
    # at 125 kHz the third harmonic folds onto the tone itself
    with pytest.raises(measure.MeasureError):
        sweeps.spectrum_figures(wave(1000, (0.4, 125e3, 0.0), (1e-3, 250e3, 0.0)), RATE, 125e3)


# ------------------------------------------------------------------ response points

def test_response_point_gives_gain_and_lag():
    time = np.arange(5000) * PERIOD
    source = 0.01 * np.sin(2 * math.pi * 1e3 * time)
    result = 0.02 * np.sin(2 * math.pi * 1e3 * time - math.radians(30))
    gain, phase = sweeps.response_point(source, result, RATE, 1e3)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert phase == pytest.approx(-30.0, abs=1e-9)
    gain, phase = sweeps.response_point(result, source, RATE, 1e3)
    assert gain == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert phase == pytest.approx(30.0, abs=1e-9)


def test_response_point_refuses_nyquist_and_unequal_records():
    values = wave(100, (0.1, 250e3, 0.0))
    with pytest.raises(measure.MeasureError):
        sweeps.response_point(values, values, RATE, 250e3)
    values = wave(100, (0.1, 50e3, 0.0))
    with pytest.raises(measure.MeasureError):
        sweeps.response_point(values, values[:90], RATE, 50e3)


def test_response_grid_sits_on_bins_below_nyquist():
    grid = sweeps.response_grid()
    step = RATE / sweeps.RESPONSE_PERIODS
    assert 55 <= grid.size <= 65
    assert np.allclose(grid / step, np.round(grid / step))
    assert grid[0] == pytest.approx(1e3) and grid[-1] == pytest.approx(RATE / 2 - step)
    assert np.any(np.isclose(grid, 50e3)) and np.all(np.diff(grid) > 0)


# ------------------------------------------------------------------ intermodulation

def two_tone(below, above):
    return wave(8000, (0.2, 45e3, 0.1), (0.1, 55e3, 0.7), (below, 35e3, 0.4), (above, 65e3, 1.3))


def test_intermodulation_refers_each_product_to_its_own_tone():
    products = sweeps.intermodulation(two_tone(2e-4, 1e-5), RATE, 45e3, 55e3)
    assert products.low_dbc == pytest.approx(-60.0, abs=1e-6)
    assert products.high_dbc == pytest.approx(-80.0, abs=1e-6)
    assert products.worst_dbc == pytest.approx(-60.0, abs=1e-6)


def test_intermodulation_worst_is_the_larger_in_either_order():
    products = sweeps.intermodulation(two_tone(1e-5, 1e-4), RATE, 45e3, 55e3)
    assert products.low_dbc == pytest.approx(20 * math.log10(1e-5 / 0.2), abs=1e-6)
    assert products.high_dbc == pytest.approx(-60.0, abs=1e-6)
    assert products.worst_dbc == pytest.approx(-60.0, abs=1e-6)


def test_intermodulation_refuses_swapped_tones_and_broken_cycles():
    with pytest.raises(measure.MeasureError):
        sweeps.intermodulation(two_tone(1e-4, 1e-4), RATE, 55e3, 45e3)
    with pytest.raises(measure.MeasureError):
        sweeps.intermodulation(two_tone(1e-4, 1e-4)[:7990], RATE, 45e3, 55e3)


# ------------------------------------------------------------------ alias

def test_alias_db_against_its_reference():
    values = wave(1000, (0.2, 50e3, 0.5), (0.05, 100e3, 0.0))
    assert sweeps.alias_db(values, RATE, 50e3, 0.4) == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert sweeps.alias_db(values, RATE, 50e3, 0.1) == pytest.approx(20 * math.log10(2), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        sweeps.alias_db(values, RATE, 20.1e3, 0.4)
    values[3] = math.inf
    with pytest.raises(measure.MeasureError):
        sweeps.alias_db(values, RATE, 50e3, 0.4)


# ------------------------------------------------------------------ tone bench timing

def test_bench_instants_follow_tone_sp():
    body = (Path(__file__).resolve().parents[1] / "benches" / "tone.inc").read_text()
    periods = re.search(r"^\.param .*\bperiods=(\d+)\b", body, flags=re.M)
    assert "tstop={periods/fs}" in body and "fs=" not in (Path(__file__).resolve().parents[1] / "benches" / "tone.sp").read_text()
    assert periods and float(periods[1]) / RATE == pytest.approx(sweeps.BENCH_STOP_S)
    periods = int((sweeps.BENCH_STOP_S - records.HOLD_S - sweeps.BENCH_FIRST_END_S) * RATE) + 1
    time = sweeps.BENCH_FIRST_END_S + sweeps.SMP_DELAY_S + np.arange(periods) * PERIOD
    kept = time[time > records.SETTLE_S]
    assert kept.size == 140
    assert kept[0] == pytest.approx(20.003e-6) and kept[-1] + records.HOLD_S < sweeps.BENCH_STOP_S


# ------------------------------------------------------------------ transistor values

HEADER = "row,where,value,unit,netlist\n"


def test_transistor_tone_takes_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain,tt,11.98,dB,schematic\nhd3,ss_cold,-73.4,dBc,schematic\n"
                    "gain,ss_cold,12.01,dB,schematic\nhd3,tt,-80.4,dBc,schematic\n")
    assert sweeps.transistor_tone(path, "tt") == (11.98, -80.4)
    assert sweeps.transistor_tone(path, "ss_cold") == (12.01, -73.4)


@pytest.mark.parametrize("body", [
    "gain,tt,11.98,dB,schematic\n",
    "gain,tt,11.98,dB,schematic\nhd3,tt,-80.4,dBc,schematic\nhd3,tt,-80.1,dBc,schematic\n",
    "gain,tt,11.98,dB,schematic\nhd3,tt,low,dBc,schematic\n",
    "gain,tt,nan,dB,schematic\nhd3,tt,-80.4,dBc,schematic\n",
    "gain,ss_cold,11.98,dB,schematic\nhd3,ss_cold,-80.4,dBc,schematic\n",
])
def test_transistor_tone_refuses_missing_doubled_and_garbled_rows(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(sweeps.SweepError):
        sweeps.transistor_tone(path, "tt")


def test_transistor_tone_refuses_a_missing_file_and_a_bad_header(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.transistor_tone(tmp_path / "none.csv", "tt")
    path = tmp_path / "values.csv"
    path.write_text("gain tt 11.98\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.transistor_tone(path, "tt")


# ------------------------------------------------------------------ command line

def test_sweeps_exit_non_zero_on_missing_and_garbled_parameters(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        sweeps.main([str(tmp_path / "parameters.txt"), str(tmp_path / "out")])
    assert stop.value.code == 1
    garbled = tmp_path / "tt" / "parameters.txt"
    garbled.parent.mkdir()
    garbled.write_text("C1 1e-11\nC2 ten\n")
    with pytest.raises(SystemExit) as stop:
        sweeps.main([str(garbled), str(tmp_path / "out")])
    assert stop.value.code == 1
    assert capsys.readouterr().err.count("sweeps failed") == 2
    assert not (tmp_path / "out" / "summary.txt").exists()
