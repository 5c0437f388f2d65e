"""Closed-loop bench on transistors, with the logic in d_cosim.

Run by signoff as the command of benches model and loop, once per corner.

The closed loop on transistors alone took 2600 to 2900 s of CPU a corner,
past the 30 minutes at which the specification's two-run form takes its
place, so the bench runs that form:

- the settling run: the reference path, window and logic as in the IP,
  with the ring and its dividers as a behavioural oscillator whose curve is
  the corner's fit of the ring bench, from a preset 13% off until settled
  and locked;
- the lock run: ten clk10 cycles with every block on transistors, started
  from the settling run's locked reference path with the ring preset 1%
  fast, which shows the dividers' count and a correction of the right sign.

Each figure's log line names the run that made it.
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
from mekref.model import RING_PER_CYCLE

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "loop" / "mekref_cosim.sv"
BLOCKS = ["bias", "comparator", "window", "ring", "div2", "div16",
          "nonoverlap", "converter", "buffer"]

TARGET = 320e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
OUTPUT_TARGET = 160e6
# the pin runs at half the ring
OUTPUT_PER_CYCLE = RING_PER_CYCLE // 2
SETTLED = 0.002
HOLD_PERIODS = 10

# preset planned on the model: the settling run starts this far off the
# lock point, which leaves the first measured period, after the first
# sample's correction, above the start_offset row's 10%
PRESET_OFFSET = 0.13
LEAST_MARGIN = 0.02
PLAN_CYCLES = 80
SETTLE_MARGIN = 1.2

# the logic leaves reset on its second clk10 edge and then counts
START_CYCLES = 20
RELEASE_CYCLES = 2
LOCK_SAMPLES = 32
# the bridges start low and take the logic's reset levels after its 300 ps
# delay and their 100 ps edge; until HANDOVER the blocks' control inputs take
# the reset levels from sources of their own, so that start does not reach
# them (it put about 65 fC on cc in the second clk10 cycle, design notes)
HANDOVER = 2e-9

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

# the settling run: the ring and dividers as one behavioural oscillator at
# clk10, whose first rising edge comes LEAD of a cycle after t = 0 (d_osc
# rises at 180 degrees of its phase), and the step cap of the reference preset
OSCILLATOR_PHASE_DEG = 180 - 360 * LEAD
SETTLING_STEP = REFERENCE_STEP
# blocks and wires of the IP's top that the behavioural oscillator replaces
BEHAVIOURAL = ("xring", "xdiv2", "xdiv16", "xbuffer", "cw_ring_out", "cw_clk160",
               "cw_clk160b")

# the lock run: ten clk10 cycles from lock with the transistor ring preset
# LOCK_STEP fast of the settling run's final frequency; the oscillator run
# must land between the two limits
LOCK_CYCLES = 10
LOCK_STEP = 0.01
LEAST_STEP = 0.005
MOST_STEP = 0.015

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
# the lock run also counts the ring's own cycles
LOCK_SAVED = SAVED + ["ring_out"]
LOCK_VECTORS = SAVED_VECTORS + ["v(xdut.ring_out)"]
# the settling run has no clk_out and no ring, and keeps every node for the
# lock run's preset
SETTLING_SAVED = SAVED[1:]
SETTLING_VECTORS = SAVED_VECTORS[1:]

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
    """Runs the deck, and returns the CPU seconds of its ngspice process."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as output:
        job = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder,
                               stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(job.pid, 0)
        job.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{name}.log").read_text()
    if job.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    # a stop condition of the deck's own halts the run with the same words
    # that an interrupted run prints
    stopped = False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if "condition met: stop" in lowered:
            stopped = True
            continue
        if (lowered.startswith(("error", "fatal")) or "timestep too small" in lowered
                or ("simulation interrupted" in lowered and not stopped)
                or (lowered.startswith("instance:") and "mismatched" in lowered)):
            raise RuntimeError(f"ngspice reported '{line.strip()}' in {name}.log")
    return usage.ru_utime + usage.ru_stime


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
    """Names and values of an ngspice raw file, ASCII or binary, one row a
    time point."""
    data = Path(path).read_bytes()
    ascii_at = data.find(b"Values:\n")
    binary_at = data.find(b"Binary:\n")
    if binary_at >= 0 and (ascii_at < 0 or binary_at < ascii_at):
        head, body, binary = data[:binary_at].decode(errors="replace"), \
            data[binary_at + len(b"Binary:\n"):], True
    elif ascii_at >= 0:
        head, body, binary = data[:ascii_at].decode(errors="replace"), \
            data[ascii_at + len(b"Values:\n"):].decode(errors="replace"), False
    else:
        raise edges.MeasurementError(f"{path} holds no values")
    lines = head.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
    except (StopIteration, ValueError) as error:
        raise edges.MeasurementError(f"{path} has no variable list") from error
    if "real" not in flags:
        raise edges.MeasurementError(f"{path} is not a real-valued analysis")
    names = [lines[start + index].split()[1] for index in range(count)]
    if binary:
        if len(body) == 0 or len(body) % (8 * count):
            raise edges.MeasurementError(f"{path} holds {len(body)} bytes for {count} variables")
        values = np.frombuffer(body, dtype="<f8").reshape(-1, count)
    else:
        numbers = np.array(body.split(), dtype=float)
        if numbers.size == 0 or numbers.size % (count + 1):
            raise edges.MeasurementError(
                f"{path} holds {numbers.size} numbers for {count} variables")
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


