# ==========================================================================
# test_model_va.py  compiled Verilog-A model against its own equations
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import model_fit
from conftest import parse_figures
from noisefig import BOLTZMANN, T0

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RSOURCE = 100.0
FREQ = 900e6

# tuned to 900 MHz, with rin away from the source so that it matters
PARAMETERS = {
    "rin": 80.0, "vn": 0.5e-9,
    "gm1": 30e-3, "gm3": 50e-3, "rt": 500.0, "lt": 18e-9,
    "ct": 1 / ((2 * math.pi * FREQ) ** 2 * 18e-9), "af": 0.8,
    "gmc": 25e-3, "rc": 4.0, "lc": 1e-9, "vocm": 0.6,
}

# stepped tone from 14 dB below the cubic's 1 dB point, as the bench places it
STEP_DB = 2
STEPS = 12


def cubic_points(values):
    return model_fit.cubic_points(values["gm1"], values["gm3"], values["rin"], RSOURCE)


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


def run_model(folder, osdi, values):
    """The model bench's model deck, with a given card, at tt."""
    text = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + f"\nosdi '{osdi}'\n")
    start = 2 * math.floor((cubic_points(values)[1] - 14) / 2)
    card = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    (folder / "model.sp").write_text("\n".join([
        "* model deck at tt, given parameters",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        ".param vdd=1.2",
        f".model ribtune_fit ribtune_model {card}",
        f".param vocm_fit={values['vocm']}",
        f".param f0={FREQ} t0=5e-9 n_per=20 n_steps={STEPS} p_start={start} p_step={STEP_DB}",
        ".param f_low=899e6 f_high=901e6 p_two=-40",
        f".include {ROOT}/benches/model_va.sp",
    ]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?m)^Error", done.stdout + done.stderr), done.stdout + done.stderr
    return start, parse_figures("\n".join(re.findall(r"(?m)^\w+ = \S+$", done.stdout)))


def reduce(capsys, *argv):
    assert model_fit.main([str(word) for word in argv]) == 0
    return parse_figures(capsys.readouterr().out)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, osdi):
    folder = tmp_path_factory.mktemp("nominal")
    start, figures = run_model(folder, osdi, PARAMETERS)
    return folder, start, figures


# --------------------------------------------------------------------------
# Small signal
# --------------------------------------------------------------------------

def test_gain_at_resonance(nominal):
    _, _, figures = nominal
    expected = 20 * math.log10(PARAMETERS["gm1"] * PARAMETERS["rt"] * PARAMETERS["af"])
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_common_mode_rejection(nominal):
    _, _, figures = nominal
    load = abs(complex(PARAMETERS["rc"], 2 * math.pi * FREQ * PARAMETERS["lc"]))
    common = 20 * math.log10(PARAMETERS["gmc"] * load * PARAMETERS["af"])
    assert figures["cmrr_db"] == pytest.approx(figures["gain_db"] - common, abs=0.01)


def test_noise_voltage_is_in_volts_per_root_hertz(nominal, run_script):
    folder, _, _ = nominal
    result = run_script("noisefig", folder / "model_noise.txt", "--freq", FREQ)
    assert result.returncode == 0, result.stderr
    share = PARAMETERS["rin"] / (PARAMETERS["rin"] + RSOURCE)
    factor = 1 + PARAMETERS["vn"] ** 2 / (4 * BOLTZMANN * T0 * RSOURCE * share ** 2)
    assert parse_figures(result.stdout)["nf_db"] == pytest.approx(10 * math.log10(factor), abs=0.01)


# --------------------------------------------------------------------------
# Cubic term
# --------------------------------------------------------------------------

def test_two_tone_intercept_of_the_cubic(nominal, capsys):
    folder, _, _ = nominal
    result = reduce(capsys, "iip3", folder / "model_two_tone.txt", "--tones", 899e6, 901e6,
                    "--window", 1e-6, "--level-dbm", -40)
    # a factor of 2 in gm3 or in rin moves the intercept by 3 dB or more
    assert result["iip3_dbm"] == pytest.approx(cubic_points(PARAMETERS)[0], abs=0.2)


def test_cubic_compresses(nominal, capsys):
    folder, start, _ = nominal
    result = reduce(capsys, "compress", folder / "model_step.txt", "--freq", FREQ, "--t0", 5e-9,
                    "--periods", 20, "--settle", 8, "--start-dbm", start, "--step-db", STEP_DB,
                    "--steps", STEPS)
    assert result["model_ip1db_dbm"] == pytest.approx(cubic_points(PARAMETERS)[1], abs=0.2)


def test_operating_point_at_the_output_common_mode(tmp_path, osdi):
    _, figures = run_model(tmp_path, osdi, dict(PARAMETERS, vocm=0.2))
    assert "gain_db" not in figures
