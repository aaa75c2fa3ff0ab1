# ==========================================================================
# test_rf_intermod.py  two-tone IIP3 on waveforms of known products
# ==========================================================================

import math

import numpy as np
import pytest

import intermod
from compress import available_dbm
from conftest import parse_figures
from wrdata import DataError

LOW     = 896e6
HIGH    = 904e6
SPACING = HIGH - LOW
WINDOW  = 1 / SPACING
LEVEL   = -30.0
RSOURCE = 100.0
TONE    = math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (LEVEL / 10))

# output tones and IM3 products, volts
FUNDAMENTAL = 0.35
IM3_BELOW   = 1.2e-3
IM3_ABOVE   = 0.5e-3


def uneven_grid(length, step=20e-12, seed=3):
    """Sample times from 0 to length, steps 0.3 to 1 times step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * length / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < length - 0.3 * step], length)


def waveforms(below=IM3_BELOW, above=IM3_ABOVE, level=LEVEL, high_level=None, step=20e-12, tones=(LOW, HIGH)):
    """Two source tones, and an output of known tones, IM3 products and others."""
    low, high = tones
    time = uneven_grid(1.6 * WINDOW, step)
    tone = math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (level / 10))
    tone_high = tone if high_level is None else math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (high_level / 10))
    vsrc = tone * np.sin(2 * math.pi * low * time) + tone_high * np.sin(2 * math.pi * high * time)
    vout = (0.02 + FUNDAMENTAL * np.cos(2 * math.pi * low * time + 0.3)
            + FUNDAMENTAL * np.cos(2 * math.pi * high * time - 1.1)
            + below * np.cos(2 * math.pi * (2 * low - high) * time + 2.0)
            + above * np.cos(2 * math.pi * (2 * high - low) * time - 0.4)
            # fifth-order products, the difference tone and a third harmonic
            + 0.2e-3 * np.cos(2 * math.pi * (3 * low - 2 * high) * time)
            + 0.1e-3 * np.cos(2 * math.pi * (3 * high - 2 * low) * time)
            + 5e-3 * np.cos(2 * math.pi * (high - low) * time + 0.7)
            + 30e-3 * np.cos(2 * math.pi * 3 * low * time))
    return time, {"vsrc": vsrc, "vout": vout}


def argv(path, tones=(LOW, HIGH), window=WINDOW, level=LEVEL):
    return [str(path), "--tones", repr(tones[0]), repr(tones[1]), "--window", repr(window),
            "--level-dbm", str(level)]


def figures(capsys, arguments):
    assert intermod.main(arguments) == 0
    return parse_figures(capsys.readouterr().out)


def expected(im3, level=LEVEL):
    return level + 10 * math.log10(FUNDAMENTAL / im3)


# --------------------------------------------------------------------------
# Known products
# --------------------------------------------------------------------------

def test_known_products_recovered(wrdata_file, capsys):
    # a factor of 2 in an IM3 product moves its intercept by 3 dB
    path = wrdata_file("two.txt", "time", *waveforms())
    result = figures(capsys, argv(path))
    assert result["iip3_below_dbm"] == pytest.approx(expected(IM3_BELOW), abs=0.02)
    assert result["iip3_above_dbm"] == pytest.approx(expected(IM3_ABOVE), abs=0.02)
    assert result["iip3_dbm"] == pytest.approx((expected(IM3_BELOW) + expected(IM3_ABOVE)) / 2, abs=0.02)


@pytest.mark.parametrize("below, above", [(IM3_BELOW, IM3_ABOVE), (IM3_ABOVE, IM3_BELOW)])
def test_each_side_keeps_its_own_product(wrdata_file, capsys, below, above):
    path = wrdata_file("two.txt", "time", *waveforms(below, above))
    result = figures(capsys, argv(path))
    assert result["iip3_below_dbm"] == pytest.approx(expected(below), abs=0.02)
    assert result["iip3_above_dbm"] == pytest.approx(expected(above), abs=0.02)


def test_tone_order_on_the_command_line_does_not_matter(wrdata_file, capsys):
    path = wrdata_file("two.txt", "time", *waveforms())
    result = figures(capsys, argv(path, tones=(HIGH, LOW)))
    assert result["iip3_below_dbm"] == pytest.approx(expected(IM3_BELOW), abs=0.02)


def test_cubic_stage_intercept(wrdata_file, capsys):
    # vout = v - c v^3 has its intercept at an input amplitude sqrt(4 / 3c)
    cubic = 2.0
    time = uneven_grid(1.6 * WINDOW)
    vsrc = TONE * (np.sin(2 * math.pi * LOW * time) + np.sin(2 * math.pi * HIGH * time))
    vpin = 0.5 * vsrc
    path = wrdata_file("two.txt", "time", time, {"vsrc": vsrc, "vout": -8 * (vpin - cubic * vpin ** 3)})
    result = figures(capsys, argv(path))
    intercept = available_dbm(math.sqrt(4 / (3 * cubic)) / 0.5, RSOURCE)
    assert result["iip3_below_dbm"] == pytest.approx(intercept, abs=0.02)
    assert result["iip3_above_dbm"] == pytest.approx(intercept, abs=0.02)


def test_fit_of_uneven_samples_gives_amplitude_and_phase():
    time = uneven_grid(WINDOW)
    signal = 0.1 + 0.4 * np.cos(2 * math.pi * LOW * time + 0.8) + 0.05 * np.cos(2 * math.pi * HIGH * time - 2.5)
    found = intermod.fit(time, signal, [LOW, HIGH])
    assert abs(found[LOW]) == pytest.approx(0.4, rel=1e-4)
    assert np.angle(found[LOW]) == pytest.approx(0.8, abs=1e-4)
    assert abs(found[HIGH]) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(found[HIGH]) == pytest.approx(-2.5, abs=1e-3)


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

def test_linear_stage_fails(wrdata_file):
    path = wrdata_file("two.txt", "time", *waveforms(0.0, 0.0))
    with pytest.raises(DataError, match="above the floor"):
        intermod.main(argv(path))


def test_swapped_columns_fail(wrdata_file):
    time, vectors = waveforms()
    path = wrdata_file("two.txt", "time", time, {"vsrc": vectors["vout"], "vout": vectors["vsrc"]})
    with pytest.raises(DataError):
        intermod.main(argv(path))


def test_tones_other_than_the_run_fail(wrdata_file):
    path = wrdata_file("two.txt", "time", *waveforms(tones=(LOW - SPACING, HIGH)))
    with pytest.raises(DataError, match="differ|asks for"):
        intermod.main(argv(path))


def test_unequal_tones_fail(wrdata_file):
    path = wrdata_file("two.txt", "time", *waveforms(high_level=LEVEL + 0.5))
    with pytest.raises(DataError, match="differ by more"):
        intermod.main(argv(path))


def test_other_level_fails(wrdata_file):
    path = wrdata_file("two.txt", "time", *waveforms(level=LEVEL + 1))
    with pytest.raises(DataError, match="asks for"):
        intermod.main(argv(path))


def test_window_shorter_than_the_spacing_fails(wrdata_file):
    path = wrdata_file("two.txt", "time", *waveforms())
    with pytest.raises(DataError, match="periods of the"):
        intermod.main(argv(path, window=0.6 * WINDOW))


def test_window_longer_than_the_run_fails(wrdata_file):
    path = wrdata_file("two.txt", "time", *waveforms())
    with pytest.raises(DataError, match="needs data"):
        intermod.main(argv(path, window=2 * WINDOW))


def test_coarse_steps_fail(wrdata_file):
    path = wrdata_file("two.txt", "time", *waveforms(step=100e-12))
    with pytest.raises(DataError, match="too coarse"):
        intermod.main(argv(path))


def test_missing_file_fails(tmp_path, run_script):
    result = run_script("intermod", *argv(tmp_path / "lost.txt"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "=" not in result.stdout


def test_garbled_file_fails(wrdata_file, run_script):
    path = wrdata_file("two.txt", "time", *waveforms())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script("intermod", *argv(path))
    assert result.returncode == 2
    assert "not a number" in result.stderr
    assert "=" not in result.stdout


def test_missing_column_fails(wrdata_file, run_script):
    time, vectors = waveforms()
    path = wrdata_file("two.txt", "time", time, {"vsrc": vectors["vsrc"]})
    result = run_script("intermod", *argv(path))
    assert result.returncode == 2
    assert "no column vout" in result.stderr
