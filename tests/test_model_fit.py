# ==========================================================================
# test_model_fit.py  model parameter fits on known blocks
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import model_fit
from conftest import parse_figures
from noisefig import BOLTZMANN, T0
from wrdata import DataError

FREQ    = 900e6
RSOURCE = 100.0

# tank of block 2 and common-mode load
RT      = 560.0
LT      = 18e-9
CT      = 1.0 / ((2 * math.pi * 910e6) ** 2 * LT)
RC      = 3.6
LC      = 1.0e-9

# core of block 1
GM1     = 32e-3
GM3     = 6e-3
GMC     = 31e-3
SHARE   = 0.49

# stepped tone of block 1
T0_TONE = 5e-9
PERIODS = 20
SETTLE  = 8
START   = -32.0
STEP    = 4.0
STEPS   = 6


def figures(capsys, argv):
    assert model_fit.main([str(word) for word in argv]) == 0
    return parse_figures(capsys.readouterr().out)


# --------------------------------------------------------------------------
# Block 2: tank
# --------------------------------------------------------------------------

def tank_files(wrdata_file, impedance=None, freq=None):
    freq = np.linspace(800e6, 1e9, 81) if freq is None else freq
    omega = 2 * math.pi * freq
    if impedance is None:
        impedance = 1 / (1 / RT + 1j * omega * CT + 1 / (1j * omega * LT))
    op = wrdata_file("tank_op.txt", "v-sweep", [1.2], {"vdrain": [1.187]})
    dm = wrdata_file("tank_dm.txt", "frequency", freq, {"zdm": impedance})
    cm = wrdata_file("tank_cm.txt", "frequency", [FREQ],
                     {"zcm": np.array([RC + 2j * math.pi * FREQ * LC])})
    return ["tank", str(op), str(dm), str(cm), "--freq", str(FREQ)]


def test_tank_fit_returns_known_rlc(wrdata_file, capsys):
    result = figures(capsys, tank_files(wrdata_file))
    assert result["rt"] == pytest.approx(RT, rel=1e-5)
    assert result["lt"] == pytest.approx(LT, rel=1e-5)
    assert result["ct"] == pytest.approx(CT, rel=1e-5)
    assert result["rc"] == pytest.approx(RC, rel=1e-5)
    assert result["lc"] == pytest.approx(LC, rel=1e-5)
    assert result["v_drain"] == pytest.approx(1.187)
    assert result["tank_peak_hz"] == pytest.approx(910e6, abs=1.3e6)
    assert abs(result["tank_error_db"]) < 1e-4


def test_tank_fit_holds_with_noisy_points(wrdata_file, capsys):
    freq = np.linspace(800e6, 1e9, 81)
    omega = 2 * math.pi * freq
    impedance = 1 / (1 / RT + 1j * omega * CT + 1 / (1j * omega * LT))
    impedance *= 1 + 1e-3 * np.random.default_rng(5).standard_normal(len(freq))
    result = figures(capsys, tank_files(wrdata_file, impedance))
    assert result["rt"] == pytest.approx(RT, rel=3e-3)
    assert result["lt"] == pytest.approx(LT, rel=3e-3)
    assert result["ct"] == pytest.approx(CT, rel=3e-3)


def test_tank_behind_a_series_inductance_fails(wrdata_file):
    freq = np.linspace(800e6, 1e9, 81)
    omega = 2 * math.pi * freq
    parallel = 1 / (1 / RT + 1j * omega * CT + 1 / (1j * omega * LT))
    with pytest.raises(DataError, match="misses the impedance"):
        model_fit.main(tank_files(wrdata_file, parallel + 1j * omega * 30e-9))


def test_tank_peak_outside_the_sweep_fails(wrdata_file):
    freq = np.linspace(880e6, 990e6, 45)
    omega = 2 * math.pi * freq
    low = 1 / (1 / RT + 1j * omega * CT * 1.3 + 1 / (1j * omega * LT))
    with pytest.raises(DataError, match="sweep's edge"):
        model_fit.main(tank_files(wrdata_file, low, freq))


def test_capacitive_common_mode_load_fails(wrdata_file):
    argv = tank_files(wrdata_file)
    wrdata_file("tank_cm.txt", "frequency", [FREQ], {"zcm": np.array([RC - 5j])})
    with pytest.raises(DataError, match="series with an inductance"):
        model_fit.main(argv)


# --------------------------------------------------------------------------
# Block 1: input resistance, transconductances and cubic term
# --------------------------------------------------------------------------

def stepped_tone(core, start=START, step_db=STEP, steps=STEPS, delay=0.0, points=100):
    """Source, pin voltage and core output of a stepped tone on a uniform grid."""
    period = 1 / FREQ
    interval = period / points
    total = T0_TONE + steps * PERIODS * period
    time = np.arange(round(total / interval) + 1) * interval

    def source(moment):
        step = np.clip(np.floor((moment - T0_TONE) / (PERIODS * period)), 0, steps - 1)
        peak = np.sqrt(8 * RSOURCE * 1e-3 * 10 ** ((start + step_db * step) / 10))
        return np.where(moment >= T0_TONE, peak * np.sin(2 * math.pi * FREQ * (moment - T0_TONE)), 0.0)

    vsrc = source(time)
    return time, vsrc, SHARE * vsrc, core(SHARE * source(time - delay))


