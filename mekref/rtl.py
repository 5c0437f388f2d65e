import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "mekref_logic"
TEST_MODULE = "test_logic"
TIMESCALE = ("1ns", "1fs")


class CaseError(RuntimeError):
    """The simulation ran but the case stopped before it wrote its figures."""


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise RuntimeError(f"no SystemVerilog sources in {RTL}")
    return found


def build(folder):
    """Compile rtl/ with Icarus into folder/sim_build, once for each folder."""
    build_dir = Path(folder) / "sim_build"
    try:
        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=TIMESCALE, log_file=Path(folder) / "build.log")
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"Icarus build failed ({error}), see {Path(folder) / 'build.log'}") from error
    if not (build_dir / "sim.vvp").is_file():
        raise RuntimeError(f"Icarus build left no sim.vvp in {build_dir}")
    return runner


def run(case, params_path, folder, **options):
    """Run cocotb test `case` of benches/logic on the model of params_path.

    Returns the figures the case wrote. A case whose own checks failed still
    returns them, with the failed checks listed under "failed"; a case that
    did not finish raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if params_path is not None and not Path(params_path).is_file():
        raise FileNotFoundError(f"no parameter set at {params_path}")
    runner = build(folder)

    case_dir = folder / case
    case_dir.mkdir(exist_ok=True)
    figures_file = case_dir / "figures.json"
    figures_file.unlink(missing_ok=True)

    # the simulator's Python inherits sys.path, so the bench and the package must be on it
    for entry in (str(BENCH), str(ROOT)):
        if entry not in sys.path:
            sys.path.insert(0, entry)

    environment = {
        "MEKREF_PARAMS": str(Path(params_path).resolve()) if params_path else "",
        "MEKREF_OPTIONS": json.dumps(options),
        "MEKREF_FIGURES": str(figures_file),
    }
    # under pytest the runner exits on a failed test, so the results are read here either way
    results = case_dir / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP,
                    test_filter=rf"^{TEST_MODULE}\.{case}$",
                    build_dir=folder / "sim_build", test_dir=case_dir,
                    results_xml=str(results), extra_env=environment,
                    timescale=TIMESCALE, log_file=case_dir / "sim.log")
    except (Exception, SystemExit):
        pass
    try:
        tests, _ = get_results(results)
    except RuntimeError as error:
        raise RuntimeError(f"case {case} did not run, see {case_dir / 'sim.log'}") from error
    if tests != 1:
        raise RuntimeError(f"case {case} matched {tests} tests in {TEST_MODULE}")
    if not figures_file.is_file():
        raise CaseError(f"case {case} did not finish, see {case_dir / 'sim.log'}")
    return json.loads(figures_file.read_text())
