"""Reference path bench: bias, converter and comparator at the converter rate.

Run by signoff as the command of bench refpath, once per corner, or with
--primary as the project's own check on the kit's primary model set.
"""

import argparse
import ctypes
import ctypes.util
import fnmatch
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from mekref import edges, kit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "converter", "comparator", "nonoverlap", "ring", "div2"]
# the drawn cells, as `signoff extract signoff/converter.toml` writes them
EXTRACTED = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("converter", "nonoverlap")}

TARGET = 10e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TEMPS = [-40.0, -5.0, 27.0, 70.0, 125.0]
SUPPLIES = [1.71, 1.80, 1.89]
BITS = 7

EN_AT = 20e-9
EDGE = 100e-12
CLOCK_DELAY = 5e-9
STEP = 0.5e-9
PAIR_VOLTS = 0.5

# start is held for START_CYCLES of clk10 with the ring parked in its start
# band at mid-window, so its length comes from the corner's own ring
START_CYCLES = 20
RING_PER_CYCLE = 32
START_BAND = 1
PARK_FRACTION = 0.5
RING_STEP = 25e-12
# the ring starts from its operating point and takes a few periods to swing
RING_LEAD = 30e-9
RING_SPAN = 40e-9
RING_LEAST = 8

# a reading counts once two windows of WINDOW periods agree within TOLERANCE.
# the converter's current kicks for one period about every 0.8 us after a
# start or a supply step, and a window of 8 periods holds the kick and its
# recovery, which nearly cancel. at times it also dithers by about 0.4% from
# one period to the next for 10 us or more, which windows of 32 periods average
WINDOW = 8
TOLERANCE = 1e-4
MOST_WINDOWS = 40
CODE_SETTLE = 0.4e-6
LONGEST = 200e-6
MEMORY = 4 << 30
SAVED = ["i(vmeter)", "i(vicnv)", "i(viref)", "i(vpair)", "v(xbias.src)", "v(xbias.sel)"]
# beyond this the first-order estimate leans on the mirror ratio, so run again there
REFINE_BEYOND = 0.01
LIMITS = ROOT / "signoff" / "mekref.limits.toml"
CONFIG = ROOT / "signoff" / "mekref.toml"
PENDING = ROOT / "signoff" / "pending"

ERROR_PATTERNS = ("error", "simulation interrupted", "simulation aborted",
                  "timestep too small", "singular matrix", "could not find",
                  "fatal", "no such vector")


class SimulationError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# measurements

def charge_at(time, value, moments):
    """Integral of a piecewise-linear waveform from its first sample to each moment."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise edges.MeasurementError("time and value must be vectors of one length, in time order")
    if not np.all(np.isfinite(value)):
        raise edges.MeasurementError("waveform holds a value that is not a number")
    moments = np.asarray(moments, dtype=float)
    if np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise edges.MeasurementError("a moment lies outside the waveform")
    steps = np.diff(time)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * steps)])
    index = np.clip(np.searchsorted(time, moments, side="right") - 1, 0, time.size - 2)
    into = moments - time[index]
    width = np.where(steps[index] > 0, steps[index], 1.0)
    level = value[index] + (value[index + 1] - value[index]) * into / width
    return cumulative[index] + 0.5 * (value[index] + level) * into


def period_means(time, value, start, period, count):
    """Mean of value over count whole periods from start."""
    if period <= 0 or count < 1:
        raise edges.MeasurementError("needs a positive period and at least one window")
    time = np.asarray(time, dtype=float)
    bounds = start + period * np.arange(count + 1)
    if time.size < 2 or bounds[-1] > time[-1] * (1 + 1e-12):
        raise edges.MeasurementError("the periods asked for lie outside the waveform")
    bounds[-1] = min(bounds[-1], time[-1])
    return np.diff(charge_at(time, value, bounds)) / period


def start_length(time, ring_out, level, begin, cycles=START_CYCLES, least=RING_LEAST):
    """Length of cycles clk10 periods from the ring's rising edges after begin."""
    rising = edges.window(edges.crossings(time, ring_out, level), start=begin)
    if cycles < 1:
        raise edges.MeasurementError("needs at least one clk10 cycle")
    return cycles * RING_PER_CYCLE / edges.frequency(rising, least=least)


