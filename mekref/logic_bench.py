import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mekref import kit, rtl
from mekref.model import Params, ParamsError

# FETs, R and C, temperature and supply of the fits at ss and ff; tt is signoff's own header
CORNERS = {
    "tt": None,
    "ss": ("ss", "res_high__cap_high", 125.0, 1.71),
    "ff": ("ff", "res_low__cap_low", -40.0, 1.89),
}

# each fit runs its decks one at a time, so two fits side by side keep two ngspice runs going
FITS_AT_ONCE = 2

# window flags that settle 0 to 1 ns after the rising edge of clk10
EDGE_DELAYS_FS = [0, 250000, 500000, 750000, 1000000]

# case name, options; every one runs at each corner
CASES = [
    ("power_up", {}),
    ("band_two", {}),
    ("band_two", {"flag_delays_fs": EDGE_DELAYS_FS}),
    ("band_zero_low", {"level": 0.37}),
    ("relock", {}),
    ("lose", {}),
    ("start_low", {}),
    ("start_low", {"flag_delays_fs": EDGE_DELAYS_FS}),
    ("drift", {"start_temp": -40.0, "stop_temp": 125.0, "sweep_cycles": 3000}),
    ("registers", {}),
    ("trim", {"inside_range": True}),
    ("trim_sweep", {"codes": [10.9, 60.9, 115.9], "index": 0}),
    ("trim_sweep", {"codes": [10.9, 60.9, 115.9], "index": 1}),
    ("trim_sweep", {"codes": [10.9, 60.9, 115.9], "index": 2}),
    ("trim_beyond", {"high": True}),
    ("trim_beyond", {"high": False}),
    ("ref_offset", {"offset": 5e-4}),
    ("ref_offset", {"offset": -5e-4}),
    ("ref_absent", {}),
]


def label(case, options, corner):
    shown = []
    for key, value in options.items():
        if key == "flag_delays_fs":
            shown.append(f"flags_late_ns={min(value) / 1e6:g}-{max(value) / 1e6:g}")
        elif key not in ("codes", "sweep_cycles", "start_temp", "stop_temp", "inside_range"):
            shown.append(f"{key}={value}")
    return f"{case}[{','.join(shown)}]@{corner}" if shown else f"{case}@{corner}"


def log(message):
    print(message, file=sys.stderr, flush=True)


# fits

def fit_conditions(corner, header, netlist):
    """Model lines, temperature and supply of the fit at a corner."""
    if CORNERS[corner] is None:
        return ([f".include {header}", f".include {netlist}"],
                float(os.environ.get("SIGNOFF_TEMP", "27")),
                float(os.environ.get("SIGNOFF_VDD", "1.8")))
    fets, passives, temp, vdd = CORNERS[corner]
    return kit.combined_lines(fets, passives, temp, vdd) + [f".include {netlist}"], temp, vdd


def fit_one(folder, corner, lines, temp, vdd):
    """One fit in its own process, returning its exit status and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.txt"
    models.write_text("\n".join(lines) + "\n")
    command = [sys.executable, "-m", "mekref.model_bench", "--dir", str(folder),
               "--corner", corner, "--vdd", f"{vdd:g}", "--temp", f"{temp:g}",
               "--models", str(models)]
    environment = dict(os.environ, MEKREF_NGSPICE_JOBS="1",
                       PYTHONPATH=os.pathsep.join(filter(None, [str(rtl.ROOT),
                                                                os.environ.get("PYTHONPATH")])))
    with open(folder / "fit.log", "w") as output:
        job = subprocess.Popen(command, cwd=rtl.ROOT, env=environment,
                               stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(job.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def fit_corners(folder, header, netlist):
    """The model fitted at every corner from the blocks in this run: {corner: fit.json}."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=FITS_AT_ONCE) as pool:
        for corner in CORNERS:
            lines, temp, vdd = fit_conditions(corner, header, netlist)
            log(f"fit at {corner}, {temp:g} C, {vdd:g} V in {folder / corner}")
            jobs[corner] = pool.submit(fit_one, folder / corner, corner, lines, temp, vdd)
        results = {corner: job.result() for corner, job in jobs.items()}

    sets = {}
    for corner, (status, cpu) in results.items():
        path = folder / corner / "fit.json"
        log(f"fit at {corner}: exit {status}, {cpu:.0f} s of CPU, log {folder / corner / 'fit.log'}")
        if status != 0:
            raise RuntimeError(f"the fit at {corner} failed, see {folder / corner / 'fit.log'}")
        try:
            params = Params.load(path)
        except ParamsError as error:
            raise RuntimeError(f"the fit at {corner} left no parameter set: {error}") from error
        params.data["generated_by"] = "python3 -m mekref.logic_bench (bench logic)"
        params.save(path)
        sets[corner] = path
    return sets


# cases

def run_cases(folder, sets, cases=CASES, reset=True):
    """Every case on every parameter set of sets ({corner: path}), and the reset test.

    Returns the failures as (label, reasons), the count of runs and the unknown output
    bits of the reset test (None where it did not run)."""
    rtl.build(folder)
    runs = [(case, options, corner) for corner in sets for case, options in cases]
    if reset:
        runs.append(("reset", {}, next(iter(sets))))
    failures = []
    x_outputs = None
    for case, options, corner in runs:
        name = label(case, options, corner)
        try:
            figures = rtl.run(case, sets[corner], folder, **options)
        except rtl.CaseError as error:
            failures.append((name, [str(error)]))
            continue
        shown = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                          for key, value in figures.items() if key != "failed")
        print(f"{name}: {shown}", flush=True)
        if figures["failed"]:
            failures.append((name, figures["failed"]))
        if case == "reset":
            x_outputs = figures["x_outputs"]
    return failures, len(runs), x_outputs


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench of the logic around the model")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not args.dir or not header or not netlist:
        print("the logic bench needs a run folder, $SIGNOFF_HEADER and $SIGNOFF_NETLIST "
              "(signoff sets them)", file=sys.stderr)
        return 2
    folder = Path(args.dir).resolve()

    start = time.process_time()
    try:
        sets = fit_corners(folder / "fit", header, netlist)
        failures, cases, x_outputs = run_cases(folder / "logic_bench", sets)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 2

    for name, reasons in failures:
        print(f"failed {name}: {'; '.join(reasons)}", file=sys.stderr)
    if x_outputs is None:
        print("the reset test gave no count of unknown outputs", file=sys.stderr)
        return 2

    print(f"cpu seconds, this process, its fits and its simulations: "
          f"{time.process_time() - start + children_cpu():.0f}")
    print(f"failures = {len(failures)}")
    print(f"cases = {cases}")
    print(f"x_outputs = {x_outputs}")
    return 0


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main())
