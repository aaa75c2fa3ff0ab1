# ==========================================================================
# settle.py  gain step settling and supply current in both modes
# ==========================================================================

import argparse
import math

import numpy as np

import wrdata
from tone import EDGE_TOLERANCE, phasor
from wrdata import DataError

COLUMNS    = ("vout", "vlg", "idd")
SETTLE_DB  = 1.0
# a mode pin swings the whole supply, so anything under this never switched
MIN_SWING  = 0.5


def edges(time, level):
    """Times where level crosses half its swing, as (rising, falling) lists."""
    middle = 0.5 * (level.min() + level.max())
    above = level > middle
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - level[index]) / (level[index + 1] - level[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(crossing)
    return rising, falling


def single_pulse(path, time, level, column, pin):
    """Rising and falling half-swing times of a pin raised once and lowered once."""
    swing = level.max() - level.min()
    if swing < MIN_SWING:
        raise DataError(f"{path}: {column} swings {swing:.3g} V, {pin} never switched")
    rising, falling = edges(time, level)
    if len(rising) != 1 or len(falling) != 1:
        raise DataError(
            f"{path}: {column} has {len(rising)} rising and {len(falling)} falling edges, "
            "exactly one of each expected")
    rise, fall = rising[0], falling[0]
    if fall < rise:
        raise DataError(
            f"{path}: {column} falls at {fall * 1e9:.2f} ns before it rises at {rise * 1e9:.2f} ns")
    return rise, fall


def period_amplitudes(time, signal, freq, start, stop):
    """Tone amplitude in each whole period from start, with each period's end."""
    period = 1.0 / freq
    count = math.floor((stop - start) / period + EDGE_TOLERANCE)
    ends = start + period * np.arange(1, count + 1)
    amplitudes = np.array([abs(phasor(time, signal, freq, 1, end)) for end in ends])
    return ends, amplitudes


def settling_time(ends, amplitudes, final, start):
    """Time from start to the end of the last period outside the band."""
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitudes / final))
    outside = np.flatnonzero(error > SETTLE_DB)
    if outside.size == 0:
        return 0.0
    return ends[outside[-1]] - start


def mean_over(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the gain step under a tone.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--final-periods", type=int, required=True)
    args = parser.parse_args(argv)

    if args.freq <= 0 or args.final_periods < 1:
        raise DataError("--freq must be positive and --final-periods at least 1")

    time, vectors = wrdata.read(args.file, names=COLUMNS, scale="time")
    for name in COLUMNS:
        if np.iscomplexobj(vectors[name]):
            raise DataError(f"{args.file}: {name} is complex, a transient vector is expected")
    vout, vlg, idd = (vectors[name] for name in COLUMNS)

    # low_gain edges
    rise, fall = single_pulse(args.file, time, vlg, "vlg", "low_gain")

    # final amplitude of each state
    period = 1.0 / args.freq
    final_span = args.final_periods * period
    states = (("high gain", time[0], rise), ("low gain", rise, fall), ("high gain", fall, time[-1]))
    finals = []
    for name, start, stop in states:
        if stop - start < final_span * (1 - EDGE_TOLERANCE):
            raise DataError(
                f"{args.file}: {name} from {start * 1e9:.2f} to {stop * 1e9:.2f} ns is shorter "
                f"than the {args.final_periods} periods of its final amplitude")
        final = abs(phasor(time, vout, args.freq, args.final_periods, stop))
        if final == 0:
            raise DataError(f"{args.file}: no tone at {args.freq:g} Hz in vout before {stop * 1e9:.2f} ns")
        finals.append(final)

    # settling after each edge
    settles = []
    for label, (_, start, stop), before, final in (("rise", states[1], finals[0], finals[1]),
                                                  ("fall", states[2], finals[1], finals[2])):
        ends, amplitudes = period_amplitudes(time, vout, args.freq, start, stop)
        settle = settling_time(ends, amplitudes, final, start)
        if start + settle > stop - final_span + EDGE_TOLERANCE * period:
            raise DataError(
                f"{args.file}: after the {label} at {start * 1e9:.2f} ns vout is still more than "
                f"{SETTLE_DB:g} dB from its final {final * 1e3:.3f} mV in the last "
                f"{args.final_periods} periods before {stop * 1e9:.2f} ns")
        print(f"{label} at {start * 1e9:.2f} ns: {before * 1e3:.3f} mV to {final * 1e3:.3f} mV, "
              f"within {SETTLE_DB:g} dB after {settle * 1e9:.2f} ns")
        settles.append(settle)

    # supply current, high gain up to the rise and low gain once settled
    idd_high = mean_over(time, idd, time[0], rise)
    idd_low = mean_over(time, idd, rise + settles[0], fall)
    if idd_high <= 0 or idd_low <= 0:
        raise DataError(
            f"{args.file}: supply current {idd_high * 1e3:.3f} mA in high gain and "
            f"{idd_low * 1e3:.3f} mA in low gain, both must be positive (idd is -i(vdd))")

    step = 20 * math.log10(finals[0] / finals[1])
    if abs(step) <= SETTLE_DB:
        raise DataError(
            f"{args.file}: the gain step is {step:.2f} dB, inside the {SETTLE_DB:g} dB band, "
            "so there is no settling to measure")

    print(f"settle_rise_ns = {settles[0] * 1e9:.4f}")
    print(f"settle_fall_ns = {settles[1] * 1e9:.4f}")
    print(f"settle_ns = {max(settles) * 1e9:.4f}")
    print(f"idd_low_ma = {idd_low * 1e3:.4f}")
    print(f"idd_high_ma = {idd_high * 1e3:.4f}")
    print(f"step_db = {step:.4f}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
