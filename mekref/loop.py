"""Closed-loop bench on transistors, with the logic in d_cosim.

Run by signoff as the command of benches model and loop, once per corner.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from mekref import edges, kit

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "loop" / "mekref_cosim.sv"
BLOCKS = ["bias", "comparator", "window", "ring", "div2", "div16",
          "nonoverlap", "converter", "buffer"]

TARGET = 320e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
OUTPUT_TARGET = 160e6
SETTLED = 0.002
HOLD_PERIODS = 10

# preset planned on the model: the offset leaves room for the first
# sample and for the model's ring error, and the transistor ring must land
# between the two limits
PRESET_OFFSET = 0.13
LEAST_OFFSET = 0.12
MOST_OFFSET = 0.15
LEAST_MARGIN = 0.02
PLAN_CYCLES = 80
SETTLE_MARGIN = 1.2

# the logic leaves reset on its second clk10 edge and then counts
START_CYCLES = 20
RELEASE_CYCLES = 2
LOCK_SAMPLES = 32
LOGIC_DELAY = 5e-9
# the bridges start low and take the logic's reset levels after its 300 ps
# delay and their 100 ps edge, so the first nanosecond of the run is not read
BRIDGE_START = 1e-9

# presets: t = 0 of the loop run sits this share of a clk10 cycle before a
# rising edge, in the low half, where the converter's Cs is empty
LEAD = 0.3
OSCILLATOR_CYCLES = 2.2
OSCILLATOR_LEAD = 40e-9
ENABLE_AT = 100e-9
FREE_CYCLES = 16
# the reference path's step is left to ngspice's error control under a
# 1 ns cap, because nothing in it moves fast between clk10 edges; against a
# 0.2 ns cap its nodes outside the non-overlap generator moved under 1 mV at tt
# with under a third of the time points
REFERENCE_STEP = 1e-9
WINDOW = 2e-9
CONVERTER_CYCLES = 3

# block inputs that the logic drives, and the d_cosim output vector,
# most significant bit first as the wrapper packs it
CONTROLS = ["en", "park", "parklow", "start", "narrow", "band0", "band1"] + [
    f"trim{bit}" for bit in range(7)]
LOGIC_OUTPUTS = (["cal_error", "lock"] + [f"trim{bit}" for bit in range(6, -1, -1)]
                 + ["band1", "band0", "narrow", "start", "parklow", "park", "en"])
# the converter's output current, read in the comparator's icnv cascode,
# which carries all of it
ICNV = "@m.xdut.xcomparator.xmcv.msky130_fd_pr__nfet_01v8[id]"
SAVED = (["clk_out", "clk10", "i_vdd", "vc", "en", "park", "parklow", "start",
          "narrow", "band0", "band1"] + [f"trim{bit}" for bit in range(7)] + ["lock", "icnv"])
SAVED_VECTORS = (["v(clk_out)", "v(clk10)", "i(vdd)", "v(xdut.vc)"]
                 + [f"v({name})" for name in SAVED[4:-2]] + ["v(lock_drive)", ICNV])

# nodes of the presets carried into the loop run, by the instance or net
# they belong to in the preset decks
REFERENCE_BLOCKS = ("xbias", "xconverter", "xnonoverlap")
REFERENCE_NETS = ("vr", "iref", "icnv", "ph1", "ph1b", "ph2", "ph2b", "sample")
OSCILLATOR_BLOCKS = ("xring", "xdiv2", "xdiv16", "xbuffer")
OSCILLATOR_NETS = ("ring_out", "clk160", "clk160b")
OSCILLATOR_PORTS = ("clk10", "clk_out")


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
    # a stop condition of the deck's own halts the run with the same words
    # that an interrupted run prints
    stopped = False
    for line in result.stdout.splitlines():
        lowered = line.strip().lower()
        if "condition met: stop" in lowered:
            stopped = True
            continue
        if (lowered.startswith(("error", "fatal")) or "timestep too small" in lowered
                or ("simulation interrupted" in lowered and not stopped)
                or (lowered.startswith("instance:") and "mismatched" in lowered)):
            raise RuntimeError(f"ngspice reported '{line.strip()}' in {name}.log")


def model_lines(corner, header, netlist):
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
    else:
        for block in BLOCKS:
            lines.append(f".include {ROOT / 'circuits' / (block + '.spice')}")
    return lines


def balance_margin(loop, vc, band):
    """Distance of a balance vc inside the window that the lock count
    takes, with the end bands' wide side."""
    narrow_low, narrow_high = loop.thresholds(narrow=True)
    wide_low, wide_high = loop.thresholds(narrow=False)
    low = wide_low if band == 0 else narrow_low
    high = wide_high if band == 3 else narrow_high
    return min(vc - low, high - vc)