def core_current(gm3=GM3, saturation=None):
    if saturation is None:
        return lambda vpin: GM1 * vpin - gm3 * vpin ** 3
    return lambda vpin: GM1 * saturation * np.tanh(vpin / saturation)


def input_files(wrdata_file, zin=complex(98, -6), gm1=GM1, **tone):
    dm = wrdata_file("input_dm.txt", "frequency", [FREQ], {
        "vpin": np.array([0.5 + 0.04j]), "ipin": np.array([(0.5 + 0.04j) / zin]),
        "idrain": np.array([-(0.5 + 0.04j) * gm1 * 1j])})
    cm = wrdata_file("input_cm.txt", "frequency", [FREQ], {
        "vpin_cm": np.array([0.7 - 0.25j]), "idrain_cm": np.array([(0.7 - 0.25j) * GMC])})
    # the drain current lags the pin voltage, as through the gate network
    time, vsrc, vpin, idrain = stepped_tone(core_current(**tone), delay=0.3 / FREQ)
    path = wrdata_file("input_tone.txt", "time", time, {"vsrc": vsrc, "vpin": vpin, "idrain": idrain})
    return [str(word) for word in
            ("input", dm, cm, path, "--freq", FREQ, "--t0", repr(T0_TONE), "--periods", PERIODS,
             "--settle", SETTLE, "--start-dbm", START, "--step-db", STEP, "--steps", STEPS)]


def test_cubic_fit_returns_gm1_and_gm3(wrdata_file, capsys):
    result = figures(capsys, input_files(wrdata_file))
    assert result["gm1"] == pytest.approx(GM1, rel=1e-9)
    assert result["gm1_tone"] == pytest.approx(GM1, rel=2e-4)
    assert result["gm3"] == pytest.approx(GM3, rel=0.01)
    assert result["gmc"] == pytest.approx(GMC, rel=1e-9)

    intercept = math.sqrt(4 * GM1 / (3 * GM3))
    assert result["cubic_iip3_dbm"] == pytest.approx(
        model_fit.pin_to_dbm(intercept, result["rin"], RSOURCE), abs=0.05)
    assert result["cubic_iip3_dbm"] - result["cubic_ip1db_dbm"] == pytest.approx(9.64, abs=0.01)


def test_matched_resistance_keeps_the_pin_share(wrdata_file, capsys):
    zin = complex(98, -6)
    result = figures(capsys, input_files(wrdata_file, zin=zin))
    share = abs(zin / (zin + RSOURCE))
    assert result["rin"] / (result["rin"] + RSOURCE) == pytest.approx(share, rel=1e-6)


def test_expanding_core_fails(wrdata_file):
    with pytest.raises(DataError, match="does not compress"):
        model_fit.main(input_files(wrdata_file, gm3=-GM3))


def test_steps_beyond_the_cubic_fail(wrdata_file):
    with pytest.raises(DataError, match="too large for a cubic"):
        model_fit.main(input_files(wrdata_file, saturation=0.05))


def test_tone_and_ac_gm1_must_agree(wrdata_file):
    with pytest.raises(DataError, match="from the ac value"):
        model_fit.main(input_files(wrdata_file, gm1=1.1 * GM1))


def test_active_input_fails(wrdata_file):
    with pytest.raises(DataError, match="not a passive load"):
        model_fit.main(input_files(wrdata_file, zin=complex(-20, 40)))


# --------------------------------------------------------------------------
# Block 3 and noise
# --------------------------------------------------------------------------

def test_buffer_gain_and_common_mode(wrdata_file, capsys):
    op = wrdata_file("buffer_op.txt", "v-sweep", [1.2], {"vout_cm": [0.65]})
    ac = wrdata_file("buffer_ac.txt", "frequency", [FREQ], {
        "vdrain": np.array([1.0 + 0j]), "vout": np.array([0.8 - 0.11j])})
    result = figures(capsys, ["buffer", str(op), str(ac), "--freq", str(FREQ)])
    assert result["af"] == pytest.approx(abs(0.8 - 0.11j), rel=1e-6)
    assert result["vocm"] == pytest.approx(0.65)


def test_noise_voltage_at_the_pins(wrdata_file, capsys):
    vn = 0.44e-9
    source = 4 * BOLTZMANN * T0 * RSOURCE
    freq = np.array([899e6, 900e6, 901e6])
    density = np.full(3, math.sqrt(source + vn ** 2 / SHARE ** 2))
    noise = wrdata_file("whole_noise.txt", "frequency", freq, {"inoise_spectrum": density})
    ac = wrdata_file("whole_ac.txt", "frequency", freq, {
        "vpin": np.full(3, SHARE * (0.6 + 0.8j)), "vsrc": np.full(3, 1.0 + 0j)})
    result = figures(capsys, ["noise", str(noise), str(ac), "--freq", str(FREQ)])
    assert result["vn"] == pytest.approx(vn, rel=1e-6)


