# ==========================================================================
# conftest.py  shared helpers of the rf tests
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

# one BLAS thread, because the tests share the machine's cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "rf"))


def write_wrdata(path, scale_name, scale, vectors):
    """Write a table laid out as ngspice wrdata does with wr_singlescale and
    wr_vecnames. Complex vectors take two columns under one name."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .8e", delimiter=" ")
    return path


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return figures


@pytest.fixture
def run_script():
    """Run rf/NAME.py from the repository root as the flow does."""
    def run(name, *arguments):
        return subprocess.run(
            [sys.executable, f"rf/{name}.py", *map(str, arguments)],
            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    return run


@pytest.fixture
def wrdata_file(tmp_path):
    def write(name, scale_name, scale, vectors):
        return write_wrdata(tmp_path / name, scale_name, scale, vectors)
    return write
