"""Closed-loop bench on transistors.

Run by signoff as the command of bench loop, once per corner, or by hand
with --behavioural to swap blocks for their behavioural stand-ins.
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from mekref import edges

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "comparator", "window", "ring", "div2", "div16",
          "nonoverlap", "converter", "buffer"]

# trim code that balances at each corner's passives (R Cs of 97.3 ns at tt,
# -26% at ff, +31% at ss, steps of 0.495%), as the factory trim would leave it
TRIM_CODE = {"tt": 58, "ss": 119, "ff": 7}

TARGET = 320e6
START_OFFSET = 0.18
HOLD_PERIODS = 10
CONVERTER_NODES = ["x", "comp", "gate"]
CONTROLS = ["en", "park", "parklow", "start", "narrow", "band0", "band1"] + [
    f"trim{bit}" for bit in range(7)]


def log(message):
    print(message, file=sys.stderr, flush=True)


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=folder,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise RuntimeError(f"ngspice reported '{line.strip()}' in {name}.log")


def model_lines(corner, header, netlist, behavioural):
    lines = []
    if header:
        lines.append(f".include {header}")
    else:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines.append(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}")
        lines.append(".temp 27")
        lines.append(".param vdd=1.8")
    if netlist:
        lines.append(f".include {netlist}")
        if behavioural:
            raise RuntimeError("behavioural blocks are for runs outside signoff")
    else:
        for block in BLOCKS:
            folder = "benches/behavioural" if block in behavioural else "circuits"
            lines.append(f".include {ROOT / folder / (block + '.spice')}")
    return lines


def control_sources(levels):
    lines = []
    for name in CONTROLS:
        level = "{vdd}" if levels.get(name, 0) else "0"
        lines.append(f"v{name} {name}_drive 0 {level}")
        lines.append(f"r{name} {name}_drive {name} 1k")
    return lines


def code_levels(band, code):
    levels = {"en": 1, "band0": band & 1, "band1": band >> 1}
    for bit in range(7):
        levels[f"trim{bit}"] = (code >> bit) & 1
    return levels


def tuning_run(folder, models, band, vdd):
    """Ring with its div2 load, vc in steps over the wide window."""
    fractions = [0.30, 0.40, 0.50, 0.60, 0.70]
    dwell = 40e-9
    steps = " ".join(
        f"{index * dwell + 0.1e-9:.4g} {fraction * vdd:.4f} "
        f"{(index + 1) * dwell:.4g} {fraction * vdd:.4f}"
        for index, fraction in enumerate(fractions))
    deck = "\n".join([
        f"* ring tuning for band {band}",
        *models,
        "vdd vdd 0 {vdd}",
        f"vvc vc 0 pwl(0 {fractions[0] * vdd:.4f} {steps})",
        f"vband0 band0 0 {vdd if band & 1 else 0}",
        f"vband1 band1 0 {vdd if band >> 1 else 0}",
        "xring vdd 0 vc band0 band1 ring_out ring",
        "xdiv2 vdd 0 ring_out clk160 clk160b div2",
        "cload1 clk160 0 5f",
        "cload2 clk160b 0 5f",
        f".tran 20p {len(fractions) * dwell:.4g} 0 20p",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata tuning{band}.dat v(ring_out)",
        "quit",
        ".endc",
        ".end",
    ])
    run_ngspice(deck, folder, f"tuning{band}")
    wave = edges.read_wrdata(folder / f"tuning{band}.dat", ["ring_out"])
    rising = edges.crossings(wave["time"], wave["ring_out"], vdd / 2)
    result = []
    for index, fraction in enumerate(fractions):
        inside = edges.window(rising, index * dwell + 10e-9, (index + 1) * dwell)
        result.append((fraction * vdd, edges.frequency(inside, least=3)))
    return result


def preset(folder, models, vdd):
    """Band and start vc: the band nearest mid-window that holds the target
    and reaches a start 18% below it, or else 18% above it.

    The final frequency at ss and ff lies a few percent off the target, and
    the start must stay 10% off the final one.
    """
    candidates = []
    for band in range(4):
        curve = tuning_run(folder, models, band, vdd)
        log(f"band {band}: " + ", ".join(
            f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in curve))
        volts = np.array([v for v, _ in curve])
        freqs = np.array([f for _, f in curve])
        if np.any(np.diff(freqs) <= 0):
            raise RuntimeError(f"band {band} is not monotonic in vc")
        if freqs[0] <= TARGET <= freqs[-1]:
            candidates.append((abs(np.log(freqs[2] / TARGET)), band, volts, freqs))

    for _, band, volts, freqs in sorted(candidates, key=lambda item: item[0]):
        for ratio in (1 - START_OFFSET, 1 + START_OFFSET):
            if freqs[0] <= ratio * TARGET <= freqs[-1]:
                return band, float(np.interp(ratio * TARGET, freqs, volts)), ratio
    raise RuntimeError("no band holds the target and reaches a start point")


def converter_state(folder, models, ring_frequency):
    """Cycle-averaged slow nodes of the converter, running at the preset rate.

    The operating point holds the phases still, so it leaves the converter's
    regulation idle while the loop starts. A short run of the converter and
    its non-overlap generator alone gives the state it will have.
    """
    period = 32 / ring_frequency
    stop = 80 * period
    measures = []
    for node in CONVERTER_NODES:
        measures.append(
            f"meas tran {node} avg v(xconverter.{node}) "
            f"from={stop - period:.5g} to={stop:.5g}")
        measures.append(f"print {node}")
    deck = "\n".join([
        "* converter running at the preset rate",
        *models,
        "vdd vdd 0 {vdd}",
        "vvr vr 0 {0.278*vdd}",
        f"vclk clk_drive 0 pulse(0 {{vdd}} 10n 100p 100p "
        f"{period / 2 - 100e-12:.5g} {period:.5g})",
        "rclk clk_drive clk 1k",
        "xnonoverlap vdd 0 clk ph1 ph1b ph2 ph2b sample nonoverlap",
        "vstart start 0 0",
        "xconverter vdd 0 vr ph1 ph1b ph2 ph2b start icnv converter",
        "xload icnv icnv 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4",
        "csample sample 0 5f",
        f".tran 0.2n {stop:.5g} 0 0.2n",
        ".control",
        "set num_threads=1",
        "run",
        *measures,
        "quit",
        ".endc",
        ".end",
    ])
    run_ngspice(deck, folder, "converter")
    state = {}
    for line in (folder / "converter.log").read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in CONVERTER_NODES:
            state[parts[0].strip()] = float(parts[1].split()[0])
    missing = set(CONVERTER_NODES) - set(state)
    if missing:
        raise RuntimeError(f"converter run gave no value for {sorted(missing)}")
    return state


def loop_deck(models, levels, start, stop, ring_node, cc_node, source, state):
    step = 1 / (TARGET * 50)
    return "\n".join([
        "* mekref closed loop from a preset vc",
        *models,
        f".include {ROOT / 'circuits' / 'mekref.spice'}",
        "vdd vdd 0 {vdd}",
        *control_sources(levels),
        "xdut vdd 0 en park parklow start narrow band0 band1 trim0 trim1 trim2 trim3 "
        "trim4 trim5 trim6 clk_out clk10 above below mekref",
        "cpin clk_out 0 200f",
        f".ic v(xdut.vc)={start:.4f} v({cc_node})={start:.4f} v({ring_node})=0",
        ".ic " + " ".join(f"v(xdut.xconverter.{node})={value:.5f}"
                          for node, value in state.items()),
        # res_xhigh_po's voltage law has a false solution at hundreds of
        # volts, so the bias loop gets a starting point
        f".nodeset v(xdut.xbias.src)={source:.4f}",
        # static blocks (the trim tree above all) skip evaluation while
        # their terminals stand still
        ".options klu bypass=1",
        ".save v(clk_out) v(clk10) i(vdd) v(xdut.vc)",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata loop.dat v(clk_out) v(clk10) i(vdd) v(xdut.vc)",
        "quit",
        ".endc",
        ".end",
    ])


def measure(wave, vdd, stop):
    time = wave["time"]
    if time[-1] < 0.999 * stop:
        raise edges.MeasurementError(
            f"run ended at {time[-1]:.4g} s, before {stop:.4g} s")
    level = vdd / 2
    rising = edges.crossings(time, wave["clk_out"], level)
    falling = edges.crossings(time, wave["clk_out"], level, "fall")
    marks = edges.crossings(time, wave["clk10"], level)
    marks = marks[marks <= rising[-1]]

    per_period = edges.grouped_frequencies(rising, marks)
    if per_period.size < HOLD_PERIODS + 2:
        raise edges.MeasurementError(
            f"{per_period.size} converter periods, too few for the hold window")
    hold = per_period[-HOLD_PERIODS:]
    final = hold.mean()
    hold_start = marks[-HOLD_PERIODS - 1]
    hold_stop = marks[-1]

    outside = np.flatnonzero(np.abs(per_period / final - 1) > 0.002)
    settle_index = outside[-1] + 1 if outside.size else 0

    spread = 0.0
    for begin, end in zip(marks[-HOLD_PERIODS - 1:-1], marks[-HOLD_PERIODS:]):
        inside = edges.window(rising, begin, end)
        spread = max(spread, edges.deviation_pct(edges.periods(inside, least=4)))

    hold_rising = edges.window(rising, hold_start, hold_stop)
    hold_falling = edges.window(falling, hold_start, hold_stop)
    # the preset holds until the first sample pulse, which can come within
    # 30 ns of the start, so only the first few output periods show it
    start = edges.frequency(rising[1:6], least=4)
    figures = {
        "start_offset_pct": 100 * abs(start / final - 1),
        "hold_error_pct": edges.deviation_pct(hold),
        "period_spread_pct": spread,
        "duty_pct": edges.duty_pct(hold_rising, hold_falling, least=HOLD_PERIODS),
        "power_mw": -1e3 * vdd * edges.time_average(time, wave["i_vdd"], hold_start, hold_stop),
        "settle_us": 1e6 * (marks[settle_index] - marks[0]),
        "final_mhz": final / 1e6,
    }
    return figures, marks[1:], per_period


def plot(folder, marks, per_period, wave, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    final = per_period[-HOLD_PERIODS:].mean()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.step(marks * 1e6, per_period / 1e6, where="pre")
    top.axhspan(final * 0.998 / 1e6, final * 1.002 / 1e6, alpha=0.2,
                label="final +/- 0.2%")
    top.set_ylabel("clk_out per clk10 period (MHz)")
    top.legend(loc="lower right")
    top.set_title(title)
    bottom.plot(wave["time"] * 1e6, wave["vc"])
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", choices=["model", "loop"], default="loop",
                        help="model: block runs and the model alone; loop: "
                             "the same, then the transistor loop")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks, or all (outside signoff)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop-us", type=float, default=3.6)
    parser.add_argument("--ring-node", default="xdut.xring.n1")
    parser.add_argument("--cc-node", default="xdut.xcomparator.cc")
    args = parser.parse_args()

    if not args.corner or not args.dir:
        parser.error("needs a corner and a run folder (signoff sets both)")
    behavioural = set(BLOCKS if args.behavioural == "all"
                      else filter(None, args.behavioural.split(",")))
    unknown = behavioural - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if bool(header) != bool(netlist):
        parser.error("SIGNOFF_HEADER and SIGNOFF_NETLIST go together")
    models = model_lines(args.corner, header, netlist, behavioural)

    if args.stage == "model":
        from mekref import model_bench
        figures = model_bench.run(folder, models, args.corner, vdd)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    band, start, ratio = preset(folder, models, vdd)
    state = converter_state(folder, models, ratio * TARGET)
    log("converter state " + ", ".join(f"{k} {v:.4f} V" for k, v in state.items()))
    code = TRIM_CODE[args.corner]
    stop = args.stop_us * 1e-6
    log(f"preset band {band}, code {code}, vc {start:.3f} V")

    source = 0.278 * vdd * (1 + 0.00495 * (code - 64))
    run_ngspice(loop_deck(models, code_levels(band, code), start, stop,
                          args.ring_node, args.cc_node, source, state),
                folder, "loop")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    wave = edges.read_wrdata(folder / "loop.dat", ["clk_out", "clk10", "i_vdd", "vc"])
    figures, marks, per_period = measure(wave, vdd, stop)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["band"] = band
    figures["code"] = code
    blocks = "behavioural " + ", ".join(sorted(behavioural)) if behavioural else "transistors"
    plot(folder, marks, per_period, wave,
         f"Mekref lock from a preset vc, {blocks}, {args.corner}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
