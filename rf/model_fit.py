# ==========================================================================
# model_fit.py  Verilog-A model parameters and figures from block runs
# ==========================================================================

import argparse
import math

import numpy as np

import wrdata
from compress import (COMPRESSION_DB, LEVEL_TOLERANCE_DB, SWEEP_PAST_POINT_DB, available_dbm, one_db_point,
                      sweep_options)
from noisefig import BOLTZMANN, T0
from tone import phasor
from wrdata import DataError

# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

FREQ_WINDOW        = 0.005
TANK_SPAN          = 0.025
MIN_TANK_POINTS    = 5
# Beyond these the fitted form does not describe the block, and the model
# built on it would only look right.
TANK_TOLERANCE     = 0.05
CUBIC_TOLERANCE    = 1e-3
GM1_AGREEMENT      = 0.02
# The tank's tone must pass this output compression, with enough low steps
# (compressed by less than TANK_LOW_STEP_DB, with a drive TANK_LOW_BELOW_DB
# or more below the 1 dB point's) for the third-order term, and its
# polynomial must follow the compression of every step up to there to
# within TANK_FIT_DB.
TANK_COMPRESSION_DB = 1.0
TANK_LAST_STEP_DB   = 3.0
TANK_LOW_STEP_DB    = 0.25
TANK_LOW_BELOW_DB   = 5.0
MIN_TANK_LOW_STEPS  = 2
TANK_FIT_DB         = 1.0
# Frequencies carry nine significant digits, so range edges get this slack.
EDGE_TOLERANCE     = 1e-7


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

def nearest(freq, values, target, path):
    """Value at the point nearest to target, which must lie within the window."""
    index = int(np.argmin(np.abs(np.asarray(freq) - target)))
    if abs(freq[index] - target) > FREQ_WINDOW * target:
        raise DataError(f"{path}: nearest point {freq[index]:g} Hz is more than "
                        f"{FREQ_WINDOW:.1%} from {target:g} Hz")
    return values[index]


def matched_resistance(impedance, rsource):
    """Resistance that takes the same share of the source voltage as impedance."""
    share = abs(impedance / (impedance + rsource))
    if impedance.real <= 0 or not 0 < share < 1:
        raise DataError(f"input impedance {impedance.real:.4g}{impedance.imag:+.4g}j ohm "
                        "is not a passive load")
    return rsource * share / (1 - share)


def parallel_rlc(freq, impedance, center):
    """R, L, C of Y = 1/R + jwC + 1/(jwL), least squares over the given points.

    The frequency is scaled to center, so both columns of the imaginary part
    are of order one.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = 1 / np.asarray(impedance)
    scaled = freq / center
    conductance = np.mean(admittance.real)
    columns = np.column_stack([scaled, -1 / scaled])
    (capacitive, inductive), *_ = np.linalg.lstsq(columns, admittance.imag, rcond=None)
    omega = 2 * math.pi * center
    if conductance <= 0 or capacitive <= 0 or inductive <= 0:
        raise DataError(f"tank fit gives G = {conductance:.4g} S, wC = {capacitive:.4g} S, "
                        f"1/wL = {inductive:.4g} S at {center:g} Hz, not a parallel RLC")
    return 1 / conductance, 1 / (inductive * omega), capacitive / omega


def rlc_impedance(freq, resistance, inductance, capacitance):
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def cubic(amplitudes, currents):
    """gm1 and gm3 of i1 = gm1 a - (3/4) gm3 a^3, and the largest relative residual."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(amplitudes) < 3:
        raise DataError(f"{len(amplitudes)} amplitude steps, at least 3 needed for the cubic fit")
    columns = np.column_stack([amplitudes, -0.75 * amplitudes ** 3])
    (gm1, gm3), *_ = np.linalg.lstsq(columns, currents, rcond=None)
    residual = np.max(np.abs(columns @ np.array([gm1, gm3]) - currents) / currents)
    return gm1, gm3, residual


def pin_to_dbm(amplitude, rin, rsource):
    """Available power per tone that puts amplitude across rin."""
    return available_dbm(amplitude * (rin + rsource) / rin, rsource)