def preset_run(params, code, band, vc, cycles):
    """The model from a preset vc in its running state, cycles long."""
    from mekref.model import Loop

    model = Loop(params)
    model.preset(vc, band)
    return [model.step(band=band, code=code) for _ in range(cycles)]


def lock_index(samples, loop, band):
    """Clk10 edge at which the logic asserts lock: the count starts after
    the reset release and after the last sample outside the lock window."""
    outside = [index for index, sample in enumerate(samples)
               if balance_margin(loop, sample.vc, band) <= 0]
    first = max(RELEASE_CYCLES, outside[-1] + 1 if outside else 0)
    return first + LOCK_SAMPLES


def run_length(settle, lock_time, cycle):
    """Run time from the first clk10 edge that covers lock and a settled
    hold window, with a margin on the model's settling time."""
    return max(lock_time, (HOLD_PERIODS + 1) * cycle + SETTLE_MARGIN * settle)


def plan_preset(params, code):
    """Band, side and vc of the preset, taken on the model.

    Every band whose balance lies inside the lock window is tried with vc
    PRESET_OFFSET below and above the balance frequency, both inside the
    window. The plan with the shortest run is taken, then the one with the
    balance deepest inside.
    """
    from mekref.model import Loop

    loop = Loop(params)
    plans = []
    for band in range(4):
        try:
            balance_vc = loop.balance_vc(code, band)
        except ValueError:
            log(f"band {band}: no balance for code {code}")
            continue
        balance = loop.ring_hz(balance_vc, band)
        margin = balance_margin(loop, balance_vc, band)
        log(f"band {band}: balance {balance / 1e6:.1f} MHz at {balance_vc:.3f} V, "
            f"{1e3 * margin:.0f} mV inside the lock window (model)")
        if margin < LEAST_MARGIN:
            continue
        for side in (-1, 1):
            try:
                vc = vc_for(loop, band, balance * (1 + side * PRESET_OFFSET))
            except ValueError:
                continue
            if balance_margin(loop, vc, band) <= 0:
                continue
            samples = preset_run(params, code, band, vc, PLAN_CYCLES)
            periods = [sample.period for sample in samples]
            settle = settle_time([sample.f_ring for sample in samples], periods)
            lock = lock_index(samples, loop, band)
            lock_time = sum(periods[:lock])
            plans.append((run_length(settle, lock_time, periods[-1]), -margin, band, side,
                          vc, balance, settle, lock, lock_time))
    if not plans:
        raise RuntimeError(f"no band gives code {code} a preset {100 * PRESET_OFFSET:.0f}% "
                           "off inside the lock window")
    length, _, band, side, vc, balance, settle, lock, lock_time = min(plans)
    log(f"preset: band {band}, vc {vc:.4f} V, {100 * PRESET_OFFSET:.0f}% "
        f"{'below' if side < 0 else 'above'} the lock point, settling in "
        f"{1e6 * settle:.2f} us, lock at clk10 edge {lock}, {1e6 * length:.2f} us "
        "to the end (model)")
    return {"band": band, "side": side, "vc": vc, "balance_hz": balance,
            "length": length, "lock_time": lock_time}


def build_logic(folder, code, band):
    from mekref import rtl

    target = folder / "logic.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", f"-Pmekref_cosim.CODE={code}", f"-Pmekref_cosim.BAND={band}",
         "-o", str(target), str(WRAPPER), *map(str, rtl.sources())],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "logic_build.log").write_text(result.stdout)
    if result.returncode != 0 or not target.is_file() or result.stdout.strip():
        raise RuntimeError(f"Icarus could not build the logic cleanly, see "
                           f"{folder / 'logic_build.log'}")
    return target


def read_raw(path):
    """Names and values of an ngspice ASCII raw file, one row a time point."""
    text = Path(path).read_text()
    head, marker, body = text.partition("Values:")
    if not marker:
        raise edges.MeasurementError(f"{path} holds no values")
    lines = head.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise edges.MeasurementError(f"{path} has no variable list") from error
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = np.array(body.split(), dtype=float)
    if numbers.size == 0 or numbers.size % (count + 1):
        raise edges.MeasurementError(f"{path} holds {numbers.size} numbers for {count} variables")
    values = numbers.reshape(-1, count + 1)[:, 1:]
    if names[0] != "time" or values.shape[0] < 2:
        raise edges.MeasurementError(f"{path} is not a transient of two points or more")
    return names, values


