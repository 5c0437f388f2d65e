"""Each slip in tests/slips applied to a copy of the project, where the logic bench's own
cases must fail on it. The cases run on a small synthetic parameter set, not on fits."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "slips"
MHZ = 1e6

# ring of one condition, 27 C and 1.8 V, vc from 0.2 to 0.8 vdd
RING_MHZ = [
    [200, 206, 234, 283, 332, 364, 387],
    [257, 264, 292, 339, 384, 415, 436],
    [293, 305, 345, 401, 450, 480, 500],
    [349, 363, 403, 456, 500, 528, 547],
]

SYNTHETIC = {
    "generated_by": "tests/test_logic_slips.py",
    "corner": "synthetic", "temp": 27.0, "vdd": 1.8,
    "ring": {"curves": [{"temp": 27.0, "vdd": 1.8,
                         "vc": [0.36, 0.54, 0.72, 0.90, 1.08, 1.26, 1.44],
                         "bands": [[value * MHZ for value in band] for band in RING_MHZ]}],
             "input_capacitance": 75e-15},
    "reference": {"codes": [0, 32, 64, 96, 127],
                  "iref": [3.40e-6, 4.19e-6, 4.97e-6, 5.76e-6, 6.52e-6],
                  "ceff": 0.944e-12, "vr": 0.5,
                  "drift": {"temp": [-40.0, 27.0, 125.0], "temp_factor": [1.0, 1.0, 1.0],
                            "vdd": [1.71, 1.8, 1.89], "vdd_factor": [1.0, 1.0, 1.0]}},
    "converter": {"filter_tau": 118e-9, "filter_delay": 20e-9,
                  "start_s": 1.22e-6, "start_delay_s": 0.20e-6,
                  "free_s": 1.62e-6, "free_delay_s": 0.19e-6, "initial": 0.0},
    "bias": {"start_s": 0.72e-6, "start_delay_s": 0.31e-6},
    "comparator": {"cc": 2.41e-12, "hold_capacitance": 0.235e-12,
                   "conductance": 1.6e-9, "offset": -0.39e-9},
    "window": {"narrow": [0.40, 0.60], "wide": [0.30, 0.70]},
    "park": {"mid": 0.50, "low": 0.40},
}

SWEEP = [("trim_sweep", {"codes": [10.9, 60.9, 115.9], "index": index}) for index in range(3)]
EDGE = {"flag_delays_fs": [0, 250000, 500000, 750000, 1000000]}

# slip, the cases that must catch it, and words of the failed check that should say so
SLIP_CASES = {
    "no_neighbour_check": (SWEEP, "the model's nearest is"),
    "lock_count_short": ([("power_up", {})], "cycles after the last park"),
    "lose_count_three": ([("lose", {})], "lock dropped"),
    "lose_count_five": ([("lose", {})], "lock dropped"),
    "flags_rising_edge": ([("band_two", EDGE), ("start_low", EDGE)], "readings"),
}

RUNNER = """
import json, sys
from pathlib import Path
from mekref import logic_bench
cases = [tuple(case) for case in json.loads(sys.argv[2])]
failures, _, _ = logic_bench.run_cases(Path(sys.argv[3]), {"synthetic": Path(sys.argv[1])},
                                       cases=cases, reset=False)
print(json.dumps(failures))
"""


def project_copy(folder):
    for part in ("rtl", "mekref", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part,
                        ignore=shutil.ignore_patterns("__pycache__", "sim_build"))
    return folder


def apply(patch, folder):
    result = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply: {result.stderr}"


def run_cases(folder, cases, tmp_path):
    params = tmp_path / "synthetic.json"
    params.write_text(json.dumps(SYNTHETIC, indent=1) + "\n")
    result = subprocess.run(
        [sys.executable, "-c", RUNNER, str(params), json.dumps(cases), str(tmp_path / "run")],
        cwd=folder, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(folder)))
    assert result.returncode == 0, result.stderr[-3000:]
    return json.loads(result.stdout.strip().splitlines()[-1])


def test_every_slip_starts_with_its_note():
    patches = sorted(SLIPS.glob("*.patch"))
    assert {patch.stem for patch in patches} == set(SLIP_CASES)
    for patch in patches:
        assert patch.read_text().startswith("Deliberate test bug:"), patch.name


def test_cases_pass_on_the_synthetic_set_without_a_slip(tmp_path):
    cases = []
    for chosen, _ in SLIP_CASES.values():
        cases += [case for case in chosen if case not in cases]
    folder = project_copy(tmp_path / "project")
    assert run_cases(folder, cases, tmp_path) == []


@pytest.mark.parametrize("slip", sorted(SLIP_CASES))
def test_slip_is_caught(slip, tmp_path):
    cases, words = SLIP_CASES[slip]
    folder = project_copy(tmp_path / "project")
    apply(SLIPS / f"{slip}.patch", folder)
    failures = run_cases(folder, cases, tmp_path)
    assert failures, f"no case failed with {slip}"
    reasons = [reason for _, found in failures for reason in found]
    assert any(words in reason for reason in reasons), reasons
