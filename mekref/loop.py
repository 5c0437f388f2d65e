"""Closed-loop bench on transistors, with the logic in d_cosim.

Run by signoff as the command of benches model and loop, once per corner.
"""

import argparse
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
CYCLE = 100e-9
SETTLED = 0.002
HOLD_PERIODS = 10

# preset planned on the model, with room for its error
LEAST_OFFSET = 0.13
LEAST_PARK_OFFSET = 0.11
MOST_OFFSET = 0.30
LEAST_MARGIN = 0.02
DETOUR_LIMIT = 8
PLAN_CYCLES = 80
SETTLE_MARGIN = 1.2

# register map of the logic
CONTROL, CODE, BAND = 0, 1, 2
ENABLE, MANUAL = 0x01, 0x02
START_CYCLES = 20
START_BAND = 1
LOCK_SAMPLES = 32
# clk10 edges from the run's start to enable: the logic's reset release
# takes two and enable is written on the third
WRITE_CYCLES = 3
WRITE_LIMIT = 64
LOGIC_DELAY = 5e-9

# block inputs that the logic drives, and the d_cosim output vector,
# most significant bit first as the wrapper packs it
CONTROLS = ["en", "park", "parklow", "start", "narrow", "band0", "band1"] + [
    f"trim{bit}" for bit in range(7)]
LOGIC_OUTPUTS = (["cal_error", "lock"] + [f"trim{bit}" for bit in range(6, -1, -1)]
                 + ["band1", "band0", "narrow", "start", "parklow", "park", "en"])
SAVED = (["clk_out", "clk10", "i_vdd", "vc", "en", "park", "parklow", "start",
          "narrow", "band0", "band1"] + [f"trim{bit}" for bit in range(7)] + ["lock"])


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


def balance_margin(loop, vc, band):
    """Distance of a balance vc inside the window that the lock count
    takes, with the end bands' wide side."""
    narrow_low, narrow_high = loop.thresholds(narrow=True)
    wide_low, wide_high = loop.thresholds(narrow=False)
    low = wide_low if band == 0 else narrow_low
    high = wide_high if band == 3 else narrow_high
    return min(vc - low, high - vc)


def entry_run(params, code, band, detour, cycles, after=0, started=False):
    """Model of the bench's sequence: the start count from rest, that many
    cycles of manual entry in the detour band, then after cycles in band.

    Returns the entry frequency, whether every control voltage from the
    end of the count to the entry stayed inside the lock window of its
    band, and the samples after the entry. With started, the converter
    runs at its full current from the start.
    """
    from mekref.model import Loop

    loop = Loop(params)
    if started:
        loop.readiness = 1.0
    for _ in range(WRITE_CYCLES):
        loop.step(en=0, band=START_BAND, code=code)
    for _ in range(START_CYCLES):
        loop.step(en=1, park=1, start=1, band=START_BAND, code=code)
    inside = True
    for _ in range(cycles):
        sample = loop.step(en=1, band=detour, code=code)
        inside = inside and balance_margin(loop, sample.vc, detour) > 0
    inside = inside and balance_margin(loop, loop.vc, band) > 0
    entry_hz = loop.ring_hz(loop.vc, band)
    samples = [loop.step(en=1, band=band, code=code) for _ in range(after)]
    return entry_hz, inside, samples


def run_after_entry(cycles, settle):
    """Run time from manual entry to a settled hold window and lock.

    The lock count runs from manual entry, through the detour, so the
    hold window must clear the detour and the settling, with a margin on
    the model's settling time.
    """
    settled = (cycles + HOLD_PERIODS + 1) * CYCLE + SETTLE_MARGIN * settle
    return max(settled, LOCK_SAMPLES * CYCLE)


