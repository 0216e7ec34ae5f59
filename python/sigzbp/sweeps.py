# ==============================================================================
# sweeps.py              long model sweeps at one corner
# ==============================================================================

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, records

RATE_HZ = records.RATE_HZ
TONE_HZ = records.TONE_HZ

# The ring decays in about 20 periods, so 1000 periods leave nothing of it
# that a -150 dBc harmonic would notice.
SETTLE_PERIODS = 1000

RESPONSE_HZ = (1e3, 250e3)
RESPONSE_POINTS = 60
RESPONSE_PERIODS = 5000       # 100 Hz bins, ten cycles at 1 kHz
RESPONSE_VPP = 0.02

HD3_VPP = np.geomspace(0.02, 0.4, 10)
HD3_PERIODS = 1000            # 100 cycles

# The fifth harmonic of 50 kHz folds onto Nyquist, where the samples hold
# only its part in phase with the clock, so hd5_dbc is a lower bound.
SPECTRUM_VPP = 0.2
SPECTRUM_PERIODS = 8000       # 800 cycles
SPECTRUM_ORDERS = 5

TWO_TONE_HZ = (45e3, 55e3)
TWO_TONE_VPP = 0.1            # each tone
TWO_TONE_PERIODS = 8000       # 62.5 Hz bins hold both tones and 35 and 65 kHz

ALIAS_HZ = 450e3
ALIAS_VPP = 0.2
ALIAS_PERIODS = 1000

# tone.sp timing: pd falls at 10 us and clk falls, ending phase 1, at 2 us
# plus whole periods. smp follows clk by a few ns, and the edges are placed
# there so that the 20 us sample is kept by the same strict comparison.
BENCH_VPP = 0.2
BENCH_STOP_S = 300e-6
BENCH_FIRST_END_S = 12e-6
SMP_DELAY_S = 3e-9


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------ spectrum figures

@dataclass
class Spectrum:
    fundamental: float
    harmonics: dict
    hd3_dbc: float
    hd5_dbc: float
    thd_dbc: float
    sfdr_db: float


def bin_amplitude(values, rate, frequency):
    values = np.asarray(values, dtype=float)
    index = measure.folded(values.size, measure.coherent_cycles(values.size, rate, frequency))
    return float(measure.amplitudes(values)[index])


def spectrum_figures(values, rate, frequency, orders=SPECTRUM_ORDERS):
    """Harmonics, THD and SFDR of a coherent tone record.

    A harmonic lands on the bin it folds to, so one that folds onto the tone
    or onto DC can't be read and is left out, and two that fold onto the same
    bin are counted once, under the lower order.
    """
    values = np.asarray(values, dtype=float)
    found = measure.amplitudes(values)
    cycles = measure.coherent_cycles(values.size, rate, frequency)
    tone = measure.folded(values.size, cycles)
    if tone == 0 or 2 * tone == values.size:
        raise measure.MeasureError(f"a tone at {frequency / 1e3:g} kHz falls on DC or Nyquist")
    fundamental = float(found[tone])
    if fundamental < found[1:].max():
        raise measure.MeasureError(f"{frequency / 1e3:g} kHz is not the largest line of the record")

    harmonics, taken = {}, {0, tone}
    for order in range(2, orders + 1):
        index = measure.folded(values.size, order * cycles)
        if index not in taken:
            harmonics[order] = float(found[index])
            taken.add(index)
    for order in (3, 5):
        if order not in harmonics:
            raise measure.MeasureError(f"harmonic {order} folds onto a bin already read")

    spurs = np.delete(found, [0, tone])
    return Spectrum(
        fundamental=fundamental,
        harmonics=harmonics,
        hd3_dbc=measure.decibels(harmonics[3] / fundamental),
        hd5_dbc=measure.decibels(harmonics[5] / fundamental),
        thd_dbc=measure.decibels(math.sqrt(sum(value**2 for value in harmonics.values())) / fundamental),
        sfdr_db=measure.decibels(fundamental / float(spurs.max())),
    )


