import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "divbuf.sp"


def control_block():
    lines = DECK.read_text().splitlines()
    start = lines.index(".control")
    stop = lines.index(".endc")
    return "\n".join(lines[start:stop + 1])


def run(folder, clk_out, clk10):
    """Runs the deck's measurement on ideal sources in place of the divider chain."""
    deck = folder / "measure.sp"
    deck.write_text(
        "divbuf measurement on ideal clocks\n"
        "vdd vdd 0 1.8\n"
        f"vout clk_out 0 {clk_out}\n"
        f"vten clk10 0 {clk10}\n"
        f"{control_block()}\n"
        ".end\n"
    )
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120
    )
    figures = {}
    for name, value in re.findall(r"^(duty_pct|clk10_mhz) = (\S+)", result.stdout, re.M):
        figures[name] = float(value)
    return result.returncode, figures, result.stdout


def clock(period_ns, high_ns, edge_ps=50, delay_ns=1.0):
    """Pulse whose time above half swing is high_ns."""
    flat = high_ns - edge_ps * 1e-3
    return f"pulse(0 1.8 {delay_ns}n {edge_ps}p {edge_ps}p {flat}n {period_ns}n)"


def test_known_duty(tmp_path):
    code, figures, _ = run(tmp_path, clock(6.25, 2.5), clock(100, 50))
    assert code == 0
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.02)
    assert figures["clk10_mhz"] == pytest.approx(10.0, rel=1e-4)


def test_swapped_edges_read_the_complement(tmp_path):
    code, figures, _ = run(tmp_path, clock(6.25, 3.75), clock(100, 50))
    assert code == 0
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.02)


def test_divide_by_eight_fails(tmp_path):
    code, figures, output = run(tmp_path, clock(6.25, 3.125), clock(50, 25))
    assert code != 0
    assert "duty_pct" not in figures
    assert "error: clk10 period" in output


def test_undivided_clk_out_fails(tmp_path):
    code, figures, output = run(tmp_path, clock(3.125, 1.5625), clock(50, 25))
    assert code != 0
    assert "duty_pct" not in figures
    assert "error: clk_out period" in output


def test_stopped_clk10_fails(tmp_path):
    code, figures, output = run(tmp_path, clock(6.25, 3.125), "0")
    assert code != 0
    assert "duty_pct" not in figures
    assert "error: clk10" in output


def test_clk_out_that_stops_fails(tmp_path):
    stopping = "pwl(0 0 60n 0 60.05n 1.8 63n 1.8 63.05n 0)"
    code, figures, output = run(tmp_path, stopping, clock(100, 50))
    assert code != 0
    assert "duty_pct" not in figures
    assert "error: clk_out" in output