def snapshot(names, values, moment, blocks, nets, ports):
    """Node voltages at moment, renamed for the loop deck: blocks and nets
    move inside xdut, ports keep their names. Model-internal nodes are left
    to the operating point."""
    time = values[:, 0]
    if not time[0] <= moment <= time[-1]:
        raise edges.MeasurementError(f"{moment:.4g} s is outside the saved span")
    found = {}
    for index, name in enumerate(names):
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node.split(".", 1)[0] in blocks and "." in node or node in nets:
            found[f"xdut.{node}"] = float(np.interp(moment, time, values[:, index]))
        elif node in ports:
            found[node] = float(np.interp(moment, time, values[:, index]))
    return found


def oscillator_deck(models, vdd, vc, band, ring_node, period):
    # room for the model's ring error on the expected clk10 period
    stop = OSCILLATOR_LEAD + 1.15 * OSCILLATOR_CYCLES * period
    step = 1 / (TARGET * 50)
    return "\n".join([
        "* mekref oscillator at the preset vc",
        *models,
        "vdd vdd 0 {vdd}",
        f"vvc vc 0 {vc:.6g}",
        f"vband0 band0 0 {vdd if band & 1 else 0}",
        f"vband1 band1 0 {vdd if band >> 1 else 0}",
        f"vnarrow narrow 0 {vdd}",
        "xring vdd 0 vc band0 band1 ring_out ring",
        "xdiv2 vdd 0 ring_out clk160 clk160b div2",
        "xdiv16 vdd 0 clk160b clk10 div16",
        "xbuffer vdd 0 clk160 clk_out buffer",
        "xnonoverlap vdd 0 clk10 ph1 ph1b ph2 ph2b sample nonoverlap",
        "xwindow vdd 0 clk10 narrow vc above below window",
        "cpin clk_out 0 200f",
        "cw_ring_out ring_out 0 3f",
        "cw_clk160 clk160 0 5f",
        "cw_clk160b clk160b 0 3f",
        "cw_clk10 clk10 0 15f",
        *(f"cw_{name} {name} 0 4f" for name in ("ph1", "ph1b", "ph2", "ph2b", "above", "below")),
        "cw_sample sample 0 6f",
        f".ic v(xring.{ring_node})=0",
        ".options klu",
        ".save all",
        f".tran {step:.4g} {stop:.4g} {OSCILLATOR_LEAD:.4g} {step:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        "set filetype=ascii",
        "write oscillator.raw",
        "quit",
        ".endc",
        ".end",
    ])


def clock_times(names, values, vdd):
    time = values[:, 0]
    clock = values[:, names.index("v(clk10)")]
    return (edges.crossings(time, clock, vdd / 2), edges.crossings(time, clock, vdd / 2, "fall"))


def oscillator_preset(folder, models, vdd, vc, band, ring_node, expected):
    """The ring and dividers at a fixed vc: clk10's period and high time,
    and every node LEAD of a period before a rising edge of clk10."""
    run_ngspice(oscillator_deck(models, vdd, vc, band, ring_node, expected), folder,
                "oscillator")
    names, values = read_raw(folder / "oscillator.raw")
    (folder / "oscillator.raw").unlink()
    rising, falling = clock_times(names, values, vdd)
    if rising.size < 2:
        raise edges.MeasurementError("the oscillator run holds fewer than two clk10 edges")
    period = rising[-1] - rising[-2]
    highs = falling[(falling > rising[-2]) & (falling < rising[-1])]
    if highs.size != 1:
        raise edges.MeasurementError("clk10 does not fall once within its last period")
    moment = rising[-1] - LEAD * period
    nodes = snapshot(names, values, moment, OSCILLATOR_BLOCKS, OSCILLATOR_NETS,
                     OSCILLATOR_PORTS)
    return period, highs[0] - rising[-2], nodes


def trim_sources(code, vdd):
    lines = []
    for bit in range(7):
        lines += [f"vtrim{bit} trim{bit}_drive 0 {vdd if (code >> bit) & 1 else 0}",
                  f"rtrim{bit} trim{bit}_drive trim{bit} 1k",
                  f"cw_trim{bit} trim{bit} 0 5f"]
    return lines