def cubic_points(gm1, gm3, rin, rsource):
    """Textbook IIP3 and 1 dB point of the cubic, in available power."""
    if gm3 <= 0:
        raise DataError(f"gm3 = {gm3:.4g} A/V^3 does not compress, the cubic has no intercept")
    intercept = math.sqrt(4 * gm1 / (3 * gm3))
    compression = intercept * math.sqrt(1 - 10 ** (-COMPRESSION_DB / 20))
    return pin_to_dbm(intercept, rin, rsource), pin_to_dbm(compression, rin, rsource)


# --------------------------------------------------------------------------
# Block reductions
# --------------------------------------------------------------------------

def read_ac(path, names):
    freq, vectors = wrdata.read(path, names=names, min_rows=1, scale="frequency")
    for name in names:
        if not np.iscomplexobj(vectors[name]):
            raise DataError(f"{path}: {name} is real, an ac vector is expected")
    return freq, vectors


def read_tran(path, names):
    time, vectors = wrdata.read(path, names=names, scale="time")
    for name in names:
        if np.iscomplexobj(vectors[name]):
            raise DataError(f"{path}: {name} is complex, a transient vector is expected")
    return time, vectors


def stepped(time, vectors, args, names):
    """Per-step levels and phasors of a stepped tone, as p1db.sp steps it."""
    if not 0 <= args.settle < args.periods:
        raise DataError(f"--settle {args.settle} must be below --periods {args.periods}")
    if args.steps < 2 or args.step_db <= 0 or args.rsource <= 0 or args.freq <= 0:
        raise DataError("--steps must be at least 2, --step-db, --rsource and --freq positive")
    if args.t0 < time[0]:
        raise DataError(f"--t0 {args.t0:.6e} s is before the first sample {time[0]:.6e} s")
    step_time = args.periods / args.freq
    measured = args.periods - args.settle
    levels, phasors = [], []
    for step in range(args.steps):
        end = args.t0 + (step + 1) * step_time
        found = {name: phasor(time, vectors[name], args.freq, measured, end) for name in names}
        if min(abs(value) for value in found.values()) == 0:
            raise DataError(f"step {step}: no tone in {', '.join(names)}")
        level = available_dbm(abs(found["vsrc"]), args.rsource)
        nominal = args.start_dbm + step * args.step_db
        if abs(level - nominal) > LEVEL_TOLERANCE_DB:
            raise DataError(f"step {step}: source delivers {level:.2f} dBm, the sweep asks for "
                            f"{nominal:.2f} dBm (check --t0, --start-dbm, --step-db, --rsource)")
        levels.append(level)
        phasors.append(found)
    return levels, phasors


def check_tank_tone(args):
    """Refuse tank tone options that describe no usable sweep."""
    if not 0 <= args.settle < args.periods:
        raise DataError(f"--settle {args.settle} must be below --periods {args.periods}")
    if args.steps < 2 or args.step_db <= 0 or args.freq <= 0:
        raise DataError("--steps must be at least 2, --step-db and --freq positive")


