# ==============================================================================
# test_measure.py        measurement code on records with known answers
# ==============================================================================

import math

import numpy as np
import pytest

from sigzbp import measure, records
from supply_post import rejection

RATE = 500e3
PERIOD = 1 / RATE


def ring(natural, quality, count=100, offset=0.0, phase=0.3):
    decay = quality / (math.pi * natural)
    damped = natural * math.sqrt(1 - 1 / (4 * quality**2))
    time = np.arange(count) * PERIOD
    return time, 0.3 * np.exp(-time / decay) * np.cos(2 * math.pi * damped * time + phase) + offset


# ------------------------------------------------------------------ ring-down

@pytest.mark.parametrize("natural, quality", [(50.02e3, 6.41), (48.0e3, 5.2), (25.0e3, 6.41), (50.02e3, 12.8)])
def test_ringdown_recovers_frequency_and_q(natural, quality):
    _, values = ring(natural, quality, offset=0.02)
    fitted = measure.ringdown(values, RATE)
    assert fitted.natural_hz == pytest.approx(natural, rel=1e-4)
    assert fitted.quality == pytest.approx(quality, rel=1e-3)


def test_ringdown_refuses_flat_growing_and_garbled_records():
    with pytest.raises(measure.MeasureError):
        measure.ringdown(np.zeros(100), RATE)
    time = np.arange(100) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.ringdown(np.exp(time / 40e-6) * np.cos(2 * math.pi * 50e3 * time), RATE)
    _, values = ring(50e3, 6)
    values[10] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.ringdown(values, RATE)
    with pytest.raises(measure.MeasureError):
        measure.ringdown(values[:5], RATE)


# ------------------------------------------------------------------ sine fit with the ring (DR5)

def tone_and_ring(start, count, amplitude=0.4, ring_amplitude=0.3, harmonic3=0.0):
    time = start + np.arange(count) * PERIOD
    tone = amplitude * np.sin(2 * math.pi * 50e3 * time + 0.4) + harmonic3 * np.sin(3 * 2 * math.pi * 50e3 * time)
    settle = ring_amplitude * np.exp(-time / 40.8e-6) * np.cos(2 * math.pi * 49.87e3 * time + 1.1)
    return time, tone + settle + 0.01


def test_sine_fit_with_ring_holds_the_gain_when_the_window_moves():
    gains = []
    for start in (20e-6, 70e-6):
        time, values = tone_and_ring(start, 150)
        fit = measure.tone_with_ring(time, values, 50e3, (49.87e3, 40.8e-6))
        gains.append(20 * math.log10(fit.amplitude / 0.4))
    assert abs(gains[0]) < 0.01
    assert abs(gains[0] - gains[1]) < 0.05


def test_sine_fit_without_the_ring_is_misled_by_it():
    time, values = tone_and_ring(20e-6, 150)
    plain = measure.sine_fit(time, values, 50e3)
    assert abs(20 * math.log10(plain.amplitude / 0.4)) > 0.05


def test_sine_fit_reads_amplitude_offset_and_third_harmonic():
    time, values = tone_and_ring(0.0, 200, amplitude=0.2, ring_amplitude=0.0, harmonic3=0.2e-3)
    fit = measure.sine_fit(time, values, 50e3, harmonics=3)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-9)
    assert fit.offset == pytest.approx(0.01, abs=1e-9)
    assert 20 * math.log10(fit.harmonics[2] / fit.amplitude) == pytest.approx(-60.0, abs=1e-6)


def test_sine_fit_refuses_bad_records():
    time, values = tone_and_ring(0.0, 100)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(time[:50], values, 50e3)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(time, values, 0.0)
    values[3] = math.inf
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(time, values, 50e3)


# ------------------------------------------------------------------ free ring

def off_ideal(damped, quality, start=20e-6, count=150, harmonic3_dbc=-80.0, ring_amplitude=0.3):
    decay = math.sqrt(quality**2 - 0.25) / (math.pi * damped)
    time = start + np.arange(count) * PERIOD
    angle = 2 * math.pi * 50e3 * time
    tone = 0.4 * np.sin(angle + 0.4) + 0.4 * 10 ** (harmonic3_dbc / 20) * np.sin(3 * angle + 1.0)
    settle = ring_amplitude * np.exp(-(time - 10e-6) / decay) * np.cos(2 * math.pi * damped * time + 1.1)
    return time, tone + settle + 0.01


