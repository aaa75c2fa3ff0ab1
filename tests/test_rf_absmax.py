# ==========================================================================
# test_rf_absmax.py  absolute maximum input checks
# ==========================================================================

import numpy as np
import pytest

import absmax
from conftest import REPOSITORY, parse_figures
from wrdata import DataError

CASES     = REPOSITORY / "tests/cases"
TOP       = CASES / "absmax_top.spice"
BLOCKS    = (CASES / "absmax_amp.spice", CASES / "absmax_fol.spice")
LIMITS    = CASES / "absmax_limits.lib"

FREQ      = 900e6
PERIOD    = 1 / FREQ
RSOURCE   = 100.0
START_DBM = -20.0
STEP_DB   = 2.0
STEPS     = 10
PERIODS   = 12
SETTLE    = 4
T0        = 5 * PERIOD
POINTS    = 64

# Bias of every column. The largest pair at rest is 1.0 V (XM2 gate to
# source and XM4 drain to gate), so each tone below is sized to beat it.
BIAS = {"inp": 0.5, "mid": 0.9, "outp": 0.6, "en": 1.0, "vdd": 1.0,
        "xdut.xamp.tail": 0.2, "xdut.xfol.enb": 0.0}


# --------------------------------------------------------------------------
# Sweep waveforms
# --------------------------------------------------------------------------

def sweep(tones, steps=STEPS, start_dbm=START_DBM):
    """Bias plus a tone on some nets, each amplitude rising with the source."""
    total = T0 + steps * PERIODS * PERIOD
    time = np.linspace(0.0, total, round(total / PERIOD * POINTS) + 1)
    step = np.clip(np.floor((time - T0) / (PERIODS * PERIOD)).astype(int), 0, steps - 1)
    gain = np.where(time >= T0, 10 ** (step * STEP_DB / 20), 0.0)
    carrier = np.sin(2 * np.pi * FREQ * (time - T0))

    source = np.sqrt(8 * RSOURCE * 1e-3 * 10 ** ((start_dbm + step * STEP_DB) / 10))
    vectors = {"vsrc": np.where(time >= T0, source, 0.0) * carrier}
    for net, bias in BIAS.items():
        vectors[net] = bias + tones.get(net, 0.0) * gain * carrier
    return time, vectors


def command(path, steps=STEPS, top=TOP, blocks=BLOCKS, ground=("vss",), start_dbm=START_DBM,
            limits=LIMITS):
    arguments = [str(path), "--top", str(top), "--limits", str(limits)]
    for block in blocks:
        arguments += ["--block", str(block)]
    for net in ground:
        arguments += ["--ground", net]
    return arguments + ["--freq", str(FREQ), "--t0", repr(T0), "--periods", str(PERIODS),
                        "--settle", str(SETTLE), "--start-dbm", str(start_dbm),
                        "--step-db", str(STEP_DB), "--steps", str(steps)]


def steps_of(output):
    """Level, largest voltage and device with pair of every step line."""
    found = []
    for line in output.splitlines():
        if line.startswith("step"):
            fields = line.split()
            found.append((float(fields[1]), float(fields[4]), " ".join(fields[6:11])))
    return found


# --------------------------------------------------------------------------
# Worst pair
# --------------------------------------------------------------------------

def test_known_step_and_device(wrdata_file, capsys):
    # XM1 drain to bulk is 0.9 V + a, and a = 0.1 V * 10^(k/10) passes 0.6 V
    # first at step 8 (0.631 V, against 0.501 V at step 7).
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    assert absmax.main(command(path)) == 0
    output = capsys.readouterr().out

    assert parse_figures(output) == {"absmax_dbm": START_DBM + 7 * STEP_DB}
    steps = steps_of(output)
    assert len(steps) == STEPS
    for index in (7, 8, 9):
        expected = 0.9 + 0.1 * 10 ** (index * STEP_DB / 20)
        assert steps[index][0] == pytest.approx(START_DBM + index * STEP_DB)
        assert steps[index][1] == pytest.approx(expected, abs=2e-3)
        assert steps[index][2] == "absmax_amp XM1 drain to bulk"
    lines = [line for line in output.splitlines() if line.startswith("step")]
    assert lines[8].endswith("limit 1.5 V  (past it)")
    assert "past" not in lines[7]


