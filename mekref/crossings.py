"""Block benches at the crossings of the corners, run once outside CI.

Each crossing is a FET corner against an r+c pair, at one temperature and
supply, from the kit's primary model set or from the combined set that
signoff loads. The deck benches run as signoff would run them, with the
drawn converter and non-overlap generator extracted, and the reference path
in its short form: the trim at 27 C and 1.8 V, then the three supplies at
the crossing's temperature.
"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mekref import edges, kit, refpath

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"

# name: FET corner, r+c pair, temperature, supply
CROSSINGS = {
    "slow_cold": ("ss", "res_high__cap_high", -40.0, 1.71),
    "fast_hot": ("ff", "res_low__cap_low", 125.0, 1.71),
    "ss_rc_low": ("ss", "res_low__cap_low", -40.0, 1.71),
    "ff_rc_high": ("ff", "res_high__cap_high", 125.0, 1.89),
    "ss_rc_low_hot": ("ss", "res_low__cap_low", 125.0, 1.71),
    "ff_rc_high_cold": ("ff", "res_high__cap_high", -40.0, 1.80),
    # ff with its own R and C at mid supply, where the model's fit read Iref low
    "ff_cold_mid": ("ff", "res_low__cap_low", -40.0, 1.80),
    # typical and fast transistors with nominal R and C, cold at the low supply
    "tt_cold_low": ("tt", "res_typical__cap_typical", -40.0, 1.71),
    "ff_cold_low": ("ff", "res_typical__cap_typical", -40.0, 1.71),
    # the signoff corners themselves, to part the crossing from the model set
    "corner_ss": ("ss", "res_high__cap_high", 125.0, 1.71),
    "corner_ff": ("ff", "res_low__cap_low", -40.0, 1.89),
}

# the trim at 27 C and 1.8 V sees exactly the models of a signoff corner, so
# its code is taken from the own check's run at that corner (refpath on the
# primary set, converter extracted, CI run of revision 7b06791)
KNOWN_CODES = {("ss", "res_high__cap_high"): 115, ("ff", "res_low__cap_low"): 13}

CELLS = ["bias", "comparator", "window", "ring", "div2", "div16", "nonoverlap", "converter", "buffer"]
DRAWN = {"converter", "nonoverlap"}

# figures each bench prints, in the order of its rows
FIGURES = {
    "ring": ["band_span", "band_overlap_pct", "target_margin_pct", "narrow_overlap_pct",
             "drift_margin_mv", "vc0_mhz", "kvco_mhz_per_v"],
    "bias": ["trim_low_pct", "trim_high_pct", "trim_step_pct", "iref_ua", "vr_v", "balance_pct"],
    "comparator": ["iout_change_pct", "iout_offset_pct"],
    "divbuf": ["duty_pct", "clk10_mhz"],
    "converter": ["start_us", "bias_us", "converter_us", "icnv_ua", "ceff_pf", "ceff_shift_pct"],
    "refpath": ["start_us", "trim_code", "trim_balance_mhz", "balance_low_mhz", "balance_mid_mhz",
                "balance_high_mhz", "supply_shift_pct", "iref_ua"],
}

# ngspice settings as signoff's start-up file sets them
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        "set ngbehavior=hsa"]


def cell_path(cell):
    if cell in DRAWN:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise RuntimeError(f"no {path}; make extracted writes it from the GDS")
        return path
    return ROOT / "circuits" / f"{cell}.spice"


def write_init(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")


def models(crossing, model_set):
    fets, passives, temp, vdd = CROSSINGS[crossing]
    build = kit.combined_lines if model_set == "combined" else kit.model_lines
    return build(fets, passives, temp, vdd)


def run_folder(bench, crossing, model_set):
    return BUILD / crossing / (bench if model_set == "primary" else f"{bench}.{model_set}")


def bench_lines(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]


def deck_text(bench, crossing, model_set):
    fets, passives, temp, vdd = CROSSINGS[crossing]
    body = bench_lines(bench)
    lines = [
        f"* {bench} at crossing {crossing}: {fets} FETs, {passives}, {temp:g} C, {vdd:g} V, "
        f"{model_set} set",
        *models(crossing, model_set),
        *(f'.include "{cell_path(cell)}"' for cell in CELLS),
        ".options method=trap",
        *body,
    ]
    return "\n".join(lines) + "\n"


def figures_of(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def timed(command, folder, log_path, extra_env=None):
    """Run a command, returning its exit status and its CPU seconds."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), **(extra_env or {}))
    with open(log_path, "w") as log_file:
        job = subprocess.Popen(command, cwd=folder, env=env, stdout=log_file,
                               stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(job.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_deck(bench, crossing, model_set):
    folder = run_folder(bench, crossing, model_set)
    write_init(folder)
    (folder / "run.sp").write_text(deck_text(bench, crossing, model_set))
    status, cpu = timed(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
    text = (folder / "run.log").read_text(errors="replace")
    if bench == "ring" and status == 0:
        post_status, post_cpu = timed(
            [sys.executable, "-m", "mekref.ring"], folder, folder / "post.log",
            {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing, "PYTHONPATH": str(ROOT)})
        cpu += post_cpu
        status = status or post_status
        text = (folder / "post.log").read_text(errors="replace")
    return folder, status, cpu, text


# ring.read finds its files through the environment, which the pool's threads share
RING_FILES = threading.Lock()


def ring_bands(folder):
    """The ring's band figures alone, for a run whose drift runs the post
    cannot read; every band must still be measurable at 0, 0.3 and 0.7 vdd."""
    from mekref import ring
    with RING_FILES:
        os.environ["SIGNOFF_DIR"] = str(folder)
        bands = [ring.levels(ring.read(f"ring_band{code}")) for code in range(ring.BANDS)]
    low = [ring.need(table, ring.WIDE[0], f"band {code}") for code, table in enumerate(bands)]
    high = [ring.need(table, ring.WIDE[1], f"band {code}") for code, table in enumerate(bands)]
    narrow_low = [ring.need(table, ring.NARROW[0], f"band {code}") for code, table in enumerate(bands)]
    narrow_high = [ring.need(table, ring.NARROW[1], f"band {code}") for code, table in enumerate(bands)]
    start = [ring.need(table, 0.0, f"band {code}") for code, table in enumerate(bands)]
    margins = [100 * min(h / ring.TARGET - 1, 1 - l / ring.TARGET) for h, l in zip(high, low)]
    return {
        "band_span": max(h / l for h, l in zip(high, low)),
        "band_overlap_pct": min(100 * (high[k] / low[k + 1] - 1) for k in range(ring.BANDS - 1)),
        "target_margin_pct": max(margins),
        "narrow_overlap_pct": min(100 * (narrow_high[k] / narrow_low[k + 1] - 1)
                                  for k in range(ring.BANDS - 1)),
        "vc0_mhz": min(start) / 1e6,
        "band_mhz": [[round(l / 1e6, 1), round(h / 1e6, 1)] for l, h in zip(low, high)],
    }


def run_refpath(crossing, model_set):
    folder = run_folder("refpath", crossing, model_set)
    write_init(folder)
    status, cpu = timed([sys.executable, "-m", "mekref.crossings", "--refpath", crossing,
                         "--models", model_set, "--dir", str(folder)], folder, folder / "run.log",
                        {"PYTHONPATH": str(ROOT)})
    return folder, status, cpu, (folder / "run.log").read_text(errors="replace")


def run_one(bench, crossing, model_set):
    if bench == "refpath":
        folder, status, cpu, text = run_refpath(crossing, model_set)
    else:
        folder, status, cpu, text = run_deck(bench, crossing, model_set)
    figures = figures_of(text, FIGURES[bench])
    optional = {"trim_balance_mhz"} if bench == "refpath" else set()
    missing = [name for name in FIGURES[bench] if name not in figures and name not in optional]
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()][-5:]
    bands = None
    if bench == "ring":
        try:
            bands = ring_bands(folder)
        except Exception as error:
            bands = {"error": str(error)}
    result = {
        "bench": bench, "crossing": crossing, "models": model_set, "status": status,
        "bands": bands, "cpu_s": round(cpu, 1),
        "figures": figures, "missing": missing, "errors": errors,
        "revision": revision(),
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    state = "ok" if status == 0 and not missing else "FAILED"
    print(f"{crossing} {bench} ({model_set} set): {state}, {cpu:.0f} s CPU, "
          + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()), flush=True)
    return result


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + ("+" if dirty else "")


# the bias settled from power-up, where the bench finds no operating point

def bias_settled_text(crossing, model_set, code):
    fets, passives, temp, vdd = CROSSINGS[crossing]
    head = deck_text("bias", crossing, model_set).split(".control", 1)[0]
    edits = [("vcode code 0 0", f"vcode code 0 {code}"),
             ("vsup vdd 0 {vdd}", "vsup vdd 0 pwl(0 0 1u {vdd})"),
             ("ven enable 0 {vdd}", "ven enable 0 pwl(0 0 1u {vdd})")]
    for old, new in edits:
        if old not in head:
            raise RuntimeError(f"the bias bench has no line '{old}' to set")
        head = head.replace(old, new)
    control = f"""
.control
tran 5n 30u 0 20n uic
let last = length(time) - 1
if time[last] < 30u * (1 - 1e-9)
  echo "error: the transient ended early"
  quit 1
end
let before = last - 200
let iref_ua = 1e6 * i(vmeas)[last]
let drift_ppm = 1e6 * (i(vmeas)[last] / i(vmeas)[before] - 1)
let regulation_mv = 1000 * (v(xbias.src)[last] - v(xbias.sel)[last])
let gate_v = v(xbias.gate)[last]
let pcas_v = v(xbias.pcas)[last]
let pgate_v = v(xbias.pgate)[last]
echo "code = {code}"
echo "iref_ua = $&iref_ua"
echo "drift_ppm = $&drift_ppm"
echo "regulation_mv = $&regulation_mv"
echo "gate_v = $&gate_v"
echo "pcas_v = $&pcas_v"
echo "pgate_v = $&pgate_v"
quit 0
.endc
.end
"""
    return head + control


def bias_settled(crossing, model_set, codes):
    rows = []
    for code in codes:
        folder = run_folder(f"bias_settled/{code}", crossing, model_set)
        write_init(folder)
        (folder / "run.sp").write_text(bias_settled_text(crossing, model_set, code))
        status, cpu = timed(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
        names = ["iref_ua", "drift_ppm", "regulation_mv", "gate_v", "pcas_v", "pgate_v"]
        figures = figures_of((folder / "run.log").read_text(errors="replace"), names)
        result = {"bench": "bias_settled", "crossing": crossing, "models": model_set, "code": code,
                  "status": status, "cpu_s": round(cpu, 1), "figures": figures,
                  "missing": [name for name in names if name not in figures], "revision": revision()}
        (folder / "result.json").write_text(json.dumps(result, indent=1))
        print(f"{crossing} bias settled from power-up at code {code} ({model_set} set): "
              f"{'ok' if status == 0 and not result['missing'] else 'FAILED'}, {cpu:.0f} s CPU, "
              + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()), flush=True)
        rows.append(result)
    return rows


# reference path, short form

def refpath_short(folder, crossing, model_set):
    fets, passives, temp, vdd = CROSSINGS[crossing]
    bias = ROOT / "circuits" / "bias.spice"
    paths = [bias] + [cell_path(cell) for cell in refpath.CELLS[1:]]
    lines = models(crossing, model_set) + [f".include {path}" for path in paths]
    folder.mkdir(parents=True, exist_ok=True)
    bench = refpath.Bench(folder, lines, bias.read_text(), temp, vdd)
    figures = {"start_us": 1e6 * bench.start}
    try:
        code = KNOWN_CODES.get((fets, passives)) if model_set == "primary" else None
        guess = lambda _: refpath.TARGET
        if code is None:
            bench.power_up(refpath.TRIM_TEMP, refpath.TRIM_VDD, 64, guess)
            code, known = refpath.trim(bench)
            figures["trim_balance_mhz"] = known["balance"] / 1e6

            def guess(pair_ohm, known=known):
                return known["balance"] * known["pair_ohm"] / pair_ohm
        figures["trim_code"] = code
        supplies = [vdd] + [level for level in refpath.SUPPLIES if level != vdd]
        readings = refpath.sweep_run(bench, temp, supplies, code, guess)
    finally:
        bench.session.close()
    for name, level in zip(("low", "mid", "high"), refpath.SUPPLIES):
        figures[f"balance_{name}_mhz"] = readings[level]["balance"] / 1e6
    figures["supply_shift_pct"] = edges.span_pct([readings[level]["balance"] for level in refpath.SUPPLIES])
    figures["iref_ua"] = readings[vdd]["iref_ua"]
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    (folder / "points.json").write_text(json.dumps(bench.points, indent=1))
    return figures


def table():
    for path in sorted(BUILD.glob("*/**/result.json")):
        result = json.loads(path.read_text())
        bench = result["bench"] + (f" {result['code']}" if "code" in result else "")
        missing = [name for name in result["missing"] if name != "trim_balance_mhz"]
        state = "ok" if result["status"] == 0 and not missing else "failed"
        print(f"{result['crossing']:16} {bench:16} {result.get('models', 'primary'):9} "
              f"{result['revision']:9} {result['cpu_s']:7.1f} s {state:7} "
              + ", ".join(f"{key} {value:.5g}" for key, value in result["figures"].items()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--bench", nargs="*", default=list(FIGURES), choices=list(FIGURES))
    parser.add_argument("--models", choices=["primary", "combined"], default="primary",
                        help="the kit's primary set, or the combined set that signoff loads")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", nargs="*", metavar="BENCH:CROSSING",
                        help="these runs in this order, in place of every bench at every crossing")
    parser.add_argument("--bias-settled", nargs="*", type=int, metavar="CODE",
                        help="the bias at these codes settled by a transient from power-up, "
                             "at each crossing given")
    parser.add_argument("--table", action="store_true", help="every result so far, one line a run")
    parser.add_argument("--refpath", choices=list(CROSSINGS), help=argparse.SUPPRESS)
    parser.add_argument("--dir", help=argparse.SUPPRESS)
    args = parser.parse_args()

    if args.refpath:
        resource.setrlimit(resource.RLIMIT_AS, (refpath.MEMORY, refpath.MEMORY))
        figures = refpath_short(Path(args.dir), args.refpath, args.models)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    if args.table:
        table()
        return

    if args.bias_settled:
        for crossing in args.crossing:
            bias_settled(crossing, args.models, args.bias_settled)
        return

    jobs = [(bench, crossing) for bench in args.bench for crossing in args.crossing]
    if args.run:
        jobs = [tuple(item.split(":", 1)) for item in args.run]
        unknown = [item for item in jobs if item[0] not in FIGURES or item[-1] not in CROSSINGS]
        if unknown:
            parser.error(f"unknown runs {unknown}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, args.models), jobs))
    failed = [f"{r['crossing']} {r['bench']}" for r in results if r["status"] != 0 or r["missing"]]
    if failed:
        print("failed: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
