# ==========================================================================
# test_rf_noisefig.py  spot noise figure checks
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import noisefig
from conftest import parse_figures
from wrdata import DataError

BOLTZMANN = 1.380649e-23
FREQS     = np.array([860e6, 880e6, 900e6, 920e6, 940e6])
NGSPICE   = Path(__file__).parent / "cases" / "noisefig_shunt.txt"


def source_density(rsource=100.0):
    return math.sqrt(4 * BOLTZMANN * 290 * rsource)


def noise_file(wrdata_file, densities, freqs=FREQS):
    return wrdata_file("noise.txt", "frequency", freqs, {"inoise_spectrum": densities})


def figure(capsys, *arguments):
    assert noisefig.main([str(argument) for argument in arguments]) == 0
    return parse_figures(capsys.readouterr().out)["nf_db"]


def test_source_noise_alone_is_0_db(wrdata_file, capsys):
    path = noise_file(wrdata_file, np.full(len(FREQS), source_density()))
    assert figure(capsys, path, "--freq", 900e6) == pytest.approx(0.0, abs=1e-4)


def test_twice_the_noise_power_is_3_db(wrdata_file, capsys):
    densities = source_density() * np.array([1.2, 1.1, math.sqrt(2), 1.3, 1.5])
    path = noise_file(wrdata_file, densities)
    assert figure(capsys, path, "--freq", 900e6) == pytest.approx(3.0103, abs=1e-3)
    assert figure(capsys, path, "--freq", 881e6) == pytest.approx(
        20 * math.log10(1.1), abs=1e-3)


def test_ngspice_shunt_loaded_input(capsys):
    assert figure(capsys, NGSPICE, "--freq", 900e6) == pytest.approx(3.0103, abs=1e-3)


def test_source_resistance_sets_the_reference(wrdata_file, capsys):
    path = noise_file(wrdata_file, np.full(len(FREQS), source_density(100.0)))
    assert figure(capsys, path, "--freq", 900e6, "--rsource", 50) == pytest.approx(3.0103, abs=1e-3)


def test_below_the_source_noise_fails(wrdata_file):
    path = noise_file(wrdata_file, np.full(len(FREQS), 0.9 * source_density()))
    with pytest.raises(DataError, match="below"):
        noisefig.main([str(path), "--freq", "900e6"])


def test_no_point_near_the_frequency_fails(wrdata_file):
    path = noise_file(wrdata_file, np.full(3, 2 * source_density()),
                      freqs=np.array([800e6, 905e6, 1000e6]))
    with pytest.raises(DataError, match="from 9e\\+08"):
        noisefig.main([str(path), "--freq", "900e6"])
    noisefig.main([str(path), "--freq", "903e6"])


def test_command_line_exit_codes(run_script, wrdata_file):
    path = noise_file(wrdata_file, np.full(len(FREQS), 2 * source_density()))
    result = run_script("noisefig", path, "--freq", 900e6)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["nf_db"] == pytest.approx(6.0206, abs=1e-3)

    path.write_text(path.read_text().replace("inoise_spectrum", "onoise_spectrum"))
    result = run_script("noisefig", path, "--freq", 900e6)
    assert result.returncode == 2
    assert "inoise_spectrum" in result.stderr
    assert "=" not in result.stdout
