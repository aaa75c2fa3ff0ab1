# ==========================================================================
# test_model_va.py  compiled Verilog-A model against its own equations
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import intermod
import model_fit
from conftest import parse_figures
from noisefig import BOLTZMANN, T0

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RSOURCE = 100.0
FREQ = 900e6

# tuned to 900 MHz in both modes, with rin away from the source so that it
# matters
TUNED_CT = 1 / ((2 * math.pi * FREQ) ** 2 * 18e-9)
PARAMETERS = {
    "rin": 80.0, "vn": 0.5e-9,
    "gm1": 30e-3, "gm3": 50e-3, "rt": 500.0, "lt": 18e-9, "ct": TUNED_CT, "gt3": 0.0, "gt5": 0.0,
    "af": 0.8, "gmc": 25e-3, "rc": 4.0, "lc": 1e-9, "vocm": 0.6,
    "share": 0.3, "share_cm": 0.4, "rt_low": 420.0, "lt_low": 18e-9, "ct_low": TUNED_CT,
    "gt3_low": 0.0, "gt5_low": 0.0, "rc_low": 3.0, "lc_low": 1.2e-9,
    "rin_lp": 65.0, "vn_lp": 0.8e-9, "gm1_lp": 21e-3, "gm3_lp": 40e-3, "rt_lp": 620.0, "lt_lp": 18e-9,
    "ct_lp": TUNED_CT, "gt3_lp": 0.0, "gt5_lp": 0.0, "af_lp": 0.7, "gmc_lp": 17e-3, "rc_lp": 4.5,
    "lc_lp": 0.8e-9, "vocm_lp": 0.55,
}

# every mode's suffix on the tank and on the input terms, and its shares
MODES = {
    "high": {"tank": "", "input": "", "share": None},
    "low": {"tank": "_low", "input": "", "share": "share"},
    "lp": {"tank": "_lp", "input": "_lp", "share": None},
}

# the tank's cubic alone, as the transistors compress
TANK_CUBIC = dict(PARAMETERS, gm3=0.0, gm3_lp=0.0, gt3=4e-4, gt3_low=6e-4, gt3_lp=2e-3)

# the tank's fifth-order term alone
TANK_FIFTH = dict(PARAMETERS, gm3=0.0, gm3_lp=0.0, gt5=2e-3, gt5_low=1e-2, gt5_lp=2e-2)

# two tones as the bench runs them, each level in both modes
TONES = (896e6, 904e6)
TWO_TONE_DBM = {"high": -30.0, "low": -20.0}
TWO_TONE_WINDOW = 125e-9

# short tone, 2 dB steps from 3 dB below the point
STEP_DB = 2
STEPS = 5


def cubic_points(values, suffix=""):
    return model_fit.cubic_points(values["gm1" + suffix], values["gm3" + suffix], values["rin" + suffix],
                                  RSOURCE)


def tank_point(values, mode):
    """1 dB point of a tuned tank with its terms across it, in available power.

    The conductance grows by 10^(1/20) where (3/4) gt3 A^2 + (5/8) gt5 A^4
    makes up the difference, a quadratic in A^2.
    """
    tank, front, share = MODES[mode]["tank"], MODES[mode]["input"], MODES[mode]["share"]
    share = values[share] if share else 1.0
    rise = 10 ** (1 / 20)
    conductance = 1 / values["rt" + tank]
    third, fifth = 0.75 * values["gt3" + tank], 0.625 * values["gt5" + tank]
    excess = (rise - 1) * conductance
    if fifth == 0:
        square = excess / third
    else:
        square = (math.sqrt(third ** 2 + 4 * fifth * excess) - third) / (2 * fifth)
    vpin = math.sqrt(square) * rise * conductance / (share * values["gm1" + front])
    return model_fit.pin_to_dbm(vpin, values["rin" + front], RSOURCE)


def model_points(values):
    if values["gt3"] == 0 and values["gt5"] == 0:
        return [cubic_points(values, MODES[mode]["input"])[1] for mode in MODES]
    return [tank_point(values, mode) for mode in MODES]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled from model/ribtune.va for this test run."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, so model/ribtune.va cannot be compiled")
    target = tmp_path_factory.mktemp("model") / "ribtune.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/ribtune.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and target.exists(), done.stdout + done.stderr
    return target


