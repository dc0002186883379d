# ---------------------------------------------------------------------------
# test_sequencer.py    sequencer edges in ngspice against the edge table
# ---------------------------------------------------------------------------

import importlib.util
import re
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


def test_clear_bench_follows_the_sequencer():
    # benches/clear.sp drives the clear from sources, so its CLR edges must be the sequencer's
    source = (ROOT / "logic" / "sca_seq.sv").read_text()
    deck = (ROOT / "benches" / "clear.sp").read_text()
    counts = {name: int(re.search(rf"localparam logic \[9:0\] {name}\s*=\s*10'd(\d+);", source)[1])
              for name in ("CLR_RISE", "CLR_FALL")}
    bench = re.search(r"^\.param clear_on=(\d+) clear_off=(\d+)$", deck, re.M)
    assert bench, "benches/clear.sp has no '.param clear_on=N clear_off=N' line"
    assert (int(bench[1]), int(bench[2])) == (counts["CLR_RISE"], counts["CLR_FALL"])
