# ==========================================================================
# test_rf_settle.py  gain step settling checks
# ==========================================================================

import math

import numpy as np
import pytest

import settle
from conftest import parse_figures
from wrdata import DataError

FREQ     = 900e6
PERIOD   = 1 / FREQ
VDD      = 1.2
RISE     = 100.5e-9
FALL     = 250.5e-9
STOP     = 400e-9
FINAL    = 10

HIGH     = 0.065
LOW      = 0.018
DELAY    = 3e-9
IDD_HIGH = 9.9e-3
IDD_LOW  = 10.4e-3
SPIKE    = 2e-3

FIGURES = {"settle_rise_ns", "settle_fall_ns", "settle_ns", "idd_low_ma", "idd_high_ma", "step_db"}

# --------------------------------------------------------------------------
# Switched tone
# --------------------------------------------------------------------------

def grid(stop=STOP, seed=5):
    """Sample times 10 to 20 ps apart, as the deck's 20 ps step gives."""
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(10e-12, 20e-12, int(stop / 10e-12)))))
    return np.append(time[time < stop - 5e-12], stop)


def pin(time, crossings, start=0.0):
    """low_gain toggled through 1 ns ramps centred on each crossing."""
    points, levels, level = [time[0]], [start], start
    for crossing in crossings:
        points += [crossing - 0.5e-9, crossing + 0.5e-9]
        levels += [level, VDD - level]
        level = VDD - level
    points.append(time[-1])
    levels.append(level)
    return np.interp(time, points, levels)


def envelope(time, rise, fall, tau_rise, tau_fall, high, low):
    """Output amplitude: a delay after each edge, then an exponential."""
    after_rise = np.clip(time - rise - DELAY, 0, None)
    after_fall = np.clip(time - fall - DELAY, 0, None)
    low_part = low + (high - low) * np.exp(-after_rise / tau_rise)
    at_fall = low + (high - low) * math.exp(-(fall - rise) / tau_rise)
    high_part = high + (at_fall - high) * np.exp(-after_fall / tau_fall)
    return np.where(time < fall + DELAY, low_part, high_part)


def switched(tau_rise=4e-9, tau_fall=8e-9, crossings=(RISE, FALL), start=0.0,
             high=HIGH, low=LOW, stop=STOP):
    time = grid(stop)
    rise, fall = crossings[0], crossings[-1]
    amplitude = envelope(time, rise, fall, tau_rise, tau_fall, high, low)
    angle = 2 * np.pi * FREQ * time
    vout = 0.002 + amplitude * np.cos(angle + 0.4) + 0.1 * amplitude * np.cos(2 * angle)

    # supply current with a short charging spike at each edge
    idd = np.where((time >= rise) & (time < fall), IDD_LOW, IDD_HIGH)
    for crossing in crossings:
        idd += np.where(time >= crossing, SPIKE * np.exp(-(time - crossing) / 1e-9), 0.0)
    return time, {"vout": vout, "vlg": pin(time, crossings, start), "idd": idd}


def expected_rise(tau):
    return DELAY + tau * math.log((HIGH - LOW) / (LOW * (10 ** (1 / 20) - 1)))


def expected_fall(tau):
    return DELAY + tau * math.log((HIGH - LOW) / (HIGH * (1 - 10 ** (-1 / 20))))


def command(path, final=FINAL):
    return [str(path), "--freq", str(FREQ), "--final-periods", str(final)]


def figures(wrdata_file, capsys, waveforms):
    path = wrdata_file("switch.txt", "time", *waveforms)
    assert settle.main(command(path)) == 0
    return parse_figures(capsys.readouterr().out)


# --------------------------------------------------------------------------
# Settling, step and supply current
# --------------------------------------------------------------------------

def test_known_answer(wrdata_file, capsys):
    result = figures(wrdata_file, capsys, switched(tau_rise=4e-9, tau_fall=8e-9))

    assert set(result) == FIGURES
    assert expected_fall(8e-9) - expected_rise(4e-9) > 2 * PERIOD
    assert result["settle_rise_ns"] == pytest.approx(expected_rise(4e-9) * 1e9, abs=PERIOD * 1e9)
    assert result["settle_fall_ns"] == pytest.approx(expected_fall(8e-9) * 1e9, abs=PERIOD * 1e9)
    assert result["settle_ns"] == result["settle_fall_ns"]
    assert result["step_db"] == pytest.approx(20 * math.log10(HIGH / LOW), abs=0.01)
    assert result["idd_high_ma"] == pytest.approx(IDD_HIGH * 1e3, abs=1e-3)
    assert result["idd_low_ma"] == pytest.approx(IDD_LOW * 1e3, abs=1e-3)