def reset_levels(vdd, code, band):
    """The levels that the logic drives out of reset in manual entry."""
    levels = {"en": vdd, "park": 0.0, "parklow": 0.0, "start": 0.0, "narrow": vdd,
              "band0": vdd * (band & 1), "band1": vdd * (band >> 1)}
    levels.update({f"trim{bit}": vdd * ((code >> bit) & 1) for bit in range(7)})
    return levels


def initial_lines(nodes, vdd, vc, code, band, cc_offset=0.0):
    """.ic lines of the loop run: the presets' nodes, vc, cc cc_offset
    above it, and the levels that the logic drives out of reset."""
    values = dict(nodes)
    values["xdut.vc"] = vc
    values["xdut.xcomparator.cc"] = vc + cc_offset
    values.update(reset_levels(vdd, code, band))
    return [f".ic v({node})={value:.9g}" for node, value in sorted(values.items())]


def settling_top(text):
    """The IP's top netlist with the ring, its dividers and the buffer taken
    out and the behavioural oscillator in their place, as subckt
    mekref_settling, which has no clk_out port."""
    lines = text.splitlines()
    header = lines[0].split()
    if header[:2] != [".subckt", "mekref"] or "clk_out" not in header:
        raise RuntimeError("the top netlist does not open with subckt mekref and its clk_out port")
    header[1] = "mekref_settling"
    header.remove("clk_out")
    kept, dropped = [" ".join(header)], []
    for line in lines[1:]:
        name = line.split()[0].lower() if line.split() else ""
        if name in BEHAVIOURAL:
            dropped.append(name)
            if name == "xring":
                kept.append("xoscillator vdd vss vc clk10 oscillator")
            continue
        kept.append(line)
    if sorted(dropped) != sorted(BEHAVIOURAL):
        raise RuntimeError(f"the top netlist holds {sorted(dropped)}, not {sorted(BEHAVIOURAL)}")
    return "\n".join(kept) + "\n"


def oscillator_model(params, band, vdd):
    """The ring and its dividers as one d_osc at clk10, on the fit's ring
    curve of the band that the manual entry holds, with the ring's input
    capacitance on vc. The model's curve is linear between its points, so
    the table of those points and the window's ends is the same curve."""
    from mekref.model import Loop

    model = Loop(params)
    points = sorted({0.0, vdd, *(float(v) for v in params.nominal.vc if 0 < v < vdd)})
    clock = [model.ring_hz(v, band) / RING_PER_CYCLE for v in points]
    return "\n".join([
        "* behavioural ring and dividers, written by mekref.loop from the fit of",
        f"* the ring bench at {params.corner}, {params.temp:g} C and {params.vdd:g} V, band {band}",
        ".subckt oscillator vdd vss vc clk10",
        "aosc vc clk10_d osc",
        ".model osc d_osc(cntl_array=[" + " ".join(f"{v:.6g}" for v in points)
        + "] freq_array=[" + " ".join(f"{f:.8g}" for f in clock) + "] duty_cycle=0.5 "
        f"init_phase={OSCILLATOR_PHASE_DEG:.6g} rise_delay=1p fall_delay=1p)",
        # the same edge and source resistance as the reference preset's clock
        "abridge [clk10_d] [clk10_drive] bridge",
        f".model bridge dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
        "t_rise=100p t_fall=100p)",
        "rclk clk10_drive clk10 50",
        f"cvc vc vss {params.hold_load:.6g}",
        ".ends",
        ""])


