# ==========================================================================
# compress.py  input 1 dB compression point from a stepped tone
# ==========================================================================

import argparse
import math

import numpy as np

import wrdata
from tone import phasor
from wrdata import DataError

COLUMNS              = ("vsrc", "vout", "vpin", "vds3p", "vds3n", "vsinkp", "vsinkn")
COMPRESSION_DB       = 1.0
SWEEP_PAST_POINT_DB  = 3.0
# The source levels are measured, and a larger mismatch to the nominal
# sweep means the bench and the command line disagree.
LEVEL_TOLERANCE_DB   = 0.2


def available_dbm(vsrc_peak, rsource):
    return 10 * math.log10(vsrc_peak ** 2 / 2 / (4 * rsource) / 1e-3)


def one_db_point(levels, gains, reference=None):
    """Source level where the gain first falls 1 dB below the first step,
    or below reference when one is given (the caller checks the first step)."""
    drops = (gains[0] if reference is None else reference) - np.asarray(gains)
    for index in range(1, len(drops)):
        if drops[index] >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - drops[index - 1]) / (drops[index] - drops[index - 1])
            return index, levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return None, None


def sweep_options(parser):
    """Command-line options of a stepped single-tone sweep."""
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--t0", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--settle", type=int, required=True)
    parser.add_argument("--start-dbm", type=float, required=True)
    parser.add_argument("--step-db", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--rsource", type=float, default=100.0)


def check_sweep(args):
    """Refuse sweep options that describe no usable sweep."""
    if not 0 <= args.settle < args.periods:
        raise DataError(f"--settle {args.settle} must be below --periods {args.periods}")
    if args.steps < 2 or args.step_db <= 0 or args.rsource <= 0 or args.freq <= 0:
        raise DataError("--steps must be at least 2, --step-db, --rsource and --freq positive")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input 1 dB compression point.")
    parser.add_argument("file")
    sweep_options(parser)
    args = parser.parse_args(argv)
    check_sweep(args)

    time, vectors = wrdata.read(args.file, names=COLUMNS, scale="time")
    if args.t0 < time[0]:
        raise DataError(f"--t0 {args.t0:.6e} s is before the first sample {time[0]:.6e} s")
    for name in COLUMNS:
        if np.iscomplexobj(vectors[name]):
            raise DataError(f"{args.file}: {name} is complex, a transient vector is expected")

    # per-step figures
    step_time = args.periods / args.freq
    measured = args.periods - args.settle
    levels, gains, pin_gains, peaks, troughs = [], [], [], [], []
    for step in range(args.steps):
        start = args.t0 + step * step_time
        end = start + step_time
        vsrc = phasor(time, vectors["vsrc"], args.freq, measured, end)
        vout = phasor(time, vectors["vout"], args.freq, measured, end)
        vpin = phasor(time, vectors["vpin"], args.freq, measured, end)
        if min(abs(vsrc), abs(vout), abs(vpin)) == 0:
            raise DataError(f"step {step}: no tone in vsrc, vout or vpin")

        level = available_dbm(abs(vsrc), args.rsource)
        nominal = args.start_dbm + step * args.step_db
        if abs(level - nominal) > LEVEL_TOLERANCE_DB:
            raise DataError(
                f"step {step}: source delivers {level:.2f} dBm, the sweep asks for "
                f"{nominal:.2f} dBm (check --t0, --start-dbm, --step-db, --rsource)")

        window = (time >= start) & (time <= end)
        peak = max(vectors["vds3p"][window].max(), vectors["vds3n"][window].max())
        trough = min(vectors["vsinkp"][window].min(), vectors["vsinkn"][window].min())

        levels.append(level)
        gains.append(20 * math.log10(abs(vout) / abs(vsrc)))
        pin_gains.append(20 * math.log10(abs(vout) / abs(vpin)))
        peaks.append(peak)
        troughs.append(trough)

    # compression points
    index, ip1db = one_db_point(levels, gains)
    pin_index, pin_ip1db = one_db_point(levels, pin_gains)

    for step in range(args.steps):
        line = (f"step {levels[step]:6.1f} dBm  gain {gains[step]:.2f} dB  "
                f"pin gain {pin_gains[step]:.2f} dB  M3 vds peak {peaks[step]:.3f} V  "
                f"sink vds min {troughs[step]:.3f} V")
        if step == index:
            line += f"  (gain 1 dB point {ip1db:.2f} dBm)"
        if step == pin_index:
            line += f"  (pin gain 1 dB point {pin_ip1db:.2f} dBm, not used)"
        print(line)

    if index is None:
        raise DataError(
            f"gain never falls {COMPRESSION_DB:g} dB below {gains[0]:.2f} dB "
            f"up to {levels[-1]:.2f} dBm")
    past = [step for step in range(args.steps) if levels[step] >= ip1db + SWEEP_PAST_POINT_DB]
    if not past:
        raise DataError(
            f"sweep ends at {levels[-1]:.2f} dBm, short of {SWEEP_PAST_POINT_DB:g} dB "
            f"past the 1 dB point at {ip1db:.2f} dBm")

    print(f"ip1db_dbm = {ip1db:.4f}")
    print(f"m3_vds_peak_v = {max(peaks[:past[0] + 1]):.4f}")
    print(f"sink_vds_min_v = {troughs[index]:.4f}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
