# ==========================================================================
# sparam.py  match and stability of both modes from four-port S
# ==========================================================================

import argparse
import math
import sys

import numpy as np
import skrf

import wrdata
from wrdata import DataError

# --------------------------------------------------------------------------
# Ports and references
# --------------------------------------------------------------------------

# ngspice ports 1 to 4 are inp, inn, outp, outn. se2gmm pairs adjacent
# single-ended ports (0, 1) and (2, 3) with the first of each pair taken as
# positive, and returns the modes as d1, d2, c1, c2. The ngspice order is
# therefore used unchanged, Sdd is the upper-left 2x2 block and Scc the
# lower-right one.
Z0_SINGLE       = 50.0
Z0_MODES        = (100.0, 100.0, 25.0, 25.0)

RECORD_FREQ     = 900e6
RECORD_WINDOW   = 0.01
MIN_BAND_POINTS = 3
# Frequencies carry nine significant digits, so range edges get this slack.
EDGE_TOLERANCE  = 1e-7


def mixed_mode(freq, single):
    """Mixed-mode S (nf x 4 x 4, d1 d2 c1 c2) of a four-port in ngspice port order."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"),
                           s=single, z0=Z0_SINGLE)
    network.se2gmm(p=2, z0_mm=np.array(Z0_MODES))
    return network.s


def differential(freq, single):
    """Sdd (nf x 2 x 2) of a single-ended four-port in ngspice port order."""
    return mixed_mode(freq, single)[:, 0:2, 0:2]


def common(freq, single):
    """Scc (nf x 2 x 2) of a single-ended four-port in ngspice port order."""
    return mixed_mode(freq, single)[:, 2:4, 2:4]


def rollett(block):
    """Rollett K per point, infinite where S12*S21 is zero."""
    s11, s12, s21, s22 = block[:, 0, 0], block[:, 0, 1], block[:, 1, 0], block[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(loop > 0, numerator / (2 * loop), np.inf)


def edwards_sinsky(block):
    """Load-plane mu per point, infinite where its denominator is zero."""
    s11, s12, s21, s22 = block[:, 0, 0], block[:, 0, 1], block[:, 1, 0], block[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, (1 - np.abs(s11) ** 2) / denominator, np.inf)


def within(freq, low, high):
    return (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Differential S11, K, mu and Sdd21, common-mode K.")
    parser.add_argument("file")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    parser.add_argument("--stability", type=float, nargs=2, required=True,
                        metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)

    for option, (low, high) in (("--band", args.band), ("--stability", args.stability)):
        if not 0 < low < high:
            raise DataError(f"{option} {low:g} {high:g} is not an increasing frequency range")

    names = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    freq, vectors = wrdata.read(args.file, names=names, scale="frequency")
    if np.any(np.diff(freq) == 0):
        raise DataError(f"{args.file}: repeated frequency point")
    if freq[0] <= 0:
        raise DataError(f"{args.file}: frequency {freq[0]:g} Hz is not positive")
    single = np.empty((len(freq), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            single[:, row, column] = vectors[f"s_{row + 1}_{column + 1}"]

    modes = mixed_mode(freq, single)
    sdd = modes[:, 0:2, 0:2]
    scc = modes[:, 2:4, 2:4]

    # match across the band
    band = within(freq, *args.band)
    if np.count_nonzero(band) < MIN_BAND_POINTS:
        raise DataError(
            f"{np.count_nonzero(band)} points in {args.band[0]:g} to {args.band[1]:g} Hz, "
            f"at least {MIN_BAND_POINTS} needed")
    s11_max = np.max(np.abs(sdd[band, 0, 0]))
    if s11_max == 0:
        raise DataError("Sdd11 is zero across the band")

    # stability
    low, high = args.stability
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise DataError(
            f"{args.file} covers {freq[0]:g} to {freq[-1]:g} Hz, "
            f"stability needs {low:g} to {high:g} Hz")
    stability = within(freq, low, high)
    k_min = np.min(rollett(sdd[stability]))
    if not np.isfinite(k_min):
        raise DataError("Sdd12*Sdd21 is zero across the stability range, K is unbounded")
    k_cm_min = np.min(rollett(scc[stability]))
    if not np.isfinite(k_cm_min):
        raise DataError("Scc12*Scc21 is zero across the stability range, common-mode K is unbounded")
    # mu is finite wherever K is
    mu_min = np.min(edwards_sinsky(sdd[stability]))

    # figures
    print(f"s11_max_db = {20 * math.log10(s11_max):.4f}")
    print(f"k_min = {k_min:.4f}")
    print(f"k_cm_min = {k_cm_min:.4f}")
    print(f"mu_min = {mu_min:.4f}")
    nearest = int(np.argmin(np.abs(freq - RECORD_FREQ)))
    gain = abs(sdd[nearest, 1, 0])
    if abs(freq[nearest] - RECORD_FREQ) > RECORD_WINDOW * RECORD_FREQ:
        print("sparam.py: no point within 1% of 900 MHz, Sdd21 not reported", file=sys.stderr)
    elif gain == 0:
        print("sparam.py: Sdd21 is zero at 900 MHz, not reported", file=sys.stderr)
    else:
        print(f"sdd21_900_db = {20 * math.log10(gain):.4f}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
