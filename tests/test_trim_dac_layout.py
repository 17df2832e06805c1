"""Placement figures of the trim DAC"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The trim's steps may be off by half an LSB. Random mismatch of 1.5 % per unit takes
# 3 x 1.5 % x sqrt(63) = 0.36 LSB of that at the major carry, which leaves 0.14 LSB, a third
# of it for each gradient. The layout script reports each gradient at 1 % of unit current
# across the core, and a pessimistic 2 % across its 40 um by 23 um gives 0.047 / 2 LSB.
STEP_LIMIT_LSB = 0.024

# Bits 1 to 5 are point-symmetric pairs, so their centroids sit on the centre up to rounding.
# Bit 0 and the half unit are single units on the sites next to the centre, half a site
# pitch (5.0 um by 2.85 um) away in each direction.
PAIRED_LIMIT_UM = 0.01
SINGLE_LIMIT_UM = {"dx": 2.5 + 1e-6, "dy": 1.425 + 1e-6}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    output = tmp_path_factory.mktemp("trim_dac") / "trim_dac.gds"
    done = subprocess.run([python, "layout/trim_dac.py", str(output)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}


@pytest.mark.parametrize("name, units", [(f"bit{bit}", 2 ** bit) for bit in range(6)] + [("half", 1)])
def test_each_bit_has_its_binary_weight(figures, name, units):
    assert figures[f"{name}_units"] == units


@pytest.mark.parametrize("bit", range(1, 6))
@pytest.mark.parametrize("axis", ["dx", "dy"])
def test_paired_bits_are_centred(figures, bit, axis):
    assert abs(figures[f"bit{bit}_{axis}_um"]) <= PAIRED_LIMIT_UM


@pytest.mark.parametrize("name", ["bit0", "half"])
@pytest.mark.parametrize("axis", ["dx", "dy"])
def test_single_units_are_next_to_the_centre(figures, name, axis):
    assert abs(figures[f"{name}_{axis}_um"]) <= SINGLE_LIMIT_UM[axis]


@pytest.mark.parametrize("gradient", ["x", "y", "bowl"])
def test_step_error_under_a_gradient(figures, gradient):
    assert figures[f"step_err_{gradient}_lsb"] <= STEP_LIMIT_LSB
