# ==========================================================================
# plots.py  main curves of the datasheet at the locked corners
# ==========================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rf"))
import sparam
import wrdata
from compress import COMPRESSION_DB, one_db_point
from noisefig import noise_factor
from wrdata import DataError

BENCHES = ("sparam", "sparam_low", "p1db", "curves", "curves_uncoupled")
RUNS    = Path("build/signoff/ribtune.sim." + "+".join(BENCHES)) / "spec"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
NAMES   = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
STEP    = re.compile(r"^step\s+(\S+) dBm\s+gain (\S+) dB")
OUT     = Path("doc/plots")
NOTE    = ("extracted lna_core, lna_buffer and lna_bias, lna_input and lna_tank schematic, at the locked corners; "
           "make plots, scripts/plots.py")


def folder(bench, corner):
    path = RUNS / bench / corner
    if not path.is_dir():
        raise DataError(f"{path} missing: run make plots")
    return path


def sdd11(corner, bench="sparam"):
    freq, vectors = wrdata.read(folder(bench, corner) / "sparam.txt", NAMES, scale="frequency")
    single = np.stack([vectors[name.lower()] for name in NAMES], axis=1).reshape(-1, 4, 4)
    return freq, sparam.differential(freq, single)[:, 0, 0]


def curve(bench, corner, name, vector):
    freq, vectors = wrdata.read(folder(bench, corner) / name, (vector,), scale="frequency")
    return freq, vectors[vector]


def steps(corner):
    log = folder("p1db", corner) / "post.log"
    found = [(float(match[1]), float(match[2]))
             for match in map(STEP.match, log.read_text().splitlines()) if match]
    if len(found) < 2:
        raise DataError(f"{log} has {len(found)} step lines")
    return np.array(found)


def db(values):
    return 20 * np.log10(np.abs(values))


def dress(axis, xlabel, ylabel, band=True):
    if band:
        axis.axvspan(0.88, 0.92, color="0.9")
    axis.grid(True, color="0.8", linewidth=0.5)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)


