# ==========================================================================
# test_rf_power.py  supply current and settling across the power modes
# ==========================================================================

import math

import numpy as np
import pytest

from conftest import parse_figures

VDD       = 1.2
RISE      = 1.0005e-6
FALL      = 3.0005e-6
STOP      = 5e-6
FULL      = 9.98e-3
LOW       = 4.70e-3
FINAL_NS  = 200

FIGURES = {"settle_rise_ns", "settle_fall_ns", "settle_ns", "idd_lp_ma", "idd_full_ma", "idd_ratio"}

# --------------------------------------------------------------------------
# Switched supply current
# --------------------------------------------------------------------------

def grid(seed=3):
    """Sample times 0.5 to 2 ns apart, as a transient with no tone gives."""
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(0.5e-9, 2e-9, int(STOP / 0.5e-9)))))
    return np.append(time[time < STOP - 0.1e-9], STOP)


def pin(time, first=RISE, second=FALL, start=0.0):
    """low_power toggled through 1 ns ramps centred on each crossing."""
    points, levels, level = [time[0]], [start], start
    for crossing in (first, second):
        points += [crossing - 0.5e-9, crossing + 0.5e-9]
        levels += [level, VDD - level]
        level = VDD - level
    points.append(time[-1])
    levels.append(level)
    return np.interp(time, points, levels)


def current(time, tau_rise, tau_fall):
    """Full current, an exponential to the low current, then back."""
    after_rise = np.clip(time - RISE, 0, None)
    after_fall = np.clip(time - FALL, 0, None)
    low_part = LOW + (FULL - LOW) * np.exp(-after_rise / tau_rise)
    at_fall = LOW + (FULL - LOW) * math.exp(-(FALL - RISE) / tau_rise)
    full_part = FULL + (at_fall - FULL) * np.exp(-after_fall / tau_fall)
    return np.where(time < RISE, FULL, np.where(time < FALL, low_part, full_part))


def expected_settle(tau, start, final):
    """Time for an exponential from start to come within 2 percent of final."""
    return tau * math.log(abs(start - final) / (0.02 * final))


def write_case(wrdata_file, tau_rise, tau_fall, vlp=None, name="power.txt"):
    time = grid()
    vlp = pin(time) if vlp is None else vlp(time)
    return wrdata_file(name, "time", time, {"vlp": vlp, "idd": current(time, tau_rise, tau_fall)})


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

@pytest.mark.parametrize("tau_rise, tau_fall", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_settling_and_current_known(run_script, wrdata_file, tau_rise, tau_fall):
    path = write_case(wrdata_file, tau_rise, tau_fall)
    result = run_script("power", path, "--final-ns", FINAL_NS)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == FIGURES

    rise = expected_settle(tau_rise, FULL, LOW) * 1e9
    fall = expected_settle(tau_fall, LOW, FULL) * 1e9
    # never early, at most one time step and the half ramp late
    assert rise <= figures["settle_rise_ns"] <= rise + 3
    assert fall <= figures["settle_fall_ns"] <= fall + 3
    assert figures["settle_ns"] == max(figures["settle_rise_ns"], figures["settle_fall_ns"])
    assert figures["settle_ns"] >= max(rise, fall)

    assert figures["idd_lp_ma"] == pytest.approx(LOW * 1e3, rel=5e-3)
    assert figures["idd_full_ma"] == pytest.approx(FULL * 1e3, rel=1e-3)
    assert figures["idd_ratio"] == pytest.approx(LOW / FULL, rel=5e-3)


def test_instant_switch_settles_at_once(run_script, wrdata_file):
    path = write_case(wrdata_file, 1e-12, 1e-12)
    figures = parse_figures(run_script("power", path, "--final-ns", FINAL_NS).stdout)
    assert figures["settle_ns"] <= 3
    assert figures["idd_lp_ma"] == pytest.approx(LOW * 1e3, rel=1e-3)


# --------------------------------------------------------------------------
# Input that must fail
# --------------------------------------------------------------------------

def assert_fails(result, words):
    assert result.returncode == 2
    assert result.stdout == ""
    assert words in result.stderr


def test_falling_before_rising_fails(run_script, wrdata_file):
    path = write_case(wrdata_file, 50e-9, 80e-9, vlp=lambda time: pin(time, start=VDD))
    assert_fails(run_script("power", path, "--final-ns", FINAL_NS), "before it rises")


def test_pin_that_never_switches_fails(run_script, wrdata_file):
    path = write_case(wrdata_file, 50e-9, 80e-9, vlp=lambda time: np.zeros_like(time))
    assert_fails(run_script("power", path, "--final-ns", FINAL_NS), "never switched")


def test_current_still_ramping_fails(run_script, wrdata_file):
    time = grid()
    ramp = FULL - (FULL - LOW) * np.clip(time - RISE, 0, None) / 2.2e-6
    idd = np.where(time < FALL, ramp, FULL)
    path = wrdata_file("power.txt", "time", time, {"vlp": pin(time), "idd": idd})
    assert_fails(run_script("power", path, "--final-ns", FINAL_NS), "still more than 2%")


def test_final_span_longer_than_a_state_fails(run_script, wrdata_file):
    path = write_case(wrdata_file, 50e-9, 80e-9)
    assert_fails(run_script("power", path, "--final-ns", 1500), "shorter than twice")


def test_missing_column_fails(run_script, wrdata_file):
    time = grid()
    path = wrdata_file("power.txt", "time", time, {"vlp": pin(time)})
    result = run_script("power", path, "--final-ns", FINAL_NS)
    assert result.returncode == 2 and "idd" in result.stderr


def test_missing_file_fails(run_script, tmp_path):
    result = run_script("power", tmp_path / "absent.txt", "--final-ns", FINAL_NS)
    assert result.returncode == 2 and "cannot read" in result.stderr


def test_garbled_value_fails(run_script, wrdata_file):
    path = write_case(wrdata_file, 50e-9, 80e-9)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script("power", path, "--final-ns", FINAL_NS)
    assert result.returncode == 2 and result.stdout == ""
