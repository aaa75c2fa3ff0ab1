# ==========================================================================
# test_tia_loop_bench.py  the TIA loop bench refuses netlists it cannot break
# ==========================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("mix_gm", "mix_sw", "mix_lo", "mix_tia", "mix_bias")


@pytest.fixture
def project(tmp_path):
    for leaf in LEAVES:
        if not (ROOT / f"build/xschem/{leaf}.spice").exists():
            pytest.fail(f"build/xschem/{leaf}.spice missing: run make netlist first")
    for folder in ("benches", "spice", "rf"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "run").mkdir()
    return tmp_path


def netlist_text():
    return "\n".join((ROOT / f"build/xschem/{leaf}.spice").read_text() for leaf in LEAVES)


def run_bench(project, netlist, header=None):
    (project / "cells.spice").write_text(netlist)
    environment = dict(os.environ,
                       SIGNOFF_DIR=str(project / "run"),
                       SIGNOFF_NETLIST=str(project / "cells.spice"),
                       SIGNOFF_HEADER=str(header or project / "absent_header.spice"))
    return subprocess.run(["tclsh", "benches/tia_loop.tcl"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=120)


def netlist_without(*prefixes):
    """The mixer's netlist less the instances whose names start with PREFIXES."""
    return "\n".join(line for line in netlist_text().splitlines() if not line.startswith(prefixes))


def test_no_feedback_fails(project):
    done = run_bench(project, netlist_without("XRF", "XCF"))
    assert done.returncode != 0
    assert "feedback found" in done.stderr
    assert "pm_deg" not in done.stdout


def test_one_sided_feedback_fails(project):
    done = run_bench(project, netlist_without("XRF2", "XCF2"))
    assert done.returncode != 0
    assert "feedback found" in done.stderr


def test_no_common_mode_sense_fails(project):
    done = run_bench(project, netlist_without("XRC2", "XCS2"))
    assert done.returncode != 0
    assert "common-mode sense nodes" in done.stderr
    assert "cm_pm_deg" not in done.stdout


def test_missing_tia_fails(project):
    text = netlist_text().replace(".subckt mix_tia ", ".subckt mix_tia_old ")
    done = run_bench(project, text)
    assert done.returncode != 0
    assert "no subcircuit mix_tia" in done.stderr


def test_missing_q_tia_fails(project):
    mixer = project / "spice/mixer.spice"
    lines = [line for line in mixer.read_text().splitlines() if not line.startswith("Xtq")]
    mixer.write_text("\n".join(lines) + "\n")
    done = run_bench(project, netlist_text())
    assert done.returncode != 0
    assert "expected one I and one Q" in done.stderr


def test_failed_simulation_fails(project):
    # no kit models behind the header, so the deck cannot run
    header = project / "header.spice"
    header.write_text(".param vdd=1.2\n")
    done = run_bench(project, netlist_text(), header)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