def save(figure, name):
    figure.text(0.01, 0.005, NOTE, fontsize=5.5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name)
    plt.close(figure)


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # gain and match
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), dpi=90, sharex=True)
    for corner in CORNERS:
        freq, gain = curve("curves", corner, "curves_dm.txt", "dm_gain")
        top.plot(freq / 1e9, db(gain), label=corner)
        freq, match = sdd11(corner)
        keep = (freq >= 0.5e9) & (freq <= 2e9)
        bottom.plot(freq[keep] / 1e9, db(match[keep]), label=corner)
    dress(top, "", "differential gain (dB)")
    dress(bottom, "frequency (GHz)", "Sdd11 (dB)")
    top.axhline(15, color="0.3", linewidth=0.8, linestyle="--")
    bottom.axhline(-8, color="0.3", linewidth=0.8, linestyle="--")
    bottom.set_xlim(0.5, 2.0)
    top.legend(fontsize=8)
    top.set_title("ribtune gain and match", fontsize=10)
    save(figure, "gain_s11.png")

    # both gain modes
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), dpi=90, sharex=True)
    for corner in CORNERS:
        freq, gain = curve("curves", corner, "curves_dm.txt", "dm_gain")
        line, = top.plot(freq / 1e9, db(gain), label=corner)
        freq, gain = curve("curves", corner, "curves_low.txt", "low_gain")
        top.plot(freq / 1e9, db(gain), color=line.get_color(), linestyle="--")
        for bench, style in (("sparam", "-"), ("sparam_low", "--")):
            freq, match = sdd11(corner, bench)
            keep = (freq >= 0.5e9) & (freq <= 2e9)
            bottom.plot(freq[keep] / 1e9, db(match[keep]), color=line.get_color(), linestyle=style)
    dress(top, "", "differential gain (dB)")
    dress(bottom, "frequency (GHz)", "Sdd11 (dB)")
    bottom.axhline(-8, color="0.3", linewidth=0.8, linestyle=":")
    bottom.set_xlim(0.5, 2.0)
    top.legend(fontsize=8, title="solid: high gain, dashed: low gain", title_fontsize=7)
    top.set_title("ribtune gain and match in both gain modes", fontsize=10)
    save(figure, "gain_modes.png")

    # noise figure across the band
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in CORNERS:
        freq, density = curve("curves", corner, "curves_noise.txt", "inoise_spectrum")
        axis.plot(freq / 1e9, 10 * np.log10(noise_factor(density, 100.0)), label=corner)
    dress(axis, "frequency (GHz)", "noise figure (dB)")
    axis.axhline(4.5, color="0.3", linewidth=0.8, linestyle="--")
    axis.legend(fontsize=8)
    axis.set_title("ribtune noise figure, 100 ohm source at 290 K", fontsize=10)
    save(figure, "noise.png")

    # both power modes, gain and noise figure across the band
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), dpi=90, sharex=True)
    for corner in CORNERS:
        freq, gain = curve("curves", corner, "curves_dm.txt", "dm_gain")
        keep = (freq >= 0.8e9) & (freq <= 1.0e9)
        line, = top.plot(freq[keep] / 1e9, db(gain[keep]), label=corner)
        freq, gain = curve("curves", corner, "curves_lp.txt", "lp_gain")
        top.plot(freq[keep] / 1e9, db(gain[keep]), color=line.get_color(), linestyle="--")
        for name, style in (("curves_noise.txt", "-"), ("curves_lp_noise.txt", "--")):
            freq, density = curve("curves", corner, name, "inoise_spectrum")
            bottom.plot(freq / 1e9, 10 * np.log10(noise_factor(density, 100.0)),
                        color=line.get_color(), linestyle=style)
    dress(top, "", "differential gain (dB)")
    dress(bottom, "frequency (GHz)", "noise figure (dB)")
    top.axhline(15, color="0.3", linewidth=0.8, linestyle=":")
    bottom.axhline(4.5, color="0.3", linewidth=0.8, linestyle=":")
    bottom.set_xlim(0.86, 0.94)
    top.legend(fontsize=8, title="solid: full power, dashed: low power", title_fontsize=7)
    top.set_title("ribtune gain and noise figure in both power modes", fontsize=10)
    save(figure, "power_modes.png")

    # output against input power
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for corner in CORNERS:
        found = steps(corner)
        levels, gains = found[:, 0], found[:, 1]
        source_dbv = 10 * np.log10(8 * 100.0 * 10 ** (levels / 10) * 1e-3)
        line, = axis.plot(levels, gains + source_dbv, marker=".", label=corner)
        axis.plot(levels, gains[0] + source_dbv, color=line.get_color(), linewidth=0.6, linestyle=":")
        index, point = one_db_point(levels, gains)
        if index is not None:
            at = np.interp(point, levels, gains + source_dbv)
            axis.plot(point, at, marker="o", color=line.get_color(), fillstyle="none")
    dress(axis, "available input power (dBm)", "differential output amplitude (dBV)", band=False)
    axis.legend(fontsize=8)
    axis.set_title(f"ribtune at 900 MHz, circles at {COMPRESSION_DB:g} dB compression", fontsize=10)
    save(figure, "compression.png")

    # rejection with the transformers and with uncoupled coils
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for corner in CORNERS:
        for bench, style, label in (("curves", "-", corner), ("curves_uncoupled", "--", None)):
            freq, gain = curve(bench, corner, "curves_dm.txt", "dm_gain")
            data = folder(bench, corner) / "curves_cm.txt"
            cm_freq, vectors = wrdata.read(data, ("cm_cm", "cm_dm"), scale="frequency")
            if not np.array_equal(freq, cm_freq):
                raise DataError(f"{data}: frequencies differ from the differential run")
            common = np.maximum(np.abs(vectors["cm_cm"]), np.abs(vectors["cm_dm"]))
            color = None if label else line.get_color()
            line, = axis.plot(freq / 1e9, db(gain) - db(common), linestyle=style, label=label,
                              **({"color": color} if color else {}))
    dress(axis, "frequency (GHz)", "common-mode rejection (dB)")
    axis.axhline(20, color="0.3", linewidth=0.8, linestyle=":")
    axis.set_xlim(0.5, 2.0)
    axis.legend(fontsize=8, title="solid: transformers, dashed: uncoupled coils", title_fontsize=7)
    axis.set_title("ribtune rejection, k = 0.8 against uncoupled 1.8L", fontsize=10)
    save(figure, "cmrr.png")


if __name__ == "__main__":
    wrdata.run(main)
