# ==========================================================================
# test_kit_devices.py  kit devices: resistor noise, MOS junctions
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def run_deck(deck, folder, **fill):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    text = deck.read_text()
    for key, word in fill.items():
        text = text.replace(key, word)
    (folder / deck.name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def value(log, name):
    match = re.search(rf"(?m)^{name} = (\S+)$", log)
    assert match, f"{name} missing from the ngspice log"
    return float(match[1])


def test_rhigh_thermal_noise(tmp_path):
    log = run_deck(CASES / "rhigh_noise.sp", tmp_path)
    resistance = value(log, "r_ohm")
    density = value(log, "vn")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)

    # the 3.5 kohm gate-bias resistor, and its own Johnson noise
    assert 3000 < resistance < 4000
    assert abs(density / expected - 1) < 0.02


@pytest.mark.parametrize("celsius", ["-40", "27", "85"])
def test_bench_source_is_at_290_kelvin(tmp_path, celsius):
    log = run_deck(CASES / "source_noise.sp", tmp_path, TEMP=celsius, SOURCE=str(ROOT / "benches/source.spice"))
    assert abs(value(log, "t_kelvin") - 290) < 0.5


def test_schematic_mos_has_junction_capacitance(tmp_path):
    log = run_deck(CASES / "mos_junctions.sp", tmp_path)

    # about 0.18 fF per um of gate width on the drain, more on the source
    assert 20 < value(log, "cjd_ff") < 80
    assert 20 < value(log, "cjs_ff") < 120


def test_lv_mos_safe_operating_limits():
    # The absolute maximum input is rated against these, read from the file
    # that benches name in signoff/ribtune.toml.
    import absmax
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    limits = absmax.kit_limits(kit / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
    assert set(limits.values()) == {1.6}
