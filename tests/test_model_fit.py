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

# core of block 1, and the shares of its current left at the drains in low gain
GM1     = 32e-3
GM3     = 6e-3
GMC     = 31e-3
SHARE   = 0.49
SHARE_DRAIN    = 0.31
SHARE_DRAIN_CM = 0.35

# stepped tone of block 1
T0_TONE = 5e-9
PERIODS = 20
SETTLE  = 8
START   = -32.0
STEP    = 4.0
STEPS   = 6

# stepped current of block 2, in dB of the linear tank amplitude, into a
# conductance GT3 v^3 + GT5 v^5 across the tank and a follower of gain AF,
# stepped as the bench steps it
GT3         = 3.0e-4
GT3_KNEE    = 1.2e-4
GT5         = 3.0e-4
AF          = 0.82
TANK_PERIODS = 10
TANK_SETTLE  = 5
TANK_START   = -10.0
TANK_STEP    = 2.5
TANK_STEPS   = 7


def figures(capsys, argv):
    assert model_fit.main([str(word) for word in argv]) == 0
    return parse_figures(capsys.readouterr().out)


# --------------------------------------------------------------------------
# Block 2: tank
# --------------------------------------------------------------------------

def tank_tone(gt3=GT3, gt5=0.0, follower=None, level_error_db=0.0, points=100):
    """Drive and output waveforms of block 2's stepped current.

    Each step holds the describing-function solution of the tank at
    900 MHz, so the fit must give gt3 and gt5 back. follower maps the tank
    amplitude to the output amplitude (AF times it when None).
    """
    omega = 2 * math.pi * FREQ
    y0 = 1 / RT + 1j * (omega * CT - 1 / (omega * LT))
    period = 1 / FREQ
    interval = period / points
    time = np.arange(round((T0_TONE + TANK_STEPS * TANK_PERIODS * period) / interval) + 1) * interval
    step = np.clip(np.floor((time - T0_TONE) / (TANK_PERIODS * period)), 0, TANK_STEPS - 1).astype(int)
    drive = np.zeros_like(time)
    tank = np.zeros_like(time)
    output = np.zeros_like(time)
    for index in range(TANK_STEPS):
        level = TANK_START + index * TANK_STEP
        current = 10 ** ((level + level_error_db) / 20) * abs(y0)
        amplitude = model_fit.tank_amplitude(current, y0, gt3, gt5)
        voltage = current / (y0 + 0.75 * gt3 * amplitude ** 2 + 0.625 * gt5 * amplitude ** 4)
        out = AF * amplitude if follower is None else follower(amplitude)
        mask = (step == index) & (time >= T0_TONE)
        phase = omega * (time[mask] - T0_TONE)
        drive[mask] = current * np.sin(phase)
        tank[mask] = abs(voltage) * np.sin(phase + np.angle(voltage))
        output[mask] = out * np.sin(phase + np.angle(voltage))
    return time, {"idrive": drive, "vout": output}


def tank_files(wrdata_file, impedance=None, freq=None, tone=None):
    freq = np.linspace(800e6, 1e9, 81) if freq is None else freq
    omega = 2 * math.pi * freq
    if impedance is None:
        impedance = 1 / (1 / RT + 1j * omega * CT + 1 / (1j * omega * LT))
    op = wrdata_file("tank_op.txt", "v-sweep", [1.2], {"vdrain": [1.187]})
    dm = wrdata_file("tank_dm.txt", "frequency", freq, {"zdm": impedance, "vout": AF * impedance})
    cm = wrdata_file("tank_cm.txt", "frequency", [FREQ],
                     {"zcm": np.array([RC + 2j * math.pi * FREQ * LC])})
    path = wrdata_file("tank_tone.txt", "time", *(tank_tone() if tone is None else tone))
    return [str(word) for word in
            ("tank", op, dm, cm, path, "--freq", FREQ, "--t0", repr(T0_TONE), "--periods", TANK_PERIODS,
             "--settle", TANK_SETTLE, "--start-db", TANK_START,
             "--step-db", TANK_STEP, "--steps", TANK_STEPS)]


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


