# ==========================================================================
# test_rf_sparam.py  differential S-parameter checks
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

import sparam
import wrdata
from conftest import parse_figures
from wrdata import DataError

BAND      = ["--band", "880e6", "920e6"]
STABILITY = ["--stability", "0.1e9", "10e9"]
NGSPICE   = Path(__file__).parent / "cases" / "sparam_diff.txt"
FREQS     = np.array([0.1e9, 0.5e9, 0.87e9, 0.88e9, 0.89e9, 0.9e9, 0.91e9, 0.92e9,
                      0.93e9, 2e9, 5e9, 10e9])


def s_file(wrdata_file, freq, single, order=None):
    """Write S_1_1 to S_4_4 with ngspice port numbers, in any column order."""
    names = [(row, column) for row in range(4) for column in range(4)]
    if order is not None:
        names = [names[index] for index in order]
    vectors = {f"S_{row + 1}_{column + 1}": single[:, row, column] for row, column in names}
    return wrdata_file("sp.txt", "frequency", freq, vectors)


def from_modes(freq, sdd, scc=None):
    """Single-ended four-port of a known Sdd, built with skrf's gmm2se."""
    modes = np.zeros((len(freq), 4, 4), dtype=complex)
    modes[:, 0:2, 0:2] = sdd
    modes[:, 2:4, 2:4] = [[0.6, 0.02], [0.1, 0.5]] if scc is None else scc
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=modes,
                           z0=np.array([100.0, 100.0, 25.0, 25.0]))
    network.gmm2se(p=2, z0_se=50.0)
    return network.s


def two_port(s11, s12, s21, s22):
    return np.moveaxis(np.array([[s11, s12], [s21, s22]], dtype=complex), -1, 0)


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def figures(capsys, path, *options):
    assert sparam.main([str(path), *BAND, *STABILITY, *options]) == 0
    return parse_figures(capsys.readouterr().out)


# --------------------------------------------------------------------------
# Port numbering
# --------------------------------------------------------------------------

# A four-port that is symmetric between its p and n halves, written directly
# in ngspice numbering (1 inp, 2 inn, 3 outp, 4 outn). The textbook mixed-mode
# relations give Sdd11 = S11 - S12, Sdd22 = S33 - S34, Sdd21 = S31 - S41 and
# Sdd12 = S13 - S14 without any help from skrf.
S11, S12 = 0.30 + 0.10j, 0.15 - 0.05j
S33, S34 = 0.25 + 0.00j, -0.10 + 0.05j
S31, S41 = 2.00 + 1.00j, -1.50 - 0.50j
S13, S14 = 0.02 + 0.01j, -0.01 + 0.00j


def symmetric_four_port(count):
    single = np.array([[S11, S12, S13, S14],
                       [S12, S11, S14, S13],
                       [S31, S41, S33, S34],
                       [S41, S31, S34, S33]])
    return np.repeat(single[np.newaxis], count, axis=0)


@pytest.mark.parametrize("order", [None, list(range(15, -1, -1))])
def test_ngspice_port_numbering(wrdata_file, capsys, order):
    path = s_file(wrdata_file, FREQS, symmetric_four_port(len(FREQS)), order)
    result = figures(capsys, path)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(abs(S11 - S12)), abs=1e-4)
    assert result["sdd21_900_db"] == pytest.approx(20 * math.log10(abs(S31 - S41)), abs=1e-4)
    assert result["k_min"] == pytest.approx(rollett(S11 - S12, S13 - S14, S31 - S41, S33 - S34),
                                            abs=1e-4)


def half_circuit(freq):
    """Sdd of tests/cases/sparam_diff.sp from its differential half-circuit."""
    omega = 2 * np.pi * freq
    admittance = np.zeros((len(freq), 2, 2), dtype=complex)
    admittance[:, 0, 0] = 1 / 100 + 1j * omega * 2e-12 + 1 / 1e3
    admittance[:, 0, 1] = -1 / 1e3
    admittance[:, 1, 0] = -1 / 1e3 - 0.1
    admittance[:, 1, 1] = 1 / 100 + 1 / 1e3
    unity = np.eye(2)
    return (unity - 50 * admittance) @ np.linalg.inv(unity + 50 * admittance)


