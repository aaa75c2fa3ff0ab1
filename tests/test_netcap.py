# ==========================================================================
# test_netcap.py  net pair capacitance checks
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPOSITORY, parse_figures

sys.path.insert(0, str(REPOSITORY / "scripts"))
import netcap
from netcap import NetlistError

CASE = Path(__file__).parent / "cases" / "netcap_core.spice"

PAIR_TEMPLATE = """\
.subckt lna_core gp gn sp sn dp dn vcas rg rd vss
C1 gp vss {gp}f
C2 gn vss {gn}f
C3 sp vss 20f
C4 sn vss 20f
C5 dp vss 30f
C6 dn vss 30f
.ends lna_core
"""


def figures(capsys, path):
    assert netcap.main([str(path)]) == 0
    return parse_figures(capsys.readouterr().out)


def run_netcap(*arguments):
    return subprocess.run(
        [sys.executable, "scripts/netcap.py", *map(str, arguments)],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=60)


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_hand_written_core(capsys):
    found = figures(capsys, CASE)
    expected = {"cap_gp_ff": 15.5, "cap_gn_ff": 15.81, "cap_g_diff_pct": 2.0,
                "cap_sp_ff": 25.5, "cap_sn_ff": 26.01, "cap_s_diff_pct": 2.0,
                "cap_dp_ff": 38.0, "cap_dn_ff": 39.0, "cap_d_diff_pct": 100 / 38}
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("gp, gn", [(10.0, 11.0), (11.0, 10.0)])
def test_difference_in_both_orders(tmp_path, capsys, gp, gn):
    found = figures(capsys, write(tmp_path, PAIR_TEMPLATE.format(gp=gp, gn=gn)))
    assert found["cap_gp_ff"] == pytest.approx(gp)
    assert found["cap_gn_ff"] == pytest.approx(gn)
    assert found["cap_g_diff_pct"] == pytest.approx(10.0)
    assert found["cap_s_diff_pct"] == pytest.approx(0.0)


def test_other_cell_is_not_counted(tmp_path, capsys):
    text = CASE.read_text().replace(".subckt lna_core", ".subckt spare").replace(
        ".ends lna_core", ".ends spare").replace(".subckt other", ".subckt lna_core").replace(
        ".ends other", ".ends lna_core")
    path = write(tmp_path, text)
    with pytest.raises(NetlistError, match="no capacitance on gn"):
        netcap.main([str(path)])


# --------------------------------------------------------------------------
# Missing or garbled netlists
# --------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, reason", [
    ("C2 gn vss 12.31f", "C2 gn vss 12.31x", "not a number"),
    ("C4 gp sp 1.5f", "C4 gp sp", "has no value"),
    ("C6 sp vss 20fF", "C6 sp vss -20f", "negative"),
    (".ends lna_core", "", "has no .ends"),
    (".subckt lna_core", ".subckt lna_tank", "no .subckt lna_core"),
])
def test_garbled_netlist_fails(tmp_path, old, new, reason):
    text = CASE.read_text()
    assert old in text
    path = write(tmp_path, text.replace(old, new))
    with pytest.raises(NetlistError, match=reason):
        netcap.main([str(path)])


def test_net_without_capacitors_fails(tmp_path):
    path = write(tmp_path, re.sub(r"(?i)\bdn\b", "dz", CASE.read_text()))
    with pytest.raises(NetlistError, match="no capacitance on dn"):
        netcap.main([str(path)])


def test_command_line_exit_codes(tmp_path):
    result = run_netcap(CASE)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["cap_gp_ff"] == pytest.approx(15.5, abs=1e-3)

    for path in (tmp_path / "missing.spice", write(tmp_path, "* empty\n")):
        result = run_netcap(path)
        assert result.returncode == 2
        assert "netcap.py:" in result.stderr
        assert "=" not in result.stdout