def test_noise_below_the_source_fails(wrdata_file):
    freq = np.array([900e6])
    density = np.array([0.9 * math.sqrt(4 * BOLTZMANN * T0 * RSOURCE)])
    noise = wrdata_file("whole_noise.txt", "frequency", freq, {"inoise_spectrum": density})
    ac = wrdata_file("whole_ac.txt", "frequency", freq, {"vpin": np.array([0.5 + 0j]),
                                                         "vsrc": np.array([1.0 + 0j])})
    with pytest.raises(DataError, match="own noise"):
        model_fit.main(["noise", str(noise), str(ac), "--freq", str(FREQ)])


# --------------------------------------------------------------------------
# Model figures
# --------------------------------------------------------------------------

def two_tone_waveforms(cubic, level=-40.0, step=10e-12, length=1.03e-6):
    time = np.arange(0, length + step / 2, step)
    tone = math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (level / 10))
    vsrc = tone * (np.sin(2 * math.pi * 899e6 * time) + np.sin(2 * math.pi * 901e6 * time))
    vpin = SHARE * vsrc
    return time, {"vsrc": vsrc, "vout": -12 * (vpin - cubic * vpin ** 3)}


@pytest.mark.parametrize("cubic", [1.0, -1.0], ids=["compressing", "expanding"])
def test_two_tone_intercept(wrdata_file, capsys, cubic):
    path = wrdata_file("two_tone.txt", "time", *two_tone_waveforms(cubic))
    result = figures(capsys, ["iip3", str(path), "--tones", "899e6", "901e6", "--window", "1e-6",
                              "--level-dbm", "-40"])
    intercept = math.sqrt(4 / (3 * abs(cubic)))
    assert result["iip3_dbm"] == pytest.approx(
        model_fit.available_dbm(intercept / SHARE, RSOURCE), abs=0.02)


def test_two_tone_of_a_linear_stage_fails(wrdata_file):
    path = wrdata_file("two_tone.txt", "time", *two_tone_waveforms(0.0))
    with pytest.raises(DataError, match="IM3"):
        model_fit.main(["iip3", str(path), "--tones", "899e6", "901e6", "--window", "1e-6",
                        "--level-dbm", "-40"])


def test_two_tone_window_of_broken_periods_fails(wrdata_file):
    path = wrdata_file("two_tone.txt", "time", *two_tone_waveforms(1.0))
    with pytest.raises(DataError, match="whole number of periods"):
        model_fit.main(["iip3", str(path), "--tones", "899e6", "901e6", "--window", "0.9e-6",
                        "--level-dbm", "-40"])


def model_step(start, steps, cubic):
    time, vsrc, _, vout = stepped_tone(lambda vpin: -12 * (vpin - cubic * vpin ** 3),
                                       start=start, step_db=2, steps=steps)
    return time, {"vsrc": vsrc, "vout": vout}


def compress_argv(path, start, steps):
    return ["compress", str(path), "--freq", str(FREQ), "--t0", repr(T0_TONE), "--periods",
            str(PERIODS), "--settle", str(SETTLE), "--start-dbm", str(start), "--step-db", "2",
            "--steps", str(steps)]


def test_model_compression_point(wrdata_file, capsys):
    path = wrdata_file("step.txt", "time", *model_step(-20, 12, 1.0))
    result = figures(capsys, compress_argv(path, -20, 12))
    compression = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)))
    assert result["model_ip1db_dbm"] == pytest.approx(
        model_fit.available_dbm(compression / SHARE, RSOURCE), abs=0.15)


def test_model_that_never_compresses_fails(wrdata_file):
    path = wrdata_file("step.txt", "time", *model_step(-20, 12, -1.0))
    with pytest.raises(DataError, match="never falls"):
        model_fit.main(compress_argv(path, -20, 12))


# --------------------------------------------------------------------------
# Missing and garbled results
# --------------------------------------------------------------------------

def test_missing_block_file_fails(tmp_path, run_script):
    result = run_script("model_fit", "tank", tmp_path / "tank_op.txt", tmp_path / "tank_dm.txt",
                        tmp_path / "tank_cm.txt", "--freq", FREQ)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "=" not in result.stdout


def test_garbled_block_file_fails(wrdata_file, run_script):
    argv = tank_files(wrdata_file)
    dm = Path(argv[2])
    lines = dm.read_text().splitlines()
    lines[30] = lines[30].replace("e+02", "e+0x", 1)
    dm.write_text("\n".join(lines) + "\n")
    result = run_script("model_fit", *argv)
    assert result.returncode == 2
    assert "not a number" in result.stderr
    assert "=" not in result.stdout


def test_real_vector_where_ac_expected_fails(wrdata_file, run_script):
    argv = tank_files(wrdata_file)
    wrdata_file("tank_dm.txt", "frequency", np.linspace(800e6, 1e9, 81), {"zdm": np.ones(81)})
    result = run_script("model_fit", *argv)
    assert result.returncode == 2
    assert "ac vector" in result.stderr
    assert "=" not in result.stdout