def test_ngspice_four_port(run_script):
    freq, vectors = wrdata.read(NGSPICE, scale="frequency")
    single = np.stack([np.stack([vectors[f"s_{row}_{column}"] for column in range(1, 5)], -1)
                       for row in range(1, 5)], -2)
    expected = half_circuit(freq)
    np.testing.assert_allclose(sparam.differential(freq, single), expected, atol=1e-6)

    band = (freq >= 880e6) & (freq <= 920e6)
    center = np.argmin(abs(freq - 900e6))
    result = run_script("sparam", NGSPICE, *BAND, "--stability", "0.8e9", "1e9")
    assert result.returncode == 0, result.stderr
    reduced = parse_figures(result.stdout)
    assert reduced["s11_max_db"] == pytest.approx(
        20 * math.log10(np.abs(expected[band, 0, 0]).max()), abs=1e-4)
    assert reduced["sdd21_900_db"] == pytest.approx(
        20 * math.log10(abs(expected[center, 1, 0])), abs=1e-4)
    assert reduced["k_min"] == pytest.approx(
        rollett(*(expected[:, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
                ).min(), abs=1e-4)


def test_swapped_ports_change_the_answer(wrdata_file, capsys):
    # inn and outp exchanged, as a bench that numbered ports inp, outp, inn,
    # outn would write them
    single = symmetric_four_port(len(FREQS))[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]]
    result = figures(capsys, s_file(wrdata_file, FREQS, single))
    assert abs(result["s11_max_db"] - 20 * math.log10(abs(S11 - S12))) > 1
    assert abs(result["sdd21_900_db"] - 20 * math.log10(abs(S31 - S41))) > 1


# --------------------------------------------------------------------------
# Band and range edges
# --------------------------------------------------------------------------

@pytest.mark.parametrize("worst", ["low", "high"])
def test_worst_match_at_either_band_edge(wrdata_file, capsys, worst):
    # points just outside the band are worse still and must be ignored
    match = np.array([0.05, 0.1, 0.9, 0.3, 0.25, 0.2, 0.15, 0.1, 0.95, 0.1, 0.1, 0.1])
    if worst == "high":
        match[3:8] = match[3:8][::-1]
    sdd = two_port(match * np.exp(0.7j), np.full(12, 0.05), np.full(12, 4.0j), np.full(12, 0.2))
    result = figures(capsys, s_file(wrdata_file, FREQS, from_modes(FREQS, sdd)))
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert result["sdd21_900_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-4)


@pytest.mark.parametrize("worst", ["low", "high"])
def test_lowest_k_at_either_range_edge(wrdata_file, capsys, worst):
    # the first and last points lie outside 0.1 to 10 GHz with K = 0.5125
    freq = np.concatenate(([0.05e9], FREQS, [12e9]))
    reverse = np.full(len(freq), 0.1)
    reverse[1 if worst == "low" else -2] = 0.25
    match = np.full(len(freq), 0.01)
    match[[0, -1]] = 0.5
    reverse[[0, -1]] = 0.3
    sdd = two_port(match, reverse, np.full(len(freq), 3.0), match)
    result = figures(capsys, s_file(wrdata_file, freq, from_modes(freq, sdd)))
    assert result["k_min"] == pytest.approx(rollett(0.01, 0.25, 3.0, 0.01), abs=1e-4)
    assert result["k_min"] == pytest.approx(1.0417, abs=1e-3)


@pytest.mark.parametrize("sdd, expected", [
    ((0.01, 0.5, 0.5, 0.01), 2.1245),
    ((0.5, 0.3, 3.0, 0.5), 0.5125),
    ((0.6j, 0.8, 0.8, 0.6j), 1.0),
])
def test_known_stability_factor(wrdata_file, capsys, sdd, expected):
    # a near-matched 6 dB attenuator, an amplifier with strong feedback, and
    # a lossless reciprocal two-port
    sdd_block = two_port(*(np.full(len(FREQS), value, dtype=complex) for value in sdd))
    result = figures(capsys, s_file(wrdata_file, FREQS, from_modes(FREQS, sdd_block)))
    assert result["k_min"] == pytest.approx(expected, abs=2e-4)


# --------------------------------------------------------------------------
# Incomplete or broken input
# --------------------------------------------------------------------------

def plain_sdd(count):
    return two_port(np.full(count, 0.2), np.full(count, 0.05), np.full(count, 4.0),
                    np.full(count, 0.2))


def test_band_with_two_points_fails(wrdata_file):
    freq = np.array([0.1e9, 0.5e9, 0.885e9, 0.915e9, 2e9, 10e9])
    path = s_file(wrdata_file, freq, from_modes(freq, plain_sdd(len(freq))))
    with pytest.raises(DataError, match="at least 3"):
        sparam.main([str(path), *BAND, *STABILITY])


def test_uncovered_stability_range_fails(wrdata_file):
    freq = FREQS[FREQS <= 5e9]
    path = s_file(wrdata_file, freq, from_modes(freq, plain_sdd(len(freq))))
    with pytest.raises(DataError, match="stability needs"):
        sparam.main([str(path), *BAND, *STABILITY])


def test_no_point_near_900_mhz_omits_sdd21(wrdata_file, capsys):
    freq = np.array([0.1e9, 0.88e9, 0.89e9, 0.91e9, 0.92e9, 10e9])
    path = s_file(wrdata_file, freq, from_modes(freq, plain_sdd(len(freq))))
    result = figures(capsys, path)
    assert "sdd21_900_db" not in result
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)


def test_unilateral_two_port_fails(wrdata_file):
    sdd = two_port(np.full(len(FREQS), 0.2), np.zeros(len(FREQS)), np.full(len(FREQS), 4.0),
                   np.full(len(FREQS), 0.2))
    path = s_file(wrdata_file, FREQS, from_modes(FREQS, sdd))
    with pytest.raises(DataError, match="unbounded"):
        sparam.main([str(path), *BAND, *STABILITY])


def test_command_line_exit_codes(run_script, wrdata_file):
    path = s_file(wrdata_file, FREQS, from_modes(FREQS, plain_sdd(len(FREQS))))
    result = run_script("sparam", path, *BAND, *STABILITY)
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == {"s11_max_db", "k_min", "sdd21_900_db"}

    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("S_3_4", "S_3_5")] + lines[1:]) + "\n")
    result = run_script("sparam", path, *BAND, *STABILITY)
    assert result.returncode == 2
    assert "s_3_4" in result.stderr
    assert "=" not in result.stdout