def third(fit):
    return 20 * math.log10(fit.harmonics[2] / fit.amplitude)


def test_free_ring_reads_gain_and_hd3_beside_an_off_ideal_ring():
    time, values = off_ideal(49.5e3, 7.0)
    fit = measure.tone_with_ring(time, values, 50e3, records.RING, harmonics=3)
    assert 20 * math.log10(fit.amplitude / 0.4) == pytest.approx(0.0, abs=0.01)
    assert third(fit) == pytest.approx(-80.0, abs=1.0)
    assert fit.ring.damped_hz == pytest.approx(49.5e3, rel=1e-4)
    assert fit.ring.quality == pytest.approx(7.0, rel=1e-3)


@pytest.mark.parametrize("damped, quality", [(49.5e3, 7.0), (49.82e3, 6.54), (52e3, 5.0), (47e3, 9.0)])
def test_free_ring_beats_the_fixed_ring(damped, quality):
    time, values = off_ideal(damped, quality)
    fixed = measure.sine_fit(time, values, 50e3, records.RING, harmonics=3)
    free = measure.tone_with_ring(time, values, 50e3, records.RING, harmonics=3)
    assert abs(third(fixed) + 80) > 2.0
    assert abs(third(free) + 80) < 0.1
    assert free.residual < fixed.residual / 100


def test_free_ring_holds_gain_and_hd3_when_the_window_moves():
    fits = [measure.tone_with_ring(*off_ideal(49.5e3, 7.0, start), 50e3, records.RING, harmonics=3) for start in (20e-6, 70e-6)]
    assert fits[0].amplitude == pytest.approx(fits[1].amplitude, rel=1e-4)
    assert third(fits[0]) == pytest.approx(third(fits[1]), abs=0.1)


def test_free_ring_reads_a_tone_in_noise_without_a_ring():
    time = 20e-6 + np.arange(150) * PERIOD
    noise = 1e-4 * np.random.default_rng(7).standard_normal(time.size)
    fit = measure.tone_with_ring(time, 0.4 * np.sin(2 * math.pi * 50e3 * time) + noise, 50e3, records.RING)
    assert fit.amplitude == pytest.approx(0.4, abs=5e-5)
    assert fit.residual == pytest.approx(1e-4, rel=0.2)


def test_free_ring_refuses_short_and_garbled_records():
    time, values = off_ideal(49.5e3, 7.0)
    assert measure.tone_with_ring(time[:45], values[:45], 50e3, records.RING).amplitude == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone_with_ring(time[:40], values[:40], 50e3, records.RING)
    with pytest.raises(measure.MeasureError):
        measure.tone_with_ring(time, values[:-1], 50e3, records.RING)
    with pytest.raises(measure.MeasureError):
        measure.tone_with_ring([], [], 50e3, records.RING)
    values[60] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_with_ring(time, values, 50e3, records.RING)


@pytest.mark.parametrize("growth_s", [math.inf, 200e-6])
def test_free_ring_refuses_a_ring_that_does_not_decay(growth_s):
    time, values = off_ideal(49.5e3, 7.0, ring_amplitude=0.0)
    values += 0.01 * np.exp((time - time[0]) / growth_s) * np.cos(2 * math.pi * 49.5e3 * time)
    with pytest.raises(measure.MeasureError):
        measure.tone_with_ring(time, values, 50e3, records.RING, harmonics=3)


@pytest.mark.parametrize("outside, inside", [((43e3, 7.0), (45.5e3, 7.0)), ((57e3, 7.0), (54.5e3, 7.0)),
                                             ((49.5e3, 2.0), (49.5e3, 3.2)), ((49.5e3, 16.0), (49.5e3, 11.5))])
def test_free_ring_refuses_a_ring_beyond_its_limits(outside, inside):
    with pytest.raises(measure.MeasureError):
        measure.tone_with_ring(*off_ideal(*outside, ring_amplitude=0.05), 50e3, records.RING, harmonics=3)
    fit = measure.tone_with_ring(*off_ideal(*inside, ring_amplitude=0.05), 50e3, records.RING, harmonics=3)
    assert third(fit) == pytest.approx(-80.0, abs=0.1)


def test_free_ring_refuses_a_search_that_does_not_converge(monkeypatch):
    descend = measure._descend
    monkeypatch.setattr(measure, "_descend", lambda *args: descend(*args)[:2] + (False,))
    with pytest.raises(measure.MeasureError):
        measure.tone_with_ring(*off_ideal(49.5e3, 7.0), 50e3, records.RING)


