import argparse
import os
import sys
import time
from pathlib import Path

from mekref import rtl
from mekref.model import Params, ParamsError

CORNERS = ["tt", "ss", "ff"]
PARAMS = rtl.ROOT / "benches" / "logic" / "params"

# case name, options; every one runs at each corner
CASES = [
    ("power_up", {}),
    ("band_two", {}),
    ("band_zero_low", {"level": 0.37}),
    ("relock", {}),
    ("start_low", {}),
    ("drift", {"start_temp": -40.0, "stop_temp": 125.0, "sweep_cycles": 3000}),
    ("registers", {}),
    ("trim", {}),
    ("trim_sweep", {"codes": [10.5, 60.5, 115.5], "index": 0}),
    ("trim_sweep", {"codes": [10.5, 60.5, 115.5], "index": 1}),
    ("trim_sweep", {"codes": [10.5, 60.5, 115.5], "index": 2}),
    ("trim_beyond", {"high": True}),
    ("trim_beyond", {"high": False}),
    ("ref_offset", {"offset": 5e-4}),
    ("ref_offset", {"offset": -5e-4}),
    ("ref_absent", {}),
]


def label(case, options, corner):
    detail = ",".join(f"{key}={value}" for key, value in options.items()
                      if key not in ("codes", "sweep_cycles", "start_temp", "stop_temp"))
    return f"{case}[{detail}]@{corner}" if detail else f"{case}@{corner}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench of the logic around the model")
    parser.add_argument("--params", type=Path, default=PARAMS,
                        help="folder of the parameter sets tt.json, ss.json and ff.json")
    parser.add_argument("--dir", type=Path, default=None)
    args = parser.parse_args(argv)

    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR", rtl.ROOT / "build" / "logic"))
    folder = Path(folder) / "logic_bench"
    missing = [corner for corner in CORNERS if not (args.params / f"{corner}.json").is_file()]
    if missing:
        print(f"no parameter set for {', '.join(missing)} in {args.params}", file=sys.stderr)
        return 2

    for corner in CORNERS:
        try:
            Params.load(args.params / f"{corner}.json")
        except ParamsError as error:
            print(f"parameter set {corner}: {error}", file=sys.stderr)
            return 2

    start = time.process_time()
    try:
        rtl.build(folder)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 2

    runs = [(case, options, corner) for corner in CORNERS for case, options in CASES]
    runs.append(("reset", {}, "tt"))
    failures = []
    x_outputs = None
    for case, options, corner in runs:
        name = label(case, options, corner)
        try:
            figures = rtl.run(case, args.params / f"{corner}.json", folder, **options)
        except rtl.CaseError as error:
            failures.append((name, [str(error)]))
            continue
        except RuntimeError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 2
        shown = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                          for key, value in figures.items() if key != "failed")
        print(f"{name}: {shown}")
        if figures["failed"]:
            failures.append((name, figures["failed"]))
        if case == "reset":
            x_outputs = figures["x_outputs"]

    for name, reasons in failures:
        print(f"failed {name}: {'; '.join(reasons)}", file=sys.stderr)
    if x_outputs is None:
        print("the reset test gave no count of unknown outputs", file=sys.stderr)
        return 2

    print(f"cpu seconds, this process and its simulations: "
          f"{time.process_time() - start + children_cpu():.0f}")
    print(f"failures = {len(failures)}")
    print(f"cases = {len(runs)}")
    print(f"x_outputs = {x_outputs}")
    return 0


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main())
