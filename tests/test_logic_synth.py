import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"


def liberty():
    path = Path(os.environ.get("PDK_ROOT", "")) / LIBERTY
    if not path.is_file():
        pytest.fail(f"no {LIBERTY} under PDK_ROOT")
    return path


def synthesise(sources, top="mekref_logic"):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on the path")
    # the kit's cells are read first, so the clock gate resolves as the flow resolves it
    script = (f"read_liberty -lib {liberty()}; "
              f"read_slang -D SYNTHESIS {' '.join(str(source) for source in sources)} --top {top}; "
              f"synth -top {top} -flatten; check -assert; stat")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout.rsplit("Printing statistics", 1)[-1]


def cell_counts(log):
    counts = {}
    for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+|sky130_\S+)$", log, re.M):
        counts[name] = counts.get(name, 0) + int(count)
    return counts


def test_logic_synthesises_without_latches():
    counts = cell_counts(synthesise(sorted(RTL.glob("*.sv"))))
    assert not [cell for cell in counts if "LATCH" in cell.upper()]
    assert sum(count for cell, count in counts.items() if "DFF" in cell) > 50


def test_trim_port_and_reference_clocks_are_gated():
    counts = cell_counts(synthesise(sorted(RTL.glob("*.sv"))))
    assert counts.get(CLOCK_GATE) == 3


def test_a_latch_is_found(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text("module held (input logic g, d, output logic q);\n"
                      "  always_latch if (g) q = d;\nendmodule\n")
    counts = cell_counts(synthesise([source], top="held"))
    assert [cell for cell in counts if "LATCH" in cell.upper()]