def run_model(folder, osdi, values, deck="model_va.sp"):
    """A deck of the model bench, with a given card, at tt."""
    text = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + f"\nosdi '{osdi}'\n")
    high, low, lp = (round(point) - 3 for point in model_points(values))
    card = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    (folder / "model.sp").write_text("\n".join([
        "* model deck at tt, given parameters",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        ".param vdd=1.2",
        f".model ribtune_fit ribtune_model {card}",
        f".param vocm_fit={values['vocm']} vocm_fit_lp={values['vocm_lp']}",
        f".param f0={FREQ} t0=5e-9 n_lead=3 n_per=10 n_steps={STEPS} p_step={STEP_DB}",
        f".param p_start_high={high} p_start_low={low} p_start_lp={lp}",
        f".param f_low={TONES[0]} f_high={TONES[1]} p_two={TWO_TONE_DBM['high']} "
        f"p_two_low={TWO_TONE_DBM['low']} t_two={60e-9 + TWO_TONE_WINDOW}",
        f".include {ROOT}/benches/{deck}",
    ]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?m)^Error", done.stdout + done.stderr), done.stdout + done.stderr
    return {"high": high, "low": low, "lp": lp}, parse_figures("\n".join(re.findall(r"(?m)^\w+ = \S+$", done.stdout)))


def reduce(capsys, *argv):
    assert model_fit.main([str(word) for word in argv]) == 0
    return parse_figures(capsys.readouterr().out)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, osdi):
    folder = tmp_path_factory.mktemp("nominal")
    starts, figures = run_model(folder, osdi, PARAMETERS)
    return folder, starts, figures


@pytest.fixture(scope="module")
def tank_fifth(tmp_path_factory, osdi):
    folder = tmp_path_factory.mktemp("tank_fifth")
    run_model(folder, osdi, TANK_FIFTH)
    return folder


@pytest.fixture(scope="module")
def tank_cubic(tmp_path_factory, osdi):
    folder = tmp_path_factory.mktemp("tank_cubic")
    _, figures = run_model(folder, osdi, TANK_CUBIC)
    starts, _ = run_model(folder, osdi, TANK_CUBIC, deck="model_va_tone.sp")
    return folder, starts, figures


# --------------------------------------------------------------------------
# Small signal
# --------------------------------------------------------------------------

def test_gain_at_resonance(nominal):
    _, _, figures = nominal
    expected = 20 * math.log10(PARAMETERS["gm1"] * PARAMETERS["rt"] * PARAMETERS["af"])
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_low_gain_share_and_tank(nominal):
    # a factor of 2 in the share is 6 dB
    _, _, figures = nominal
    expected = 20 * math.log10(PARAMETERS["share"] * PARAMETERS["gm1"] * PARAMETERS["rt_low"] * PARAMETERS["af"])
    assert figures["gain_low_db"] == pytest.approx(expected, abs=0.01)


def test_low_power_gain(nominal):
    # rt_lp and gm1_lp against rt and gm1 are 0.4 and 3.1 dB, af_lp 1.2 dB
    _, _, figures = nominal
    expected = 20 * math.log10(PARAMETERS["gm1_lp"] * PARAMETERS["rt_lp"] * PARAMETERS["af_lp"])
    assert figures["gain_lp_db"] == pytest.approx(expected, abs=0.01)


def test_low_gain_in_low_power_takes_both(nominal):
    # the share on the low-power pair, and both modes' changes of the tank
    _, _, figures = nominal
    values = PARAMETERS
    conductance = 1 / values["rt_low"] + 1 / values["rt_lp"] - 1 / values["rt"]
    expected = 20 * math.log10(values["share"] * values["gm1_lp"] * values["af_lp"] / conductance)
    assert figures["gain_low_lp_db"] == pytest.approx(expected, abs=0.01)


def mode_terms(mode):
    """rc, lc, gmc, af and the common-mode share of one mode of the model."""
    values = PARAMETERS
    low, lp = "low" in mode, "lp" in mode
    rc = values["rc"] + low * (values["rc_low"] - values["rc"]) + lp * (values["rc_lp"] - values["rc"])
    lc = values["lc"] + low * (values["lc_low"] - values["lc"]) + lp * (values["lc_lp"] - values["lc"])
    gmc = values["gmc_lp" if lp else "gmc"]
    af = values["af_lp" if lp else "af"]
    share = values["share_cm"] if low else 1.0
    return rc, lc, gmc, af, share


@pytest.mark.parametrize("suffix", ["", "_low", "_lp", "_low_lp"])
def test_common_mode_rejection(nominal, suffix):
    _, _, figures = nominal
    rc, lc, gmc, af, share = mode_terms(suffix)
    load = abs(complex(rc, 2 * math.pi * FREQ * lc))
    common = 20 * math.log10(share * gmc * load * af)
    assert figures[f"cmrr{suffix}_db"] == pytest.approx(figures[f"gain{suffix}_db"] - common, abs=0.01)


@pytest.mark.parametrize("suffix", ["", "_lp"])
def test_noise_voltage_is_in_volts_per_root_hertz(nominal, run_script, suffix):
    folder, _, _ = nominal
    result = run_script("noisefig", folder / f"model_noise{suffix}.txt", "--freq", FREQ)
    assert result.returncode == 0, result.stderr
    share = PARAMETERS["rin" + suffix] / (PARAMETERS["rin" + suffix] + RSOURCE)
    factor = 1 + PARAMETERS["vn" + suffix] ** 2 / (4 * BOLTZMANN * T0 * RSOURCE * share ** 2)
    assert parse_figures(result.stdout)["nf_db"] == pytest.approx(10 * math.log10(factor), abs=0.01)


