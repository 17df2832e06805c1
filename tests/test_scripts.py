"""Every script of the project prints its usage for --help and writes nothing"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# scripts that import the kit's layout package run under the layout interpreter, as the Makefile runs them
LAYOUT = ["layout/sampler.py", "layout/boot_drv.py", "layout/ota_fc.py", "layout/trim_dac.py",
          "tools/layout_png.py"]
PYTHON = ["benches/hold_measure.py", "flow/read_timing.py", "model/bench.py", "model/frequencies.py",
          "model/tolerance.py", "tools/crossings.py", "tools/floorplan.py", "tools/make_hold_loop.py",
          "tools/make_stress_saves.py", "tools/merge_fingers.py", "tools/plots.py", "tools/record.py"]
SHELL = ["tb/run_logic.sh", "flow/run_flow.sh", "tests/cosim/build_cosim.sh", ".ci/run", ".ci/setup"]


def layout_python():
    found = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(found).exists():
        pytest.fail(f"the layout interpreter {found} is missing")
    return found


def command(script):
    if script in LAYOUT:
        return [layout_python(), script, "--help"]
    if script in PYTHON:
        return [sys.executable, script, "--help"]
    return ["sh", script, "--help"]


def test_every_script_is_listed():
    listed = set(LAYOUT + PYTHON + SHELL)
    main = 'if __name__ == "__main__":'
    scripts = {str(path.relative_to(ROOT)) for path in ROOT.glob("*/*.py")
               if any(line.startswith(main) for line in path.read_text().splitlines())}
    scripts |= {str(path.relative_to(ROOT)) for path in list(ROOT.glob("*/*.sh")) + list(ROOT.glob("*/*/*.sh"))}
    scripts |= {".ci/run", ".ci/setup"}
    assert scripts - listed == set()


def newer_than(start):
    found = []
    for folder, names, files in os.walk(ROOT):
        names[:] = [name for name in names if name != ".git"]
        found += [os.path.join(folder, name) for name in files + names
                  if os.lstat(os.path.join(folder, name)).st_mtime > start]
    return found


def test_help_prints_usage_and_writes_nothing():
    start = time.time()
    time.sleep(0.05)
    for script in LAYOUT + PYTHON + SHELL:
        # byte code that an interpreter caches is its own, not the script's
        done = subprocess.run(command(script), cwd=ROOT, capture_output=True, text=True, timeout=120,
                              env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
        assert done.returncode == 0, f"{script}: {done.stderr}"
        assert "usage" in done.stdout.lower(), f"{script} printed no usage: {done.stdout!r}"
    assert newer_than(start) == []