def test_tank_cubic_returns_known_gt3(wrdata_file, capsys):
    # a factor of 2 in gt3 moves the output's 1 dB point by 3 dB
    result = figures(capsys, tank_files(wrdata_file))
    assert result["gt3"] == pytest.approx(GT3, rel=0.01)
    assert abs(result["gt5"]) < 0.01 * GT3
    assert result["tank_misfit_db"] < 0.05


def chord_terms(gt3, gt5, low_steps):
    """gt3 and gt5 that the fit must give for a tank of known terms.

    gt3 is the least-squares slope of the excess (3/4) gt3 A^2 + (5/8) gt5
    A^4 against A^2 over the low steps, which the fifth order raises, and
    gt5 then meets the excess at the 1 dB point.
    """
    omega = 2 * math.pi * FREQ
    y0 = 1 / RT + 1j * (omega * CT - 1 / (omega * LT))
    squares = np.array([model_fit.tank_amplitude(10 ** ((TANK_START + step * TANK_STEP) / 20) * abs(y0),
                                                 y0, gt3, gt5) ** 2 for step in low_steps])
    slope, _ = np.polyfit(squares, 0.75 * gt3 * squares + 0.625 * gt5 * squares ** 2, 1)
    chord = slope / 0.75
    excess = model_fit.conductance_excess(abs(y0) * 10 ** (1 / 20), 1.0, y0)
    third, fifth = 0.75 * gt3, 0.625 * gt5
    point = (math.sqrt(third ** 2 + 4 * fifth * excess) - third) / (2 * fifth)
    return chord, (excess - 0.75 * chord * point) / (0.625 * point ** 2)


def test_tank_fifth_order_returns_known_terms(wrdata_file, capsys):
    # a knee sharper than a cubic's: the low steps give gt3, the knee gt5
    tone = tank_tone(gt3=GT3_KNEE, gt5=GT5)
    result = figures(capsys, tank_files(wrdata_file, tone=tone))
    gt3, gt5 = chord_terms(GT3_KNEE, GT5, (0, 1, 2))
    assert result["gt3"] == pytest.approx(gt3, rel=0.01)
    assert result["gt5"] == pytest.approx(gt5, rel=0.01)
    assert result["tank_misfit_db"] < 0.1


def test_tank_fifth_order_of_the_other_sign(wrdata_file, capsys):
    # a knee softer than a cubic's gives a negative gt5
    tone = tank_tone(gt3=GT3, gt5=-GT5 / 4)
    result = figures(capsys, tank_files(wrdata_file, tone=tone))
    gt3, gt5 = chord_terms(GT3, -GT5 / 4, (0, 1))
    assert result["gt3"] == pytest.approx(gt3, rel=0.01)
    assert result["gt5"] == pytest.approx(gt5, rel=0.02)
    assert gt5 < 0


def test_follower_compression_goes_into_the_tank_terms(wrdata_file, capsys):
    # a follower with a sharp knee at 0.9 V, on a linear tank, which has
    # almost no third order at small swing
    def sharp(amplitude):
        swing = AF * amplitude
        return swing / (1 + (swing / 0.9) ** 4) ** (1 / 4)
    result = figures(capsys, tank_files(wrdata_file, tone=tank_tone(gt3=0.0, follower=sharp)))
    assert result["gt5"] > 1e-4
    assert 0 < result["gt3"] < result["gt5"]
    assert result["tank_misfit_db"] < 0.5


def test_tank_tone_short_of_the_1db_point_fails(wrdata_file):
    with pytest.raises(DataError, match="must reach"):
        model_fit.main(tank_files(wrdata_file, tone=tank_tone(gt3=GT3 / 30)))


