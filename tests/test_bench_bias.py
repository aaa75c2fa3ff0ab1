# ==========================================================================
# test_bench_bias.py  a bench with a broken bias prints no figure
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FOLDERS = ("benches", "spice", "signoff", "rf", "build/xschem", "build/layout", "build/model")

# small-signal benches, the file each writes for its reduction, and its figures
AC_FIGURES = ("gain_min_db", "cmrr_db", "gain_imbalance_db", "phase_error_deg",
              "supply_dm_db", "supply_cm_db", "gain_step_db", "cmrr_low_db")
BENCHES = {
    "ac": (None, AC_FIGURES),
    "ac_lp": (None, AC_FIGURES),
    "noise": ("noise.txt", ("nf_db",)),
    "noise_low": ("noise.txt", ("nf_db",)),
    "noise_lp": ("noise.txt", ("nf_db",)),
    "sparam": ("sparam.txt", ("s11_max_db", "k_min")),
    "sparam_low": ("sparam.txt", ("s11_max_db", "k_min")),
    "sparam_lp": ("sparam.txt", ("s11_max_db", "k_min")),
}


@pytest.fixture
def project(tmp_path):
    for built in ("build/xschem/lna_core.spice", "build/layout/lna_core.mag", "build/model/ribtune.osdi"):
        if not (ROOT / built).exists():
            pytest.fail(f"{built} missing: run make netlist layout model first")
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_at_tt(folder, bench):
    done = subprocess.run(["signoff", "sim", "signoff/ribtune.toml", bench, "--corner", "tt", "--samples", "0"],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    run = folder / f"build/signoff/ribtune.sim.{bench}/spec/{bench}/tt"
    assert (run / "run.log").exists(), done.stdout + done.stderr
    return run, done.stdout


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_prints_figures_when_biased(project, bench):
    run, summary = run_at_tt(project, bench)
    data, figures = BENCHES[bench]
    assert "bias outside its window" not in (run / "run.log").read_text()
    if data:
        assert (run / data).exists()
    for figure in figures:
        assert f"{figure}=" in summary


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_prints_no_figure_without_bench_current(project, bench):
    patch = CASES / "no_bench_current.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    run, summary = run_at_tt(project, bench)
    data, figures = BENCHES[bench]
    assert "bias outside its window" in (run / "run.log").read_text()
    if data:
        assert not (run / data).exists()
    for figure in figures:
        assert f"{figure}=" not in summary