def reference_deck(models, vdd, code, period, high, stop, begin):
    """Bias, converter and comparator from power-up on an ideal clk10 of the
    oscillator's period and high time, through the start count and on."""
    count = START_CYCLES * period
    return "\n".join([
        "* mekref reference path on an ideal clk10",
        *models,
        "vdd vdd 0 {vdd}",
        f"vclk clk_drive 0 pulse(0 {vdd:.4g} 0 100p 100p {high - 100e-12:.6g} {period:.6g})",
        "rclk clk_drive clk10 50",
        "cw_clk10 clk10 0 15f",
        f"ven en_drive 0 pulse(0 {vdd:.4g} {ENABLE_AT:.4g} 100p 100p 1 2)",
        "ren en_drive en 1k",
        "cw_en en 0 10f",
        f"vstart start_drive 0 pulse(0 {vdd:.4g} {ENABLE_AT:.4g} 100p 100p {count:.6g} 1)",
        "rstart start_drive start 1k",
        "cw_start start 0 6f",
        # parked, so cc rests mid-window while the converter runs into its diode
        f"vpark park 0 {vdd:.4g}",
        "vparklow parklow 0 0",
        *trim_sources(code, vdd),
        "xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref bias",
        "xnonoverlap vdd 0 clk10 ph1 ph1b ph2 ph2b sample nonoverlap",
        "xconverter vdd 0 vr ph1 ph1b ph2 ph2b start icnv converter",
        "vmeter icnv icnv_load 0",
        "xcomparator vdd 0 en park parklow sample iref icnv_load vc comparator",
        "cw_vr vr 0 5f",
        "cw_iref iref 0 8f",
        "cw_icnv icnv 0 8f",
        "cw_vc vc 0 10f",
        *(f"cw_{name} {name} 0 4f" for name in ("ph1", "ph1b", "ph2", "ph2b")),
        "cw_sample sample 0 6f",
        kit.converter_power_up("xconverter", f"{vdd:.4g}"),
        # no KLU: from the power-up state its operating point needs gmin
        # stepping at ss, whose iterates overflow a body-resistor expression
        ".save all",
        f".tran {REFERENCE_STEP:.4g} {stop:.6g} {begin:.6g} {REFERENCE_STEP:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        "set filetype=ascii",
        "write reference.raw",
        "quit",
        ".endc",
        ".end",
    ])


def reference_preset(folder, models, vdd, code, period, high):
    """The reference path's nodes LEAD of a period before a clk10 rising
    edge, FREE_CYCLES after the start count, and the converter's running
    current over the cycle before."""
    edge = math.ceil((ENABLE_AT + (START_CYCLES + FREE_CYCLES) * period) / period) * period
    begin = edge - period - WINDOW
    deck = reference_deck(models, vdd, code, period, high, edge + WINDOW, begin)
    run_ngspice(deck, folder, "reference")
    names, values = read_raw(folder / "reference.raw")
    (folder / "reference.raw").unlink()
    rising, _ = clock_times(names, values, vdd)
    if rising.size != 2:
        raise edges.MeasurementError(
            f"the reference run's window holds {rising.size} clk10 rising edges, not two")
    time = values[:, 0]
    charge = cycle_charges(time, values[:, names.index("i(vmeter)")], rising)[0]
    nodes = snapshot(names, values, rising[1] - LEAD * period, REFERENCE_BLOCKS,
                     REFERENCE_NETS, ())
    return nodes, charge / (rising[1] - rising[0])


def initial_lines(nodes, vdd, vc, code, band):
    """.ic lines of the loop run: the presets' nodes, cc and vc, and the
    levels that the logic drives out of reset."""
    levels = {"en": vdd, "park": 0.0, "parklow": 0.0, "start": 0.0, "narrow": vdd,
              "band0": vdd * (band & 1), "band1": vdd * (band >> 1)}
    levels.update({f"trim{bit}": vdd * ((code >> bit) & 1) for bit in range(7)})
    values = dict(nodes)
    values["xdut.vc"] = values["xdut.xcomparator.cc"] = vc
    for name, level in levels.items():
        values[name] = values[f"{name}_drive"] = level
    return [f".ic v({node})={value:.9g}" for node, value in sorted(values.items())]


