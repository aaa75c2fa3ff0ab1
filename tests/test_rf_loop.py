# ==========================================================================
# test_rf_loop.py  loop gain and phase margin from Tian's two runs
# ==========================================================================

import math

import numpy as np
import pytest

import loop
from conftest import parse_figures, write_wrdata
from wrdata import DataError

FREQ = np.logspace(4, 9, 401)


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def tian_ratios(forward, z_in, z_out):
    """tv and ti of a break between a driver of output impedance z_out and a
    load of input impedance z_in, with forward gain G from the load's voltage
    to the driver's open-circuit output. The true loop gain is
    G z_in / (z_in + z_out)."""
    tv = forward + z_out / z_in
    ti = (1 + forward) * z_in / z_out
    return tv, ti


def exact_margin(gain, first, second):
    """Crossover and phase margin of gain / ((1 + s/first) (1 + s/second))."""
    # |T|^2 = 1 gives a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = -math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return crossing, 180 + phase


def write_loop(tmp_path, name, forward, z_in=2e3, z_out=500.0, freq=FREQ):
    tv, ti = tian_ratios(forward, z_in, z_out)
    return write_wrdata(tmp_path / name, "frequency", freq, {"tv": tv, "ti": ti})


def test_tian_combination_is_exact():
    forward = two_pole(FREQ, 100.0, 1e5, 2e7)
    tv, ti = tian_ratios(forward, 2e3, 500.0)
    np.testing.assert_allclose(loop.loop_gain(tv, ti), forward * 2e3 / 2.5e3, rtol=1e-9)


def test_known_margin(tmp_path):
    # loop gain 80 x 0.8 = 64 at DC, poles at 100 kHz and 20 MHz
    forward = two_pole(FREQ, 80.0, 1e5, 2e7)
    path = write_loop(tmp_path, "loop.txt", forward)
    margin, crossing, gain_db = loop.read_loop(path)
    exact_crossing, exact_pm = exact_margin(64.0, 1e5, 2e7)
    assert margin == pytest.approx(exact_pm, abs=0.3)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    exact_gain = 20 * math.log10(abs(two_pole(np.array([1e6]), 64.0, 1e5, 2e7)[0]))
    assert gain_db == pytest.approx(exact_gain, abs=0.05)


def test_worst_crossing_is_kept(tmp_path):
    # falls through 0 dB at 1 MHz with 90 degrees of margin, then a bump near
    # 10 MHz lifts it above 0 dB again where the phase has fallen further
    x = np.log10(FREQ)
    magnitude_db = 30 - 15 * (x - 4) + 20 * np.exp(-(((x - 7) / 0.2) ** 2))
    phase = -10 - 40 * (x - 4)
    target = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    forward = target * (2e3 + 500.0) / 2e3
    margin, crossing, _ = loop.read_loop(write_loop(tmp_path, "loop.txt", forward))

    # the last fall through 0 dB, found on a fine grid
    fine = np.linspace(7.0, 7.6, 60001)
    fine_db = 30 - 15 * (fine - 4) + 20 * np.exp(-(((fine - 7) / 0.2) ** 2))
    last = fine[np.flatnonzero(fine_db >= 0)[-1]]
    assert crossing == pytest.approx(10 ** last, rel=0.01)
    assert margin == pytest.approx(180 - 10 - 40 * (last - 4), abs=0.2)
    assert margin < 50


@pytest.mark.parametrize("order", ["i_worse", "q_worse"])
def test_smaller_margin_and_gain_in_either_order(tmp_path, capsys, order):
    weak = write_loop(tmp_path, "weak.txt", two_pole(FREQ, 80.0, 1e5, 5e6))
    strong = write_loop(tmp_path, "strong.txt", two_pole(FREQ, 160.0, 1e5, 5e7))
    files = [weak, strong] if order == "i_worse" else [strong, weak]
    assert loop.main([f"i={files[0]}", f"q={files[1]}"]) == 0
    figures = parse_figures(capsys.readouterr().out)
    weak_margin, weak_crossing, weak_gain = loop.read_loop(weak)
    strong_margin, _, strong_gain = loop.read_loop(strong)
    assert weak_margin < strong_margin - 10 and weak_gain < strong_gain - 3
    assert figures["pm_deg"] == pytest.approx(weak_margin, abs=0.01)
    assert figures["fc_mhz"] == pytest.approx(weak_crossing * 1e-6, rel=1e-3)
    assert figures["gain_1mhz_db"] == pytest.approx(weak_gain, abs=0.01)