def _record(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a record needs at least 16 finite samples")
    return values


def response_point(inputs, outputs, rate, frequency):
    """Gain in dB and phase in degrees, output against input, at one coherent frequency."""
    inputs, outputs = _record(inputs), _record(outputs)
    if inputs.shape != outputs.shape:
        raise measure.MeasureError("input and output records differ in length")
    index = measure.folded(inputs.size, measure.coherent_cycles(inputs.size, rate, frequency))
    if index == 0 or 2 * index == inputs.size:
        raise measure.MeasureError(f"{frequency / 1e3:g} kHz falls on DC or Nyquist")
    source, result = np.fft.rfft(inputs)[index], np.fft.rfft(outputs)[index]
    if abs(source) == 0:
        raise measure.MeasureError(f"the input holds nothing at {frequency / 1e3:g} kHz")
    ratio = result / source
    return measure.decibels(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


@dataclass
class Intermodulation:
    low_dbc: float     # 2 f1 - f2 against f1
    high_dbc: float    # 2 f2 - f1 against f2
    worst_dbc: float


def intermodulation(values, rate, low_hz, high_hz):
    """Third-order products of two coherent tones, each against the tone next to it."""
    if not 0 < low_hz < high_hz:
        raise measure.MeasureError("give the lower tone first, both positive")
    lower, upper = bin_amplitude(values, rate, low_hz), bin_amplitude(values, rate, high_hz)
    below = bin_amplitude(values, rate, 2 * low_hz - high_hz)
    above = bin_amplitude(values, rate, 2 * high_hz - low_hz)
    low, high = measure.decibels(below / lower), measure.decibels(above / upper)
    return Intermodulation(low, high, max(low, high))


def alias_db(values, rate, frequency, reference):
    """Amplitude at frequency, in dB of a reference amplitude."""
    return measure.decibels(bin_amplitude(values, rate, frequency) / reference)


# ------------------------------------------------------------------ transistor tone

def transistor_tone(path, corner):
    """Tone bench gain_db and hd3_dbc at one corner, from a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no values file {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise SweepError(f"{path} has no row, where and value columns")
        found = {"gain": [], "hd3": []}
        for line in reader:
            if line["row"] in found and line["where"] == corner:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise SweepError(f"{path}: {line['row']} at {corner} is {line['value']!r}") from None
                if not math.isfinite(value):
                    raise SweepError(f"{path}: {line['row']} at {corner} is {line['value']}")
                found[line["row"]].append(value)
    for row, values in found.items():
        if len(values) != 1:
            raise SweepError(f"{path} holds {len(values)} {row} rows at {corner}")
    return found["gain"][0], found["hd3"][0]


# ------------------------------------------------------------------ stimuli

def sine(vpp, *frequencies):
    """Tones of vpp each, differential, in phase at t = 0."""
    return lambda time: sum(vpp / 2 * np.sin(2 * math.pi * frequency * time) for frequency in frequencies)


def response_grid():
    """Log-spaced frequencies on the response record's bins, with 50 kHz among them.

    Nyquist itself can't be read from samples at the clock rate, so the top
    point sits one bin below it.
    """
    step = RATE_HZ / RESPONSE_PERIODS
    wanted = np.geomspace(*RESPONSE_HZ, RESPONSE_POINTS)
    bins = np.unique(np.append(np.round(wanted / step), round(TONE_HZ / step)))
    bins = np.clip(bins, 1, RESPONSE_PERIODS // 2 - 1)
    return np.unique(bins) * step


class Runs:
    """The model of one corner, each run discarding its settling stretch."""

    def __init__(self, parameters, folder):
        self.model = model.Model(parameters, folder)

    def steady(self, signal, periods, name):
        phase2, phase1 = model.drive(signal, SETTLE_PERIODS + periods)
        _, output = self.model.run(phase2, phase1, name)
        return phase1[SETTLE_PERIODS:], output[SETTLE_PERIODS:]

    def bench(self, name):
        """As tone.sp: the tone from t = 0, the model released with pd, read as tone_post.py reads."""
        periods = int((BENCH_STOP_S - records.HOLD_S - BENCH_FIRST_END_S) * RATE_HZ) + 1
        first = BENCH_FIRST_END_S + SMP_DELAY_S
        phase2, phase1 = model.drive(sine(BENCH_VPP, TONE_HZ), periods, first_s=first)
        _, output = self.model.run(phase2, phase1, name)
        time = first + np.arange(periods) / RATE_HZ
        kept = time > records.SETTLE_S
        fitted = measure.tone_with_ring(time[kept], output[kept], TONE_HZ, records.RING, harmonics=3)
        source = measure.sine_fit(time[kept], phase1[kept], TONE_HZ)
        return measure.decibels(fitted.amplitude / source.amplitude), measure.decibels(fitted.harmonics[2] / fitted.amplitude)


# ------------------------------------------------------------------ files

def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def number(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------ sweeps

def sweep(parameters, folder, corner, tone_values=None):
    """Every record of one corner into folder; the summary as (name, text) pairs."""
    runs = Runs(parameters, folder / "model")
    summary = [("corner", corner)]

    # frequency response
    rows, at_tone = [], None
    for frequency in response_grid():
        inputs, outputs = runs.steady(sine(RESPONSE_VPP, frequency), RESPONSE_PERIODS, "response")
        gain, phase = response_point(inputs, outputs, RATE_HZ, frequency)
        rows.append((f"{frequency:.10g}", number(gain), number(phase)))
        if math.isclose(frequency, TONE_HZ):
            at_tone = gain, phase
    if at_tone is None:
        raise SweepError("the response grid misses 50 kHz")
    write_csv(folder / "response.csv", ["frequency_hz", "gain_db", "phase_deg"], rows)
    summary += [("response_points", str(len(rows))), ("gain_50k_db", number(at_tone[0])), ("phase_50k_deg", number(at_tone[1]))]

    # HD3 against amplitude
    rows = []
    for vpp in HD3_VPP:
        _, outputs = runs.steady(sine(vpp, TONE_HZ), HD3_PERIODS, "hd3")
        figures = spectrum_figures(outputs, RATE_HZ, TONE_HZ)
        rows.append((number(1e3 * vpp), number(2e3 * figures.fundamental), number(figures.hd3_dbc)))
    write_csv(folder / "hd3.csv", ["input_mvpp", "output_mvpp", "hd3_dbc"], rows)
    summary += [(f"hd3_{1e3 * vpp:.0f}mvpp_dbc", row[2]) for vpp, row in ((HD3_VPP[0], rows[0]), (HD3_VPP[-1], rows[-1]))]

    # long spectrum
    _, outputs = runs.steady(sine(SPECTRUM_VPP, TONE_HZ), SPECTRUM_PERIODS, "spectrum")
    figures = spectrum_figures(outputs, RATE_HZ, TONE_HZ)
    found = measure.amplitudes(outputs)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(found / figures.fundamental)
    frequencies = np.arange(found.size) * RATE_HZ / outputs.size
    rows = [(f"{frequency:.10g}", f"{amplitude:.6e}", number(level)) for frequency, amplitude, level in zip(frequencies, found, levels)]
    write_csv(folder / "spectrum.csv", ["frequency_hz", "amplitude_v", "level_dbc"], rows)
    passband = figures.fundamental
    summary += [("spectrum_samples", str(outputs.size)),
                ("spectrum_gain_db", number(measure.decibels(2 * figures.fundamental / SPECTRUM_VPP))),
                ("hd3_dbc", number(figures.hd3_dbc)),
                ("hd5_dbc", number(figures.hd5_dbc)),
                ("thd_dbc", number(figures.thd_dbc)),
                ("sfdr_db", number(figures.sfdr_db))]

    # two tones
    low, high = TWO_TONE_HZ
    _, outputs = runs.steady(sine(TWO_TONE_VPP, low, high), TWO_TONE_PERIODS, "two_tone")
    products = intermodulation(outputs, RATE_HZ, low, high)
    summary += [("im3_35k_dbc", number(products.low_dbc)),
                ("im3_65k_dbc", number(products.high_dbc)),
                ("im3_dbc", number(products.worst_dbc))]

    # 450 kHz onto 50 kHz, against the passband tone of the same amplitude
    _, outputs = runs.steady(sine(ALIAS_VPP, ALIAS_HZ), ALIAS_PERIODS, "alias")
    summary.append(("alias_db", number(alias_db(outputs, RATE_HZ, TONE_HZ, passband * ALIAS_VPP / SPECTRUM_VPP))))

    # tone bench replica
    gain, hd3 = runs.bench("bench")
    summary += [("bench_gain_db", number(gain)), ("bench_hd3_dbc", number(hd3))]
    if tone_values is not None:
        transistor_gain, transistor_hd3 = transistor_tone(tone_values, corner)
        summary += [("transistor_gain_db", number(transistor_gain)), ("transistor_hd3_dbc", number(transistor_hd3)),
                    ("gain_difference_db", number(gain - transistor_gain)), ("hd3_difference_db", number(hd3 - transistor_hd3))]
    return summary


def comparison(summary):
    values = dict(summary)
    if "transistor_gain_db" not in values:
        return ""
    lines = [f"{'tone bench at ' + values['corner']:<24}{'model':>10}{'transistors':>14}{'difference':>12}"]
    rows = (("gain_db", "bench_gain_db", "transistor_gain_db", "gain_difference_db"),
            ("hd3_dbc", "bench_hd3_dbc", "transistor_hd3_dbc", "hd3_difference_db"))
    for name, *keys in rows:
        lines.append(f"{name:<24}" + "".join(f"{values[key]:>{width}}" for key, width in zip(keys, (10, 14, 12))))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long sweeps of the channel model at one corner.")
    parser.add_argument("parameters", type=Path, help="parameters.txt of a model bench run")
    parser.add_argument("out", type=Path, help="folder for the records and summary.txt")
    parser.add_argument("--corner", help="corner name, by default the folder that holds the parameters")
    parser.add_argument("--tone", type=Path, help="values.csv of a transistor tone run, for the comparison")
    args = parser.parse_args(argv)
    corner = args.corner or args.parameters.resolve().parent.name
    try:
        if not args.parameters.is_file():
            raise SweepError(f"no parameters file {args.parameters}")
        if args.tone is not None:
            transistor_tone(args.tone, corner)
        parameters = model.read_parameters(args.parameters)
        args.out.mkdir(parents=True, exist_ok=True)
        summary = sweep(parameters, args.out, corner, args.tone)
    except (SweepError, measure.MeasureError, model.ModelError, OSError, ValueError) as failure:
        print(f"sweeps failed: {failure}", file=sys.stderr)
        sys.exit(1)
    text = "".join(f"{name} = {value}\n" for name, value in summary)
    (args.out / "summary.txt").write_text(text)
    print(text, end="")
    table = comparison(summary)
    if table:
        print()
        print(table)


if __name__ == "__main__":
    main()
