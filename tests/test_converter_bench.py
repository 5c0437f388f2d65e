"""The converter deck's measurement, run on known currents in place of the circuit."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "converter.sp"
CEFF = 0.97e-12


def control():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def step_current(name, level, *steps):
    """PWL current into a meter: zero, then level from each (time, factor) on."""
    points = ["0 0"]
    for time, factor in steps:
        points.append(f"{time} {points[-1].split()[1]}")
        points.append(f"{time + 1e-12} {{{factor}*{level}}}")
    points.append(f"6u {points[-1].split()[1]}")
    return [f"i{name} 0 {name} pwl({' '.join(points)})", f"vm{name} {name} 0 0"]


def run(tmp_path, supply=1.8, slope=0.0, bow=0.0, ref_steps=((0.5e-6, 1),),
        cnv_steps=((1.5e-6, 1), (1.8e-6, 1.03), (1.9e-6, 1)), stop="4u", meter="vmcnv",
        half_period=5.5e-9):
    # icnv is ceff vr f, with ceff moved by the supply through slope and bow
    ceff = f"({CEFF}*(1+{slope}*(vdd-1.8)/0.09+{bow}*((vdd-1.8)/0.09)**2))"
    current = f"({ceff}*0.278*vdd*10e6)"
    lines = ["converter measurement on known currents", f".param vdd={supply}",
             "vdd vdd 0 {vdd}", "vvr vr 0 {0.278*vdd}",
             ".param ring_supply = 0", ".param hold = 1.4u", "vring ring_vdd 0 {ring_supply}"]
    # div2's output as a square wave of the given period, or held low
    if half_period:
        lines.append(f"vhalf ring_half 0 pulse(0 {{ring_supply}} 3n 10p 10p {half_period / 2:g} {half_period:g})")
    else:
        lines.append("vhalf ring_half 0 0")
    lines += step_current("ref", "5u", *ref_steps)
    lines += step_current("cnv", current, *cnv_steps)
    lines[-1] = lines[-1].replace("vmcnv", meter)
    lines += [f".tran 0.5n {stop} 0 5n", control(), ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def test_known_start_and_capacitance(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    # iref settles a period after its step, icnv two thirds of a period after its 3% bump
    assert figures["bias_us"] == pytest.approx(0.4, abs=0.002)
    assert figures["converter_us"] == pytest.approx(1.7667, abs=0.002)
    assert figures["start_us"] == pytest.approx(1.3667, abs=0.003)
    assert figures["ceff_pf"] == pytest.approx(0.97, rel=1e-3)
    assert figures["icnv_ua"] == pytest.approx(0.97e-12 * 0.5004 * 10e6 * 1e6, rel=1e-3)
    assert figures["ceff_shift_pct"] < 0.01


def test_start_length_from_the_parked_ring(tmp_path):
    code, figures = run(tmp_path, half_period=4.5e-9)
    assert code == 0
    assert figures["parked_clk10_mhz"] == pytest.approx(1e-6 / (16 * 4.5e-9), rel=1e-3)
    assert figures["start_hold_us"] == pytest.approx(20 * 16 * 4.5e-3, rel=1e-3)


def test_converter_first_reads_zero(tmp_path):
    code, figures = run(tmp_path, ref_steps=((1.0e-6, 1),), cnv_steps=((0.3e-6, 1),))
    assert code == 0
    assert figures["start_us"] == 0
    assert figures["bias_us"] == pytest.approx(0.9, abs=0.002)


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_shift_in_both_directions(tmp_path, slope):
    code, figures = run(tmp_path, slope=slope)
    assert code == 0
    assert figures["ceff_shift_pct"] == pytest.approx(4.0, rel=1e-2)


def test_shift_peaking_mid_range(tmp_path):
    code, figures = run(tmp_path, supply=1.71, bow=0.01)
    assert code == 0
    assert figures["ceff_shift_pct"] == pytest.approx(100 * 0.01 / (1 + 0.02 / 3), rel=1e-2)
    assert figures["ceff_pf"] == pytest.approx(0.97 * 1.01, rel=1e-3)


def test_unsettled_converter_reads_the_bound(tmp_path):
    # the window of the last 10 periods starts at 3 us, and iref settles at 0.6 us
    code, figures = run(tmp_path, cnv_steps=((1.5e-6, 1), (3.5e-6, 1.03)))
    assert code == 0
    assert figures["start_us"] == pytest.approx(2.4, abs=0.003)


@pytest.mark.parametrize("case", [
    {"stop": "3u"},
    {"meter": "vmother"},
    {"ref_steps": ()},
    {"half_period": None},
    {"half_period": 40e-9},
])
def test_bad_input_fails(tmp_path, case):
    code, figures = run(tmp_path, **case)
    assert code != 0
    assert "start_us" not in figures
