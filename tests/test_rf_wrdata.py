# ==========================================================================
# test_rf_wrdata.py  wrdata reader checks
# ==========================================================================

import numpy as np
import pytest

import wrdata
from wrdata import DataError

# Output of ngspice-45 for a two-port of 30 ohm in series and 100 ohm
# parallel 1 pF to ground, with `sp lin 3 1g 3g` and wrdata of S_1_1 to S_2_2.
NGSPICE_SP = """\
 frequency       S_1_1           S_1_1           S_1_2           S_1_2           S_2_1           S_2_1           S_2_2           S_2_2          
 1.00000000e+09  1.09783429e-01 -5.31902578e-02  5.75653487e-01 -8.51044125e-02  5.75653487e-01 -8.51044125e-02 -7.89544205e-02 -1.36167060e-01 
 2.00000000e+09  8.80891878e-02 -9.99659773e-02  5.40942700e-01 -1.59945564e-01  5.40942700e-01 -1.59945564e-01 -1.34491679e-01 -2.55912902e-01 
 3.00000000e+09  5.72150683e-02 -1.36255708e-01  4.91544109e-01 -2.18009134e-01  4.91544109e-01 -2.18009134e-01 -2.13529425e-01 -3.48814614e-01 
"""

TRANSIENT = """\
 time            vin             vout           
 0.00000000e+00  1.00000000e-03 -2.00000000e-03 
 1.00000000e-11  2.00000000e-03 -4.00000000e-03 
 2.00000000e-11  3.00000000e-03 -6.00000000e-03 
"""


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def rc_two_port(freq):
    admittance = 1 / 100 + 2j * np.pi * freq * 1e-12
    a, b, c, d = 1 + 30 * admittance, 30.0, admittance, 1.0
    denominator = a + b / 50 + c * 50 + d
    return {"s_1_1": (a + b / 50 - c * 50 - d) / denominator,
            "s_2_1": 2 / denominator,
            "s_1_2": 2 / denominator,
            "s_2_2": (-a + b / 50 - c * 50 + d) / denominator}


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def test_ngspice_complex_columns(tmp_path):
    freq, vectors = wrdata.read(write(tmp_path, NGSPICE_SP), names=("S_2_1",), scale="frequency")
    np.testing.assert_allclose(freq, [1e9, 2e9, 3e9])
    assert sorted(vectors) == ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    for name, expected in rc_two_port(freq).items():
        assert np.iscomplexobj(vectors[name])
        np.testing.assert_allclose(vectors[name], expected, atol=2e-8)


def test_real_columns(tmp_path):
    time, vectors = wrdata.read(write(tmp_path, TRANSIENT), names=("vin", "vout"))
    np.testing.assert_allclose(time, [0, 1e-11, 2e-11])
    np.testing.assert_allclose(vectors["vin"], [1e-3, 2e-3, 3e-3])
    np.testing.assert_allclose(vectors["vout"], [-2e-3, -4e-3, -6e-3])
    assert not np.iscomplexobj(vectors["vout"])


# --------------------------------------------------------------------------
# Malformed input
# --------------------------------------------------------------------------

BROKEN = {
    "empty":          "",
    "blank":          "\n  \n",
    "no header":      TRANSIENT.split("\n", 1)[1],
    "short line":     TRANSIENT + " 3.00000000e-11  4.00000000e-03\n",
    "long line":      TRANSIENT + " 3.00000000e-11  4.0e-03  1.0e-03  5.0e-03\n",
    "not a number":   TRANSIENT + " 3.00000000e-11  4.0e-03  x.0e-03\n",
    "nan":            TRANSIENT + " 3.00000000e-11  nan  1.0e-03\n",
    "minus nan":      TRANSIENT + " 3.00000000e-11  -nan  1.0e-03\n",
    "inf":            TRANSIENT + " 3.00000000e-11  4.0e-03  inf\n",
    "time reversed":  TRANSIENT + " 1.50000000e-11  4.0e-03  1.0e-03\n",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_table_fails(tmp_path, case):
    with pytest.raises(DataError):
        wrdata.read(write(tmp_path, BROKEN[case]), names=("vin", "vout"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        wrdata.read(tmp_path / "absent.txt")


def test_missing_name_fails(tmp_path):
    with pytest.raises(DataError, match="vpin"):
        wrdata.read(write(tmp_path, TRANSIENT), names=("vin", "vpin"))


def test_too_few_rows_fails(tmp_path):
    with pytest.raises(DataError, match="rows"):
        wrdata.read(write(tmp_path, TRANSIENT), min_rows=4)


def test_wrong_scale_fails(tmp_path):
    with pytest.raises(DataError, match="scale"):
        wrdata.read(write(tmp_path, TRANSIENT), scale="frequency")