def reduce_input(args):
    """Block 1: rin, gm1, gmc at the frequency, gm3 from the stepped tone,
    and the low-gain shares when both low-gain files are given."""
    if (args.dm_low is None) != (args.cm_low is None):
        raise DataError("the low-gain shares need both low-gain files")
    freq, dm = read_ac(args.dm, ("vpin", "ipin", "idrain"))
    vpin = nearest(freq, dm["vpin"], args.freq, args.dm)
    ipin = nearest(freq, dm["ipin"], args.freq, args.dm)
    idrain = nearest(freq, dm["idrain"], args.freq, args.dm)
    freq, cm = read_ac(args.cm, ("vpin_cm", "idrain_cm"))
    vpin_cm = nearest(freq, cm["vpin_cm"], args.freq, args.cm)
    idrain_cm = nearest(freq, cm["idrain_cm"], args.freq, args.cm)
    if 0 in (vpin, ipin, vpin_cm):
        raise DataError("no drive at the pins")

    rin = matched_resistance(vpin / ipin, args.rsource)
    gm1 = abs(idrain / vpin)
    gmc = abs(idrain_cm / vpin_cm)

    # cubic term against the pin voltage
    time, vectors = read_tran(args.tone, ("vsrc", "vpin", "idrain"))
    levels, phasors = stepped(time, vectors, args, ("vsrc", "vpin", "idrain"))
    amplitudes = [abs(step["vpin"]) for step in phasors]
    currents = [abs(step["idrain"]) for step in phasors]
    for level, amplitude, current in zip(levels, amplitudes, currents):
        print(f"step {level:6.1f} dBm  pin {amplitude * 1e3:8.3f} mV  gm {current / amplitude * 1e3:.5f} mS")
    gm1_tone, gm3, residual = cubic(amplitudes, currents)
    if residual > CUBIC_TOLERANCE:
        raise DataError(f"cubic fit leaves a residual of {residual:.2e}, above {CUBIC_TOLERANCE:g}: "
                        "steps too large for a cubic")
    if abs(gm1_tone / gm1 - 1) > GM1_AGREEMENT:
        raise DataError(f"gm1 of the stepped tone, {gm1_tone * 1e3:.4f} mS, is more than "
                        f"{GM1_AGREEMENT:.0%} from the ac value, {gm1 * 1e3:.4f} mS")
    print(f"rin = {rin:.6e}")
    print(f"gm1 = {gm1:.6e}")
    print(f"gm3 = {gm3:.6e}")
    print(f"gmc = {gmc:.6e}")
    print(f"gm1_tone = {gm1_tone:.6e}")
    if gm3 > 0 or not args.expanding:
        iip3, ip1db = cubic_points(gm1, gm3, rin, args.rsource)
        print(f"cubic_iip3_dbm = {iip3:.4f}")
        print(f"cubic_ip1db_dbm = {ip1db:.4f}")
    if args.dm_low is None:
        return

    # low gain: the shares of the pair's current that still reach the drains
    freq, dm_low = read_ac(args.dm_low, ("vpin", "idrain"))
    vpin_low = nearest(freq, dm_low["vpin"], args.freq, args.dm_low)
    idrain_low = nearest(freq, dm_low["idrain"], args.freq, args.dm_low)
    freq, cm_low = read_ac(args.cm_low, ("vpin_cm", "idrain_cm"))
    vpin_cm_low = nearest(freq, cm_low["vpin_cm"], args.freq, args.cm_low)
    idrain_cm_low = nearest(freq, cm_low["idrain_cm"], args.freq, args.cm_low)
    if 0 in (vpin_low, vpin_cm_low):
        raise DataError("no drive at the pins in low gain")
    share = abs(idrain_low / vpin_low) / gm1
    share_cm = abs(idrain_cm_low / vpin_cm_low) / gmc if gmc > 0 else 0.0
    for name, value in (("share", share), ("share_cm", share_cm)):
        if not 0 < value < 1:
            raise DataError(f"low-gain {name} {value:.4g} is not a part of the high-gain current")
    print(f"share = {share:.6e}")
    print(f"share_cm = {share_cm:.6e}")


def conductance_excess(current, amplitude, y0):
    """Real admittance beyond Y0 that lets current make amplitude on the tank."""
    magnitude = current / amplitude
    if magnitude < abs(y0.imag):
        raise DataError(f"{current:.4g} A makes {amplitude:.4g} V, below the tank's own susceptance")
    return math.sqrt(magnitude ** 2 - y0.imag ** 2) - y0.real


