# ==========================================================================
# tone.py  single-tone phasor and gain of a transient
# ==========================================================================

import argparse
import math

import numpy as np

import wrdata
from wrdata import DataError

# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

# A step longer than a twentieth of a period can cost the trapezoidal sum
# a tenth of a dB on a distorted tone.
MIN_POINTS_PER_PERIOD = 20
# Sample times carry nine significant digits, so window edges are matched
# to a small fraction of a period.
EDGE_TOLERANCE        = 1e-6


def phasor(time, signal, freq, periods, end=None):
    """Complex amplitude of the tone at freq in signal.

    The window is exactly `periods` whole periods ending at `end`, or at the
    last sample. The result is A*exp(j*phi) for A*cos(2*pi*freq*t + phi),
    with t the absolute simulation time.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if freq <= 0 or periods <= 0:
        raise DataError(f"frequency {freq:g} Hz and {periods} periods must be positive")
    period = 1.0 / freq
    tolerance = EDGE_TOLERANCE * period

    # window
    if end is None:
        end = time[-1]
    if end > time[-1] + tolerance:
        raise DataError(f"window end {end:.6e} s is after the last sample {time[-1]:.6e} s")
    end = min(end, time[-1])
    start = end - periods * period
    if start < time[0] - tolerance:
        raise DataError(
            f"{periods} periods at {freq:g} Hz need data from {start:.6e} s, "
            f"the file starts at {time[0]:.6e} s")
    start = max(start, time[0])

    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(end, time, signal)]))
    largest_step = np.max(np.diff(grid))
    if largest_step > period / MIN_POINTS_PER_PERIOD:
        raise DataError(
            f"time step up to {largest_step:.3e} s in the window, "
            f"at most {period / MIN_POINTS_PER_PERIOD:.3e} s allowed at {freq:g} Hz")

    # trapezoidal projection
    product = values * np.exp(-2j * math.pi * freq * grid)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid))
    return 2.0 * integral / (end - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Voltage gain at one tone.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    args = parser.parse_args(argv)

    time, vectors = wrdata.read(args.file, names=("vin", "vout"), scale="time")
    for name in ("vin", "vout"):
        if np.iscomplexobj(vectors[name]):
            raise DataError(f"{args.file}: {name} is complex, a transient vector is expected")

    vin = phasor(time, vectors["vin"], args.freq, args.periods)
    vout = phasor(time, vectors["vout"], args.freq, args.periods)
    if abs(vin) == 0 or abs(vout) == 0:
        raise DataError(f"{args.file}: no tone at {args.freq:g} Hz in vin or vout")

    print(f"gain_db = {20 * math.log10(abs(vout) / abs(vin)):.4f}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