def logic_lines(vdd, code, band):
    """The logic in d_cosim and its bridges, read at one threshold so that
    no edge passes through unknown, each control handed from its reset level
    to its bridge at HANDOVER."""
    drives = [f"{name}_drive" for name in CONTROLS] + ["lock_drive"]
    digital = {name: f"{name}_d" for name in LOGIC_OUTPUTS}
    threshold = 0.5 * vdd
    levels = reset_levels(vdd, code, band)
    return [
        "asense [clk10 above below] [clk10_d above_d below_d] sense",
        "alogic [below_d above_d clk10_d] ["
        + " ".join(digital[name] for name in LOGIC_OUTPUTS) + "] logic",
        "adrive [" + " ".join(digital[name] for name in CONTROLS + ["lock"]) + "] ["
        + " ".join(drives) + "] drive",
        *(f"bhold_{name} {name}_hold 0 v = time < {HANDOVER:.4g} ? {levels[name]:.4g} : "
          f"v({name}_drive)" for name in CONTROLS),
        *(f"r{name} {name}_hold {name} 1k" for name in CONTROLS),
        "clock lock_drive 0 2f",
        f".model sense adc_bridge(in_low={threshold:.4g} in_high={threshold:.4g} "
        "rise_delay=1p fall_delay=1p)",
        # clock to output of a small flip-flop of the kit at typical
        '.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=300p',
        f".model drive dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={threshold:.4g} "
        "t_rise=100p t_fall=100p)",
    ]


def run_control(vdd, hold, tail, trtol=None):
    """The control block: the run ends hold after the logic asserts lock,
    or at the analysis's stop. XSPICE devices cut the truncation tolerance
    to 1 for the whole circuit; trtol, where given, sets it back."""
    threshold = 0.5 * vdd
    return [
        ".control",
        "set num_threads=1",
        *([f"set xtrtol={trtol:g}"] if trtol else []),
        f"stop when v(lock_drive) > {threshold:.4g}",
        "run",
        "let last = length(time) - 1",
        f"if v(lock_drive)[last] > {threshold:.4g}",
        f"  let finish = time[last] + {hold:.4g}",
        "  delete all",
        "  stop when time > finish",
        "  resume",
        "end",
        *tail,
        "quit",
        ".endc",
        ".end",
    ]


def settling_deck(models, vdd, code, band, stop, hold):
    """The settling run: every block of the IP but the ring, its dividers
    and the buffer on transistors, from the reference preset."""
    return "\n".join([
        "* mekref settling run: behavioural oscillator, the rest on transistors",
        *models,
        ".include oscillator.spice",
        ".include settling_top.spice",
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 en park parklow start narrow band0 band1 trim0 trim1 trim2 trim3 "
        "trim4 trim5 trim6 clk10 above below mekref_settling",
        "",
        *logic_lines(vdd, code, band),
        "",
        ".include settling.ic",
        # the comparator's follower replicas float while it runs, and at the
        # truncation tolerance below they stopped the tt run on a timestep
        # too small at their body node; rshunt gives every node a path of
        # 1 pA a volt, against the comparator's 0.4 nA offset
        ".options klu rshunt=1e12",
        # every node, for the lock run's preset of the reference path
        ".save all " + ICNV,
        f".tran {SETTLING_STEP:.4g} {stop:.4g} 0 {SETTLING_STEP:.4g}",
        # the truncation tolerance stays at the 1 that XSPICE sets: at 7 the
        # sample switch's charge sharing at ff moved vc by up to 2 mV in
        # some cycles, 0.2% of the frequency (design notes, two-run form)
        *run_control(vdd, hold, [
            "wrdata settling.dat " + " ".join(SETTLING_VECTORS),
            "set filetype=binary",
            "write settling.raw",
        ]),
    ])