def tank_terms(drive, output, z_f0, follower):
    """gt3 and gt5 of a conductance i = gt3 v^3 + gt5 v^5 across the tank.

    drive and output are the phasors of each step of a stepped current,
    z_f0 the ac impedance at the frequency and follower the ac gain from
    the tank to the outputs. The followers compress before the tank, so
    the terms across the tank carry both, and each step's tank amplitude is
    its output over the follower gain. At amplitude A the tank's
    fundamental admittance is Y0 + (3/4) gt3 A^2 + (5/8) gt5 A^4. gt3 is
    the slope of the real excess over Y0 against A^2 on the low steps, the
    third order that small signals see. The line's offset absorbs a
    small-signal difference of a few hundredths of a dB between the
    transient and the ac run, which changes sign over the corners. gt5
    then puts the 1 dB point where the block has it, with excess / A^2
    interpolated linearly in A^2 between the two steps around it. The
    followers' knee is sharper than a fifth order's, so a fit over every
    step would set the small-signal intermodulation by the knee. Returns
    gt3, gt5 and each step's compression and the polynomial's, up to the
    first step past 1 dB.
    """
    y0 = 1 / z_f0
    if y0.real <= 0:
        raise DataError(f"tank admittance {y0.real:.4g}{y0.imag:+.4g}j S is not passive")
    linear = follower * abs(z_f0)
    compression = [20 * math.log10(abs(out / current) / linear) for out, current in zip(output, drive)]
    if compression[0] <= -TANK_COMPRESSION_DB:
        raise DataError(f"the first step is already {-compression[0]:.2f} dB compressed: the tone starts "
                        "too high")
    last = next((step for step in range(len(drive)) if compression[step] <= -TANK_COMPRESSION_DB), None)
    if last is None:
        raise DataError(f"output compresses by {-min(compression):.2f} dB at most, the tone must reach "
                        f"{TANK_COMPRESSION_DB:g} dB")
    if compression[last] < -TANK_LAST_STEP_DB:
        raise DataError(f"steps too coarse: output compression jumps to {-compression[last]:.2f} dB")

    squares = np.array([(abs(output[step]) / follower) ** 2 for step in range(last + 1)])
    excess = np.array([conductance_excess(abs(drive[step]), math.sqrt(squares[step]), y0)
                       for step in range(last + 1)])

    # drive at the 1 dB point, between the two steps around it, in dB
    levels = [20 * math.log10(abs(current)) for current in drive[:last + 1]]
    before, after = compression[last - 1], compression[last]
    point_db = levels[last - 1] + (-TANK_COMPRESSION_DB - before) / (after - before) * (
        levels[last] - levels[last - 1])

    # third order: slope of the excess over the low steps
    low = [step for step in range(last) if compression[step] > -TANK_LOW_STEP_DB
           and levels[step] <= point_db - TANK_LOW_BELOW_DB]
    if len(low) < MIN_TANK_LOW_STEPS:
        raise DataError(f"{len(low)} steps compress by less than {TANK_LOW_STEP_DB:g} dB at "
                        f"{TANK_LOW_BELOW_DB:g} dB or more below the 1 dB point, at least "
                        f"{MIN_TANK_LOW_STEPS} needed for the third-order term: the tone starts too high")
    third, _ = np.polyfit(squares[low], excess[low], 1)
    gt3 = third / 0.75

    # fifth order: through the 1 dB point, where the excess is known, with
    # excess / A^2 interpolated linearly in A^2 between the steps around it
    point_excess = conductance_excess(abs(y0) * 10 ** (TANK_COMPRESSION_DB / 20), 1.0, y0)
    x0, x1 = squares[last - 1], squares[last]
    r0, r1 = excess[last - 1] / x0, excess[last] / x1
    rise = (r1 - r0) / (x1 - x0)
    start = r0 - rise * x0
    if abs(rise) * x1 < 1e-9 * abs(start):
        point_square = point_excess / start
    else:
        point_square = (math.sqrt(start ** 2 + 4 * rise * point_excess) - start) / (2 * rise)
    if not x0 <= point_square <= x1:
        raise DataError(f"the 1 dB point at {math.sqrt(point_square):.4g} V lies outside the two steps "
                        "around it")
    gt5 = (point_excess - third * point_square) / (0.625 * point_square ** 2)
    if gt5 <= 0 and gt3 <= 0:
        raise DataError(f"gt3 = {gt3:.4g} A/V^3 and gt5 = {gt5:.4g} A/V^5 do not compress")

    fitted = [20 * math.log10(tank_amplitude(abs(current), y0, gt3, gt5) * abs(y0) / abs(current))
              for current in drive[:last + 1]]
    return gt3, gt5, compression[:last + 1], fitted


def tank_amplitude(current, y0, gt3, gt5=0.0):
    """Tank amplitude A with |Y0 + (3/4) gt3 A^2 + (5/8) gt5 A^4| A equal to current.

    The admittance must grow with A over the bracket, which every fit
    that compresses gives.
    """
    def response(amplitude):
        return abs(y0 + 0.75 * gt3 * amplitude ** 2 + 0.625 * gt5 * amplitude ** 4) * amplitude

    low, high = 0.0, current / abs(y0)
    for _ in range(60):
        if response(high) >= current:
            break
        low, high = high, 2 * high
    else:
        raise DataError(f"the tank never carries {current:.4g} A")
    for _ in range(100):
        amplitude = (low + high) / 2
        if response(amplitude) > current:
            high = amplitude
        else:
            low = amplitude
    return (low + high) / 2