def balance(frequency, error_current, converter_current):
    """Balance frequency from one run, first order in the error current.

    The comparator's output is Iref - Icnv and Icnv is proportional to the
    clock, so the output vanishes at f (1 + Iout / Icnv) as long as the
    two mirrors into Cc match.
    """
    error_current = np.asarray(error_current, dtype=float)
    converter_current = np.asarray(converter_current, dtype=float)
    if frequency <= 0 or np.any(converter_current <= 0) or not np.all(np.isfinite(error_current)):
        raise edges.MeasurementError("converter current must be positive and readings finite")
    return frequency * (1 + error_current / converter_current)


def balance_from_two(first, second):
    """Balance from two runs (frequency, Iout / Icnv), taking Iout / Icnv linear in 1 / f."""
    (f1, e1), (f2, e2) = first, second
    if min(f1, f2) <= 0 or abs(f1 - f2) < 1e-9 * f1:
        raise edges.MeasurementError("two runs at distinct positive frequencies are needed")
    slope = (e1 - e2) / (1 / f1 - 1 / f2)
    offset = slope / f1 - e1
    if slope <= 0 or offset <= 0:
        raise edges.MeasurementError("the error current does not fall with frequency")
    return slope / offset


def settled_value(estimates, window=WINDOW, tolerance=TOLERANCE, spans=(1, 2, 4)):
    """Mean of the last span windows once it agrees with the span before, else None.

    Longer spans let a reading through a dither of the converter current whose
    mean is steady while shorter windows still differ.
    """
    estimates = np.asarray(estimates, dtype=float)
    if not np.all(np.isfinite(estimates)) or np.any(estimates <= 0):
        raise edges.MeasurementError("estimates must be positive and finite")
    for span in spans:
        length = span * window
        if estimates.size < 2 * length:
            break
        last = estimates[-length:].mean()
        before = estimates[-2 * length:-length].mean()
        if abs(last / before - 1) <= tolerance:
            return last
    return None


def trim_search(balance_of, target=TARGET, bits=BITS):
    """Binary search MSB first, then the final code against its upper neighbour.

    balance_of(code) gives the balance frequency at a code, which rises with
    the code. A trial whose balance lies above the target clears its bit.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if balance_of(trial) <= target:
            code = trial
    if code == (1 << bits) - 1:
        return code
    lower = abs(balance_of(code) / target - 1)
    upper = abs(balance_of(code + 1) / target - 1)
    return code + 1 if upper < lower else code


def pair_figures(temps, resistances):
    """Peak-to-peak span of the resistor pair over temperature, and its end-to-end TC."""
    temps = np.asarray(temps, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if temps.size != resistances.size or temps.size < 2:
        raise edges.MeasurementError("one resistance for each of two or more temperatures")
    order = np.argsort(temps)
    temps, resistances = temps[order], resistances[order]
    if temps[-1] - temps[0] <= 0:
        raise edges.MeasurementError("the temperatures must differ")
    span = edges.span_pct(resistances)
    tc = 1e6 * (resistances[-1] - resistances[0]) / (resistances.mean() * (temps[-1] - temps[0]))
    return span, tc


def read_figures(text):
    """name = value lines of a bench's output as a dict; any other line is ignored."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise edges.MeasurementError(f"unreadable figure line {line!r}") from error
        if not np.isfinite(value):
            raise edges.MeasurementError(f"figure {match.group(1)} is not a number")
        figures[match.group(1)] = value
    return figures


# the resistor pair inside the bias

