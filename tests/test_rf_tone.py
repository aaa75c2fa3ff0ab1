# ==========================================================================
# test_rf_tone.py  tone phasor and gain checks
# ==========================================================================


import numpy as np
import pytest

from conftest import parse_figures
from tone import phasor
from wrdata import DataError

FREQ   = 900e6
PERIOD = 1 / FREQ


def uneven_grid(periods, points_per_period=60, seed=1):
    """Sample times from 0 to whole periods, steps 0.4 to 1.6 times the mean."""
    generator = np.random.default_rng(seed)
    count = 2 * periods * points_per_period
    steps = PERIOD / points_per_period * generator.uniform(0.4, 1.6, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < periods * PERIOD - 0.2 / points_per_period * PERIOD],
                     periods * PERIOD)


def cosine(time, amplitude, phase, freq=FREQ):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


# --------------------------------------------------------------------------
# Phasor
# --------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.6, -2.2])
def test_amplitude_and_phase(phase):
    time = uneven_grid(30)
    signal = 0.05 + cosine(time, 0.37, phase) + cosine(time, 0.2, 1.1, 2 * FREQ)
    value = phasor(time, signal, FREQ, 20, end=25.3 * PERIOD)
    assert abs(value) == pytest.approx(0.37, rel=1e-3)
    assert np.angle(value) == pytest.approx(phase, abs=2e-3)


def test_harmonics_do_not_leak():
    time = uneven_grid(30)
    signal = 0.3 + cosine(time, 0.5, 0.4, 2 * FREQ) + cosine(time, 0.2, -1.0, 3 * FREQ)
    assert abs(phasor(time, signal, FREQ, 20)) < 1e-3


def test_wrong_frequency_misses_the_tone():
    time = uneven_grid(30)
    signal = cosine(time, 0.37, 0.6)
    assert abs(phasor(time, signal, FREQ, 20)) == pytest.approx(0.37, rel=1e-3)
    assert abs(phasor(time, signal, 1.05 * FREQ, 20)) < 0.1 * 0.37


def test_window_ends_where_asked():
    time = uneven_grid(40)
    amplitude = np.where(time < 20 * PERIOD, 0.1, 0.4)
    signal = amplitude * np.cos(2 * np.pi * FREQ * time)
    assert abs(phasor(time, signal, FREQ, 20, end=20 * PERIOD)) == pytest.approx(0.1, rel=2e-3)
    assert abs(phasor(time, signal, FREQ, 20)) == pytest.approx(0.4, rel=2e-3)
    assert abs(phasor(time, signal, FREQ, 10, end=30 * PERIOD)) == pytest.approx(0.4, rel=2e-3)


def test_window_before_the_data_fails():
    time = uneven_grid(15)
    with pytest.raises(DataError):
        phasor(time, cosine(time, 1.0, 0.0), FREQ, 20)


def test_coarse_steps_fail():
    time = uneven_grid(30, points_per_period=8)
    with pytest.raises(DataError, match="time step"):
        phasor(time, cosine(time, 1.0, 0.0), FREQ, 20)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def gain_waveforms(gain_db):
    """vin with a different gain ahead of the last 20 periods."""
    time = uneven_grid(35)
    vin = cosine(time, 0.02, 0.3) + cosine(time, 0.004, 0.0, 2 * FREQ)
    gain = np.where(time < 15 * PERIOD, 1.0, 10 ** (gain_db / 20))
    vout = -gain * (cosine(time, 0.02, 1.0) + cosine(time, 0.003, 0.5, 3 * FREQ))
    return time, {"vin": vin, "vout": vout}


@pytest.mark.parametrize("gain_db", [20.5, -3.0])
def test_gain_command(run_script, wrdata_file, gain_db):
    path = wrdata_file("tone.txt", "time", *gain_waveforms(gain_db))
    result = run_script("tone", path, "--freq", FREQ, "--periods", 20)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["gain_db"] == pytest.approx(gain_db, abs=0.01)


def test_gain_command_missing_column(run_script, wrdata_file):
    time, vectors = gain_waveforms(20.5)
    del vectors["vout"]
    result = run_script("tone", wrdata_file("tone.txt", "time", time, vectors),
                        "--freq", FREQ, "--periods", 20)
    assert result.returncode == 2
    assert "vout" in result.stderr
    assert "=" not in result.stdout


def test_gain_command_garbled_file(run_script, wrdata_file):
    path = wrdata_file("tone.txt", "time", *gain_waveforms(20.5))
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30]
    path.write_text("\n".join(lines) + "\n")
    result = run_script("tone", path, "--freq", FREQ, "--periods", 20)
    assert result.returncode == 2
    assert "line 501" in result.stderr
    assert "=" not in result.stdout


def test_gain_command_too_short(run_script, wrdata_file):
    path = wrdata_file("tone.txt", "time", *gain_waveforms(20.5))
    result = run_script("tone", path, "--freq", FREQ, "--periods", 40)
    assert result.returncode == 2
    assert "=" not in result.stdout
