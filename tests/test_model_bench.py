# ==========================================================================
# test_model_bench.py  the model bench prints no figure from a bad block
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("benches", "spice", "signoff", "rf", "model", "build/xschem", "build/layout")
FIGURES = ("gain_error_db", "ip1db_error_db", "iip3_error_db", "gain_transistor_db", "gain_model_db", "model_cmrr_db",
           "iip3_dbm", "model_ip1db_dbm", "ip1db_transistor_dbm", "model_nf_db", "transistor_nf_db",
           "gain_error_lp_db", "ip1db_error_lp_db", "gain_lp_model_db", "model_ip1db_lp_dbm", "model_nf_lp_db")

# file, line as the bench has it, line in its place, what the bench must say,
# and a log of the run with what its deck must say
BREAKS = {
    "missing": ("benches/model_tank.sp", "  wrdata $file zdm vout\n", "\n",
                "wrote no tank_dm_high", ("tank.log", "")),
    "garbled": ("benches/model_buffer.sp", "  wrdata $ac_file vdrain vout\n",
                "  wrdata $ac_file vdrain vout\n  echo \"follower run lost\" > $ac_file\n",
                "fit_buffer", ("buffer.log", "")),
    "failed_meas": ("benches/gain.spice", "find gain_pins_db at=900meg\n",
                    "find gain_pins_db at=3g\n", "dm_900", ("whole.log", "gain measurement failed")),
}


@pytest.fixture
def project(tmp_path):
    for built in ("build/xschem/lna_core.spice", "build/layout/lna_core.mag"):
        if not (ROOT / built).exists():
            pytest.fail(f"{built} missing: run make netlist layout first")
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, so model/ribtune.va cannot be compiled")
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "build/model").mkdir(parents=True)
    subprocess.run(["openvaf", "model/ribtune.va", "-o", "build/model/ribtune.osdi"],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)
    return tmp_path


@pytest.mark.parametrize("case", BREAKS)
def test_bad_block_result_gives_no_figure(project, case):
    path, line, replacement, message, (deck_log, deck_message) = BREAKS[case]
    deck = project / path
    text = deck.read_text()
    assert text.count(line) == 1, f"{path} no longer holds '{line.strip()}'"
    deck.write_text(text.replace(line, replacement))

    done = subprocess.run(["signoff", "sim", "signoff/ribtune.toml", "model", "--corner", "tt",
                           "--samples", "0"],
                          cwd=project, capture_output=True, text=True, timeout=600)
    run = project / "build/signoff/ribtune.sim.model/spec/model/tt"
    assert (run / "command.log").exists(), done.stdout + done.stderr
    text = (run / "command.log").read_text()
    assert "exited with 2" in done.stdout, done.stdout
    assert message in text, text
    assert deck_message in (run / deck_log).read_text()
    for figure in FIGURES:
        assert f"{figure} =" not in text
        assert f"{figure}=" not in done.stdout
