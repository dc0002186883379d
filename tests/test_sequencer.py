# ---------------------------------------------------------------------------
# test_sequencer.py    sequencer edges in ngspice against the edge table
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "seq_smoke.py"

spec = importlib.util.spec_from_file_location("seq_smoke", SCRIPT)
seq_smoke = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_smoke)


@pytest.mark.parametrize("case", seq_smoke.CASES, ids=lambda case: case.name)
def test_smoke_frame_edges(case, tmp_path):
    library = ROOT / "build" / "logic" / case.library
    assert library.is_file(), "build the logic first (make logic)"
    result = subprocess.run([sys.executable, str(SCRIPT), "--case", case.name,
                             "--keep", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-2000:]