@pytest.mark.parametrize("tau_rise, tau_fall", [(12e-9, 4e-9), (3e-9, 18e-9)],
                         ids=["rise_slower", "fall_slower"])
def test_later_edge_is_taken(wrdata_file, capsys, tau_rise, tau_fall):
    result = figures(wrdata_file, capsys, switched(tau_rise=tau_rise, tau_fall=tau_fall))
    rise, fall = expected_rise(tau_rise) * 1e9, expected_fall(tau_fall) * 1e9

    assert abs(rise - fall) > 20
    assert result["settle_rise_ns"] == pytest.approx(rise, abs=PERIOD * 1e9)
    assert result["settle_fall_ns"] == pytest.approx(fall, abs=PERIOD * 1e9)
    assert result["settle_ns"] == max(result["settle_rise_ns"], result["settle_fall_ns"])
    assert result["settle_ns"] == pytest.approx(max(rise, fall), abs=PERIOD * 1e9)


def test_supply_current_follows_the_mode(wrdata_file, capsys):
    time, vectors = switched()
    vectors["idd"] = np.where((time >= RISE) & (time < FALL), 11.6e-3, 8.1e-3)
    result = figures(wrdata_file, capsys, (time, vectors))
    assert result["idd_low_ma"] == pytest.approx(11.6, abs=1e-3)
    assert result["idd_high_ma"] == pytest.approx(8.1, abs=1e-3)


# --------------------------------------------------------------------------
# Waveforms that cannot give a figure
# --------------------------------------------------------------------------

@pytest.mark.parametrize("crossings, start, message", [
    ((), 0.0, "never switched"),
    ((RISE, FALL), VDD, "falls at"),
    ((RISE, 150e-9, 200e-9, FALL), 0.0, "2 rising and 2 falling"),
    ((RISE,), 0.0, "1 rising and 0 falling"),
], ids=["none", "falls_first", "twice", "rise_only"])
def test_wrong_edges_fail(wrdata_file, crossings, start, message):
    time, vectors = switched()
    vectors["vlg"] = pin(time, crossings, start)
    path = wrdata_file("switch.txt", "time", time, vectors)
    with pytest.raises(DataError, match=message):
        settle.main(command(path))


def test_short_state_fails(wrdata_file):
    path = wrdata_file("switch.txt", "time", *switched(crossings=(RISE, RISE + 6e-9)))
    with pytest.raises(DataError, match="low gain .* shorter"):
        settle.main(command(path))


def test_unsettled_amplitude_fails(wrdata_file, capsys):
    time, vectors = switched()
    wobble = np.where((time > RISE) & (time < FALL), 1 + 0.35 * np.sin(2 * np.pi * time / 15e-9), 1)
    vectors["vout"] *= wobble
    path = wrdata_file("switch.txt", "time", time, vectors)
    with pytest.raises(DataError, match="after the rise .* still more than 1 dB"):
        settle.main(command(path))
    assert "=" not in capsys.readouterr().out


def test_missing_step_fails(wrdata_file):
    path = wrdata_file("switch.txt", "time", *switched(low=HIGH))
    with pytest.raises(DataError, match="no settling to measure"):
        settle.main(command(path))


def test_reversed_supply_current_fails(wrdata_file):
    time, vectors = switched()
    vectors["idd"] = -vectors["idd"]
    path = wrdata_file("switch.txt", "time", time, vectors)
    with pytest.raises(DataError, match="must be positive"):
        settle.main(command(path))


def test_missing_file_fails(tmp_path, run_script):
    result = run_script("settle", *command(tmp_path / "switch.txt"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "=" not in result.stdout


def test_missing_column_fails(wrdata_file, run_script):
    time, vectors = switched()
    del vectors["idd"]
    result = run_script("settle", *command(wrdata_file("switch.txt", "time", time, vectors)))
    assert result.returncode == 2
    assert "idd" in result.stderr
    assert "=" not in result.stdout


def test_garbled_number_fails(wrdata_file, run_script):
    path = wrdata_file("switch.txt", "time", *switched())
    lines = path.read_text().splitlines()
    lines[9000] = lines[9000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script("settle", *command(path))
    assert result.returncode == 2
    assert "line 9001" in result.stderr
    assert "=" not in result.stdout
