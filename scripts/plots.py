# ==========================================================================
# plots.py  main curves of the datasheet, from the sparam bench runs
# ==========================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rf"))
import wrdata

RUNS    = Path("build/signoff/ribtune.sim.sparam/spec/sparam")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NAMES   = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
OUT     = Path("doc/plots")
NOTE    = "schematic netlists, signoff sim sparam; made by scripts/plots.py"


def mixed_mode(corner):
    freq, vectors = wrdata.read(RUNS / corner / "sparam.txt", NAMES)
    single = np.stack([vectors[name.lower()] for name in NAMES], axis=1).reshape(-1, 4, 4)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=single, z0=50.0)
    network.se2gmm(p=2, z0_mm=np.array([100.0, 100.0, 25.0, 25.0]))
    return freq, network.s


def db(values):
    return 20 * np.log10(np.abs(values))


def band(axis):
    axis.axvspan(0.88, 0.92, color="0.9")
    axis.set_xlim(0.5, 2.0)
    axis.grid(True, color="0.8", linewidth=0.5)


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # differential against common-mode transmission, and the match, at tt
    freq, s = mixed_mode("tt")
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    ghz = freq / 1e9
    axis.plot(ghz, db(s[:, 1, 0]), label="Sdd21")
    axis.plot(ghz, db(s[:, 3, 2]), label="Scc21")
    axis.plot(ghz, db(s[:, 0, 0]), label="Sdd11")
    band(axis)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("ribtune at tt", fontsize=10)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, NOTE, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / "sparam_tt.png")

    # differential transmission and match at every corner
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), dpi=90, sharex=True)
    for corner in CORNERS:
        freq, s = mixed_mode(corner)
        top.plot(freq / 1e9, db(s[:, 1, 0]), label=corner)
        bottom.plot(freq / 1e9, db(s[:, 0, 0]), label=corner)
    for axis, name in ((top, "Sdd21 (dB)"), (bottom, "Sdd11 (dB)")):
        band(axis)
        axis.set_ylabel(name)
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=8)
    top.set_title("ribtune at the locked corners", fontsize=10)
    figure.text(0.01, 0.01, NOTE, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / "sparam_corners.png")


if __name__ == "__main__":
    main()