def plan_entry(params, code):
    """Manual band, detour band and detour length for the transistor run.

    The loop leaves the start count at the park level. Where that is too
    near the balance, a few cycles of manual entry in another band pull vc
    away first, so the preset is set by the loop itself and no source
    touches vc. The model is run twice, with the converter as fitted and
    with it fully started, because its start is the least certain part
    of the model over those cycles. A plan must give the same sign and
    enough offset in both, and keep vc inside the lock window, so that the
    lock count runs from manual entry. With no detour the offset rests on
    the ring curve and the balance alone, so a smaller margin is asked.
    Of those, the plan with the shortest run is taken, then the one with
    the balance deepest inside.
    """
    from mekref.model import Loop

    loop = Loop(params)
    plans = []
    for band in range(4):
        try:
            vc = loop.balance_vc(code, band)
        except ValueError:
            log(f"band {band}: no balance for code {code}")
            continue
        balance = loop.ring_hz(vc, band)
        margin = balance_margin(loop, vc, band)
        log(f"band {band}: balance {balance / 1e6:.1f} MHz at {vc:.3f} V, "
            f"{1e3 * margin:.0f} mV inside the lock window (model)")
        if margin < LEAST_MARGIN:
            continue
        for cycles in range(DETOUR_LIMIT + 1):
            for detour in [band] if cycles == 0 else [b for b in range(4) if b != band]:
                fitted_hz, fitted_inside, samples = entry_run(
                    params, code, band, detour, cycles, after=PLAN_CYCLES)
                started_hz, started_inside, _ = entry_run(
                    params, code, band, detour, cycles, started=True)
                offsets = (fitted_hz / balance - 1, started_hz / balance - 1)
                least = LEAST_OFFSET if cycles else LEAST_PARK_OFFSET
                if not (fitted_inside and started_inside
                        and offsets[0] * offsets[1] > 0
                        and least <= min(map(abs, offsets))
                        and max(map(abs, offsets)) <= MOST_OFFSET):
                    continue
                settle = settle_time([sample.f_ring for sample in samples],
                                     [sample.period for sample in samples])
                plans.append((run_after_entry(cycles, settle), -margin, cycles,
                              band, detour, offsets, settle))
    if not plans:
        raise RuntimeError(f"no band and detour give code {code} a preset "
                           f"{100 * LEAST_PARK_OFFSET:.0f}% to {100 * MOST_OFFSET:.0f}% off "
                           "inside the lock window")
    length, _, cycles, band, detour, offsets, settle = min(plans)
    log(f"preset: {cycles} cycles in band {detour}, then band {band} from "
        f"{100 * offsets[0]:+.1f}% ({100 * offsets[1]:+.1f}% with the converter started), "
        f"settling in {1e6 * settle:.2f} us, {1e6 * length:.2f} us from manual entry "
        "to the end (model)")
    return band, detour, cycles, length


def register_writes(code, band, detour, cycles):
    """Register port writes, one a clk10 cycle, None for an idle cycle.

    Manual entry lands on the edge that ends the start count, so start and
    park run their full count and the converter has started. Written any
    earlier, it would end the start. The band then follows after the
    detour's cycles.
    """
    writes = ([(CONTROL, ENABLE), (CODE, code), (BAND, detour if cycles else band)]
              + [None] * (START_CYCLES - 3)
              + [(CONTROL, ENABLE | MANUAL)])
    if cycles:
        writes += [None] * (cycles - 1) + [(BAND, band)]
    return writes


def write_hex(writes, path):
    if len(writes) > WRITE_LIMIT:
        raise ValueError(f"{len(writes)} register writes, the wrapper takes {WRITE_LIMIT}")
    lines = []
    for write in writes + [None] * (WRITE_LIMIT - len(writes)):
        if write is None:
            lines.append("000")
            continue
        address, data = write
        if not (0 <= address < 8 and 0 <= data < 256):
            raise ValueError(f"register write {write} is out of range")
        lines.append(f"{0x800 | address << 8 | data:03x}")
    Path(path).write_text("\n".join(lines) + "\n")


def build_logic(folder):
    from mekref import rtl

    target = folder / "logic.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(target), str(WRAPPER),
         *map(str, rtl.sources())],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "logic_build.log").write_text(result.stdout)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"Icarus could not build the logic, see {folder / 'logic_build.log'}")
    return target


def loop_deck(models, logic, vdd, stop, hold, ring_node):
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
        # the ring's operating point is balanced on a threshold, so one node
        # is pulled down to start it; the converter starts as the model's fit does
        f".ic v({ring_node})=0",
        kit.converter_power_up("xdut.xconverter", f"{vdd:.4g}"),
        # no device bypass: it drops part of the gate charge that the
        # starving devices return each ring cycle, and that charge piled up
        # on the held vc as a creep of 3 mV a converter period
        ".options klu",
        ".save v(clk_out) v(clk10) i(vdd) v(xdut.vc) "
        + " ".join(f"v({name})" for name in SAVED[4:-1]) + " v(lock_drive)",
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
        "wrdata loop.dat v(clk_out) v(clk10) i(vdd) v(xdut.vc) "
        + " ".join(f"v({name})" for name in SAVED[4:-1]) + " v(lock_drive)",
        "quit",
        ".endc",
        ".end",
    ])


def level_edges(time, value, vdd, edge):
    return edges.crossings(time, value, vdd / 2, edge)