def loop_deck(models, logic, vdd, stop, hold):
    step = 1 / (TARGET * 50)
    drives = [f"{name}_drive" for name in CONTROLS] + ["lock_drive"]
    digital = {name: f"{name}_d" for name in LOGIC_OUTPUTS}
    threshold = 0.5 * vdd
    return "\n".join([
        "* mekref closed loop with the logic in d_cosim",
        *models,
        f".include {ROOT / 'circuits' / 'mekref.spice'}",
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 en park parklow start narrow band0 band1 trim0 trim1 trim2 trim3 "
        "trim4 trim5 trim6 clk_out clk10 above below mekref",
        "cpin clk_out 0 200f",
        "",
        "* logic, read at one threshold so that no edge passes through unknown",
        "asense [clk10 above below] [clk10_d above_d below_d] sense",
        "alogic [below_d above_d clk10_d] ["
        + " ".join(digital[name] for name in LOGIC_OUTPUTS) + "] logic",
        "adrive [" + " ".join(digital[name] for name in CONTROLS + ["lock"]) + "] ["
        + " ".join(drives) + "] drive",
        *(f"r{name} {name}_drive {name} 1k" for name in CONTROLS),
        "clock lock_drive 0 2f",
        f".model sense adc_bridge(in_low={threshold:.4g} in_high={threshold:.4g} "
        "rise_delay=1p fall_delay=1p)",
        # clock to output of a small flip-flop of the kit at typical
        f'.model logic d_cosim simulation="ivlng" sim_args=["./{logic.name}"] delay=300p',
        f".model drive dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={threshold:.4g} "
        "t_rise=100p t_fall=100p)",
        "",
        # the presets hold every node of the reference path and the oscillator
        # at one phase of clk10, so the run starts running
        ".include preset.ic",
        # no device bypass: it drops part of the gate charge that the
        # starving devices return each ring cycle, and that charge piled up
        # on the held vc as a creep of 3 mV a converter period
        ".options klu",
        ".save " + " ".join(SAVED_VECTORS),
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        # XSPICE devices cut the truncation tolerance to 1 for the whole
        # circuit, which nearly doubles the time points; the analog part
        # keeps ngspice's default, as in runs without them, and the step
        # limit still gives 50 points a ring cycle
        "set xtrtol=7",
        # the run ends a set time after the logic asserts lock, or at stop
        f"stop when v(lock_drive) > {threshold:.4g}",
        "run",
        "let last = length(time) - 1",
        f"if v(lock_drive)[last] > {threshold:.4g}",
        f"  let finish = time[last] + {hold:.4g}",
        "  delete all",
        "  stop when time > finish",
        "  resume",
        "end",
        "wrdata loop.dat " + " ".join(SAVED_VECTORS),
        "quit",
        ".endc",
        ".end",
    ])


def level_edges(time, value, vdd, edge):
    return edges.crossings(time, value, vdd / 2, edge)


def entry_time(wave, vdd, band, code):
    """Start of the settling: the run's own start, where the logic must
    already hold manual entry (en high, no start or park, the manual band
    and code) and keep it to the end."""
    time = wave["time"]
    read = time >= time[0] + BRIDGE_START

    def held(name, level):
        return np.all((wave[name][read] > vdd / 2) == level)

    for name, level in (("en", True), ("park", False), ("parklow", False), ("start", False)):
        if not held(name, level):
            raise edges.MeasurementError(
                f"{name} is not held {'high' if level else 'low'} from the start")
    for bit in range(7):
        if not held(f"trim{bit}", bool((code >> bit) & 1)):
            raise edges.MeasurementError(f"trim{bit} does not hold the manual code")
    for bit, name in ((1, "band0"), (2, "band1")):
        if not held(name, bool(band & bit)):
            raise edges.MeasurementError(f"{name} does not hold the manual band")
    return time[0]