def test_phase_turned_a_whole_cycle_fails(tmp_path):
    # a loop that is 10 degrees from -180 at its 100 MHz crossing, but whose
    # phase rose by a whole turn near 1 MHz, so its margin reads 370 degrees
    x = np.log10(FREQ)
    magnitude_db = 60 - 15 * (x - 4)
    phase = -10 - 40 * (x - 4) + 360 / (1 + np.exp(-(x - 6) / 0.02))
    target = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    forward = target * (2e3 + 500.0) / 2e3
    with pytest.raises(DataError, match="whole cycle"):
        loop.read_loop(write_loop(tmp_path, "loop.txt", forward))


def test_positive_feedback_fails(tmp_path):
    path = write_loop(tmp_path, "loop.txt", -two_pole(FREQ, 80.0, 1e5, 2e7))
    with pytest.raises(DataError, match="not negative feedback"):
        loop.read_loop(path)


def test_no_crossing_fails(tmp_path):
    path = write_loop(tmp_path, "loop.txt", two_pole(FREQ, 1e6, 1e8, 1e10))
    with pytest.raises(DataError, match="never falls"):
        loop.read_loop(path)


def test_sweep_missing_1mhz_fails(tmp_path):
    freq = np.logspace(6.5, 9, 100)
    path = write_loop(tmp_path, "loop.txt", two_pole(freq, 80.0, 1e5, 2e7), freq=freq)
    with pytest.raises(DataError, match="misses"):
        loop.read_loop(path)


def test_missing_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "loop.txt", "frequency", FREQ, {"tv": two_pole(FREQ, 80.0, 1e5, 2e7)})
    with pytest.raises(DataError, match="no column ti"):
        loop.read_loop(path)


def test_garbled_file_fails(tmp_path):
    path = write_loop(tmp_path, "loop.txt", two_pole(FREQ, 80.0, 1e5, 2e7))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        loop.read_loop(path)


def test_missing_file_exits_non_zero(tmp_path):
    good = write_loop(tmp_path, "loop.txt", two_pole(FREQ, 80.0, 1e5, 2e7))
    with pytest.raises(SystemExit) as exit_info:
        loop.wrdata.run(lambda: loop.main([f"i={good}", f"q={tmp_path / 'absent.txt'}"]))
    assert exit_info.value.code == 2


def test_prefix_and_labels_name_the_figures(tmp_path, capsys):
    weak = write_loop(tmp_path, "weak.txt", two_pole(FREQ, 80.0, 1e5, 5e6))
    strong = write_loop(tmp_path, "strong.txt", two_pole(FREQ, 160.0, 1e5, 5e7))
    assert loop.main(["--prefix", "cm_", f"i_on={strong}", f"q_open={weak}"]) == 0
    figures = parse_figures(capsys.readouterr().out)
    weak_margin = loop.read_loop(weak)[0]
    strong_margin = loop.read_loop(strong)[0]
    assert figures["cm_pm_i_on_deg"] == pytest.approx(strong_margin, abs=0.01)
    assert figures["cm_pm_q_open_deg"] == pytest.approx(weak_margin, abs=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(weak_margin, abs=0.01)
    assert "pm_deg" not in figures


@pytest.mark.parametrize("entry", ["loop.txt", "=loop.txt", "i="])
def test_entry_without_label_fails(tmp_path, entry):
    write_loop(tmp_path, "loop.txt", two_pole(FREQ, 80.0, 1e5, 2e7))
    with pytest.raises(DataError, match="not LABEL=FILE"):
        loop.main([entry.replace("loop.txt", str(tmp_path / "loop.txt"))])


def test_label_given_twice_fails(tmp_path):
    path = write_loop(tmp_path, "loop.txt", two_pole(FREQ, 80.0, 1e5, 2e7))
    with pytest.raises(DataError, match="given twice"):
        loop.main([f"i={path}", f"i={path}"])