@pytest.mark.parametrize("tones, value, device", [
    ({"mid": 0.2, "outp": 0.5}, 1.10, "absmax_amp XM1 drain to bulk"),
    ({"mid": 0.05, "outp": 0.75}, 1.15, "absmax_fol XM3 drain to source"),
], ids=["first block", "second block"])
def test_worst_device_is_picked(wrdata_file, capsys, tones, value, device):
    path = wrdata_file("absmax.txt", "time", *sweep(tones))
    assert absmax.main(command(path)) == 0
    _, largest, where = steps_of(capsys.readouterr().out)[0]
    assert largest == pytest.approx(value, abs=2e-3)
    assert where == device


@pytest.mark.parametrize("tones, value, pair", [
    ({"inp": 0.7, "mid": -0.2}, 1.30, "XM1 drain to gate"),
    ({"inp": 0.3, "mid": 0.3}, 1.20, "XM1 drain to bulk"),
    ({"xdut.xamp.tail": 0.4}, 1.20, "XM2 drain to gate"),
], ids=["gate to drain", "bulk to drain", "gate above drain"])
def test_pair_across_far_terminals(wrdata_file, capsys, tones, value, pair):
    # Every other pair stays 0.1 V or more below, and in the last case the
    # larger side of the pair is its second terminal.
    path = wrdata_file("absmax.txt", "time", *sweep(tones))
    assert absmax.main(command(path)) == 0
    _, largest, where = steps_of(capsys.readouterr().out)[0]
    assert largest == pytest.approx(value, abs=2e-3)
    assert where == "absmax_amp " + pair


# --------------------------------------------------------------------------
# Sweeps that give no maximum
# --------------------------------------------------------------------------

def test_first_step_past_fails(wrdata_file, run_script):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.7}))
    result = run_script("absmax", *command(path))
    assert result.returncode == 2
    assert "already passes" in result.stderr
    assert "=" not in result.stdout


def test_sweep_that_never_passes_fails(wrdata_file, run_script):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}, steps=8))
    result = run_script("absmax", *command(path, steps=8))
    assert result.returncode == 2
    assert "above the sweep" in result.stderr
    assert "=" not in result.stdout


def test_wrong_start_level_fails(wrdata_file):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    with pytest.raises(DataError, match="sweep asks for"):
        absmax.main(command(path, start_dbm=START_DBM + STEP_DB))


def test_short_run_fails(wrdata_file):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}, steps=STEPS - 1))
    with pytest.raises(DataError, match="the sweep runs"):
        absmax.main(command(path))


# --------------------------------------------------------------------------
# Missing or garbled input
# --------------------------------------------------------------------------

def test_missing_column_fails(wrdata_file, run_script):
    time, vectors = sweep({"mid": 0.1})
    del vectors["xdut.xamp.tail"]
    result = run_script("absmax", *command(wrdata_file("absmax.txt", "time", time, vectors)))
    assert result.returncode == 2
    assert "no column xdut.xamp.tail for net tail of absmax_amp XM1" in result.stderr
    assert "=" not in result.stdout


def test_ground_net_needs_a_column_or_the_option(wrdata_file):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    with pytest.raises(DataError, match="no column vss"):
        absmax.main(command(path, ground=()))
    with pytest.raises(DataError, match="vsss is no net of pair"):
        absmax.main(command(path, ground=("vsss",)))


def test_missing_files_fail(tmp_path, wrdata_file, run_script):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    for arguments in (command(tmp_path / "absent.txt"),
                      command(path, blocks=(BLOCKS[0], tmp_path / "absent.spice")),
                      command(path, top=tmp_path / "absent.spice")):
        result = run_script("absmax", *arguments)
        assert result.returncode == 2
        assert "cannot read" in result.stderr
        assert "=" not in result.stdout