def lock_deck(models, vdd, code, band, stop):
    """The lock run: the whole IP on transistors."""
    step = 1 / (TARGET * 50)
    return "\n".join([
        "* mekref lock run: every block on transistors",
        *models,
        f".include {ROOT / 'circuits' / 'mekref.spice'}",
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 en park parklow start narrow band0 band1 trim0 trim1 trim2 trim3 "
        "trim4 trim5 trim6 clk_out clk10 above below mekref",
        "cpin clk_out 0 200f",
        "",
        *logic_lines(vdd, code, band),
        "",
        # the presets hold every node of the reference path and the oscillator
        # at one phase of clk10, so the run starts running
        ".include lock.ic",
        # no device bypass: it drops part of the gate charge that the
        # starving devices return each ring cycle, and that charge piled up
        # on the held vc as a creep of 3 mV a converter period; rshunt as in
        # the settling run, whose floating replicas stopped the ff run too
        ".options klu rshunt=1e12",
        ".save " + " ".join(LOCK_VECTORS),
        # the step limit gives 50 points a ring cycle
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        # with the step limit, ngspice's default truncation tolerance for
        # the analog part nearly halves the time points against XSPICE's 1
        *run_control(vdd, stop, ["wrdata lock.dat " + " ".join(LOCK_VECTORS)], trtol=7),
    ])


def entry_time(wave, vdd, band, code):
    """Start of the settling: the run's own start, where the blocks' control
    inputs must already hold manual entry (en high, no start or park, the
    manual band and code), first from their reset sources and from HANDOVER
    from the logic, and keep it to the end."""
    time = wave["time"]

    def held(name, level):
        return np.all((wave[name] > vdd / 2) == level)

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


def measure_settling(wave, vdd, stop, band, code):
    """Figures of the settling run, from its clk10 periods: the output runs
    at RING_PER_CYCLE / 2 periods of clk_out to one of clk10."""
    time = wave["time"]
    lock_flag = int(wave["lock"][-1] > vdd / 2)
    if time[-1] < 0.999 * stop and not lock_flag:
        raise edges.MeasurementError(
            f"run ended at {time[-1]:.4g} s, before {stop:.4g} s and without lock")
    entry = entry_time(wave, vdd, band, code)
    marks = edges.crossings(time, wave["clk10"], vdd / 2)
    marks = marks[marks >= entry]
    if marks.size < HOLD_PERIODS + 3:
        raise edges.MeasurementError(
            f"{marks.size - 1} converter periods after the entry, too few for the hold window")
    per_period = OUTPUT_PER_CYCLE / np.diff(marks)
    hold = per_period[-HOLD_PERIODS:]
    final = hold.mean()
    outside = np.flatnonzero(np.abs(per_period / final - 1) > SETTLED)
    settle_index = outside[-1] + 1 if outside.size else 0
    # a non-overlap generator that stops switching leaves the supply taking
    # power back (design notes, two-run form): a run gone wrong
    supply_mw = -1e3 * vdd * edges.time_average(time, wave["i_vdd"], marks[-HOLD_PERIODS - 1],
                                                marks[-1])
    if not supply_mw > 0:
        raise edges.MeasurementError(f"the supply delivers {supply_mw:.4g} mW")
    figures = {
        "start_offset_pct": 100 * abs(per_period[0] / final - 1),
        "hold_error_pct": edges.deviation_pct(hold),
        "settle_us": 1e6 * (marks[settle_index] - marks[0]),
        "final_mhz": final / 1e6,
        "lock_flag": lock_flag,
        "trim_error_pct": 100 * abs(final / OUTPUT_TARGET - 1),
    }
    return figures, marks, per_period