def test_tank_tone_without_low_steps_fails(wrdata_file):
    with pytest.raises(DataError, match="third-order term"):
        model_fit.main(tank_files(wrdata_file, tone=tank_tone(gt3=4 * GT3)))


def test_tank_tone_of_another_drive_fails(wrdata_file):
    with pytest.raises(DataError, match="sweep asks"):
        model_fit.main(tank_files(wrdata_file, tone=tank_tone(level_error_db=0.5)))


def test_expanding_follower_fails(wrdata_file):
    rising = lambda amplitude: AF * amplitude * (1 + amplitude ** 2)
    with pytest.raises(DataError, match="must reach|does not compress"):
        model_fit.main(tank_files(wrdata_file, tone=tank_tone(gt3=0.0, follower=rising)))


def test_tank_tone_with_swapped_columns_fails(wrdata_file):
    time, vectors = tank_tone()
    swapped = {"idrive": vectors["vout"], "vout": vectors["idrive"]}
    with pytest.raises(DataError):
        model_fit.main(tank_files(wrdata_file, tone=(time, swapped)))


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


def input_files(wrdata_file, zin=complex(98, -6), gm1=GM1, share=SHARE_DRAIN,
                share_cm=SHARE_DRAIN_CM, **tone):
    dm = wrdata_file("input_dm.txt", "frequency", [FREQ], {
        "vpin": np.array([0.5 + 0.04j]), "ipin": np.array([(0.5 + 0.04j) / zin]),
        "idrain": np.array([-(0.5 + 0.04j) * gm1 * 1j])})
    cm = wrdata_file("input_cm.txt", "frequency", [FREQ], {
        "vpin_cm": np.array([0.7 - 0.25j]), "idrain_cm": np.array([(0.7 - 0.25j) * GMC])})
    # the drain current lags the pin voltage, as through the gate network
    time, vsrc, vpin, idrain = stepped_tone(core_current(**tone), delay=0.3 / FREQ)
    path = wrdata_file("input_tone.txt", "time", time, {"vsrc": vsrc, "vpin": vpin, "idrain": idrain})
    dm_low = wrdata_file("input_dm_low.txt", "frequency", [FREQ], {
        "vpin": np.array([0.49 + 0.05j]), "idrain": np.array([-(0.49 + 0.05j) * gm1 * share * 1j])})
    cm_low = wrdata_file("input_cm_low.txt", "frequency", [FREQ], {
        "vpin_cm": np.array([0.7 - 0.2j]), "idrain_cm": np.array([(0.7 - 0.2j) * GMC * share_cm])})
    return [str(word) for word in
            ("input", dm, cm, path, dm_low, cm_low, "--freq", FREQ, "--t0", repr(T0_TONE),
             "--periods", PERIODS, "--settle", SETTLE, "--start-dbm", START, "--step-db", STEP,
             "--steps", STEPS)]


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


def test_low_gain_shares(wrdata_file, capsys):
    # the shares of the high-gain drain current, not of the pin current
    result = figures(capsys, input_files(wrdata_file))
    assert result["share"] == pytest.approx(SHARE_DRAIN, rel=1e-6)
    assert result["share_cm"] == pytest.approx(SHARE_DRAIN_CM, rel=1e-6)


def test_low_gain_current_above_high_gain_fails(wrdata_file):
    with pytest.raises(DataError, match="not a part"):
        model_fit.main(input_files(wrdata_file, share=1.2))


def test_matched_resistance_keeps_the_pin_share(wrdata_file, capsys):
    zin = complex(98, -6)
    result = figures(capsys, input_files(wrdata_file, zin=zin))
    share = abs(zin / (zin + RSOURCE))
    assert result["rin"] / (result["rin"] + RSOURCE) == pytest.approx(share, rel=1e-6)


def test_expanding_core_fails(wrdata_file):
    with pytest.raises(DataError, match="does not compress"):
        model_fit.main(input_files(wrdata_file, gm3=-GM3))


