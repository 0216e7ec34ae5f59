# ==============================================================================
# test_model.py          channel model against the charge model
# ==============================================================================

import importlib
import math
import subprocess

import numpy as np
import pytest

from sigzbp import design, measure, model, records
from sigzbp.switched import read_network

bench = importlib.import_module("model")

VALUES = {"c1": 10.63e-12, "c2": 10.63e-12, "k2": 5.86e-12, "k3": 1.77e-12,
          "k46": 8.06e-12, "k6": 1.64e-12, "k5": 6.42e-12}


def parameters(**changes):
    base = dict(C1=VALUES["c1"], C2=VALUES["c2"], K2=VALUES["k2"], K3=VALUES["k3"], K46=VALUES["k46"],
                K6=VALUES["k6"], K5=VALUES["k5"], CS1=0.0, CS2=0.0, CO1=0.5e-12, CO2=0.5e-12, CADC=1e-12,
                GAIN=1e7, SWING=1e4, GM=330e-6, ISLEW=1.0, TSET=1e-3)
    base.update(changes)
    return model.Parameters(**base)


def charge_model(gain, summing):
    network = read_network(design.netlist())
    network.wires = []
    return design.ChargeModel(network, VALUES, gain=gain, extra_summing=summing)


def charge_run(charge, phase2, phase1):
    """Differential V1 and output after each phase 1, from the netlist's phase maps."""
    m1, old1, new1 = charge.maps[1]
    m2, old2, new2 = charge.maps[2]
    state = np.zeros(len(charge.nodes))
    index = charge.index
    last, got = 0.0, []
    for second, first in zip(phase2, phase1):
        state = m2 @ state + old2 * last + new2 * second
        state = m1 @ state + old1 * second + new1 * first
        last = first
        got.append((state[index["v1p"]] - state[index["v1n"]], state[index["outp"]] - state[index["outn"]]))
    return np.array(got).T


def random_input(periods=40, seed=3):
    generator = np.random.default_rng(seed)
    return generator.normal(size=periods) * 0.1, generator.normal(size=periods) * 0.1


# ------------------------------------------------------------------ equations

def test_ideal_ota_matches_the_netlist_charge_model(tmp_path):
    phase2, phase1 = random_input()
    v1, out = model.simulate(parameters(), phase2, phase1, tmp_path)
    want_v1, want_out = charge_run(charge_model(1e7, 0.0), phase2, phase1)
    assert np.max(np.abs(v1 - want_v1)) < 1e-9
    assert np.max(np.abs(out - want_out)) < 1e-9


def test_finite_gain_and_summing_capacitance_match_the_charge_model(tmp_path):
    phase2, phase1 = random_input()
    v1, out = model.simulate(parameters(GAIN=300.0, CS1=1.5e-12, CS2=1.5e-12), phase2, phase1, tmp_path)
    want_v1, want_out = charge_run(charge_model(300.0, 1.5e-12), phase2, phase1)
    ideal_v1, _ = charge_run(charge_model(1e7, 0.0), phase2, phase1)
    assert np.max(np.abs(v1 - want_v1)) < 1e-9
    assert np.max(np.abs(out - want_out)) < 1e-9
    assert np.max(np.abs(want_v1 - ideal_v1)) > 1e-4


def test_ring_down_lands_on_the_design_poles(tmp_path):
    periods = 200
    phase2, phase1 = np.zeros(periods), np.zeros(periods)
    phase2[0] = phase1[0] = 0.1
    _, out = model.simulate(parameters(), phase2, phase1, tmp_path)
    ring = measure.ringdown(out[5:], model.RATE_HZ)
    natural, quality = design.ring(*charge_model(1e7, 0.0).poles())
    assert ring.natural_hz == pytest.approx(natural, rel=1e-4)
    assert ring.quality == pytest.approx(quality, rel=1e-3)


def test_short_settling_takes_damping_away(tmp_path):
    # the delay-free k4 + k6 branch then delivers less than its charge, so Q and the peak gain rise
    periods = 400
    phase2, phase1 = model.drive(lambda time: 0.01 * np.sin(2 * np.pi * 50e3 * time), periods)
    time = np.arange(periods) / model.RATE_HZ
    gains = []
    for settle in (1e-3, 10e-6, 200e-9):
        _, out = model.simulate(parameters(TSET=settle), phase2, phase1, tmp_path)
        gains.append(measure.sine_fit(time[200:], out[200:], 50e3).amplitude / 0.01)
    assert gains[1] == pytest.approx(gains[0], rel=1e-9)
    assert gains[2] > 1.05 * gains[0]


def test_slewing_delays_large_steps_only(tmp_path):
    periods = 600
    time = np.arange(periods) / model.RATE_HZ
    hd3, gains = {}, {}
    for current in (1.0, 3e-6):
        for amplitude in (0.002, 0.2):
            phase2, phase1 = model.drive(lambda t: amplitude * np.sin(2 * np.pi * 50e3 * t), periods)
            _, out = model.simulate(parameters(ISLEW=current, TSET=0.6e-6), phase2, phase1, tmp_path)
            tones = measure.fft_tones(out[200:], model.RATE_HZ, 50e3)
            gains[current, amplitude] = tones[0] / amplitude
            hd3[current, amplitude] = tones[2] / tones[0]
    assert gains[3e-6, 0.002] == pytest.approx(gains[1.0, 0.002], rel=1e-4)
    assert abs(gains[3e-6, 0.2] / gains[1.0, 0.2] - 1) > 1e-3
    assert hd3[3e-6, 0.2] > 100 * hd3[1.0, 0.2]