def measure_lock(wave, vdd, stop, band, code, final_hz):
    """Figures of the lock run over its LOCK_CYCLES clk10 cycles: the
    dividers' count, the correction of the preset step against the settling
    run's final frequency, and the pin's period spread, duty and power."""
    time = wave["time"]
    if time[-1] < 0.999 * stop:
        raise edges.MeasurementError(f"run ended at {time[-1]:.4g} s, before {stop:.4g} s")
    level = vdd / 2
    entry = entry_time(wave, vdd, band, code)
    marks = edges.crossings(time, wave["clk10"], level)
    marks = marks[marks >= entry]
    if marks.size < LOCK_CYCLES + 1:
        raise edges.MeasurementError(
            f"{marks.size - 1} whole clk10 cycles in the lock run, not {LOCK_CYCLES}")
    marks = marks[:LOCK_CYCLES + 1]
    rising = edges.crossings(time, wave["clk_out"], level)
    falling = edges.crossings(time, wave["clk_out"], level, "fall")
    ring = edges.crossings(time, wave["ring_out"], level)
    if rising.size < 2 or ring.size < 2:
        raise edges.MeasurementError("the lock run's ring or pin does not run")
    out_counts = np.diff(np.searchsorted(rising, marks))
    ring_counts = np.diff(np.searchsorted(ring, marks))
    count_error = int(max(np.abs(ring_counts - RING_PER_CYCLE).max(),
                          np.abs(out_counts - OUTPUT_PER_CYCLE).max()))

    per_period = edges.grouped_frequencies(rising, marks)
    errors = per_period / final_hz - 1
    if errors[0] == 0:
        raise edges.MeasurementError("the lock run starts with no frequency error to correct")
    spread = 0.0
    for begin, end in zip(marks[:-1], marks[1:]):
        inside = edges.window(rising, begin, end)
        spread = max(spread, edges.deviation_pct(edges.periods(inside, least=4)))
    power_mw = -1e3 * vdd * edges.time_average(time, wave["i_vdd"], marks[0], marks[-1])
    # a supply that takes power back is a run gone wrong, not a low figure
    if not power_mw > 0:
        raise edges.MeasurementError(f"the supply delivers {power_mw:.4g} mW")
    figures = {
        "count_error": count_error,
        "correction_pct": 100 * (errors[0] - errors[-1]) / errors[0],
        "period_spread_pct": spread,
        "duty_pct": edges.duty_pct(edges.window(rising, marks[0], marks[-1]),
                                   edges.window(falling, marks[0], marks[-1]),
                                   least=LOCK_CYCLES),
        "power_mw": power_mw,
    }
    return figures, marks, per_period, ring_counts, out_counts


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


def fits(folder, models, corner, vdd, drift=True):
    """The corner's fit and the trim's fit, run side by side: (params, trim params).

    The corner's fit reads the converter's dynamics from the clock
    modulation, because both benches read the loop's dynamics from it. The
    drift runs can be left out where the bench never moves the model from
    the corner's own temperature and supply."""
    from concurrent.futures import ThreadPoolExecutor
    from mekref import model_bench

    with ThreadPoolExecutor(max_workers=2) as pool:
        own = pool.submit(model_bench.fit, folder / "fit", models, corner, vdd,
                          drift=drift, dynamics=True)
        trim = pool.submit(trim_fit, folder, models, corner)
        params, trimmed = own.result(), trim.result()
    return params, trimmed if trimmed is not None else params


def ngspice_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def logic_banner(folder, name, code, band):
    report = (folder / f"{name}.log").read_text()
    expected = f"mekref_cosim: manual entry from reset, code {code}, band {band}"
    if expected not in report:
        raise RuntimeError(f"{name}.log does not show '{expected}'")