def reduce_tank(args):
    """Block 2: parallel R, L, C over the band, series Rc, Lc at the frequency,
    and gt3 and gt5 from the stepped differential current."""
    _, op = wrdata.read(args.op, names=("vdrain",), min_rows=1)
    freq, dm = read_ac(args.dm, ("zdm", "vout"))
    freq_dm = freq
    if len(freq) < MIN_TANK_POINTS:
        raise DataError(f"{args.dm}: {len(freq)} points, at least {MIN_TANK_POINTS} needed")
    peak = int(np.argmax(np.abs(dm["zdm"])))
    if peak in (0, len(freq) - 1):
        raise DataError(f"{args.dm}: impedance peaks at the sweep's edge, {freq[peak]:g} Hz")

    # The peak moves from about 870 to 960 MHz over the corners, and a fit
    # around it misses the impedance at 900 MHz by up to 0.45 dB, so the
    # points are taken around the frequency of interest.
    around = np.abs(freq - args.freq) <= TANK_SPAN * args.freq * (1 + EDGE_TOLERANCE)
    if np.count_nonzero(around) < MIN_TANK_POINTS:
        raise DataError(f"{args.dm}: {np.count_nonzero(around)} points within {TANK_SPAN:.1%} "
                        f"of {args.freq:g} Hz, at least {MIN_TANK_POINTS} needed")
    rt, lt, ct = parallel_rlc(freq[around], dm["zdm"][around], args.freq)
    misfit = np.max(np.abs(rlc_impedance(freq[around], rt, lt, ct) / dm["zdm"][around] - 1))
    if misfit > TANK_TOLERANCE:
        raise DataError(f"parallel RLC misses the impedance by {misfit:.1%} in the band")
    zdm = nearest(freq, dm["zdm"], args.freq, args.dm)
    error_db = 20 * math.log10(abs(rlc_impedance(args.freq, rt, lt, ct)) / abs(zdm))
    peak_hz = freq[peak]

    freq, cm = read_ac(args.cm, ("zcm",))
    zcm = nearest(freq, cm["zcm"], args.freq, args.cm)
    if zcm.real <= 0 or zcm.imag <= 0:
        raise DataError(f"common-mode load {zcm.real:.4g}{zcm.imag:+.4g}j ohm at {args.freq:g} Hz "
                        "is not a resistance in series with an inductance")

    # cubic across the tank, levels in dB of the linear tank amplitude
    follower = abs(nearest(freq_dm, dm["vout"], args.freq, args.dm) / zdm)
    time, vectors = read_tran(args.tone, ("idrive", "vout"))
    check_tank_tone(args)
    if args.t0 < time[0]:
        raise DataError(f"--t0 {args.t0:.6e} s is before the first sample {time[0]:.6e} s")
    step_time = args.periods / args.freq
    measured = args.periods - args.settle
    levels, drive, output = [], [], []
    for step in range(args.steps):
        end = args.t0 + (step + 1) * step_time
        found = [phasor(time, vectors[name], args.freq, measured, end) for name in ("idrive", "vout")]
        if min(abs(value) for value in found) == 0:
            raise DataError(f"step {step}: no tone in idrive or vout")
        level = 20 * math.log10(abs(found[0]) * abs(zdm))
        nominal = args.start_db + step * args.step_db
        if abs(level - nominal) > LEVEL_TOLERANCE_DB:
            raise DataError(f"step {step}: drive gives {level:.2f} dBV on the linear tank, the sweep asks "
                            f"for {nominal:.2f} dBV (check the tone options)")
        levels.append(level)
        drive.append(found[0])
        output.append(found[1])
    gt3, gt5, compression, fitted = tank_terms(drive, output, zdm, follower)
    worst = max(abs(found_db - cubic_db) for found_db, cubic_db in zip(compression, fitted))
    for level, found_db, cubic_db in zip(levels, compression, fitted):
        print(f"step {level:6.1f} dBV  output compression {-found_db:.3f} dB  polynomial {-cubic_db:.3f} dB")
    if worst > TANK_FIT_DB:
        raise DataError(f"the polynomial misses the output compression by {worst:.2f} dB, "
                        f"above {TANK_FIT_DB:g} dB")

    print(f"rt = {rt:.6e}")
    print(f"lt = {lt:.6e}")
    print(f"ct = {ct:.6e}")
    print(f"gt3 = {gt3:.6e}")
    print(f"gt5 = {gt5:.6e}")
    print(f"tank_misfit_db = {worst:.4f}")
    print(f"rc = {zcm.real:.6e}")
    print(f"lc = {zcm.imag / (2 * math.pi * args.freq):.6e}")
    print(f"tank_peak_hz = {peak_hz:.6e}")
    print(f"v_drain = {op['vdrain'][0]:.6e}")
    print(f"tank_error_db = {error_db:.4f}")


