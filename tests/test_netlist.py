# ==========================================================================
# test_netlist.py  netlisting refuses missing symbols
# ==========================================================================

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def netlist(schematic, output, environment=None):
    return subprocess.run(["tclsh", "scripts/netlist.tcl", str(schematic), str(output)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def bare_shell():
    """Environment of a shell that sets neither PWD nor OLDPWD."""
    return {name: value for name, value in os.environ.items() if name not in ("PWD", "OLDPWD")}


def test_missing_symbol_fails(tmp_path):
    output = tmp_path / "missing_symbol.spice"
    done = netlist(CASES / "missing_symbol.sch", output)
    assert done.returncode != 0
    assert "nosuchcell" in done.stderr
    assert not output.exists()


def test_project_symbols_found_without_pwd(tmp_path):
    output = tmp_path / "lna_input.spice"
    done = netlist(ROOT / "xschem" / "lna_input.sch", output, bare_shell())
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert "IS MISSING" not in text
    assert " xfmr " in text
    assert text.count(" coil ") == 2