def test_soft_limit_bounds_the_output_and_raises_hd3_with_amplitude(tmp_path):
    periods = 600
    time = np.arange(periods) / model.RATE_HZ
    levels = []
    for amplitude in (0.05, 0.2):
        phase2, phase1 = model.drive(lambda t: amplitude * np.sin(2 * np.pi * 50e3 * t), periods)
        _, out = model.simulate(parameters(GAIN=3000.0, SWING=0.6), phase2, phase1, tmp_path)
        assert np.max(np.abs(out)) < 0.6
        tones = measure.fft_tones(out[200:], model.RATE_HZ, 50e3)
        levels.append(tones[2] / tones[0])
    assert levels[1] > 4 * levels[0]


# ------------------------------------------------------------------ parameters

def test_swing_from_gains_known_answer():
    assert model.swing_from_gains(1000.0, 750.0, 0.4) == pytest.approx(0.8, rel=1e-12)
    assert model.swing_from_gains(1000.0, 1000.0, 0.4) == pytest.approx(400.0)
    with pytest.raises(model.ModelError):
        model.swing_from_gains(0.0, 750.0, 0.4)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.Model(parameters(GAIN=0.0), tmp_path)
    with pytest.raises(model.ModelError):
        model.Model(parameters(C1=float("nan")), tmp_path)
    with pytest.raises(model.ModelError):
        model.Model(parameters(ISLEW=0.0), tmp_path)
    path = tmp_path / "parameters.txt"
    model.write_parameters(parameters(), path)
    assert model.read_parameters(path).GM == pytest.approx(330e-6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    path.write_text("\n".join(lines[:-1] + ["TSET one"]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_garbled_stimulus_fails(tmp_path):
    image = model.Model(parameters(), tmp_path)
    with pytest.raises(model.ModelError):
        image.run([0.1, 0.2], [0.1])
    (tmp_path / "broken.in").write_text("0.1 0.2\n0.3 x\n")
    done = subprocess.run(["vvp", "-n", str(image.image), f"+stimulus={tmp_path / 'broken.in'}",
                           f"+record={tmp_path / 'broken.out'}"], capture_output=True, text=True)
    assert done.returncode != 0 or "FATAL" in done.stdout


# ------------------------------------------------------------------ bench

def blocks(gm=330e-6, own=0.4e-12, **changes):
    omega = 2 * math.pi * bench.PROBE_HZ
    values = {"rest_ocm_v": 0.001, "rest_vod_v": 0.0, "slew_a": 15e-6, "gain_db": 74.0, "swing_ocm_v": 0.001,
              "swing_vod_v": 0.4, "gain_swing_db": 72.0, "input_f": 1.5e-12,
              "gain_10p": gm / (omega * (10e-12 + own)), "gain_20p": gm / (omega * (20e-12 + own))}
    values.update({f"cap_{kind}": value for kind, value in VALUES.items()})
    values.update(changes)
    return values


WIRES = {"s1p": 60e-15, "s2p": 60e-15, "v1p": 195e-15, "outp": 195e-15}


def test_bench_recovers_transconductance_and_output_capacitance():
    values, own = bench.parameters(blocks(gm=330e-6, own=0.4e-12), WIRES, 0.99e-6)
    assert values.GM == pytest.approx(330e-6, rel=1e-9)
    assert own == pytest.approx(0.4e-12, rel=1e-6)
    assert values.CS1 == pytest.approx(1.56e-12)
    assert values.ISLEW == pytest.approx(15e-6)
    assert values.CO2 == pytest.approx(0.595e-12)
    larger, _ = bench.parameters(blocks(gm=660e-6, own=0.4e-12), WIRES, 0.99e-6)
    assert larger.GM == pytest.approx(2 * values.GM, rel=1e-9)
    assert values.SWING == pytest.approx(0.4 / math.sqrt(1 - 10 ** (-2 / 20)), rel=1e-9)


def test_bench_refuses_an_ota_off_its_operating_point():
    with pytest.raises(bench.BenchError):
        bench.parameters(blocks(rest_ocm_v=0.05), WIRES, 0.99e-6)
    with pytest.raises(bench.BenchError):
        bench.parameters(blocks(swing_vod_v=0.3), WIRES, 0.99e-6)
    swapped = blocks()
    swapped["gain_10p"], swapped["gain_20p"] = swapped["gain_20p"], swapped["gain_10p"]
    with pytest.raises(bench.BenchError):
        bench.parameters(swapped, WIRES, 0.99e-6)


def test_bench_reads_each_printed_value_once():
    text = "gain_db = 74.5\ninput_f = 1.5e-12\n"
    assert records.printed(text, ("gain_db", "input_f"), "deck") == {"gain_db": 74.5, "input_f": 1.5e-12}
    with pytest.raises(measure.MeasureError):
        records.printed(text + "gain_db = 70\n", ("gain_db",), "deck")
    with pytest.raises(measure.MeasureError):
        records.printed("gain_db = \n", ("gain_db",), "deck")
    with pytest.raises(measure.MeasureError):
        records.printed("gain_db = nan\n", ("gain_db",), "deck")
    with pytest.raises(measure.MeasureError):
        records.printed(text, ("cap_c1",), "deck")
