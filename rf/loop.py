# ==========================================================================
# loop.py  TIA loop gain and phase margin from Tian's two runs
# ==========================================================================

import argparse
import math

import numpy as np

import wrdata
from wrdata import DataError

GAIN_FREQ = 1e6
# at the lowest frequency a negative feedback loop sits near 0 degrees
MAX_LOW_PHASE = 45.0


def loop_gain(tv, ti):
    """Loop gain from the voltage-injection and current-injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def interpolate(freq, values, at):
    """Value at a frequency, linear in log frequency."""
    return float(np.interp(math.log10(at), np.log10(freq), values))


def margins(path, freq, gain):
    """Phase margin, crossover and gain at GAIN_FREQ of one loop.

    Every unity-gain crossing is checked and the smallest margin is kept.
    A margin outside -180 to 180 degrees means that the phase rose by a
    turn on the way, as through poles of the broken loop in the right half
    plane, and is refused: Tian's margin does not judge such a loop.
    """
    if not (freq[0] < GAIN_FREQ < freq[-1]):
        raise DataError(f"{path}: sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {GAIN_FREQ:.3g} Hz")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise DataError(f"{path}: loop gain {magnitude_db[0]:.3g} dB at {freq[0]:.3g} Hz, no loop to judge")
    if abs(phase[0]) > MAX_LOW_PHASE:
        raise DataError(f"{path}: loop phase {phase[0]:.1f} deg at {freq[0]:.3g} Hz, not negative feedback")

    above = magnitude_db >= 0
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size == 0:
        raise DataError(f"{path}: loop gain never falls to 0 dB up to {freq[-1]:.3g} Hz")
    worst = None
    log_freq = np.log10(freq)
    for index in crossings:
        fraction = -magnitude_db[index] / (magnitude_db[index + 1] - magnitude_db[index])
        crossing = 10 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if not -180 < margin <= 180:
            raise DataError(f"{path}: phase margin {margin:.1f} deg at {crossing:.3g} Hz, "
                            "the phase has turned past a whole cycle")
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst[0], worst[1], interpolate(freq, magnitude_db, GAIN_FREQ)


def read_loop(path):
    freq, vectors = wrdata.read(path, names=("tv", "ti"), min_rows=10, scale="frequency")
    if np.any(np.diff(freq) <= 0):
        raise DataError(f"{path}: frequency does not rise")
    for name in ("tv", "ti"):
        if not np.iscomplexobj(vectors[name]):
            raise DataError(f"{path}: {name} is not complex")
    return margins(path, freq, loop_gain(vectors["tv"], vectors["ti"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin and loop gain of the TIA loops.")
    parser.add_argument("loops", nargs="+", metavar="LABEL=FILE",
                        help="Tian's runs of one loop, named by LABEL in the figures")
    parser.add_argument("--prefix", default="", help="start of every figure's name")
    args = parser.parse_args(argv)

    results = {}
    for entry in args.loops:
        label, separator, path = entry.partition("=")
        if not (separator and label and path):
            raise DataError(f"'{entry}' is not LABEL=FILE")
        if label in results:
            raise DataError(f"loop {label} given twice")
        results[label] = read_loop(path)
    prefix = args.prefix
    for label, (margin, crossing, gain) in results.items():
        print(f"{prefix}pm_{label}_deg = {margin:.4g}")
        print(f"{prefix}fc_{label}_mhz = {crossing * 1e-6:.4g}")
        print(f"{prefix}gain_1mhz_{label}_db = {gain:.4g}")

    # the crossover printed is that of the loop with the smaller margin
    worst = min(results, key=lambda label: results[label][0])
    print(f"{prefix}pm_deg = {results[worst][0]:.4g}")
    print(f"{prefix}fc_mhz = {results[worst][1] * 1e-6:.4g}")
    print(f"{prefix}gain_1mhz_db = {min(result[2] for result in results.values()):.4g}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
