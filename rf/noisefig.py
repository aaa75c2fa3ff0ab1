# ==========================================================================
# noisefig.py  spot noise figure from input-referred noise
# ==========================================================================

import argparse
import math

import numpy as np

import wrdata
from wrdata import DataError

BOLTZMANN      = 1.380649e-23
T0             = 290.0
FREQ_WINDOW    = 0.005
# The file rounds the density to nine significant digits, so a noiseless
# amplifier can land a hair below F = 1 and is read as F = 1.
ROUNDING_SLACK = 1e-6


def noise_factor(density, rsource):
    """Noise factor of a density referred to the source voltage."""
    return np.asarray(density) ** 2 / (4 * BOLTZMANN * T0 * rsource)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spot noise figure.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--rsource", type=float, default=100.0)
    args = parser.parse_args(argv)
    if args.freq <= 0 or args.rsource <= 0:
        raise DataError("--freq and --rsource must be positive")

    freq, vectors = wrdata.read(args.file, names=("inoise_spectrum",), min_rows=1,
                                scale="frequency")
    density = vectors["inoise_spectrum"]
    if np.iscomplexobj(density):
        raise DataError(f"{args.file}: inoise_spectrum is complex, a real density is expected")

    nearest = int(np.argmin(np.abs(freq - args.freq)))
    if abs(freq[nearest] - args.freq) > FREQ_WINDOW * args.freq:
        raise DataError(
            f"{args.file}: nearest point {freq[nearest]:g} Hz is more than "
            f"{FREQ_WINDOW:.1%} from {args.freq:g} Hz")

    if density[nearest] <= 0:
        raise DataError(f"{args.file}: density {density[nearest]:g} V/sqrt(Hz) is not positive")
    factor = noise_factor(density[nearest], args.rsource)
    if factor < 1 - ROUNDING_SLACK:
        raise DataError(
            f"{args.file}: density {density[nearest]:.4e} V/sqrt(Hz) is below the "
            f"{args.rsource:g} ohm source's own noise (F = {factor:.4f}), "
            "so it is not referred to the source voltage")

    print(f"nf_db = {10 * math.log10(max(factor, 1.0)):.4f}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