def settling_run(folder, models, params, plan, code, vdd, stop_us):
    """The settling run from the reference preset, 13% off: its figures, and
    the reference path's nodes LEAD of a cycle before its last clk10 rising
    edge, where it is locked, for the lock run."""
    from mekref.model import Loop

    band, vc = plan["band"], plan["vc"]
    model = Loop(params)
    period = RING_PER_CYCLE / model.ring_hz(vc, band)
    before = ngspice_cpu()
    reference, running = reference_preset(folder, models, vdd, code, period, period / 2)
    preset_cpu = ngspice_cpu() - before
    (folder / "settling.ic").write_text(
        "\n".join(initial_lines({**reference, "clk10": 0.0}, vdd, vc, code, band)) + "\n")
    log(f"settling preset: {len(reference)} nodes of the reference path after {START_CYCLES} "
        f"start and {FREE_CYCLES} free cycles on an ideal clk10 of {1e9 * period:.2f} ns, "
        f"cc and vc at {vc:.4f} V, t = 0 at {LEAD:g} of a clk10 cycle before a rising edge "
        f"({preset_cpu:.0f} s of CPU)")

    (folder / "oscillator.spice").write_text(oscillator_model(params, band, vdd))
    (folder / "settling_top.spice").write_text(
        settling_top((ROOT / "circuits" / "mekref.spice").read_text()))
    hold = plan["length"] - plan["lock_time"] + 2 * period
    stop = stop_us * 1e-6 if stop_us else LEAD * period + plan["length"] + 8 * period
    before = ngspice_cpu()
    run_ngspice(settling_deck(models, vdd, code, band, stop, hold), folder, "settling")
    run_cpu = ngspice_cpu() - before
    logic_banner(folder, "settling", code, band)

    wave = edges.read_wrdata(folder / "settling.dat", SETTLING_SAVED)
    figures, marks, per_period = measure_settling(wave, vdd, stop, band, code)
    figures["converter_start_pct"], line = converter_start(
        wave["time"], wave["icnv"], marks, running)
    log(line)

    # model from the first measured period, in the same state
    states = controls_by_cycle(wave, vdd, marks)
    start_hz = 2 * per_period[0]
    model_s, model_start, model_final = model_settling(
        params, states, code, start_hz, per_period.size)
    figures["agreement_pct"] = agreement_pct(model_s, 1e-6 * figures["settle_us"])
    log(f"settling from {start_hz / 1e6:.1f} MHz: settling run {figures['settle_us']:.3f} us, "
        f"model {1e6 * model_s:.3f} us (model {model_start / 1e6:.1f} to "
        f"{model_final / 1e6:.1f} MHz)")

    names, values = read_raw(folder / "settling.raw")
    (folder / "settling.raw").unlink()
    moment = marks[-1] - LEAD * (marks[-1] - marks[-2])
    names = [name.replace("v(xdut.", "v(", 1) for name in names]
    nodes = snapshot(names, values, moment, REFERENCE_BLOCKS, REFERENCE_NETS, ())
    # cc runs ahead of vc within a cycle by what it has integrated since the
    # last sample, and the lock run starts with the same lead
    comparator = snapshot(names, values, moment, (), ("vc", "xcomparator.cc"), ())
    cc_offset = comparator["xdut.xcomparator.cc"] - comparator["xdut.vc"]
    locked = cycle_charges(wave["time"], wave["icnv"], marks[-2:])[0] / (marks[-1] - marks[-2])
    log(f"settling run: ended at {1e6 * wave['time'][-1]:.3f} us, {run_cpu:.0f} s of CPU; "
        f"{len(nodes)} nodes of the reference path kept at {1e6 * moment:.3f} us, cc "
        f"{1e3 * cc_offset:+.2f} mV from vc, the converter drawing {1e6 * locked:.4f} uA over "
        "the last cycle")
    plot(folder, marks, per_period, wave, marks[0],
         f"Mekref lock in band {band} from {figures['start_offset_pct']:.1f}% off, "
         f"settling run, {params.corner}")
    return {"figures": figures, "nodes": nodes, "cc_offset": cc_offset,
            "final_hz": 1e6 * figures["final_mhz"], "running": locked,
            "cpu": preset_cpu + run_cpu}


def lock_run(folder, models, params, settling, code, band, vdd, ring_node):
    """The lock run: the settling run's locked reference path with the
    transistor ring preset LOCK_STEP fast, for LOCK_CYCLES clk10 cycles."""
    from mekref.model import Loop

    model = Loop(params)
    final_hz = settling["final_hz"]
    target = 2 * final_hz * (1 + LOCK_STEP)
    vc = vc_for(model, band, target)
    cpu = 0.0
    # one correction by the model's slope where the transistor ring misses
    for attempt in range(2):
        before = ngspice_cpu()
        period, high, oscillator = oscillator_preset(
            folder, models, vdd, vc, band, ring_node, RING_PER_CYCLE / model.ring_hz(vc, band))
        used = ngspice_cpu() - before
        cpu += used
        ring_hz = RING_PER_CYCLE / period
        step = ring_hz / (2 * final_hz) - 1
        log(f"oscillator at vc {vc:.4f} V: ring {ring_hz / 1e6:.2f} MHz, clk10 high "
            f"{1e9 * high:.2f} of {1e9 * period:.2f} ns, {100 * step:+.2f}% from the settling "
            f"run's final frequency ({used:.0f} s of CPU)")
        if LEAST_STEP <= step <= MOST_STEP:
            break
        if attempt:
            raise RuntimeError("the transistor ring misses the lock run's step after a correction")
        delta = 1e-3 * vdd
        slope = (model.ring_hz(vc + delta, band) - model.ring_hz(vc - delta, band)) / (2 * delta)
        vc += (target - ring_hz) / slope
    if balance_margin(model, vc, band) <= 0:
        raise RuntimeError(f"the lock run's vc {vc:.4f} V lies outside the lock window")

    (folder / "lock.ic").write_text("\n".join(initial_lines(
        {**settling["nodes"], **oscillator}, vdd, vc, code, band, settling["cc_offset"])) + "\n")
    log(f"lock preset: {len(settling['nodes'])} nodes of the settling run's reference path, "
        f"{len(oscillator)} of the oscillator, vc at {vc:.4f} V and cc "
        f"{1e3 * settling['cc_offset']:+.2f} mV from it, as in the settling run")
    stop = LEAD * period + (LOCK_CYCLES + 0.3) * period
    before = ngspice_cpu()
    run_ngspice(lock_deck(models, vdd, code, band, stop), folder, "lock")
    used = ngspice_cpu() - before
    cpu += used
    logic_banner(folder, "lock", code, band)

    wave = edges.read_wrdata(folder / "lock.dat", LOCK_SAVED)
    figures, marks, per_period, ring_counts, out_counts = measure_lock(
        wave, vdd, stop, band, code, final_hz)
    first = cycle_charges(wave["time"], wave["icnv"], marks[:2])[0] / (marks[1] - marks[0])
    log(f"lock run: {figures['correction_pct']:.1f}% of the {100 * step:.2f}% step removed in "
        f"{LOCK_CYCLES} cycles; the model removes "
        f"{model_correction(params, code, band, step):.1f}% of the same step")
    log(f"lock run: ring cycles a clk10 cycle {', '.join(map(str, ring_counts))}; pin cycles "
        f"{', '.join(map(str, out_counts))}")
    log("lock run: pin frequency against the settling run's final, a clk10 cycle "
        + ", ".join(f"{100 * (f / final_hz - 1):+.3f}" for f in per_period) + " %")
    log(f"lock run: the converter draws {1e6 * first:.4f} uA over the first cycle against "
        f"{1e6 * settling['running']:.4f} uA over the settling run's last "
        f"({100 * (first / settling['running'] - 1):+.2f}%); {used:.0f} s of CPU, ended at "
        f"{1e6 * wave['time'][-1]:.3f} us")
    return figures, cpu