# ------------------------------------------------------------------ FFT tones

def test_fft_tones_of_a_coherent_record():
    time = np.arange(200) * PERIOD
    values = 0.5 * np.cos(2 * math.pi * 50e3 * time) + 0.005 * np.cos(2 * math.pi * 100e3 * time) + 0.0005 * np.sin(2 * math.pi * 150e3 * time)
    first, second, third = measure.fft_tones(values, RATE, 50e3)
    assert (first, second, third) == pytest.approx((0.5, 0.005, 0.0005), rel=1e-9)


def test_fft_tones_read_a_harmonic_on_nyquist_at_its_amplitude():
    time = np.arange(100) * PERIOD
    values = np.sin(2 * math.pi * 50e3 * time) + 0.001 * np.cos(2 * math.pi * 250e3 * time)
    assert measure.fft_tones(values, RATE, 50e3, harmonics=5)[4] == pytest.approx(0.001, rel=1e-9)


def test_fft_tones_refuse_a_record_of_broken_cycles():
    with pytest.raises(measure.MeasureError):
        measure.fft_tones(np.ones(203), RATE, 50e3)


def test_amplitudes_scale_dc_nyquist_and_inner_bins_alike():
    time = np.arange(100) * PERIOD
    values = 0.25 + 0.5 * np.cos(2 * math.pi * 50e3 * time + 0.3) + 0.02 * np.cos(2 * math.pi * 250e3 * time)
    found = measure.amplitudes(values)
    assert found[0] == pytest.approx(0.25, rel=1e-12)
    assert found[10] == pytest.approx(0.5, rel=1e-12)
    assert found[50] == pytest.approx(0.02, rel=1e-12)


def test_amplitudes_refuse_short_and_garbled_records():
    with pytest.raises(measure.MeasureError):
        measure.amplitudes(np.ones(8))
    values = 0.5 * np.cos(2 * math.pi * 50e3 * np.arange(100) * PERIOD)
    values[7] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.amplitudes(values)


# ------------------------------------------------------------------ records

def test_falling_edges_take_falls_only():
    time = np.linspace(0, 10e-6, 10001)
    clock = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    edges = measure.falling_edges(time, clock, 0.9)
    assert edges == pytest.approx([1e-6, 3e-6, 5e-6, 7e-6, 9e-6], abs=2e-9)