def cycle_charges(time, current, marks):
    """Charge of a current over each interval between two marks."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.diff(np.interp(marks, time, area))


def measure(wave, vdd, stop, band, code):
    time = wave["time"]
    lock_flag = int(wave["lock"][-1] > vdd / 2)
    if time[-1] < 0.999 * stop and not lock_flag:
        raise edges.MeasurementError(
            f"run ended at {time[-1]:.4g} s, before {stop:.4g} s and without lock")
    level = vdd / 2
    entry = entry_time(wave, vdd, band, code)
    rising = edges.crossings(time, wave["clk_out"], level)
    falling = edges.crossings(time, wave["clk_out"], level, "fall")
    marks = edges.crossings(time, wave["clk10"], level)
    marks = marks[(marks >= entry) & (marks <= rising[-1])]

    per_period = edges.grouped_frequencies(rising, marks)
    if per_period.size < HOLD_PERIODS + 2:
        raise edges.MeasurementError(
            f"{per_period.size} converter periods after the entry, too few for the hold window")
    hold = per_period[-HOLD_PERIODS:]
    final = hold.mean()
    hold_start = marks[-HOLD_PERIODS - 1]
    hold_stop = marks[-1]

    outside = np.flatnonzero(np.abs(per_period / final - 1) > SETTLED)
    settle_index = outside[-1] + 1 if outside.size else 0

    spread = 0.0
    for begin, end in zip(marks[-HOLD_PERIODS - 1:-1], marks[-HOLD_PERIODS:]):
        inside = edges.window(rising, begin, end)
        spread = max(spread, edges.deviation_pct(edges.periods(inside, least=4)))

    power_mw = -1e3 * vdd * edges.time_average(time, wave["i_vdd"], hold_start, hold_stop)
    # a supply that takes power back is a run gone wrong, not a low figure
    if not power_mw > 0:
        raise edges.MeasurementError(f"the supply delivers {power_mw:.4g} mW")

    hold_rising = edges.window(rising, hold_start, hold_stop)
    hold_falling = edges.window(falling, hold_start, hold_stop)
    figures = {
        "start_offset_pct": 100 * abs(per_period[0] / final - 1),
        "hold_error_pct": edges.deviation_pct(hold),
        "period_spread_pct": spread,
        "duty_pct": edges.duty_pct(hold_rising, hold_falling, least=HOLD_PERIODS),
        "power_mw": power_mw,
        "settle_us": 1e6 * (marks[settle_index] - marks[0]),
        "final_mhz": final / 1e6,
        "lock_flag": lock_flag,
        "trim_error_pct": 100 * abs(final / OUTPUT_TARGET - 1),
    }
    return figures, marks, per_period


def converter_start(time, icnv, marks, running):
    """The converter's current over the first clk10 cycle against its running
    current in the reference preset, in percent, and a log line with the
    first cycles' charges against the hold window's.

    Its current follows the clock only through its filter, so the first
    cycle, which still runs near the preset frequency, must carry the
    preset's current. The charges of the next cycles move with the period.
    """
    charges = cycle_charges(time, icnv, marks)
    if charges.size < HOLD_PERIODS + CONVERTER_CYCLES:
        raise edges.MeasurementError(f"{charges.size} converter cycles, too few to compare")
    settled = charges[-HOLD_PERIODS:].mean()
    first = charges[0] / (marks[1] - marks[0])
    if not (settled > 0 and running > 0 and first > 0):
        raise edges.MeasurementError("the converter draws no current")
    error = 100 * (first / running - 1)
    line = (f"converter: {1e6 * first:.4f} uA over the first clk10 cycle against "
            f"{1e6 * running:.4f} uA running in the preset ({error:+.2f}%); charge a cycle "
            + ", ".join(f"{1e12 * charge:.4f}" for charge in charges[:CONVERTER_CYCLES])
            + f" pC in the first cycles, {1e12 * settled:.4f} pC in the hold window")
    return abs(error), line


def controls_by_cycle(wave, vdd, marks):
    """The logic's outputs as they stood in each clk10 cycle, read mid-cycle."""
    time = wave["time"]
    middles = 0.5 * (marks[:-1] + marks[1:])
    levels = {name: np.interp(middles, time, wave[name]) > vdd / 2
              for name in ("en", "park", "parklow", "start", "narrow", "band0", "band1")}
    cycles = []
    for index in range(middles.size):
        cycles.append({
            "en": int(levels["en"][index]),
            "park": int(levels["park"][index]),
            "parklow": int(levels["parklow"][index]),
            "start": int(levels["start"][index]),
            "narrow": int(levels["narrow"][index]),
            "band": int(levels["band0"][index]) + 2 * int(levels["band1"][index]),
        })
    return cycles


def settle_time(frequencies, periods):
    """Time to the end of the last cycle outside SETTLED of the final
    frequency, the final being the mean of the last HOLD_PERIODS cycles."""
    frequencies = np.asarray(frequencies, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if frequencies.size != periods.size:
        raise edges.MeasurementError("frequencies and periods differ in length")
    if frequencies.size < HOLD_PERIODS + 2:
        raise edges.MeasurementError(f"{frequencies.size} cycles, too few to settle")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)
            and np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise edges.MeasurementError("cycles need positive finite frequencies and periods")
    final = frequencies[-HOLD_PERIODS:].mean()
    outside = np.flatnonzero(np.abs(frequencies / final - 1) > SETTLED)
    if outside.size == 0:
        return 0.0
    return float(np.sum(periods[:outside[-1] + 1]))


def agreement_pct(model_s, transistor_s):
    if not (model_s > 0 and transistor_s > 0):
        raise edges.MeasurementError(
            f"settling times {model_s} and {transistor_s} s cannot be compared")
    return 100 * abs(model_s / transistor_s - 1)