def low_power_argv(argv, *flags):
    """The block 1 command line of low power: no low-gain files."""
    return argv[:4] + list(flags) + argv[6:]


@pytest.mark.parametrize("gm3", [GM3, -GM3])
def test_low_power_pair_of_either_sign(wrdata_file, capsys, gm3):
    # a pair nearer weak inversion can expand, which low power accepts
    result = figures(capsys, low_power_argv(input_files(wrdata_file, gm3=gm3), "--expanding"))
    assert result["gm1"] == pytest.approx(GM1, rel=1e-9)
    assert result["gm3"] == pytest.approx(gm3, rel=0.01)
    assert "share" not in result
    assert ("cubic_ip1db_dbm" in result) == (gm3 > 0)


def test_expanding_pair_fails_without_the_option(wrdata_file):
    with pytest.raises(DataError, match="does not compress"):
        model_fit.main(low_power_argv(input_files(wrdata_file, gm3=-GM3)))


def test_one_low_gain_file_fails(wrdata_file):
    argv = input_files(wrdata_file)
    with pytest.raises(DataError, match="both low-gain files"):
        model_fit.main(argv[:5] + argv[6:])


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

def model_step(start, steps, cubic):
    time, vsrc, _, vout = stepped_tone(lambda vpin: -12 * (vpin - cubic * vpin ** 3),
                                       start=start, step_db=2, steps=steps)
    return time, {"vsrc": vsrc, "vout": vout}


def compress_argv(path, start, steps, reference=None):
    argv = ["compress", str(path), "--freq", str(FREQ), "--t0", repr(T0_TONE), "--periods",
            str(PERIODS), "--settle", str(SETTLE), "--start-dbm", str(start), "--step-db", "2",
            "--steps", str(steps)]
    return argv if reference is None else argv + ["--reference-gain-db", str(reference)]


def cubic_compression_dbm():
    compression = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)))
    return model_fit.available_dbm(compression / SHARE, RSOURCE)


# small-signal gain of model_step's stage from the source
SMALL_SIGNAL_DB = 20 * math.log10(12 * SHARE)


def test_model_compression_point(wrdata_file, capsys):
    path = wrdata_file("step.txt", "time", *model_step(-20, 12, 1.0))
    result = figures(capsys, compress_argv(path, -20, 12))
    assert result["ip1db_dbm"] == pytest.approx(cubic_compression_dbm(), abs=0.15)


def test_short_tone_against_the_ac_gain(wrdata_file, capsys):
    point = cubic_compression_dbm()
    start = round(point) - 3
    path = wrdata_file("step.txt", "time", *model_step(start, 5, 1.0))
    result = figures(capsys, compress_argv(path, start, 5, reference=SMALL_SIGNAL_DB))
    assert result["ip1db_dbm"] == pytest.approx(point, abs=0.15)


def test_short_tone_above_the_point_fails(wrdata_file):
    start = round(cubic_compression_dbm()) + 1
    path = wrdata_file("step.txt", "time", *model_step(start, 5, 1.0))
    with pytest.raises(DataError, match="below the window"):
        model_fit.main(compress_argv(path, start, 5, reference=SMALL_SIGNAL_DB))


def test_short_tone_that_stops_short_fails(wrdata_file):
    start = round(cubic_compression_dbm()) - 3
    path = wrdata_file("step.txt", "time", *model_step(start, 3, 1.0))
    with pytest.raises(DataError, match="short of"):
        model_fit.main(compress_argv(path, start, 3, reference=SMALL_SIGNAL_DB))


def test_model_that_never_compresses_fails(wrdata_file):
    path = wrdata_file("step.txt", "time", *model_step(-20, 12, -1.0))
    with pytest.raises(DataError, match="never falls"):
        model_fit.main(compress_argv(path, -20, 12))


# --------------------------------------------------------------------------
# Estimate of the model's own 1 dB point
# --------------------------------------------------------------------------