def subckt_lines(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == name
            continue
        if lowered.startswith(".ends"):
            if inside:
                return lines
            continue
        if inside and line and not line.startswith("*"):
            lines.append(line)
    raise SimulationError(f"no subcircuit {name} in the netlist")


def pair_chain(text):
    """The resistor instances from the bias's forced node src to vss, in order.

    Each is (name, top, bottom, body nodes, model and parameters).
    """
    resistors = []
    for line in subckt_lines(text, "bias"):
        tokens = line.split()
        models = [index for index, token in enumerate(tokens) if "__res_" in token]
        if tokens[0][0].lower() != "x" or len(models) != 1 or models[0] < 3:
            continue
        resistors.append((tokens[0], tokens[1:3], tokens[3:models[0]], tokens[models[0]:]))
    chain, node, used = [], "src", set()
    for _ in range(len(resistors) + 1):
        if node == "vss":
            break
        touching = [r for r in resistors if node in r[1] and r[0] not in used]
        if len(touching) != 1:
            raise SimulationError(f"the pair branches or ends at node {node}")
        name, ends, body, model = touching[0]
        used.add(name)
        bottom = ends[1] if ends[0] == node else ends[0]
        chain.append((name, node, bottom, body, model))
        node = bottom
    if node != "vss" or not chain:
        raise SimulationError("no resistor path from src to vss in the bias")
    return chain


def pair_copy(text):
    def rename(node):
        return {"src": "pair_top", "vss": "0"}.get(node, f"pair_{node}")
    lines = [f"vpair pair_top 0 {PAIR_VOLTS}"]
    for name, top, bottom, body, model in pair_chain(text):
        nodes = [rename(node) for node in [top, bottom, *body]]
        lines.append(" ".join([f"{name}_pair", *nodes, *model]))
    return lines


# ngspice shared library

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int),
                ("flags", ctypes.c_short), ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                        ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One ngspice session, so the kit's models are read once for every run."""

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"cannot load the ngspice shared library: {error}") from error
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lines = []
        self.exited = False
        self.log = open(log_path, "w")
        self.callbacks = (PRINT(self._print), STATUS(lambda *_: 0), EXIT(self._exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        first = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        output = self.lines[first:]
        # a breakpoint that was met ends the run with the same words as a failure
        paused = any("condition met" in line for line in output)
        problems = [line for line in output
                    if line.startswith("stderr") and any(p in line.lower() for p in ERROR_PATTERNS)
                    and not (paused and "simulation interrupted" in line)]
        if status != 0 or self.exited or problems:
            raise SimulationError(f"ngspice failed on '{text}': " + "; ".join(problems or [str(status)]))
        return self.lines[first:]

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real or pointer.contents.length < 1:
            raise SimulationError(f"ngspice holds no vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.real, (info.length,)).copy()

    def close(self):
        self.log.close()


# bench

def source_levels(vdd, start, frequency=None):
    """Alter commands that put every level source at vdd, start high for start
    seconds after en, and the clock at frequency."""
    on = EN_AT + EDGE
    off = EN_AT + start
    commands = [
        f"alter vsupply dc={vdd}",
        f"alter @ven[pwl] = [ 0 0 {EN_AT:g} 0 {on:g} {vdd} ]",
        f"alter @vstart[pwl] = [ 0 0 {EN_AT:g} 0 {on:g} {vdd} {off:g} {vdd} {off + EDGE:g} 0 ]",
        f"alter vhold dc={vdd}",
        f"alter vforce dc={0.5 * vdd}",
    ]
    if frequency is not None:
        period = 1 / frequency
        commands.append(f"alter @vclock[pulse] = [ 0 {vdd} {CLOCK_DELAY:g} {EDGE:g} {EDGE:g} "
                        f"{period / 2 - EDGE:.9g} {period:.9g} ]")
    return commands


def code_levels(vdd, code):
    return [f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(BITS)]


def deck(models, pair, start):
    trims = []
    for bit in range(BITS):
        trims += [f"vtrim{bit} trim{bit}_drive 0 0", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    return "\n".join([
        "* reference path at the converter rate",
        *models,
        "vsupply vdd 0 1.8",
        f"ven en_drive 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + EDGE:g} 1.8)",
        "ren en_drive en 1k",
        f"vstart start_drive 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + EDGE:g} 1.8 "
        f"{EN_AT + start:g} 1.8 {EN_AT + start + EDGE:g} 0)",
        "rstart start_drive start 1k",
        "vpark park_drive 0 0",
        "rpark park_drive park 1k",
        "vparklow parklow_drive 0 0",
        "rparklow parklow_drive parklow 1k",
        *trims,
        f"vclock clock_drive 0 pulse(0 1.8 {CLOCK_DELAY:g} {EDGE:g} {EDGE:g} 49.9n 100n)",
        "rclock clock_drive clk 1k",
        "",
        "xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref_out bias",
        "viref iref_out iref 0",
        "xnonoverlap vdd 0 clk ph1 ph1b ph2 ph2b sample nonoverlap",
        "xconverter vdd 0 vr ph1 ph1b ph2 ph2b start icnv_out converter",
        "vicnv icnv_out icnv 0",
        "",
        "* hold switch closed and vc forced mid-window, so vmeter reads Iref - Icnv",
        "vhold hold_drive 0 1.8",
        "rhold hold_drive hold 1k",
        "xcomparator vdd 0 en park parklow hold iref icnv vc comparator",
        "vforce force 0 0.9",
        "vmeter vc force 0",
        "",
        "* wires as in the top netlist",
        "cw_vr vr 0 5f",
        "cw_iref iref 0 8f",
        "cw_icnv icnv 0 8f",
        "cw_ph1 ph1 0 4f",
        "cw_ph1b ph1b 0 4f",
        "cw_ph2 ph2 0 4f",
        "cw_ph2b ph2b 0 4f",
        "cw_sample sample 0 8f $ wire and the comparator's sample gates",
        "",
        "* copy of the bias's resistor pair at its own operating voltage",
        *pair,
        "",
        # res_xhigh_po's voltage law has a false solution at hundreds of volts
        ".nodeset v(xbias.src)=0.5 v(xbias.gate)=1.1",
        # the supply of each run sets vdd with alterparam
        kit.converter_power_up("xconverter", "{vdd}"),
        ".options method=trap bypass=0",
        ".end",
    ]) + "\n"


def ring_deck(models, vdd):
    return "\n".join([
        "* ring parked in its start band at mid-window, into div2",
        *models,
        f"vsupply vdd 0 {vdd:g}",
        f"vvc vc 0 {PARK_FRACTION * vdd:.6g}",
        f"vband0 band0 0 {vdd if START_BAND & 1 else 0:g}",
        f"vband1 band1 0 {vdd if START_BAND >> 1 else 0:g}",
        "xring vdd 0 vc band0 band1 ring_out ring",
        "xdiv2 vdd 0 ring_out clk160 clk160b div2",
        "",
        "* wires as in the top netlist",
        "cw_ring_out ring_out 0 3f",
        "cw_clk160 clk160 0 5f",
        "cw_clk160b clk160b 0 3f",
        ".options method=trap",
        ".end",
    ]) + "\n"


class Bench:
    """One session. A run starts at power-up at one temperature; codes and
    supplies then step within it, each reading taken once settled.

    The session first runs the ring parked in its start band at the
    corner's temp and vdd, and holds start for 20 clk10 cycles of it.
    """

    def __init__(self, folder, models, netlist_text, temp, vdd):
        self.folder = folder
        self.session = Ngspice(folder / "ngspice.log")
        # the shared library skips the start-up file that signoff points the program at
        folder_init = os.environ.get("SPICE_USERINIT_DIR")
        init = Path(folder_init) / ".spiceinit" if folder_init else None
        if init and init.is_file():
            for line in init.read_text().splitlines():
                if line.strip() and not line.lstrip().startswith("*"):
                    self.session.command(line.strip())
        self.session.command("set num_threads=1")
        self.start, self.ring_hz = self._start_length(models, temp, vdd)
        log(f"start held {1e6 * self.start:.4f} us: {START_CYCLES} clk10 cycles of the ring "
            f"in band {START_BAND} at {PARK_FRACTION:g} vdd, {self.ring_hz / 1e6:.2f} MHz "
            f"at {temp:g} C and {vdd:g} V")
        path = folder / "refpath.sp"
        path.write_text(deck(models, pair_copy(netlist_text), self.start))
        self.session.command(f"source {path}")
        self.points = []

    def _start_length(self, models, temp, vdd):
        path = self.folder / "ring.sp"
        path.write_text(ring_deck(models, vdd))
        self.session.command(f"source {path}")
        self.session.command(f"option temp={temp:g}")
        self.session.command("save time v(ring_out)")
        stop = RING_LEAD + RING_SPAN
        self.session.command(f"tran {RING_STEP:g} {stop:g} 0 {RING_STEP:g}")
        time = self.session.vector("time")
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"the ring run ended at {time[-1]:.4g} s, before {stop:.4g} s")
        length = start_length(time, self.session.vector("v(ring_out)"), vdd / 2, RING_LEAD)
        self.session.command("destroy all")
        self.session.command("remcirc")
        return length, START_CYCLES * RING_PER_CYCLE / length

    def _advance(self, stop, first=False):
        # delete also drops the save list, which a new run must then get again,
        # else every node is kept and a long run outgrows the memory
        self.session.command("delete all")
        self.session.command(f"stop when time > {stop:.12g}")
        if first:
            self.session.command("save " + " ".join(SAVED))
            self.session.command(f"tran {STEP:g} {LONGEST:g} 0 {STEP:g}")
        else:
            self.session.command("resume")
        time = self.session.vector("time")
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"the run ended at {time[-1]:.4g} s, before {stop:.4g} s")
        return time

    def _reading(self, since):
        """Settled balance estimate from the periods after since."""
        period = 1 / self.frequency
        begin = CLOCK_DELAY + np.ceil((since - CLOCK_DELAY) / period) * period
        windows = 2
        time = self._advance(begin + 2 * WINDOW * period)
        for _ in range(MOST_WINDOWS):
            count = int(np.floor((time[-1] - begin) / period + 1e-6))
            error = period_means(time, self.session.vector("i(vmeter)"), begin, period, count)
            converter = period_means(time, self.session.vector("i(vicnv)"), begin, period, count)

            estimates = balance(self.frequency, error, converter)
            value = settled_value(estimates)
            if value is not None:
                self._check_bias()
                reference = period_means(time, self.session.vector("i(viref)"),
                                         begin + (count - WINDOW) * period, period, WINDOW)
                self.since = begin + count * period
                return {
                    "balance": value,
                    "frequency": self.frequency,
                    "error_ratio": value / self.frequency - 1,
                    "iref_ua": 1e6 * reference.mean(),
                    "icnv_ua": 1e6 * converter[-WINDOW:].mean(),
                    "settled_us": 1e6 * (self.since - since),
                    "trace_mhz": np.round(estimates / 1e6, 5).tolist(),
                    "pair_ohm": self._pair_ohm(),
                }
            windows += 1
            time = self._advance(begin + windows * WINDOW * period)
        raise SimulationError(f"no settled reading within {MOST_WINDOWS} windows after {since:.3g} s")

    def _pair_ohm(self):
        return -PAIR_VOLTS / self.session.vector("i(vpair)")[-1]

    def _check_bias(self):
        source = self.session.vector("v(xbias.src)")[-1]
        tap = self.session.vector("v(xbias.sel)")[-1]
        if abs(source - tap) > 5e-3:
            raise SimulationError(f"bias out of regulation: src {source:.4f} V, tap {tap:.4f} V")
        if self.session.vector("i(viref)")[-1] <= 0 or self.session.vector("i(vpair)")[-1] >= 0:
            raise SimulationError("reference or pair current has the wrong sign")

    def power_up(self, temp, vdd, code, guess):
        """A new run from power-up. guess(pair_ohm) gives the clock from the pair's resistance."""
        self.session.command("destroy all")
        # the power-up state follows the supply of the run
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command("reset")
        self.session.command(f"option temp={temp}")
        for command in source_levels(vdd, self.start, TARGET) + code_levels(vdd, code):
            self.session.command(command)
        self.temp, self.vdd, self.code = temp, vdd, code
        # the clock's first edge comes at CLOCK_DELAY, so its period can still be set here
        self._advance(0.2 * CLOCK_DELAY, first=True)
        self.frequency = guess(self._pair_ohm())
        self.session.command(source_levels(vdd, self.start, self.frequency)[-1])
        self.since = EN_AT + self.start + EDGE

    def set_code(self, code):
        if code == self.code:
            return
        for command in code_levels(self.vdd, code):
            self.session.command(command)
        self.code = code
        # the bias takes about 0.3 us to follow a code step, so no window starts before
        self.since = self.session.vector("time")[-1] + CODE_SETTLE

    def set_supply(self, vdd):
        for command in source_levels(vdd, self.start, self.frequency) + code_levels(vdd, self.code):
            self.session.command(command)
        self.vdd = vdd
        # a code step just before keeps its own wait
        self.since = max(self.since, self.session.vector("time")[-1])

    def read(self):
        reading = self._reading(self.since)
        reading.update(temp=self.temp, vdd=self.vdd, code=self.code)
        self.points.append(reading)
        log(f"{self.temp:6.1f} C {self.vdd:.2f} V code {self.code:3d}: "
            f"balance {reading['balance'] / 1e6:.5f} MHz at {self.frequency / 1e6:.4f} MHz, "
            f"Iref {reading['iref_ua']:.4f} uA, settled in {reading['settled_us']:.2f} us")
        return reading


def trim(bench):
    """The logic's search at the bench's present conditions; the code and its reading.

    The bench is left at that code, and its next reading waits for the bias.
    """
    trials = {}

    def balance_of(code):
        if code not in trials:
            bench.set_code(code)
            trials[code] = bench.read()
        return trials[code]["balance"]

    code = trim_search(balance_of)
    bench.set_code(code)
    return code, trials[code]


def sweep_run(bench, temp, supplies, code, guess):
    """Readings at one temperature, from power-up, for each supply in turn.

    When the first reading lies more than REFINE_BEYOND from the clock, the
    run is made again at that estimate and the two readings give the balance.
    """
    bench.power_up(temp, supplies[0], code, guess)
    first = bench.read()
    if abs(first["error_ratio"]) > REFINE_BEYOND:
        bench.power_up(temp, supplies[0], code, lambda _: first["balance"])
        second = bench.read()
        second["balance"] = balance_from_two((first["frequency"], first["error_ratio"]),
                                             (second["frequency"], second["error_ratio"]))
        first = second
    readings = {supplies[0]: first}
    for vdd in supplies[1:]:
        bench.set_supply(vdd)
        readings[vdd] = bench.read()
    return readings


def run_corner(folder, models, netlist_text, corner_temp, corner_vdd):
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder, models, netlist_text, corner_temp, corner_vdd)
    others = [vdd for vdd in SUPPLIES if vdd != corner_vdd]
    try:
        # trim at 27 C and 1.8 V with the logic's search, then the supplies of that run
        bench.power_up(TRIM_TEMP, TRIM_VDD, 64, lambda _: TARGET)
        code, trimmed = trim(bench)
        settle_us = bench.points[0]["settled_us"] + 1e6 * (bench.start + EDGE)
        readings = {(TRIM_TEMP, TRIM_VDD): trimmed}
        supplies = [corner_vdd] + (others if corner_temp == TRIM_TEMP else [])
        for vdd in supplies:
            if (TRIM_TEMP, vdd) not in readings:
                bench.set_supply(vdd)
                readings[(TRIM_TEMP, vdd)] = bench.read()

        # other temperatures outwards from 27 C, each clock guessed from the pair
        # and the nearest temperature already read
        order = sorted((t for t in TEMPS if t != TRIM_TEMP),
                       key=lambda t: (t < TRIM_TEMP, abs(t - TRIM_TEMP)))
        for temp in order:
            nearest = min((t for t, v in readings if v == corner_vdd), key=lambda t: abs(t - temp))
            known = readings[(nearest, corner_vdd)]

            def guess(pair_ohm, known=known):
                return known["balance"] * known["pair_ohm"] / pair_ohm

            supplies = [corner_vdd] + (others if temp == corner_temp else [])
            for vdd, reading in sweep_run(bench, temp, supplies, code, guess).items():
                readings[(temp, vdd)] = reading
    finally:
        bench.session.close()

    temps = {t: readings[(t, corner_vdd)] for t in TEMPS}
    supplies = {v: readings[(corner_temp, v)] for v in SUPPLIES}
    pair_span, pair_tc = pair_figures(list(temps), [temps[t]["pair_ohm"] for t in temps])
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures = {
        "trim_code": code,
        "trim_balance_mhz": readings[(TRIM_TEMP, TRIM_VDD)]["balance"] / 1e6,
        "temp_span_pct": edges.span_pct([temps[t]["balance"] for t in temps]),
        "supply_shift_pct": edges.span_pct([supplies[v]["balance"] for v in supplies]),
        "pair_span_pct": pair_span,
        "pair_tc_ppm": pair_tc,
        "start_us": 1e6 * bench.start,
        "settle_us": settle_us,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    (folder / "points.json").write_text(json.dumps(bench.points, indent=1))
    return figures


# own check on the primary model set

def corners_of(path):
    data = tomllib.loads(Path(path).read_text())
    corners = {entry["name"]: (float(entry["temp"]), float(entry["vdd"])) for entry in data.get("corner", [])}
    if not corners:
        raise SimulationError(f"{path} lists no corners")
    return corners


def refpath_rows(paths):
    """Binding rows on refpath figures: (row, figure, min, max)."""
    rows = []
    for path in paths:
        for entry in tomllib.loads(Path(path).read_text()).get("spec", []):
            figure = entry.get("figure", "")
            if figure.startswith("refpath.") and not entry.get("stretch", False):
                rows.append((entry["name"], figure.split(".", 1)[1], entry.get("min"), entry.get("max")))
    return rows


def excused(row, pending_text, config="mekref"):
    """True when a pending row covers the row for a reason of the design.

    A reason that starts with 'tool:' says signoff cannot judge the row, and
    this check is what stands in, so such a row excuses nothing here.
    """
    for line in pending_text.splitlines():
        parts = line.split(None, 1)
        if len(parts) < 2 or parts[0].startswith("#"):
            continue
        key, reason = parts
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key) and not reason.startswith("tool:"):
            return True
    return False


def judge(results, rows, pending_text):
    """Misses as (corner, row, value, bound) and the ones not excused."""
    misses = []
    for corner, figures in results.items():
        for row, figure, low, high in rows:
            if figure not in figures:
                raise SimulationError(f"corner {corner} printed no {figure}")
            value = figures[figure]
            if (low is not None and value < low) or (high is not None and value > high):
                misses.append((corner, row, value, low if low is not None and value < low else high))
    return misses, [m for m in misses if not excused(m[1], pending_text)]


def own_check(folder, corners, bias=None):
    folder.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for name in corners:
        out = open(folder / f"{name}.out", "w")
        extra = ["--bias", str(bias)] if bias else []
        jobs[name] = (subprocess.Popen(
            [sys.executable, "-m", "mekref.refpath", "--primary-corner", name,
             "--dir", str(folder / name), *extra],
            cwd=ROOT, stdout=out, stderr=subprocess.STDOUT), out)
    results, failed = {}, []
    for name, (job, out) in jobs.items():
        job.wait()
        out.close()
        text = (folder / f"{name}.out").read_text()
        if job.returncode != 0:
            failed.append(name)
            log(f"corner {name} failed:\n" + "\n".join(text.splitlines()[-15:]))
            continue
        results[name] = read_figures(text)
    if failed:
        raise SimulationError(f"the refpath run failed at {', '.join(failed)}")
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--primary", action="store_true",
                        help="own check: every corner on the kit's primary model set")
    parser.add_argument("--primary-corner", help="one corner on the primary model set")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--bias",
                        help="bias netlist in place of circuits/bias.spice, on the primary set only")
    args = parser.parse_args()
    if not args.dir:
        parser.error("needs a run folder (signoff sets it)")
    folder = Path(args.dir).resolve()
    # held to MEMORY, so a run that keeps every node fails on its own and
    # leaves the machine alone
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY, MEMORY))

    if args.primary:
        corners = corners_of(LIMITS)
        results = own_check(folder, corners, args.bias)
        rows = refpath_rows([LIMITS, CONFIG])
        misses, failing = judge(results, rows, PENDING.read_text())
        print("refpath on the primary model set (converter and non-overlap generator extracted, "
              "bias and comparator schematic)")
        for name, figures in results.items():
            print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
        for corner, row, value, bound in misses:
            state = "fails" if (corner, row, value, bound) in failing else "pending"
            print(f"{row} at {corner}: {value:.4g} against {bound:g}, {state}")
        sys.exit(1 if failing else 0)

    if args.primary_corner:
        corners = corners_of(LIMITS)
        if args.primary_corner not in corners:
            parser.error(f"no corner {args.primary_corner} in {LIMITS}")
        temp, vdd = corners[args.primary_corner]
        models = kit.primary_lines(args.primary_corner, temp, vdd)
        bias = Path(args.bias) if args.bias else ROOT / "circuits" / "bias.spice"
        paths = [bias] + [EXTRACTED.get(cell, ROOT / "circuits" / f"{cell}.spice") for cell in CELLS[1:]]
        missing = [str(path) for path in paths if not path.exists()]
        if missing:
            raise SimulationError(f"no netlist {', '.join(missing)}; make extracted writes the drawn ones from their GDS")
        models += [f".include {path}" for path in paths]
        netlist_text = bias.read_text()
    else:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            parser.error("outside signoff use --primary or --primary-corner")
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        models = [f".include {header}", f".include {netlist}"]
        netlist_text = Path(netlist).read_text()

    figures = run_corner(folder, models, netlist_text, temp, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
