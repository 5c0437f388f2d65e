import re
import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"


def synthesise(sources, top="mekref_logic"):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on the path")
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top {top}; "
              f"synth -top {top}; check -assert; stat")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def cell_counts(log):
    counts = {}
    for name, count in re.findall(r"^\s+(\d+)\s+(\$\S+)$", log, re.M):
        counts[count] = counts.get(count, 0) + int(name)
    return counts


def test_logic_synthesises_without_latches():
    counts = cell_counts(synthesise(sorted(RTL.glob("*.sv"))))
    assert not [cell for cell in counts if "LATCH" in cell.upper()]
    assert sum(count for cell, count in counts.items() if "DFF" in cell) > 100


def test_a_latch_is_found(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text("module held (input logic g, d, output logic q);\n"
                      "  always_latch if (g) q = d;\nendmodule\n")
    counts = cell_counts(synthesise([source], top="held"))
    assert [cell for cell in counts if "LATCH" in cell.upper()]
