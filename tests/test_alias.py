# ==============================================================================
# test_alias.py          out-of-band tones folded onto the carrier
# ==============================================================================

import math

import numpy as np
import pytest

from alias_post import alias_gain
from sigzbp import measure, records

MODE = records.Mode()


def folded(frequency, gain, count=80, ring=0.2):
    time = (np.arange(count) + 10) / MODE.clock_hz
    source = 0.01 * np.sin(2 * math.pi * frequency * time + 0.4)
    damped, decay = MODE.ring
    start = 0.05 * np.exp(-time / decay) * np.cos(2 * math.pi * damped * time)
    output = gain * 0.01 * np.sin(2 * math.pi * MODE.tone_hz * time + 1.1) + ring * start
    return records.Samples(time, output, source)


@pytest.mark.parametrize("frequency", [450e3, 550e3, 950e3, 1050e3])
@pytest.mark.parametrize("gain", [4.0, 0.5])
def test_each_image_reads_its_gain_beside_the_ring(frequency, gain):
    output, source = alias_gain(folded(frequency, gain), MODE)
    assert source.amplitude == pytest.approx(0.01, rel=1e-6)
    assert measure.decibels(output.amplitude / source.amplitude) == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_a_tone_that_does_not_fold_onto_the_carrier_reads_no_input():
    _, source = alias_gain(folded(500e3 - 70e3, 4.0), MODE)
    assert source.amplitude < 1e-3


def test_a_garbled_record_fails():
    samples = folded(450e3, 4.0)
    samples.output[5] = math.nan
    with pytest.raises(measure.MeasureError):
        alias_gain(samples, MODE)