def reduce_buffer(args):
    """Block 3: follower gain at the frequency and the output common mode."""
    _, op = wrdata.read(args.op, names=("vout_cm",), min_rows=1)
    freq, ac = read_ac(args.ac, ("vdrain", "vout"))
    vdrain = nearest(freq, ac["vdrain"], args.freq, args.ac)
    vout = nearest(freq, ac["vout"], args.freq, args.ac)
    if vdrain == 0:
        raise DataError(f"{args.ac}: no drive at the follower inputs")
    print(f"af = {abs(vout / vdrain):.6e}")
    print(f"vocm = {op['vout_cm'][0]:.6e}")


def reduce_noise(args):
    """Input-referred white noise voltage of the whole amplifier at its pins."""
    freq, vectors = wrdata.read(args.noise, names=("inoise_spectrum",), min_rows=1, scale="frequency")
    density = nearest(freq, vectors["inoise_spectrum"], args.freq, args.noise)
    freq, ac = read_ac(args.ac, ("vpin", "vsrc"))
    share = abs(nearest(freq, ac["vpin"], args.freq, args.ac) / nearest(freq, ac["vsrc"], args.freq, args.ac))
    own = density ** 2 - 4 * BOLTZMANN * T0 * args.rsource
    if density <= 0 or own <= 0 or share == 0:
        raise DataError(f"density {density:.4e} V/sqrt(Hz) is not above the {args.rsource:g} ohm "
                        "source's own noise")
    print(f"vn = {math.sqrt(own) * share:.6e}")


# --------------------------------------------------------------------------
# Model figures
# --------------------------------------------------------------------------

def compression(args):
    """1 dB point of a stepped tone, output against source.

    The gain falls from the first step's, or with --reference-gain-db from
    the ac gain of the same source and load. Then every step is in the
    window, which must start below the point and end 3 dB past it.
    """
    time, vectors = read_tran(args.file, ("vsrc", "vout"))
    levels, phasors = stepped(time, vectors, args, ("vsrc", "vout"))
    gains = [20 * math.log10(abs(step["vout"]) / abs(step["vsrc"])) for step in phasors]
    for level, gain in zip(levels, gains):
        print(f"step {level:6.1f} dBm  gain {gain:.3f} dB")
    if args.reference_gain_db is None:
        index, point = one_db_point(levels, gains)
    else:
        drops = args.reference_gain_db - np.asarray(gains)
        if drops[0] >= COMPRESSION_DB:
            raise DataError(f"gain is already {drops[0]:.2f} dB below the ac gain at the first step, "
                            f"{levels[0]:.2f} dBm: the 1 dB point lies below the window")
        index, point = one_db_point(levels, gains, args.reference_gain_db)
    if index is None:
        raise DataError(f"gain never falls {COMPRESSION_DB:g} dB below the reference "
                        f"up to {levels[-1]:.2f} dBm")
    if levels[-1] < point + SWEEP_PAST_POINT_DB:
        raise DataError(f"sweep ends at {levels[-1]:.2f} dBm, short of {SWEEP_PAST_POINT_DB:g} dB "
                        f"past the 1 dB point at {point:.2f} dBm")
    print(f"ip1db_dbm = {point:.4f}")


