# ==========================================================================
# power.py  supply current and settling across the power modes
# ==========================================================================

import argparse

import numpy as np

import wrdata
from settle import mean_over, single_pulse
from wrdata import DataError

COLUMNS   = ("vlp", "idd")
SETTLE    = 0.02


def settling_time(time, idd, final, start, stop):
    """Time from start to the first sample after the last one outside the band.

    The crossing lies between that sample and the one before it, so the
    figure can read up to one time step late, never early.
    """
    inside = (time > start) & (time <= stop)
    times, values = time[inside], idd[inside]
    outside = np.flatnonzero(np.abs(values - final) > SETTLE * abs(final))
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        return stop - start
    return times[outside[-1] + 1] - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current and its settling across low_power edges.")
    parser.add_argument("file")
    parser.add_argument("--final-ns", type=float, required=True,
                        help="span before each state's end whose mean is its final current")
    args = parser.parse_args(argv)

    if args.final_ns <= 0:
        raise DataError("--final-ns must be positive")
    final_span = args.final_ns * 1e-9

    time, vectors = wrdata.read(args.file, names=COLUMNS, scale="time")
    for name in COLUMNS:
        if np.iscomplexobj(vectors[name]):
            raise DataError(f"{args.file}: {name} is complex, a transient vector is expected")
        if not np.all(np.isfinite(vectors[name])):
            raise DataError(f"{args.file}: {name} holds a value that is not finite")
    vlp, idd = (vectors[name] for name in COLUMNS)

    # low_power edges
    rise, fall = single_pulse(args.file, time, vlp, "vlp", "low_power")

    # final current of each state
    states = (("full power", time[0], rise), ("low power", rise, fall), ("full power", fall, time[-1]))
    finals = []
    for name, start, stop in states:
        if stop - start < 2 * final_span:
            raise DataError(
                f"{args.file}: {name} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns is shorter "
                f"than twice the {args.final_ns:g} ns of its final current")
        final = mean_over(time, idd, stop - final_span, stop)
        if final <= 0:
            raise DataError(
                f"{args.file}: {name} draws {final * 1e3:.4f} mA before {stop * 1e9:.1f} ns, "
                "a positive supply current is expected (idd is -i(vdd))")
        finals.append(final)

    # settling after each edge
    settles = []
    for label, (_, start, stop), before, final in (("rise", states[1], finals[0], finals[1]),
                                                  ("fall", states[2], finals[1], finals[2])):
        settle = settling_time(time, idd, final, start, stop)
        if start + settle > stop - final_span:
            raise DataError(
                f"{args.file}: after the {label} at {start * 1e9:.1f} ns the supply current is "
                f"still more than {SETTLE:.0%} from its final {final * 1e3:.4f} mA within the "
                f"last {args.final_ns:g} ns before {stop * 1e9:.1f} ns")
        print(f"{label} at {start * 1e9:.1f} ns: {before * 1e3:.4f} mA to {final * 1e3:.4f} mA, "
              f"within {SETTLE:.0%} after {settle * 1e9:.1f} ns")
        settles.append(settle)

    # the low-power current once settled
    idd_lp = mean_over(time, idd, rise + settles[0], fall)
    print(f"settle_rise_ns = {settles[0] * 1e9:.4f}")
    print(f"settle_fall_ns = {settles[1] * 1e9:.4f}")
    print(f"settle_ns = {max(settles) * 1e9:.4f}")
    print(f"idd_lp_ma = {idd_lp * 1e3:.4f}")
    print(f"idd_full_ma = {finals[0] * 1e3:.4f}")
    print(f"idd_ratio = {idd_lp / finals[0]:.4f}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
