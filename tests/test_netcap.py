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
COUPLING_CASE = Path(__file__).parent / "cases" / "netcap_coupling.spice"

PAIR_TEMPLATE = """\
.subckt lna_core gp gn sp sn dp dn vcas rg rd vss
C1 gp vss {gp}f
C2 gn vss {gn}f
C3 sp vss 20f
C4 sn vss 20f
C5 dp vss 30f
C6 dn vss 30f
C7 x1p vss 40f
C8 x1n vss 40f
.ends lna_core
"""

COUPLING_TEMPLATE = """\
.subckt lna_core gp gn sp sn dp dn vcas steer rg rd vdd vss
C1 gp vss 10f
C2 gn vss 10f
C3 sp vss 20f
C4 sn vss 20f
C5 dp vss 30f
C6 dn vss 30f
C7 x1p vdd {x1p_vdd}f
C8 x1n vdd {x1n_vdd}f
C9 dp x1n {dp_x1n}f
C10 dn x1p {dn_x1p}f
C11 sp x1p {sp_x1p}f
C12 sn x1n {sn_x1n}f
.ends lna_core
"""
COUPLING_DEFAULTS = dict(x1p_vdd=95, x1n_vdd=95, dp_x1n=1, dn_x1p=1, sp_x1p=70, sn_x1n=70)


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
                "cap_dp_ff": 38.0, "cap_dn_ff": 39.0, "cap_d_diff_pct": 100 / 38,
                "cap_x1p_ff": 9.0, "cap_x1n_ff": 9.0, "cap_x1_diff_pct": 0.0,
                "cc_gp_sp_ff": 1.5, "cc_gn_sn_ff": 1.5, "cc_sp_x1p_ff": 4.0,
                "cc_sn_x1n_ff": 4.0, "cc_dp_x1p_ff": 5.0, "cc_dn_x1n_ff": 5.0,
                "cc_worst_ratio": 0.0}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


def test_every_mirrored_pair_is_printed(capsys):
    found = figures(capsys, CASE)
    tags = ["g", "s", "d", "x1"]
    for index, tag_a in enumerate(tags):
        for tag_b in tags[index + 1:]:
            for kind, first, second in (("cross", ("p", "n"), ("n", "p")),
                                        ("same", ("p", "p"), ("n", "n"))):
                assert f"cc_{tag_a}{first[0]}_{tag_b}{first[1]}_ff" in found
                assert f"cc_{tag_a}{second[0]}_{tag_b}{second[1]}_ff" in found
                assert f"cc_{tag_a}_{tag_b}_{kind}_diff_ff" in found
    assert len(found) == 12 + 6 * 2 * 3 + 2


def test_hand_written_couplings(capsys):
    found = figures(capsys, COUPLING_CASE)
    expected = {"cap_x1p_ff": 261.4, "cap_x1n_ff": 272.1, "cap_x1_diff_pct": 100 * 10.7 / 261.4,
                "cc_dp_x1n_ff": 13.5, "cc_dn_x1p_ff": 2.2, "cc_d_x1_cross_diff_ff": 11.3,
                "cc_sp_x1n_ff": 0.6, "cc_sn_x1p_ff": 12.2, "cc_s_x1_cross_diff_ff": -11.6,
                "cc_dp_x1p_ff": 70.0, "cc_dn_x1n_ff": 80.0, "cc_d_x1_same_diff_ff": -10.0,
                "cc_sp_x1p_ff": 79.0, "cc_sn_x1n_ff": 79.0, "cc_s_x1_same_diff_ff": 0.0,
                "cc_gp_sn_ff": 2.0, "cc_gn_sp_ff": 2.1, "cc_g_s_cross_diff_ff": -0.1,
                "cc_gp_dn_ff": 0.0, "cc_gn_dp_ff": 0.0,
                "cc_worst_ratio": 11.6 / 1.22, "cc_shared_worst_ratio": 0.3 / 0.5}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


# each allowance is 10 % of the larger value, never under 0.5 fF
@pytest.mark.parametrize("changes, worst, d_x1_diff, s_x1_diff", [
    ({"dp_x1n": 3.0, "dn_x1p": 1.0}, 4.0, 2.0, 0.0),
    ({"dp_x1n": 1.0, "dn_x1p": 3.0}, 4.0, -2.0, 0.0),
    ({"sp_x1p": 80.0, "sn_x1n": 70.0}, 1.25, 0.0, 10.0),
    ({"sp_x1p": 70.0, "sn_x1n": 80.0}, 1.25, 0.0, -10.0),
    ({"dp_x1n": 1.2, "dn_x1p": 1.0, "sp_x1p": 74.0, "sn_x1n": 70.0}, 4 / 7.4, 0.2, 4.0),
    ({"dp_x1n": 1.0, "dn_x1p": 1.4, "sp_x1p": 70.0, "sn_x1n": 71.0}, 0.8, -0.4, -1.0),
])
def test_worst_pair_in_both_orders(tmp_path, capsys, changes, worst, d_x1_diff, s_x1_diff):
    values = {**COUPLING_DEFAULTS, **changes}
    found = figures(capsys, write(tmp_path, COUPLING_TEMPLATE.format(**values)))
    assert found["cc_worst_ratio"] == pytest.approx(worst, abs=1e-3)
    assert found["cc_d_x1_cross_diff_ff"] == pytest.approx(d_x1_diff, abs=1e-3)
    assert found["cc_s_x1_same_diff_ff"] == pytest.approx(s_x1_diff, abs=1e-3)


@pytest.mark.parametrize("x1p_vdd, x1n_vdd", [(95.0, 100.0), (100.0, 95.0)])
def test_shared_net_in_both_orders(tmp_path, capsys, x1p_vdd, x1n_vdd):
    values = {**COUPLING_DEFAULTS, "x1p_vdd": x1p_vdd, "x1n_vdd": x1n_vdd}
    found = figures(capsys, write(tmp_path, COUPLING_TEMPLATE.format(**values)))
    assert found["cc_shared_worst_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert found["cc_worst_ratio"] == pytest.approx(0.0, abs=1e-3)
    assert found["cap_x1p_ff"] == pytest.approx(x1p_vdd + 1 + 70, abs=1e-3)
    assert found["cap_x1n_ff"] == pytest.approx(x1n_vdd + 1 + 70, abs=1e-3)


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


@pytest.mark.parametrize("net", ["dn", "x1n"])
def test_net_without_capacitors_fails(tmp_path, net):
    path = write(tmp_path, re.sub(rf"(?i)\b{net}\b", "dz", CASE.read_text()))
    with pytest.raises(NetlistError, match=f"no capacitance on {net}"):
        netcap.main([str(path)])


def test_garbled_coupling_fails(tmp_path):
    text = COUPLING_CASE.read_text()
    assert "C10 dp x1n 13.5f" in text
    path = write(tmp_path, text.replace("C10 dp x1n 13.5f", "C10 dp x1n 13,5f"))
    with pytest.raises(NetlistError, match="not a number"):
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