def estimate(args):
    """1 dB point of the model's equations for one mode, as a single tone.

    The pin voltage v gives the tank current share (gm1 v - (3/4) gm3 v^3),
    and the tank answers with |Y0 + (3/4) gt3 A^2 + (5/8) gt5 A^4| A. The
    bench places its short tone around this point and measures both points
    on simulations.
    """
    if min(args.gm1, args.rt, args.lt, args.ct, args.rin, args.share) <= 0:
        raise DataError("gm1, rt, lt, ct, rin and share must be positive")
    if args.gm3 <= 0 and args.gt3 <= 0 and args.gt5 <= 0:
        raise DataError("no term compresses, the model does not compress")
    omega = 2 * math.pi * args.freq
    y0 = 1 / args.rt + 1j * (omega * args.ct - 1 / (omega * args.lt))

    def compression_db(vpin):
        current = args.share * (args.gm1 * vpin - 0.75 * args.gm3 * vpin ** 3)
        if current <= 0:
            return math.inf
        amplitude = tank_amplitude(current, y0, args.gt3, args.gt5)
        return -20 * math.log10(amplitude * abs(y0) / (args.share * args.gm1 * vpin))

    # the pin amplitude at 1 dB, by bisection from a tenth of a millivolt
    low, high = 1e-4, 1e-4
    while compression_db(high) < COMPRESSION_DB:
        low, high = high, 2 * high
        if high > 100:
            raise DataError("the model does not compress below 100 V at the pins")
    for _ in range(100):
        middle = (low + high) / 2
        if compression_db(middle) < COMPRESSION_DB:
            low = middle
        else:
            high = middle
    print(f"estimate_ip1db_dbm = {pin_to_dbm((low + high) / 2, args.rin, args.rsource):.4f}")


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Parameters and figures of the Verilog-A model.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("input", help="block 1: rin, gm1, gmc, gm3 and the low-gain shares")
    command.add_argument("dm")
    command.add_argument("cm")
    command.add_argument("tone")
    command.add_argument("dm_low", nargs="?")
    command.add_argument("cm_low", nargs="?")
    command.add_argument("--expanding", action="store_true",
                         help="accept a pair whose gm rises with drive, and print no cubic points")
    sweep_options(command)

    command = commands.add_parser("tank", help="block 2: rt, lt, ct, gt3, gt5, rc, lc and the drains' bias")
    command.add_argument("op")
    command.add_argument("dm")
    command.add_argument("cm")
    command.add_argument("tone")
    command.add_argument("--freq", type=float, required=True)
    command.add_argument("--t0", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--settle", type=int, required=True)
    command.add_argument("--start-db", type=float, required=True)
    command.add_argument("--step-db", type=float, required=True)
    command.add_argument("--steps", type=int, required=True)

    command = commands.add_parser("buffer", help="block 3: af and vocm")
    command.add_argument("op")
    command.add_argument("ac")
    command.add_argument("--freq", type=float, required=True)

    command = commands.add_parser("noise", help="whole amplifier: vn")
    command.add_argument("noise")
    command.add_argument("ac")
    command.add_argument("--freq", type=float, required=True)
    command.add_argument("--rsource", type=float, default=100.0)

    command = commands.add_parser("compress", help="1 dB compression point of a stepped tone")
    command.add_argument("file")
    sweep_options(command)
    command.add_argument("--reference-gain-db", type=float)

    command = commands.add_parser("estimate", help="1 dB point of the model's equations, one mode")
    for name in ("rin", "gm1", "gm3", "gt3", "gt5", "rt", "lt", "ct", "share"):
        command.add_argument(f"--{name}", type=float, required=True)
    command.add_argument("--freq", type=float, required=True)
    command.add_argument("--rsource", type=float, default=100.0)

    args = parser.parse_args(argv)
    if getattr(args, "freq", 1.0) <= 0 or getattr(args, "rsource", 1.0) <= 0:
        raise DataError("--freq and --rsource must be positive")
    {"input": reduce_input, "tank": reduce_tank, "buffer": reduce_buffer, "noise": reduce_noise,
     "compress": compression, "estimate": estimate}[args.command](args)
    return 0


if __name__ == "__main__":
    wrdata.run(main)
