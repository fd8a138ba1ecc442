import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"


@pytest.mark.parametrize("variant", ["", "_cm", "_bp"])
def test_model_builds(tmp_path, variant):
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not on PATH"
    sources = [MODEL / "bluebiquad.sv"]
    if variant:
        sources.append(MODEL / f"bluebiquad{variant}.sv")
    sources.append(MODEL / f"bluebiquad{variant}_tb.sv")
    done = subprocess.run([verilator, "--lint-only", "-Wall", "-Wno-DECLFILENAME", "--top-module",
                           f"bluebiquad{variant}_tb", *map(str, sources)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