def model_correction(params, code, band, step, cycles=LOCK_CYCLES):
    """Share of a frequency step that the model removes in cycles clk10
    cycles, from its own balance with the converter running there and cc
    and vc moved to the step, as the lock run starts."""
    from mekref.model import Loop

    model = Loop(params)
    model.preset(model.balance_vc(code, band), band)
    balance = model.balance_hz(code, band)
    model.cc = model.vc = vc_for(model, band, balance * (1 + step))
    errors = [model.step(band=band, code=code).f_ring / balance - 1 for _ in range(cycles)]
    return 100 * (errors[0] - errors[-1]) / errors[0]


SETTLING_FIGURES = ("start_offset_pct", "hold_error_pct", "settle_us", "final_mhz", "lock_flag",
                    "trim_error_pct", "converter_start_pct", "agreement_pct")
LOCK_FIGURES = ("count_error", "correction_pct", "period_spread_pct", "duty_pct", "power_mw")


def transistor_loop(folder, models, params, trim_params, corner, vdd, stop_us, ring_node):
    from mekref import rtl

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
    band = plan["band"]
    build_logic(folder, code, band)
    log(f"logic: leaves reset in manual entry with en high, code {code}, band {band} "
        "(parameters of the d_cosim wrapper), no register writes")

    settling = settling_run(folder, models, params, plan, code, vdd, stop_us)
    locked, lock_cpu = lock_run(folder, models, params, settling, code, band, vdd, ring_node)
    figures = {**settling["figures"], **locked}
    log("figures of the settling run (behavioural ring and dividers fitted at this corner, "
        "the rest on transistors): " + ", ".join(SETTLING_FIGURES))
    log(f"figures of the lock run ({LOCK_CYCLES} clk10 cycles, every block on transistors): "
        + ", ".join(LOCK_FIGURES))
    figures["code"] = code
    figures["band"] = band
    figures["settling_cpu_s"] = settling["cpu"]
    figures["lock_cpu_s"] = lock_cpu
    figures["cpu_s"] = settling["cpu"] + lock_cpu
    log(f"transistor loop: {figures['cpu_s']:.0f} s of CPU, {settling['cpu']:.0f} s in the "
        f"settling run and its preset, {lock_cpu:.0f} s in the lock run and its oscillator runs")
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
        # the transistor loop reads the model at the corner's own condition alone
        params, trim = fits(folder, models, args.corner, vdd, drift=False)
        fit_cpu = ngspice_cpu() - before
        figures = transistor_loop(folder, models, params, trim, args.corner, vdd,
                                  args.stop_us, args.ring_node)
        figures["fit_cpu_s"] = fit_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
