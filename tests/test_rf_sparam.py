# ==========================================================================
# test_rf_sparam.py  differential and common-mode S-parameter checks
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


def from_modes(freq, sdd, scc=None, conversion=0):
    """Single-ended four-port of a known Sdd and Scc, built with skrf's gmm2se.
    conversion fills Sdc and Scd."""
    modes = np.full((len(freq), 4, 4), conversion, dtype=complex)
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


def mu_by_search(s11, s12, s21, s22, points=200000):
    """Smallest |load| on the output stability circle, from its definition.

    The load that gives an input reflection G is (G - S11) / (G S22 - Delta),
    so the unit circle of G maps onto the stability circle. Valid for
    |S11| < 1, where the matched load is stable."""
    delta = s11 * s22 - s12 * s21
    reflection = np.exp(2j * np.pi * np.arange(points) / points)
    return np.min(np.abs((reflection - s11) / (reflection * s22 - delta)))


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
    assert result["mu_min"] == pytest.approx(
        mu_by_search(S11 - S12, S13 - S14, S31 - S41, S33 - S34), abs=1e-4)
    # Scc11 = S11 + S12 and so on, at 25 ohm
    assert result["k_cm_min"] == pytest.approx(
        rollett(S11 + S12, S13 + S14, S31 + S41, S33 + S34), abs=1e-4)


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


def common_half_circuit(freq):
    """Scc of tests/cases/sparam_diff.sp: only the two 1 kohm feedback
    resistors carry common mode, 500 ohm in series at 25 ohm."""
    return two_port(*(np.full(len(freq), value) for value in (500 / 550, 50 / 550, 50 / 550,
                                                                500 / 550)))


def test_ngspice_four_port(run_script):
    freq, vectors = wrdata.read(NGSPICE, scale="frequency")
    single = np.stack([np.stack([vectors[f"s_{row}_{column}"] for column in range(1, 5)], -1)
                       for row in range(1, 5)], -2)
    expected = half_circuit(freq)
    np.testing.assert_allclose(sparam.differential(freq, single), expected, atol=1e-6)
    np.testing.assert_allclose(sparam.common(freq, single), common_half_circuit(freq), atol=1e-6)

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
    assert reduced["mu_min"] == pytest.approx(
        min(mu_by_search(*expected[point].ravel()) for point in range(len(freq))), abs=1e-4)
    # a lone series element sits exactly on the stability boundary
    assert reduced["k_cm_min"] == pytest.approx(1.0, abs=1e-4)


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
# Common-mode K and mu
# --------------------------------------------------------------------------

def constant(count, *values):
    return two_port(*(np.full(count, value, dtype=complex) for value in values))


@pytest.mark.parametrize("scc, expected", [
    ((0.01, 0.5, 0.5, 0.01), 2.1245),
    ((0.5, 0.3, 3.0, 0.5), 0.5125),
    ((0.6j, 0.8, 0.8, 0.6j), 1.0),
])
def test_known_common_mode_k(wrdata_file, capsys, scc, expected):
    # Sdd has K = 2.011 and the conversion blocks are filled, so only the
    # Scc block can give these values
    count = len(FREQS)
    sdd = constant(count, 0.3j, 0.1, 2.0, 0.4)
    single = from_modes(FREQS, sdd, constant(count, *scc), conversion=0.03 - 0.02j)
    result = figures(capsys, s_file(wrdata_file, FREQS, single))
    assert result["k_cm_min"] == pytest.approx(expected, abs=2e-4)
    assert result["k_min"] == pytest.approx(2.011, abs=2e-4)


@pytest.mark.parametrize("sdd, expected", [
    ((0.5, 0.3, 3.0, 0.5), 0.75 / 1.725),
    ((0.5, 0.3, 3.0, 0.2), 0.5),
    ((0.2, 0.3, 3.0, 0.5), 0.96 / 1.56),
    ((0.3j, 0.1, 2.0, 0.4), 1.5995),
    ((0.01, 0.5, 0.5, 0.01), 3.8092),
])
def test_known_mu(wrdata_file, capsys, sdd, expected):
    # the second and third differ only in which port is which, and the
    # fourth needs the conjugate of S11
    assert mu_by_search(*sdd) == pytest.approx(expected, abs=1e-4)
    block = constant(len(FREQS), *sdd)
    result = figures(capsys, s_file(wrdata_file, FREQS, from_modes(FREQS, block)))
    assert result["mu_min"] == pytest.approx(expected, abs=2e-4)


def test_k_above_one_with_mu_below_one(wrdata_file, capsys):
    # matched, with |Delta| = |S12 S21| = 2
    block = constant(len(FREQS), 0, 0.5, 4.0, 0)
    result = figures(capsys, s_file(wrdata_file, FREQS, from_modes(FREQS, block)))
    assert result["k_min"] == pytest.approx(1.25, abs=1e-4)
    assert result["mu_min"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_lowest_common_mode_k_and_mu_in_either_order(wrdata_file, capsys, order):
    # reverse transmission grows point by point, in Sdd one way and in Scc
    # the other, and the points outside 0.1 to 10 GHz are worse than any
    freq = np.concatenate(([0.05e9], FREQS, [12e9]))
    count = len(freq)
    ramp = np.linspace(0.05, 0.25, count - 2)
    if order == "falling":
        ramp = ramp[::-1]
    match = np.full(count, 0.01)
    match[[0, -1]] = 0.5
    reverse_dd = np.concatenate(([0.4], ramp, [0.4]))
    reverse_cc = np.concatenate(([0.4], ramp[::-1], [0.4]))
    sdd = two_port(match, reverse_dd, np.full(count, 3.0), match)
    scc = two_port(match, reverse_cc, np.full(count, 2.0), match)
    result = figures(capsys, s_file(wrdata_file, freq, from_modes(freq, sdd, scc)))
    assert result["mu_min"] == pytest.approx(mu_by_search(0.01, 0.25, 3.0, 0.01), abs=1e-4)
    assert result["k_cm_min"] == pytest.approx(rollett(0.01, 0.25, 2.0, 0.01), abs=1e-4)
    assert result["k_min"] == pytest.approx(rollett(0.01, 0.25, 3.0, 0.01), abs=1e-4)


def test_unilateral_common_mode_fails(wrdata_file):
    scc = constant(len(FREQS), 0.6, 0, 0.1, 0.5)
    path = s_file(wrdata_file, FREQS, from_modes(FREQS, plain_sdd(len(FREQS)), scc))
    with pytest.raises(DataError, match="common-mode K is unbounded"):
        sparam.main([str(path), *BAND, *STABILITY])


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
    assert set(parse_figures(result.stdout)) == {"s11_max_db", "k_min", "k_cm_min", "mu_min",
                                                 "sdd21_900_db"}

    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("S_3_4", "S_3_5")] + lines[1:]) + "\n")
    result = run_script("sparam", path, *BAND, *STABILITY)
    assert result.returncode == 2
    assert "s_3_4" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("damage", ["missing", "letters", "short row"])
def test_broken_file_gives_no_figure(run_script, wrdata_file, damage):
    path = s_file(wrdata_file, FREQS, from_modes(FREQS, plain_sdd(len(FREQS))))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "letters":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[5] = lines[5].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    result = run_script("sparam", path, *BAND, *STABILITY)
    assert result.returncode == 2
    assert "sparam.py:" in result.stderr
    assert "=" not in result.stdout
