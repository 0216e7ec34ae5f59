# ==============================================================================
# test_tone.py           steady-state HD3 beside a large start-up ring
# ==============================================================================

import math

import numpy as np
import pytest

from sigzbp import measure, records
from tone_post import tone_figures

MODE = records.Mode()


def record(ring, harmonic_dbc=-70.0, periods=150, own=3.0, phase=1.1, mode=MODE):
    """A tone bench's ADC samples: 0.4 V of tone with a known third harmonic,
    and a start-up ring from pd's release that decays with the filter's time
    constant and distorts as its own cube."""
    time = (np.arange(records.RELEASE_PERIODS + mode.start_periods, periods) + 1e-3) / mode.clock_hz
    angle = 2 * math.pi * mode.tone_hz * time
    tone = 0.4 * np.sin(angle + 0.4) + 0.4 * 10 ** (harmonic_dbc / 20) * np.sin(3 * angle + 1.0)
    damped, decay = mode.ring
    since = time - records.RELEASE_PERIODS / mode.clock_hz
    start = ring * np.exp(-since / decay) * np.cos(2 * math.pi * damped * since + phase)
    output = tone + start + own * start**3 + 0.01
    return records.Samples(time, output, 0.1 * np.sin(angle))


# ------------------------------------------------------------------ steady state

def test_hd3_is_the_known_harmonic_whatever_the_ring():
    found = [tone_figures(record(ring), MODE)[0] for ring in (0.1, 0.3, 0.5)]
    steady = [figures["hd3_dbc"] for figures in found]
    whole = [figures["hd3_whole_dbc"] for figures in found]
    assert steady == pytest.approx([-70.0] * 3, abs=0.1)
    assert max(steady) - min(steady) < 0.1
    assert max(whole) - min(whole) > 10
    assert all(figures["gain_db"] == pytest.approx(12.04, abs=0.05) for figures in found)


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.0, 2.5])
def test_the_fft_agrees_where_a_rectangular_one_reads_the_ring(phase):
    figures, missing = tone_figures(record(0.5, phase=phase), MODE)
    assert missing is None
    assert abs(figures["hd3_gap_db"]) < 0.3
    assert figures["hd3_late_dbc"] == pytest.approx(-70.0, abs=0.2)


def test_a_rectangular_fft_is_misled_by_the_ring_left():
    figures, _ = tone_figures(record(0.35, harmonic_dbc=-90.0, phase=0.0), MODE)
    assert figures["hd3_dbc"] == pytest.approx(-90.0, abs=0.3)
    assert figures["hd3_rect_dbc"] - figures["hd3_dbc"] > 5
    assert abs(figures["hd3_gap_db"]) < 1.0


def test_the_window_holds_whole_cycles_from_five_time_constants():
    figures, _ = tone_figures(record(0.3), MODE)
    assert figures["steady_from_us"] == pytest.approx(220.0, abs=0.01)
    assert MODE.steady_s == pytest.approx(10e-6 + 5 * 40.8e-6)


@pytest.mark.parametrize("clock, start", [(50e3, 25), (1e6, 5)])
def test_each_carrier_mode_scales_the_window(clock, start):
    mode = records.Mode(clock, start)
    assert mode.steady_s * clock == pytest.approx(5 + 102)
    figures, missing = tone_figures(record(0.3, mode=mode), mode)
    assert missing is None
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)


def test_a_short_record_gives_its_gain_and_no_hd3():
    figures, missing = tone_figures(record(0.3, periods=80), MODE)
    assert "gain_db" in figures and "hd3_dbc" not in figures
    assert "fewer than 3 carrier cycles" in missing


def test_a_garbled_record_fails():
    samples = record(0.3)
    samples.output[-3] = math.nan
    with pytest.raises(measure.MeasureError):
        tone_figures(samples, MODE)