def vc_for(loop, band, frequency):
    """Control voltage at which the model's ring runs at frequency."""
    low, high = 0.0, loop.vdd
    if not loop.ring_hz(low, band) <= frequency <= loop.ring_hz(high, band):
        raise ValueError(f"band {band} does not reach {frequency / 1e6:.1f} MHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if loop.ring_hz(middle, band) < frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def model_settling(params, cycles, code, start_hz, count):
    """Settling time of the model over count cycles, from the state that
    the transistors start in: bias and converter running, cc and vc at the
    vc of the transistors' first measured period, and the logic's outputs
    replayed cycle by cycle. Both sides then take settle_time alike.
    """
    from mekref.model import Loop

    if not cycles:
        raise edges.MeasurementError("no clk10 cycle to replay")
    loop = Loop(params)
    band = cycles[0]["band"]
    loop.preset(vc_for(loop, band, start_hz), band)

    frequencies, periods = [], []
    for index in range(count):
        sample = loop.step(code=code, **cycles[min(index, len(cycles) - 1)])
        frequencies.append(sample.f_ring)
        periods.append(sample.period)
    return settle_time(frequencies, periods), frequencies[0], frequencies[-1]


def plot(folder, marks, per_period, wave, entry, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    final = per_period[-HOLD_PERIODS:].mean()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.step(marks[1:] * 1e6, per_period / 1e6, where="pre")
    top.axhspan(final * 0.998 / 1e6, final * 1.002 / 1e6, alpha=0.2,
                label="final +/- 0.2%")
    top.set_ylabel("clk_out per clk10 period (MHz)")
    top.legend(loc="lower right")
    top.set_title(title)
    bottom.plot(wave["time"] * 1e6, wave["vc"], label="vc")
    bottom.axvline(entry * 1e6, color="gray", linestyle="--", label="entry")
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png", dpi=90)
    plt.close(figure)


def trim_models(folder, models):
    """The corner's model lines moved to 27 C and 1.8 V, where the factory
    trim is made, or None where the corner already stands there.

    The fit's reference cannot be carried to 27 C by the primary set's drift,
    because signoff's set gives Rn no temperature coefficient, and a code
    found that way is off by Rn's share of R's drift (code 127 at ss).
    """
    temp = os.environ.get("SIGNOFF_TEMP")
    vdd = os.environ.get("SIGNOFF_VDD")
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not temp or not vdd:
        return None
    if abs(float(temp) - TRIM_TEMP) < 1e-9 and abs(float(vdd) - TRIM_VDD) < 1e-9:
        return None
    text = Path(header).read_text()
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {TRIM_TEMP:g}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$",
                             f".param vdd={TRIM_VDD:g}", text)
    if temps != 1 or supplies != 1:
        raise RuntimeError(f"{header} holds {temps} .temp and {supplies} vdd lines, not one each")
    moved = folder / "header_trim.spice"
    moved.parent.mkdir(parents=True, exist_ok=True)
    moved.write_text(text)
    lines = [f".include {moved}" if line == f".include {header}" else line for line in models]
    if lines == models:
        raise RuntimeError("the model lines do not include signoff's header")
    return lines


def trim_fit(folder, models, corner):
    """Fit for the factory trim, at 27 C and 1.8 V, or None where the corner
    already stands there and its own fit serves.

    The trim reads the model at 27 C and 1.8 V alone, so the fit leaves out
    the drift runs, and its model refuses any other condition."""
    from mekref import model_bench

    lines = trim_models(folder, models)
    if lines is None:
        return None
    return model_bench.fit(folder / "fit_trim", lines, corner, TRIM_VDD, temp=TRIM_TEMP,
                           drift=False)


def fits(folder, models, corner, vdd):
    """The corner's fit and the trim's fit, run side by side: (params, trim params)."""
    from concurrent.futures import ThreadPoolExecutor
    from mekref import model_bench

    with ThreadPoolExecutor(max_workers=2) as pool:
        own = pool.submit(model_bench.fit, folder / "fit", models, corner, vdd)
        trim = pool.submit(trim_fit, folder, models, corner)
        params, trimmed = own.result(), trim.result()
    return params, trimmed if trimmed is not None else params


def ngspice_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transistor_loop(folder, models, params, trim_params, corner, vdd, stop_us, ring_node):
    from mekref import rtl
    from mekref.model import Loop, RING_PER_CYCLE

    # trim on the model at 27 C and 1.8 V, through the logic's own search
    params.save(folder / "params.json")
    params_path = folder / "params_trim.json"
    trim_params.save(params_path)
    trim = rtl.run("trim", params_path, folder / "trim")
    if "code" not in trim:
        raise RuntimeError("the trim case gave no code")
    if trim.get("failed"):
        log(f"trim case missed its own checks: {trim['failed']}")
    code = int(trim["code"])
    log(f"trim on the model: code {code}, {trim['trim_error_pct']:.3f}% off, "
        f"cal_error {trim['cal_error']}")

    plan = plan_preset(params, code)
    band, side, vc = plan["band"], plan["side"], plan["vc"]
    balance = plan["balance_hz"]
    cpu = 0.0

    # oscillator at the preset vc; one correction by the model's slope
    # where the transistor ring misses the offset
    model = Loop(params)
    target = balance * (1 + side * PRESET_OFFSET)
    for attempt in range(2):
        before = ngspice_cpu()
        period, high, oscillator = oscillator_preset(
            folder, models, vdd, vc, band, ring_node,
            RING_PER_CYCLE / model.ring_hz(vc, band))
        used = ngspice_cpu() - before
        cpu += used
        ring_hz = RING_PER_CYCLE / period
        offset = ring_hz / balance - 1
        log(f"oscillator at vc {vc:.4f} V: ring {ring_hz / 1e6:.2f} MHz, clk10 high "
            f"{1e9 * high:.2f} of {1e9 * period:.2f} ns, {100 * offset:+.2f}% from the "
            f"model's lock point ({used:.0f} s of CPU)")
        if offset * side > 0 and LEAST_OFFSET <= abs(offset) <= MOST_OFFSET:
            break
        if attempt:
            raise RuntimeError("the transistor ring misses the preset offset after a correction")
        step = 1e-3 * vdd
        slope = (model.ring_hz(vc + step, band) - model.ring_hz(vc - step, band)) / (2 * step)
        vc += (target - ring_hz) / slope
    if balance_margin(model, vc, band) <= 0:
        raise RuntimeError(f"the preset vc {vc:.4f} V lies outside the lock window")

    before = ngspice_cpu()
    reference, running = reference_preset(folder, models, vdd, code, period, high)
    used = ngspice_cpu() - before
    cpu += used
    nodes = {**reference, **oscillator}
    (folder / "preset.ic").write_text(
        "\n".join(initial_lines(nodes, vdd, vc, code, band)) + "\n")
    log(f"preset: {len(reference)} nodes of the reference path after {START_CYCLES} start "
        f"and {FREE_CYCLES} free cycles on an ideal clk10, {len(oscillator)} of the "
        f"oscillator, cc and vc at {vc:.4f} V, t = 0 at {LEAD:g} of a clk10 cycle "
        f"before a rising edge ({used:.0f} s of CPU)")

    logic = build_logic(folder, code, band)
    log(f"logic: leaves reset in manual entry with en high, code {code}, band {band} "
        "(parameters of the d_cosim wrapper), no register writes")
    hold = plan["length"] - plan["lock_time"] + 2 * period
    stop = stop_us * 1e-6 if stop_us else LEAD * period + plan["length"] + 8 * period
    before = ngspice_cpu()
    run_ngspice(loop_deck(models, logic, vdd, stop, hold), folder, "loop")
    cpu += ngspice_cpu() - before
    report = (folder / "loop.log").read_text()
    expected = f"mekref_cosim: manual entry from reset, code {code}, band {band}"
    if expected not in report:
        raise RuntimeError(f"loop.log does not show '{expected}'")

    wave = edges.read_wrdata(folder / "loop.dat", SAVED)
    figures, marks, per_period = measure(wave, vdd, stop, band, code)
    entry = marks[0]
    figures["converter_start_pct"], line = converter_start(
        wave["time"], wave["icnv"], marks, running)
    log(line)

    # model from the transistors' first measured period, in the same state
    states = controls_by_cycle(wave, vdd, marks)
    start_hz = 2 * per_period[0]
    model_s, model_start, model_final = model_settling(
        params, states, code, start_hz, per_period.size)
    transistor_s = 1e-6 * figures["settle_us"]
    figures["agreement_pct"] = agreement_pct(model_s, transistor_s)
    log(f"settling from {start_hz / 1e6:.1f} MHz: transistors {1e6 * transistor_s:.3f} us, "
        f"model {1e6 * model_s:.3f} us (model {model_start / 1e6:.1f} to "
        f"{model_final / 1e6:.1f} MHz)")

    figures["code"] = code
    figures["band"] = band
    figures["cpu_s"] = cpu
    log(f"transistor loop: {cpu:.0f} s of CPU in the oscillator, reference and loop runs, "
        f"ended at {1e6 * wave['time'][-1]:.3f} us, first clk10 edge at {1e6 * entry:.3f} us")
    plot(folder, marks, per_period, wave, entry,
         f"Mekref lock in band {band} from {figures['start_offset_pct']:.1f}% off, "
         f"transistors, {corner}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", choices=["model", "loop"], default="loop",
                        help="model: block runs and the model alone; loop: "
                             "the same, then the transistor loop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop-us", type=float,
                        help="bound of the transistor run, which ends soon after lock "
                             "(default: the model's plan and eight cycles)")
    parser.add_argument("--ring-node", default="n1",
                        help="ring node pulled down to start the oscillator run")
    args = parser.parse_args()

    if not args.corner or not args.dir:
        parser.error("needs a corner and a run folder (signoff sets both)")

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if bool(header) != bool(netlist):
        parser.error("SIGNOFF_HEADER and SIGNOFF_NETLIST go together")
    models = model_lines(args.corner, header, netlist)

    from mekref import model_bench
    if args.stage == "model":
        figures = model_bench.run(folder, models, args.corner, vdd)
    else:
        before = ngspice_cpu()
        params, trim = fits(folder, models, args.corner, vdd)
        fit_cpu = ngspice_cpu() - before
        figures = transistor_loop(folder, models, params, trim, args.corner, vdd,
                                  args.stop_us, args.ring_node)
        figures["fit_cpu_s"] = fit_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