def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.dat", ["smp"])
    path = tmp_path / "record.dat"
    path.write_text("time smp adcd\n0 1 2\n1e-9 1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["smp", "adcd"])
    path.write_text("time smp\n0 1\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["smp", "adcd"])
    path.write_text("time smp\n0 1\n1e-9 1 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["smp"])


def test_samples_read_the_held_value_after_each_fall(tmp_path):
    time = np.arange(0, 40e-6, 5e-9)
    smp = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    adcd = np.floor(time / 2e-6)
    path = tmp_path / "record.dat"
    np.savetxt(path, np.column_stack([time, smp, adcd]), header="time smp adcd", comments="")
    got = records.samples(path, after=0.0, vdd=1.8, input_name=None)
    assert got.output[:3] == pytest.approx([0, 1, 2])


def test_input_is_read_clear_of_the_switches_kick(tmp_path):
    time = np.arange(0, 400e-6, 5e-9)
    smp = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    since = (time - 1e-6) % 2e-6
    tone = 0.1 * np.sin(2 * math.pi * 50e3 * time)
    ind = np.where(since < 30e-9, 0.75 * tone, tone)
    path = tmp_path / "record.dat"
    np.savetxt(path, np.column_stack([time, smp, ind, ind]), header="time smp adcd ind", comments="")
    got = records.samples(path, after=20e-6, vdd=1.8)
    assert got.input_time == pytest.approx(got.time - 0.5e-6)
    fit = measure.sine_fit(got.input_time, got.input, 50e3)
    assert fit.amplitude == pytest.approx(0.1, rel=1e-3)


def test_samples_take_the_clock_line_through_scattered_edges(tmp_path):
    steps = np.random.default_rng(7).uniform(4e-9, 20e-9, 30000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 300e-6]
    phase = time % 2e-6
    smp = 1.8 * np.clip(np.minimum(phase, 1e-6 - phase + 1e-9) / 1e-9, 0, 1)
    path = tmp_path / "record.dat"
    np.savetxt(path, np.column_stack([time, smp, np.zeros_like(time)]), header="time smp adcd", comments="")
    found = measure.falling_edges(time, smp, 0.9)
    assert np.std(np.diff(found[found > 20e-6])) > 1e-9
    got = records.samples(path, after=20e-6, vdd=1.8, input_name=None)
    spacing = np.diff(got.time)
    assert np.ptp(spacing) < 1e-15
    assert spacing[0] == pytest.approx(2e-6, rel=1e-4)


def test_samples_refuse_a_clock_that_skips_an_edge(tmp_path):
    time = np.arange(0, 100e-6, 5e-9)
    smp = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    smp[(time > 41e-6) & (time < 43e-6)] = 0.0
    path = tmp_path / "record.dat"
    np.savetxt(path, np.column_stack([time, smp, np.zeros_like(time)]), header="time smp adcd", comments="")
    with pytest.raises(measure.MeasureError, match="edge"):
        records.samples(path, after=0.0, vdd=1.8, input_name=None)


def test_decibels_refuse_zero_and_negative():
    assert measure.decibels(10.0) == pytest.approx(20.0)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(measure.MeasureError):
            measure.decibels(bad)


# ------------------------------------------------------------------ supply rejection (DR6)

def supply_runs(leak):
    time = 20e-6 + np.arange(160) * PERIOD
    signal = 0.04 * np.sin(2 * math.pi * 50e3 * time)
    supply = leak * np.sin(2 * math.pi * 50e3 * time + 0.7)
    source = 0.01 * np.sin(2 * math.pi * 50e3 * time)
    plus = records.Samples(time, signal + supply, source)
    minus = records.Samples(time, signal - supply, source)
    return plus, minus


def test_rejection_of_a_known_leak():
    plus, minus = supply_runs(4.0 / 100 * 0.02)
    figures = rejection(plus, minus)
    assert figures["signal_gain_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_rejection_swapped_runs_read_the_same():
    plus, minus = supply_runs(1e-4)
    assert rejection(plus, minus)["rejection_db"] == pytest.approx(rejection(minus, plus)["rejection_db"], abs=1e-9)


@pytest.mark.parametrize("leak", [0.0, 1e-12])
def test_rejection_stays_finite_for_no_leak(leak):
    figures = rejection(*supply_runs(leak))
    assert math.isfinite(figures["rejection_db"])
    assert figures["rejection_db"] > 100


def test_rejection_beside_an_off_ideal_ring():
    plus, minus = supply_runs(4.0 / 100 * 0.02)
    decay = math.sqrt(7.0**2 - 0.25) / (math.pi * 49.5e3)
    settle = np.exp(-(plus.time - 10e-6) / decay) * np.cos(2 * math.pi * 49.5e3 * plus.time)
    plus.output += 5e-3 * settle + 1e-3 * settle
    minus.output += 5e-3 * settle - 1e-3 * settle
    figures = rejection(plus, minus)
    assert figures["signal_gain_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_rejection_holds_the_leak_ring_at_the_filter_ring():
    # The filter rings at 49.5 kHz with Q 7 in both records. The supply record
    # also drifts by 40 uV with a 100 us time constant, which a free ring takes
    # up, reading the 40 uV leak 4% high.
    plus, minus = supply_runs(40e-6)
    decay = math.sqrt(7.0**2 - 0.25) / (math.pi * 49.5e3)
    settle = np.exp(-(plus.time - 10e-6) / decay) * np.cos(2 * math.pi * 49.5e3 * plus.time)
    drift = 40e-6 * np.exp(-(plus.time - 20e-6) / 100e-6)
    plus.output += 5e-3 * settle + 50e-6 * settle + drift
    minus.output += 5e-3 * settle - 50e-6 * settle - drift
    figures = rejection(plus, minus)
    assert figures["leak_uv"] == pytest.approx(40.0, rel=0.015)


def test_rejection_floors_a_leak_below_the_residual():
    plus, minus = supply_runs(1e-6)
    noise = 20e-6 * np.random.default_rng(3).standard_normal(plus.time.size)
    plus.output += noise
    minus.output -= noise
    figures = rejection(plus, minus)
    signal = (plus.output + minus.output) / 2
    ring = measure.tone_with_ring(plus.time, signal, 50e3, records.RING).ring
    supply = noise + 1e-6 * np.sin(2 * math.pi * 50e3 * plus.time + 0.7)
    residual = measure.sine_fit(plus.time, supply, 50e3, ring=(ring.damped_hz, ring.decay_s)).residual
    assert figures["leak_uv"] == pytest.approx(1e6 * residual, rel=1e-9)
    assert 15 < figures["leak_uv"] < 21


def test_rejection_refuses_runs_that_start_apart():
    plus, minus = supply_runs(1e-4)
    minus.time = minus.time + PERIOD
    with pytest.raises(measure.MeasureError):
        rejection(plus, minus)


# ------------------------------------------------------------------ carrier modes (RV5)

def impulse_response(clock, count):
    """Ideal biquad's impulse response, y[n] = -b1 y[n-1] - b0 y[n-2], read at the clock."""
    from sigzbp import design

    target = design.ideal()
    values = np.zeros(count)
    values[0], values[1] = 1.0, -target.b1
    for index in range(2, count):
        values[index] = -target.b1 * values[index - 1] - target.b0 * values[index - 2]
    return values


@pytest.mark.parametrize("clock, natural, decay", [(50e3, 5.002e3, 408e-6), (500e3, 50.02e3, 40.8e-6), (1e6, 100.04e3, 20.4e-6)])
def test_ringdown_of_the_ideal_filter_scales_with_the_clock(clock, natural, decay):
    fitted = measure.ringdown(impulse_response(clock, 60), clock)
    assert fitted.natural_hz == pytest.approx(natural, rel=2e-4)
    assert fitted.quality == pytest.approx(6.41, abs=0.005)
    assert fitted.decay_s == pytest.approx(decay, rel=2e-3)


def test_a_mode_scales_frequencies_with_the_clock_and_times_with_its_period():
    low, high = records.Mode(50e3, 25), records.Mode(1e6)
    assert low.tone_hz == pytest.approx(5e3) and high.tone_hz == pytest.approx(100e3)
    assert low.ring == pytest.approx((4.987e3, 408e-6)) and high.ring == pytest.approx((99.74e3, 20.4e-6))
    assert low.hold_s == pytest.approx(5e-6) and high.hold_s == pytest.approx(0.25e-6)
    assert low.settle_s == pytest.approx(30 / 50e3) and high.settle_s == pytest.approx(10 / 1e6)
    assert records.mode(["--clock", "50e3", "--start", "25"]) == low
    assert records.mode([]) == records.Mode()
    with pytest.raises(measure.MeasureError):
        records.mode(["--clock", "-1"])
    with pytest.raises(SystemExit):
        records.mode(["--clock", "fast"])


def test_a_record_at_another_clock_than_its_mode_fails(tmp_path):
    time = np.arange(0, 200e-6, 50e-9)
    smp = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    path = tmp_path / "tone.dat"
    path.write_text("time smp adcd\n" + "\n".join(f"{t:.9e} {s:.3f} 0.1" for t, s in zip(time, smp)) + "\n")
    assert records.samples(path, after=0.0, vdd=1.8, input_name=None).time.size > 16
    with pytest.raises(measure.MeasureError, match="clocked at 500 kHz"):
        records.samples(path, after=0.0, vdd=1.8, input_name=None, mode=records.Mode(1e6))


# ------------------------------------------------------------------ Hann window

def test_hann_reads_a_coherent_tone_and_its_harmonic_at_their_amplitudes():
    angle = 2 * math.pi * 50e3 * np.arange(40) / RATE
    values = 0.4 * np.sin(angle + 0.3) + 1e-4 * np.sin(3 * angle + 1.0) + 0.02
    first, _, third = measure.fft_tones(values, RATE, 50e3, window=measure.hann(40))
    assert first == pytest.approx(0.4, rel=1e-9)
    assert third == pytest.approx(1e-4, rel=1e-6)


def test_hann_keeps_a_decaying_ring_out_of_the_third_bin():
    _, values = ring(50.02e3, 6.41, count=40, phase=0.0)
    plain = measure.fft_tones(values, RATE, 50e3)[2]
    windowed = measure.fft_tones(values, RATE, 50e3, window=measure.hann(40))[2]
    assert plain > 0.005
    assert windowed < plain / 20


def test_hann_refuses_a_single_cycle_and_a_window_of_another_length():
    with pytest.raises(measure.MeasureError, match="two cycles"):
        measure.fft_tones(np.sin(2 * math.pi * np.arange(20) / 20), RATE, 25e3, window=measure.hann(20))
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.amplitudes(np.ones(40), np.ones(39))