def estimate_argv(gm3, gt3, share=1.0, rt=RT, gt5=0.0):
    ct = 1 / ((2 * math.pi * FREQ) ** 2 * LT)
    return ["estimate", "--rin", "90", "--gm1", str(GM1), "--gm3", str(gm3), "--gt3", str(gt3),
            "--gt5", str(gt5), "--rt", str(rt), "--lt", str(LT), "--ct", repr(ct), "--share", str(share),
            "--freq", str(FREQ)]


def test_estimate_of_the_input_cubic(capsys):
    result = figures(capsys, estimate_argv(GM3, 0.0))
    assert result["estimate_ip1db_dbm"] == pytest.approx(model_fit.cubic_points(GM1, GM3, 90, RSOURCE)[1],
                                                         abs=0.01)


@pytest.mark.parametrize("share", [1.0, SHARE_DRAIN])
def test_estimate_of_the_tank_cubic(capsys, share):
    # tuned tank: 1 dB where the conductance has grown by 10^(1/20)
    rise = 10 ** (1 / 20)
    amplitude = math.sqrt((rise - 1) / RT / (0.75 * GT3))
    vpin = amplitude * rise / RT / (share * GM1)
    result = figures(capsys, estimate_argv(0.0, GT3, share=share))
    assert result["estimate_ip1db_dbm"] == pytest.approx(model_fit.pin_to_dbm(vpin, 90, RSOURCE), abs=0.01)


def test_estimate_of_the_fifth_order_term(capsys):
    # tuned tank: 1 dB where (5/8) gt5 A^4 has grown the conductance by 10^(1/20)
    rise = 10 ** (1 / 20)
    amplitude = ((rise - 1) / RT / (0.625 * GT5)) ** 0.25
    vpin = amplitude * rise / RT / GM1
    result = figures(capsys, estimate_argv(0.0, 0.0, gt5=GT5))
    assert result["estimate_ip1db_dbm"] == pytest.approx(model_fit.pin_to_dbm(vpin, 90, RSOURCE), abs=0.01)


def test_estimate_of_an_expanding_pair_into_the_tank_cubic(capsys):
    # Tuned tank, 1 dB where the tank amplitude is 10^(-1/20) of the linear
    # gm1 v RT, with the pair's current gm1 v + (3/4) |gm3| v^3. A factor of
    # 2 in gm3 moves the point by 0.04 dB here and a swapped sign by 0.09 dB,
    # both well past the tolerance.
    ratio = 10 ** (-1 / 20)
    expansion = 2 * GM3
    vpin = math.sqrt(GM1 * (1 - ratio) / (0.75 * (GT3 * ratio ** 3 * (GM1 * RT) ** 3 - expansion)))
    result = figures(capsys, estimate_argv(-expansion, GT3))
    assert result["estimate_ip1db_dbm"] == pytest.approx(model_fit.pin_to_dbm(vpin, 90, RSOURCE), abs=0.003)


@pytest.mark.parametrize("gm3", [0.0, -GM3])
def test_estimate_without_a_cubic_fails(gm3):
    with pytest.raises(DataError, match="does not compress"):
        model_fit.main(estimate_argv(gm3, 0.0))


# --------------------------------------------------------------------------
# Missing and garbled results
# --------------------------------------------------------------------------

def test_missing_block_file_fails(wrdata_file, tmp_path, run_script):
    argv = tank_files(wrdata_file)
    argv[4] = str(tmp_path / "tank_tone_lost.txt")
    result = run_script("model_fit", *argv)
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
    wrdata_file("tank_dm.txt", "frequency", np.linspace(800e6, 1e9, 81),
                {"zdm": np.ones(81), "vout": np.ones(81)})
    result = run_script("model_fit", *argv)
    assert result.returncode == 2
    assert "ac vector" in result.stderr
    assert "=" not in result.stdout