def test_garbled_table_fails(wrdata_file, tmp_path):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="not a number"):
        absmax.main(command(path))


@pytest.mark.parametrize("old, new, reason", [
    ("XM1 out in tail vss", "XM1 out in tail", "has 3 nets"),
    (".ends\n", "", "has no .ends"),
    (".subckt absmax_amp", ".subckt absmax_stage", "places absmax_stage 0 times"),
    ("absmax_amp in out vdd vss", "absmax_amp in out vdd", "has 4 nets, absmax_amp has 3 ports"),
], ids=["three terminals", "no ends", "not placed", "port count"])
def test_garbled_netlist_fails(wrdata_file, tmp_path, old, new, reason):
    text = BLOCKS[0].read_text()
    assert old in text
    block = tmp_path / "absmax_amp.spice"
    block.write_text(text.replace(old, new, 1))
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    with pytest.raises(DataError, match=reason):
        absmax.main(command(path, blocks=(block, BLOCKS[1])))


def test_block_without_devices_fails(wrdata_file, tmp_path):
    text = BLOCKS[0].read_text()
    block = tmp_path / "absmax_amp.spice"
    block.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XM")) + "\n")
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    with pytest.raises(DataError, match="holds no sg13_lv_nmos"):
        absmax.main(command(path, blocks=(block, BLOCKS[1])))


# --------------------------------------------------------------------------
# Limits from the model cards
# --------------------------------------------------------------------------

def test_each_pair_takes_its_own_limit(wrdata_file, tmp_path, capsys):
    # With VDB_MAX at 1.6 V, XM1 drain to bulk (0.9 V + a) passes at step 9
    # (a = 0.794 V), while drain to source (0.7 V + a) stays under 1.5 V.
    limits = tmp_path / "limits.lib"
    limits.write_text(LIMITS.read_text().replace("VDB_MAX = 1.5", "VDB_MAX = 1.6"))
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    assert absmax.main(command(path, limits=limits)) == 0
    output = capsys.readouterr().out
    assert parse_figures(output) == {"absmax_dbm": START_DBM + 8 * STEP_DB}
    lines = [line for line in output.splitlines() if line.startswith("step")]
    assert "absmax_amp XM1 drain to bulk  limit 1.6 V  (past it)" in lines[9]


@pytest.mark.parametrize("first, second", [("1.6", "1.5"), ("1.5", "1.6")])
def test_lowest_card_value_is_taken(tmp_path, first, second):
    text = LIMITS.read_text()
    text = text.replace("VDS_MAX = 1.6", f"VDS_MAX = {first}", 1).replace("VDS_MAX = 1.5", f"VDS_MAX = {second}", 1)
    limits = tmp_path / "limits.lib"
    limits.write_text(text)
    found = absmax.kit_limits(limits)
    assert found[("drain", "source")] == 1.5
    assert set(found.values()) == {1.5}


@pytest.mark.parametrize("old, new, reason", [
    ("VSB_MAX = 1.5", "VSX_MAX = 1.5", "no VSB_MAX"),
    ("VGD_MAX = 1.5", "VGD_MAX = 1.x", "is not a number"),
    ("VGS_MAX = 1.5", "VGS_MAX = 0", "no voltage limit"),
], ids=["missing", "garbled", "zero"])
def test_garbled_limits_fail(tmp_path, old, new, reason):
    limits = tmp_path / "limits.lib"
    limits.write_text(LIMITS.read_text().replace(old, new))
    with pytest.raises(DataError, match=reason):
        absmax.kit_limits(limits)


def test_missing_limits_file_fails(wrdata_file, tmp_path, run_script):
    path = wrdata_file("absmax.txt", "time", *sweep({"mid": 0.1}))
    result = run_script("absmax", *command(path, limits=tmp_path / "absent.lib"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr
