# ==========================================================================
# test_rf_compress.py  input compression point checks
# ==========================================================================

import functools
import math

import numpy as np
import pytest

import compress
from conftest import parse_figures
from wrdata import DataError

# --------------------------------------------------------------------------
# Stage model
# --------------------------------------------------------------------------

# An inductively degenerated input stage matched to the source. The gate
# drive u is set by the loop current, and the output is G*A*tanh(u/A). As
# the stage compresses, its input resistance falls to R*D**BETA, where D is
# the large-signal transconductance ratio, so the gate drive rises while the
# pin voltage falls with the gain and hides most of the compression.
FREQ       = 900e6
PERIOD     = 1 / FREQ
RSOURCE    = 100.0
GAIN       = 20.0
SATURATION = 0.2
BETA       = 0.8
PHASE      = -0.7

START_DBM  = -29.5
STEP_DB    = 1.0
STEPS      = 30
PERIODS    = 12
SETTLE     = 4
T0         = 5 * PERIOD

ANGLES = np.linspace(0, 2 * np.pi, 1024, endpoint=False)


def large_signal_ratio(drive, saturation):
    if drive == 0:
        return 1.0
    output = saturation * np.tanh(drive * np.cos(ANGLES) / saturation)
    return 2 * np.mean(output * np.cos(ANGLES)) / drive


def bisect(function, low, high, count=60):
    """Root of an increasing function."""
    for _ in range(count):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def source_peak(dbm):
    return math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (dbm / 10))


@functools.lru_cache(maxsize=None)
def operating_point(dbm, saturation=SATURATION):
    """Gate drive, D and pin-to-source ratio for one source level."""
    vsrc = source_peak(dbm)
    drive = bisect(lambda u: u * (1 + large_signal_ratio(u, saturation) ** BETA) - vsrc,
                   0.0, vsrc)
    ratio = large_signal_ratio(drive, saturation)
    return drive, ratio, ratio ** BETA / (1 + ratio ** BETA)


def model_gains(dbm):
    drive, ratio, pin = operating_point(dbm)
    vout = GAIN * ratio * drive
    vsrc = source_peak(dbm)
    return 20 * math.log10(vout / vsrc), 20 * math.log10(vout / (pin * vsrc))


@functools.lru_cache(maxsize=None)
def analytic_point(which):
    """Source level where the model's gain (0) or pin gain (1) drops 1 dB."""
    small_signal = model_gains(-60.0)[which]
    return bisect(lambda dbm: small_signal - model_gains(dbm)[which] - 1.0, -60.0, 20.0)


# --------------------------------------------------------------------------
# Sweep waveforms
# --------------------------------------------------------------------------

def sweep(steps=STEPS, saturation=SATURATION, sides=(1.0, 0.6), seed=3):
    total = T0 + steps * PERIODS * PERIOD
    generator = np.random.default_rng(seed)
    count = int(2 * total / PERIOD * 40)
    time = np.cumsum(PERIOD / 40 * generator.uniform(0.5, 1.5, count))
    time = np.concatenate(([0.0], time[time < total - PERIOD / 100], [total]))

    step = np.clip(np.floor((time - T0) / (PERIODS * PERIOD)).astype(int), 0, steps - 1)
    active = time >= T0
    since_start = time - T0 - step * PERIODS * PERIOD
    angle = 2 * np.pi * FREQ * time

    vsrc, vpin, vout = (np.zeros(len(time)) for _ in range(3))
    for index in range(steps):
        here = active & (step == index)
        dbm = START_DBM + index * STEP_DB
        drive, _, pin = operating_point(dbm, saturation)
        peak = source_peak(dbm)
        vsrc[here] = peak * np.cos(angle[here])
        vpin[here] = pin * peak * np.cos(angle[here] + 0.2)
        vout[here] = GAIN * saturation * np.tanh(drive * np.cos(angle[here] + PHASE) / saturation)

    # bias settling in the first periods of a step, and cascode overshoot
    settling = active & (since_start < (SETTLE - 1) * PERIOD)
    vout[settling] *= 0.7
    overshoot = np.where(active, 0.05 * np.exp(-since_start / (0.3 * PERIOD)), 0.0)
    vds3p = 0.6 + sides[0] * vsrc + overshoot
    vds3n = 0.6 - sides[1] * vsrc + overshoot
    vsinkp = 0.45 + 0.5 * sides[0] * vout
    vsinkn = 0.45 - 0.5 * sides[1] * vout
    return time, {"vsrc": vsrc, "vout": vout, "vpin": vpin, "vds3p": vds3p, "vds3n": vds3n,
                  "vsinkp": vsinkp, "vsinkn": vsinkn}


def command(path, steps=STEPS, rsource=RSOURCE):
    return [str(path), "--freq", str(FREQ), "--t0", repr(T0), "--periods", str(PERIODS),
            "--settle", str(SETTLE), "--start-dbm", str(START_DBM), "--step-db", str(STEP_DB),
            "--steps", str(steps), "--rsource", str(rsource)]


def expected_trough(time, vectors):
    """Lowest sink vds in the step that holds the 1 dB point."""
    index = math.ceil((analytic_point(0) - START_DBM) / STEP_DB)
    window = (time >= T0 + index * PERIODS * PERIOD) & (time <= T0 + (index + 1) * PERIODS * PERIOD)
    return min(vectors["vsinkp"][window].min(), vectors["vsinkn"][window].min())


def expected_peak(time, vectors):
    """Largest cascode vds up to the first step 3 dB past the 1 dB point."""
    last = math.ceil((analytic_point(0) + 3 - START_DBM) / STEP_DB)
    assert START_DBM + last * STEP_DB - (analytic_point(0) + 3) > 0.3
    window = (time >= T0) & (time <= T0 + (last + 1) * PERIODS * PERIOD)
    return max(vectors["vds3p"][window].max(), vectors["vds3n"][window].max())


# --------------------------------------------------------------------------
# Compression point
# --------------------------------------------------------------------------

@pytest.mark.parametrize("sides", [(1.0, 0.6), (0.6, 1.0)], ids=["p", "n"])
def test_source_voltage_definition(wrdata_file, capsys, sides):
    time, vectors = sweep(sides=sides)
    path = wrdata_file("compress.txt", "time", time, vectors)
    assert compress.main(command(path)) == 0
    output = capsys.readouterr().out
    result = parse_figures(output)

    assert set(result) == {"ip1db_dbm", "m3_vds_peak_v", "sink_vds_min_v"}
    assert result["ip1db_dbm"] == pytest.approx(analytic_point(0), abs=0.2)
    assert analytic_point(1) - analytic_point(0) > 4
    assert abs(result["ip1db_dbm"] - analytic_point(1)) > 3
    assert result["m3_vds_peak_v"] == pytest.approx(expected_peak(time, vectors), abs=2e-4)
    assert result["sink_vds_min_v"] == pytest.approx(expected_trough(time, vectors), abs=2e-4)
    assert result["sink_vds_min_v"] < 0.45 - 0.1

    steps = [line.split() for line in output.splitlines() if line.startswith("step")]
    assert len(steps) == STEPS
    for index in (0, 20, 29):
        gain, pin_gain = model_gains(START_DBM + index * STEP_DB)
        assert float(steps[index][1]) == pytest.approx(START_DBM + index * STEP_DB, abs=0.05)
        assert float(steps[index][4]) == pytest.approx(gain, abs=0.02)
        assert float(steps[index][8]) == pytest.approx(pin_gain, abs=0.02)


def test_overshoot_counts_toward_the_peak(wrdata_file, capsys):
    time, vectors = sweep()
    assert compress.main(command(wrdata_file("compress.txt", "time", time, vectors))) == 0
    peak = parse_figures(capsys.readouterr().out)["m3_vds_peak_v"]

    position = (time - T0) % (PERIODS * PERIOD)
    settled = (time >= T0) & (position >= SETTLE * PERIOD) & (vectors["vsrc"] != 0)
    last = math.ceil((analytic_point(0) + 3 - START_DBM) / STEP_DB)
    settled &= time <= T0 + (last + 1) * PERIODS * PERIOD
    assert peak > vectors["vds3p"][settled].max() + 0.01
    assert peak == pytest.approx(expected_peak(time, vectors), abs=2e-4)


# --------------------------------------------------------------------------
# Sweeps that cannot give a figure
# --------------------------------------------------------------------------

def test_linear_stage_fails(wrdata_file, run_script):
    path = wrdata_file("compress.txt", "time", *sweep(saturation=100.0))
    result = run_script("compress", *command(path))
    assert result.returncode == 2
    assert "never falls" in result.stderr
    assert "=" not in result.stdout


def test_sweep_short_of_3_db_past_fails(wrdata_file):
    steps = math.floor((analytic_point(0) + 3 - START_DBM) / STEP_DB)
    path = wrdata_file("compress.txt", "time", *sweep(steps=steps))
    with pytest.raises(DataError, match="short of"):
        compress.main(command(path, steps=steps))


def test_wrong_source_resistance_fails(wrdata_file):
    path = wrdata_file("compress.txt", "time", *sweep(steps=4))
    with pytest.raises(DataError, match="sweep asks for"):
        compress.main(command(path, steps=4, rsource=50.0))


def test_missing_column_fails(wrdata_file, run_script):
    time, vectors = sweep(steps=4)
    del vectors["vds3n"]
    result = run_script("compress", *command(wrdata_file("compress.txt", "time", time, vectors),
                                             steps=4))
    assert result.returncode == 2
    assert "vds3n" in result.stderr
    assert "=" not in result.stdout
