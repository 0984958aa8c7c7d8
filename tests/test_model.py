import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import law, post, tone
from measure.waveform import load
from signals import TONE_HZ, tone_record

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The model's testbench compiled with its typical parameters; Icarus must be installed."""
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/pumla_model.sv"),
                    str(ROOT / "bench/model/model_tb.sv")], check=True)

    def run(name, **plusargs):
        arguments = [f"+out={name}"] + [f"+{key}={value}" for key, value in plusargs.items()]
        subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, check=True, capture_output=True)
        return folder / name

    return run


# SPECTRUM

def test_spectrum_finds_fundamental_and_third_harmonic():
    time, value = tone_record([0.1] * 20, harmonic3=0.01)
    frequencies, amplitudes = tone.spectrum(time, value, TONE_HZ, 0.0, 20)
    assert frequencies[np.argmax(amplitudes)] == pytest.approx(TONE_HZ)
    third = amplitudes[np.argmin(np.abs(frequencies - 3 * TONE_HZ))]
    assert third == pytest.approx(0.001, rel=1e-3)


def test_spectrum_resolves_a_sideband():
    time = np.arange(0, 0.1, 1e-5)
    value = np.sin(2 * np.pi * 1000 * time) + 0.01 * np.sin(2 * np.pi * 1010 * time)
    frequencies, amplitudes = tone.spectrum(time, value, TONE_HZ, 0.0, 99)
    line = np.argmin(np.abs(frequencies - 1010))
    assert frequencies[line] == pytest.approx(1010, abs=6)
    assert amplitudes[line] > 0.005


# MODEL RECORDS

def test_model_record_is_read_as_a_wrdata_file(model):
    time, value = load(model("short.txt", amp_mv=10, stop_ms=5))
    assert time[-1] == pytest.approx(5e-3, abs=2e-5)
    assert np.all(np.abs(value - 0.5) < 0.7)


def test_model_compresses_twenty_db_into_a_few(model):
    levels = {mv: post.settled_amplitude(model(f"law_{mv}.txt", amp_mv=mv), 10) for mv in (1, 10, 100)}
    exponent, error, change = law.fit([1e-3 * mv for mv in levels], list(levels.values()))
    assert 0.2 < exponent < 0.3
    assert 8 < change < 12


def test_model_overshoot_is_the_same_at_two_levels(model):
    ratios = []
    for mv in (2, 20):
        time, value = load(model(f"step_{mv}.txt", amp_mv=mv, step_ms=30, amp2_mv=3.1623 * mv, stop_ms=80))
        ratio, _ = tone.step_response(time, value, TONE_HZ, 0.030)
        ratios.append(ratio)
    assert ratios[0] > 1.0
    assert abs(ratios[0] - ratios[1]) < 0.5


def test_model_envelope_falls_after_the_step(model):
    time, value = load(model("envelope.txt", amp_mv=6, step_ms=30, amp2_mv=18.97, stop_ms=80))
    starts, amplitudes = tone.envelope(time, value, TONE_HZ, start=0.030)
    assert amplitudes[0] > amplitudes[-1] * 1.2
    assert tone.settling_time(starts, amplitudes, 1.0, 10) < 0.050


def test_model_thd_of_a_settled_tone_is_low(model):
    time, value = load(model("thd.txt", amp_mv=100, stop_ms=60))
    assert tone.thd_dbc(time, value, TONE_HZ, 0.050, 10) < -40
