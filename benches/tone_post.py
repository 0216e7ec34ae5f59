#!/usr/bin/env python3
# ==============================================================================
# tone_post.py           passband gain and steady-state HD3 from the tone bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402

STEADY_CYCLES = 3          # fewest whole carrier cycles that the HD3 window holds


def steady_window(samples, mode):
    """The last whole carrier cycles of a record that lie in the steady state."""
    late = int(np.count_nonzero(samples.time >= mode.steady_s))
    count = late // mode.cycle_samples * mode.cycle_samples
    if count < STEADY_CYCLES * mode.cycle_samples:
        raise measure.MeasureError(
            f"the record holds {late} samples after {mode.steady_s * 1e6:.1f} us, "
            f"fewer than {STEADY_CYCLES} carrier cycles of steady state")
    return slice(samples.time.size - count, None)


def harmonic(samples, window, mode, ring):
    """HD3 of a least-squares fit over a window, the ring held at the whole record's."""
    fit = measure.sine_fit(samples.time[window], samples.output[window], mode.tone_hz, ring, harmonics=3)
    return measure.decibels(fit.harmonics[2] / fit.amplitude), fit


def tone_figures(samples, mode):
    """Gain and the ring from the whole record, HD3 from its steady state.

    The start-up ring is hundreds of millivolts and makes distortion of its
    own, which the fit's linear ring term does not model, so the harmonic is
    read only where that ring has decayed. The FFT over the same whole cycles
    models no ring at all and checks the fit.
    """
    whole = measure.tone_with_ring(samples.time, samples.output, mode.tone_hz, mode.ring, harmonics=3)
    source = measure.sine_fit(samples.input_time, samples.input, mode.tone_hz)
    figures = {
        "gain_db": measure.decibels(whole.amplitude / source.amplitude),
        "out_vpp": 2 * whole.amplitude,
        "out_offset_mv": 1e3 * whole.offset,
        "fit_residual_mv": 1e3 * whole.residual,
        "ring_khz": whole.ring.damped_hz / 1e3,
        "ring_q": whole.ring.quality,
        "hd3_whole_dbc": measure.decibels(whole.harmonics[2] / whole.amplitude),
    }

    # steady state
    try:
        window = steady_window(samples, mode)
    except measure.MeasureError as error:
        return figures, str(error)
    ring = (whole.ring.damped_hz, whole.ring.decay_s)
    fitted, steady = harmonic(samples, window, mode, ring)
    late, _ = harmonic(samples, slice(-2 * mode.cycle_samples, None), mode, ring)

    # The few millivolts of ring left at the window's start decay within it,
    # and in a rectangular transform of four cycles they leak into the third
    # bin as much as a -90 dBc harmonic. The Hann window keeps that leak out.
    output = samples.output[window]
    tones = measure.fft_tones(output, mode.clock_hz, mode.tone_hz, window=measure.hann(output.size))
    plain = measure.fft_tones(output, mode.clock_hz, mode.tone_hz)
    transformed = measure.decibels(tones[2] / tones[0])
    figures.update({
        "hd3_dbc": fitted,
        "hd3_fft_dbc": transformed,
        "hd3_gap_db": transformed - fitted,
        "hd3_rect_dbc": measure.decibels(plain[2] / plain[0]),
        "hd3_late_dbc": late,
        "steady_from_us": 1e6 * samples.time[window][0],
        "steady_residual_mv": 1e3 * steady.residual,
    })
    return figures, None


def main():
    mode = records.mode()
    got = records.samples(records.folder() / "tone.dat", after=mode.settle_s, mode=mode)
    figures, missing = tone_figures(got, mode)
    for name, value in figures.items():
        records.figure(name, value)

    # The carrier modes' short records judge the gain alone, so a record too
    # short for the steady state still gives its gain; hd3's row then fails
    # for want of its figure.
    if missing:
        print(f"no steady-state HD3: {missing}", file=sys.stderr)


if __name__ == "__main__":
    records.run(main)