# --------------------------------------------------------------------------
# Cubic terms
# --------------------------------------------------------------------------

def intercepts(capsys, path, mode):
    arguments = [path, "--tones", *TONES, "--window", TWO_TONE_WINDOW, "--level-dbm", TWO_TONE_DBM[mode]]
    assert intermod.main([str(word) for word in arguments]) == 0
    return parse_figures(capsys.readouterr().out)


def test_two_tone_intercept_of_the_input_cubic(nominal, capsys):
    folder, _, _ = nominal
    result = intercepts(capsys, folder / "model_two_tone_high", "high")
    # a factor of 2 in gm3 or in rin moves the intercept by 3 dB or more
    for side in ("below", "above"):
        assert result[f"iip3_{side}_dbm"] == pytest.approx(cubic_points(PARAMETERS)[0], abs=0.2)


def fifth_order_intercept(values, suffix, level_dbm, iterations=200):
    """IIP3 of two tones through the tank with gt5 v^5 across it, in available power.

    The tank shorts every harmonic, so its voltage is the envelope E of the
    products around the tones, and gt5 v^5 puts (5/8) gt5 |E|^4 E back into
    the band. Each product k spacings from the low tone then solves
    Y(f_k) V_k = I_k - N_k, by fixed-point iteration over one period of the
    spacing.
    """
    share = values["share"] if suffix else 1.0
    source = math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (level_dbm / 10))
    current = share * values["gm1"] * source * values["rin"] / (values["rin"] + RSOURCE)
    spacing = TONES[1] - TONES[0]
    orders = np.arange(-3, 5)
    omega = 2 * math.pi * (TONES[0] + orders * spacing)
    admittance = (1 / values["rt" + suffix] + 1j * omega * values["ct" + suffix]
                  + 1 / (1j * omega * values["lt" + suffix]))
    drive = np.where((orders == 0) | (orders == 1), current, 0.0)
    angle = 2 * math.pi * np.arange(1024) / 1024
    basis = np.exp(1j * np.outer(orders, angle))
    voltage = drive / admittance
    for _ in range(iterations):
        envelope = voltage @ basis
        band = 0.625 * values["gt5" + suffix] * np.abs(envelope) ** 4 * envelope
        voltage = 0.5 * voltage + 0.5 * (drive - basis.conj() @ band / len(angle)) / admittance
    fundamental, product = abs(voltage[orders == 0][0]), abs(voltage[orders == -1][0])
    return level_dbm + 10 * math.log10(fundamental / product)


@pytest.mark.parametrize("mode, suffix", [("high", ""), ("low", "_low")])
def test_two_tone_intercept_of_the_fifth_order_term(tank_fifth, capsys, mode, suffix):
    # IM3 of a fifth-order term grows as the fifth power, so a factor of 2
    # in gt5 moves the intercept at a given level by 3 dB
    result = intercepts(capsys, tank_fifth / f"model_two_tone_{mode}", mode)
    expected = fifth_order_intercept(TANK_FIFTH, suffix, TWO_TONE_DBM[mode])
    for side in ("below", "above"):
        assert result[f"iip3_{side}_dbm"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("mode", MODES)
def test_tank_cubic_compresses(tank_cubic, capsys, mode):
    # a factor of 2 in gt3 moves the point by 3 dB, in the share by 6 dB
    folder, starts, figures = tank_cubic
    result = reduce(capsys, "compress", folder / f"model_window_{mode}", "--freq", FREQ, "--t0", 5e-9,
                    "--periods", 10, "--settle", 5, "--start-dbm", starts[mode], "--step-db", STEP_DB,
                    "--steps", STEPS, "--reference-gain-db", figures[f"source_gain{MODES[mode]['tank']}_db"])
    assert result["ip1db_dbm"] == pytest.approx(tank_point(TANK_CUBIC, mode), abs=0.3)


def test_estimate_of_the_tank_cubic_agrees(tank_cubic, capsys):
    arguments = ["estimate", "--freq", FREQ, "--share", 1]
    for name in ("rin", "gm1", "gm3", "gt3", "gt5", "rt", "lt", "ct"):
        arguments += [f"--{name}", TANK_CUBIC[name]]
    result = reduce(capsys, *arguments)
    assert result["estimate_ip1db_dbm"] == pytest.approx(tank_point(TANK_CUBIC, "high"), abs=0.01)


@pytest.mark.parametrize("name", ["vocm", "vocm_lp"])
def test_operating_point_at_the_output_common_mode(tmp_path, osdi, name):
    _, figures = run_model(tmp_path, osdi, dict(PARAMETERS, **{name: 0.2}))
    assert "gain_db" not in figures