def entry_time(wave, vdd, band, code):
    """Clk10 edge from which the loop settles in the manual band.

    Start and park must fall together, once, after one rise, at a clk10
    edge (the end of the start count). From there the code must be the
    manual entry's, and the band must change at most once more, at a
    clk10 edge, to the manual band, and keep it.
    """
    time = wave["time"]
    found = {}
    for name in ("start", "park"):
        rises = level_edges(time, wave[name], vdd, "rise")
        falls = level_edges(time, wave[name], vdd, "fall")
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise edges.MeasurementError(
                f"{name} rose {rises.size} and fell {falls.size} times, "
                "expected one start count")
        found[name] = (rises[0], falls[0])
    (start_rise, start_fall), (park_rise, park_fall) = found["start"], found["park"]
    if abs(start_fall - park_fall) > 1e-9 or abs(start_rise - park_rise) > 1e-9:
        raise edges.MeasurementError("start and park are not held together")
    marks = level_edges(time, wave["clk10"], vdd, "rise")

    def edge_before(moment, what):
        earlier = marks[marks <= moment]
        if earlier.size == 0 or moment - earlier[-1] > LOGIC_DELAY:
            raise edges.MeasurementError(f"{what} does not follow a clk10 edge")
        return earlier[-1]

    count_end = edge_before(start_fall, "the end of the start count")
    after = time > start_fall + LOGIC_DELAY
    for bit in range(7):
        level = wave[f"trim{bit}"][after] > vdd / 2
        if level.size == 0 or np.any(level != bool((code >> bit) & 1)):
            raise edges.MeasurementError(
                f"trim{bit} does not hold the manual code from the end of the start count")

    changes = np.concatenate([
        level_edges(time[after], wave[name][after], vdd, edge)
        for name in ("band0", "band1") for edge in ("rise", "fall")])
    entry = count_end
    if changes.size:
        if changes.max() - changes.min() > LOGIC_DELAY:
            raise edges.MeasurementError("the band changes more than once after the start count")
        entry = edge_before(changes.min(), "the band change")
    settled = time > entry + LOGIC_DELAY
    for bit, name in ((1, "band0"), (2, "band1")):
        level = wave[name][settled] > vdd / 2
        if level.size == 0 or np.any(level != bool(band & bit)):
            raise edges.MeasurementError(f"{name} does not hold the manual band to the end")
    return entry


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


def model_settling(params, cycles, entry, code, start_hz, count):
    """Settling time of the model over count cycles from the entry, with
    the logic's outputs replayed cycle by cycle from rest and the start
    frequency set to the transistors' own, so that both are measured alike.
    """
    from mekref.model import Loop

    if not 0 <= entry < len(cycles):
        raise edges.MeasurementError(f"entry cycle {entry} is outside the run")
    loop = Loop(params)
    for state in cycles[:entry]:
        loop.step(code=code, **state)
    loop.cc = loop.vc = vc_for(loop, cycles[entry]["band"], start_hz)

    frequencies, periods = [], []
    for index in range(entry, entry + count):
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
    already stands there and its own fit serves."""
    from mekref import model_bench

    lines = trim_models(folder, models)
    if lines is None:
        return None
    return model_bench.fit(folder / "fit_trim", lines, corner, TRIM_VDD, temp=TRIM_TEMP)


def fits(folder, models, corner, vdd):
    """The corner's fit and the trim's fit, run side by side: (params, trim params)."""
    from concurrent.futures import ThreadPoolExecutor
    from mekref import model_bench

    with ThreadPoolExecutor(max_workers=2) as pool:
        own = pool.submit(model_bench.fit, folder / "fit", models, corner, vdd)
        trim = pool.submit(trim_fit, folder, models, corner)
        params, trimmed = own.result(), trim.result()
    return params, trimmed if trimmed is not None else params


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

    band, detour, cycles, length = plan_entry(params, code)
    hold = length - LOCK_SAMPLES * CYCLE + 2 * CYCLE

    logic = build_logic(folder)
    write_hex(register_writes(code, band, detour, cycles), folder / "register_writes.hex")
    planned = (WRITE_CYCLES + 2 + START_CYCLES) * CYCLE + length
    stop = stop_us * 1e-6 if stop_us else planned + 5 * CYCLE
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(loop_deck(models, logic, vdd, stop, hold, ring_node), folder, "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    wave = edges.read_wrdata(folder / "loop.dat", SAVED)
    figures, marks, per_period = measure(wave, vdd, stop, band, code)
    entry = marks[0]

    # model from the same band, code and start frequency
    every = edges.crossings(wave["time"], wave["clk10"], vdd / 2)
    states = controls_by_cycle(wave, vdd, every)
    start_hz = 2 * per_period[0]
    model_s, model_start, model_final = model_settling(
        params, states, int(np.searchsorted(every, entry)), code, start_hz,
        per_period.size)
    transistor_s = 1e-6 * figures["settle_us"]
    figures["agreement_pct"] = agreement_pct(model_s, transistor_s)
    log(f"settling from {start_hz / 1e6:.1f} MHz: transistors {1e6 * transistor_s:.3f} us, "
        f"model {1e6 * model_s:.3f} us (model {model_start / 1e6:.1f} to "
        f"{model_final / 1e6:.1f} MHz)")

    figures["code"] = code
    figures["band"] = band
    figures["cpu_s"] = (after.ru_utime + after.ru_stime
                        - before.ru_utime - before.ru_stime)
    log(f"transistor loop: {figures['cpu_s']:.0f} s of CPU, "
        f"ended at {1e6 * wave['time'][-1]:.3f} us, entry at {1e6 * entry:.3f} us")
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
                             "(default: the model's plan and half a microsecond)")
    parser.add_argument("--ring-node", default="xdut.xring.n1")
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
        params, trim = fits(folder, models, args.corner, vdd)
        figures = transistor_loop(folder, models, params, trim, args.corner, vdd,
                                  args.stop_us, args.ring_node)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
