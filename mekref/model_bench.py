"""Fit of the sampled loop model to short block runs at one corner, and the
model's figures.

Run by signoff as bench model through mekref.loop. The logic bench runs
`python3 -m mekref.model_bench` for each of its fits, in its own run folder.
"""

import argparse
import cmath
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mekref import edges, kit, loop
from mekref.model import BANDS, Loop, Params, RING_PER_CYCLE

ROOT = loop.ROOT
CLOCK_HZ = 10e6
TARGET_RING_HZ = 320e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
START_CYCLES = loop.START_CYCLES
DRIFT_TEMPS = (-40.0, 125.0)
DRIFT_SUPPLIES = (1.71, 1.89)
CODES = (0, 32, 64, 96, 127)
SIMULTANEOUS = int(os.environ.get("MEKREF_NGSPICE_JOBS", "2"))

# ring staircase: the drift runs stop after the first five steps
RING_FRACTIONS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.2, 0.8)
DRIFT_STEPS = 5
RING_DWELL = 30e-9
# the ring starts from its operating point, and cold at ss it takes longer
# than a settling time to reach its running amplitude
RING_LEAD = 20e-9
RING_SETTLE = 8e-9
RING_STEP = 25e-12
RING_STEPS_PER_CYCLE = 50
RING_PERIODS = 3
# the drift conditions ran up to 12% faster and 19% slower than the fit's
# own in the first fits (both at ss)
DRIFT_FASTER = 1.25
DRIFT_SLOWER = 0.75

# ngspice refines its own step at every edge of these runs; against a limit
# at the print step, the bias start moved 0.5% (tt), Cc and the hold 0.03%
# (tt, and ss models at 27 C) and no window level
BIAS_STEP, BIAS_MAX_STEP = 0.5e-9, 2e-9
HOLD_STEP, HOLD_MAX_STEP = 0.2e-9, 1e-9
WINDOW_STEP, WINDOW_MAX_STEP = 0.5e-9, 5e-9

# the start run stops this long after start falls: with start released at
# 2.1 us, at tt and at -40 C on the ff models, its current at 4 us was within
# 3e-5 of its value at 5 us, and the free run was inside its 1% band by 1.9 us
CONVERTER_AFTER_RELEASE = 1.9e-6
CONVERTER_FREE_STOP = 3.5e-6
EN_AT = 100e-9

# releasing start at 2.1 us moves the current by up to 1.6%, and at tt, ss and
# ff its mean over 3 to 3.5 us is within 6e-4 of that over 3.5 to 4 us, so the
# drift runs average their last 0.5 us and not the settling before it
DRIFT_STOP = 3.5e-6
DRIFT_WINDOW = 0.5e-6

# the converter runs leave the step to ngspice's error control, which places
# it at the clock edges and dumps. Against the 0.2 ns cap that was used before,
# a 5 ns cap at the default trtol moved the start run's current by 2e-4, the
# filter's pole by 0.03% and its delay by 0.08 ns at tt; with trtol 2 the free
# run at ff, 27 C and 1.8 V settles in 1.827 us against 1.83 us before
CONVERTER_MAX_STEP = 5e-9
# under a 5 ns cap at tt the step grid beat with the cycle and left the first
# tone only 9.8 times above the cycle charges' scatter, and 212 times under 2.5 ns
MODULATION_MAX_STEP = 2.5e-9

SWEEP_CYCLES = 2000

# the clock modulation of a fit that reads the loop's dynamics: three tones of
# 0.5% of the period each, running 1, 2 and 3 times over a record of 70
# cycles (143, 286 and 429 kHz at 10 MHz), so that each falls on its own
# bin. The record's last 20 cycles also run ahead of it, over which the
# converter's slow settling from the onset dies, so the record is read in
# its periodic state. The modulation begins 0.5 us after start falls, and
# the record's mean charge stands for the settled dump. The tones fix the
# converter's lag but hardly how it divides between delay and pole, so the
# delay is held at the 10 MHz fundamental's and the pole is fitted.
MODULATION_CYCLES = 70
MODULATION_LEAD = 20
MODULATION_TONES = (1, 2, 3)
MODULATION_DEPTH = 0.005
MODULATION_AFTER_RELEASE = 0.5e-6
# a tone's charge response must stand this far above the residual's other
# bins, and the fitted transfer of the converter come this close to the
# measured one at every tone
TONE_RESOLVED = 10.0
MODULATION_TRANSFER_ERROR = 0.05
CLOCK_EDGE = 200e-12
CLOCK_DELAY = 20e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


# measurements

def step_frequencies(time, wave, level, starts, dwell, settle):
    """Mean frequency over each step of a staircase, after its settling time."""
    rising = edges.crossings(time, wave, level)
    dwells = np.broadcast_to(dwell, len(starts))
    return [edges.frequency(edges.window(rising, start + settle, start + length), least=2)
            for start, length in zip(starts, dwells)]


def step_capacitance(time, current, steps, volts, before=10e-9, after=10e-9):
    """Charge that a source delivers across each voltage step, over the step.

    The mean current over the window before the step is taken as the
    background, so a ring that draws an oscillating gate current reads its
    average capacitance."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    result = []
    for at, delta in zip(steps, volts):
        if delta == 0:
            raise edges.MeasurementError("a step of zero volts has no capacitance")
        background = edges.time_average(time, current, at - before, at)
        charge = (edges.time_average(time, current, at - 0.5e-9, at + after - 0.5e-9)
                  - background) * after
        result.append(charge / delta)
    return result


def slope(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise edges.MeasurementError(f"too few samples for a slope from {start:.4g} s")

    # ngspice crowds its steps at events, so the fit is made on an even grid
    grid = np.linspace(start, stop, 1001)
    return float(np.polyfit(grid, np.interp(grid, time, value), 1)[0])


def at(time, value, instant):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise edges.MeasurementError(f"{instant:.4g} s is outside the run")
    return float(np.interp(instant, time, value))


def filter_fit(time, current, dumps, cycles=5):
    """Delay and pole of the converter's output, from its fundamental.

    An impulse train of period T through exp(-s d) / (1 + s tau) gives a
    periodic current whose fundamental, against the mean, is the filter's
    response at 1/T. The last whole cycles before the last dump are used.
    """
    dumps = np.asarray(dumps, dtype=float)
    if dumps.size < cycles + 1:
        raise edges.MeasurementError(f"{dumps.size} dumps, fewer than {cycles + 1}")
    period = float(np.mean(np.diff(dumps[-cycles - 1:])))
    begin, end = dumps[-cycles - 1], dumps[-1]
    grid = np.linspace(begin, end, 200 * cycles, endpoint=False)
    values = np.interp(grid, np.asarray(time, dtype=float), np.asarray(current, dtype=float))
    mean = values.mean()
    if mean <= 0:
        raise edges.MeasurementError("the converter draws no current")
    omega = 2 * math.pi / period
    fundamental = 2 * np.mean(values * np.exp(-1j * omega * (grid - begin)))
    response = fundamental / (2 * mean)
    size = abs(response)
    if not 0 < size < 1:
        raise edges.MeasurementError(f"fundamental of {size:.3f} of the mean fits no pole")
    tau = math.sqrt(1 / size ** 2 - 1) / omega
    phase = cmath.phase(response)
    if phase > 0:
        phase -= 2 * math.pi
    delay = (-phase - math.atan(omega * tau)) / omega
    if delay < 0:
        delay += period
    return tau, delay, period


def modulated_periods(period, cycles=MODULATION_CYCLES, tones=MODULATION_TONES,
                      depth=MODULATION_DEPTH, lead=MODULATION_LEAD):
    """Cycle lengths of the clock modulation: the record's last lead cycles,
    then the record, in which tone n runs n times."""
    index = np.arange(cycles)
    swing = sum(np.sin(2 * math.pi * tone * index / cycles) for tone in tones)
    record = period * (1 + depth * swing)
    return np.concatenate([record[cycles - lead:], record])


def clock_source(name, node, periods, first=CLOCK_DELAY, edge=CLOCK_EDGE):
    """A pwl clock of even duty whose rising edges begin at first and follow
    the given cycle lengths."""
    points = ["0 0"]
    begin = first
    for period in periods:
        points.append(f"{begin:.10g} 0 {begin + edge:.10g} {{vdd}} "
                      f"{begin + period / 2:.10g} {{vdd}} {begin + period / 2 + edge:.10g} 0")
        begin += period
    return [f"{name} {node} 0 pwl(", *(f"+ {point}" for point in points), "+ )"]


def modulation_fit(periods, charges, steady, delay, tones=MODULATION_TONES,
                   lead=MODULATION_LEAD):
    """Pole of the converter from its cycle charges under a clock modulation,
    after the given delay.

    periods and charges run from the first modulated cycle, the converter
    running steadily at the cycle length steady before it; the record is
    all but the first lead cycles and holds whole cycles of each tone. The
    model's charges for the same cycle lengths are compared with the
    measured ones at the tones. Returns the delay and pole, the misfit
    relative to the measured charge response, the largest error of the
    converter's transfer (the response over the running current), the
    measured and fitted responses (charge over cycle length at each tone),
    each tone's margin over the residual's other bins, and the record's mean
    charge."""
    from scipy.optimize import least_squares
    from mekref.model import cycle_charges

    periods = np.asarray(periods, dtype=float)
    charges = np.asarray(charges, dtype=float)
    tones = list(tones)
    if periods.ndim != 1 or periods.shape != charges.shape:
        raise edges.MeasurementError("cycle lengths and charges must be matching records")
    if not (np.all(np.isfinite(periods)) and np.all(np.isfinite(charges))):
        raise edges.MeasurementError("the modulation record holds a value that is not finite")
    if not math.isfinite(steady) or steady <= 0:
        raise edges.MeasurementError(f"steady cycle length {steady:.4g} s is out of range")
    if not math.isfinite(delay) or not 0 <= delay < steady:
        raise edges.MeasurementError(f"delay {delay:.4g} s is outside the cycle")
    cycles = periods.size - lead
    if lead < 0 or min(tones) < 1 or cycles < 2 * max(tones) + 2:
        raise edges.MeasurementError(f"{periods.size} cycles cannot carry tones {tones} "
                                     f"after {lead} lead cycles")
    if np.any(np.abs(periods / steady - 1) > 0.2):
        raise edges.MeasurementError("the cycle lengths stray more than 20% from the steady one")
    dump = float(np.mean(charges[lead:]))
    if dump <= 0 or np.any(np.abs(charges / dump - 1) > 0.2):
        raise edges.MeasurementError("the cycle charges stray more than 20% from their mean")

    record = periods[lead:]
    spectrum_in = np.fft.rfft(record - record.mean())
    spectrum_out = np.fft.rfft(charges[lead:] - dump)
    others = [bin for bin in range(1, spectrum_in.size) if bin not in tones]
    level_in = float(np.sqrt(np.mean(np.abs(spectrum_in[others]) ** 2))) if others else 0.0
    for tone in tones:
        if abs(spectrum_in[tone]) <= TONE_RESOLVED * level_in or spectrum_in[tone] == 0:
            raise edges.MeasurementError(f"tone {tone} is not in the cycle lengths")
    measured = spectrum_out[tones] / spectrum_in[tones]
    scale = float(np.sqrt(np.mean(np.abs(measured) ** 2)))
    if scale == 0:
        raise edges.MeasurementError("the charges do not follow the modulation")

    def model(tau):
        return cycle_charges(periods, dump, delay, tau, steady)

    def response(tau):
        return np.fft.rfft(model(tau)[lead:] - dump)[tones] / spectrum_in[tones]

    def misfit(values):
        error = (response(math.exp(values[0])) - measured) / scale
        return np.concatenate([error.real, error.imag])

    # a coarse grid first, because the misfit can also fall toward poles far
    # longer than the cycle
    grid = np.log(np.geomspace(1e-9, 10e-6, 41))
    first = min(grid, key=lambda value: float(np.sum(misfit([value]) ** 2)))
    result = least_squares(misfit, [first], bounds=([math.log(1e-9)], [math.log(1e-5)]),
                           xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise edges.MeasurementError(f"the modulation fit did not converge: {result.message}")
    tau = math.exp(result.x[0])
    if not 1.01e-9 < tau < 0.99e-5:
        raise edges.MeasurementError(f"the modulation fit ran to the end of its range ({tau:.3g} s)")
    fitted = response(tau)
    relative = float(np.sqrt(np.mean(np.abs(fitted - measured) ** 2)) / scale)
    transfer = float(np.max(np.abs(fitted - measured)) * steady / dump)

    residual = np.fft.rfft(charges[lead:] - model(tau)[lead:])
    noise = float(np.sqrt(np.mean(np.abs(residual[others]) ** 2))) if others else 0.0
    margins = np.abs(spectrum_out[tones]) / noise if noise > 0 else np.full(len(tones), np.inf)
    for tone, margin in zip(tones, margins):
        if margin < TONE_RESOLVED:
            raise edges.MeasurementError(
                f"tone {tone} stands {margin:.3g} times above the residual, under {TONE_RESOLVED:g}")
    if transfer > MODULATION_TRANSFER_ERROR:
        raise edges.MeasurementError(
            f"delay and pole miss the converter's transfer by {100 * transfer:.1f}% at a tone")
    return {"delay": delay, "tau": tau, "misfit": relative, "transfer": transfer,
            "measured": measured, "fitted": fitted, "margins": margins, "dump": dump}


def cycle_means(time, current, marks):
    """Mean of the current between each pair of marks.

    The samples are joined by straight lines and each mark is placed on them.
    At ngspice's own step a dump can fall nearly a nanosecond from the nearest
    sample, where the current sits about 20% below its mean, and leaving that
    piece out biased the running current by 0.15%."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if time.size < 2 or marks.size < 2:
        raise edges.MeasurementError("too few samples or marks for a cycle mean")
    if marks[0] < time[0] or marks[-1] > time[-1] or np.any(np.diff(marks) <= 0):
        raise edges.MeasurementError("the marks are not rising inside the run")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    index = np.clip(np.searchsorted(time, marks, side="right") - 1, 0, time.size - 2)
    level = np.interp(marks, time, current)
    below = area[index] + 0.5 * (current[index] + level) * (marks - time[index])
    return np.diff(below) / np.diff(marks)


def start_fit(times, fractions, settled):
    """Delay and settling of a start-up, from the instants where it passes
    10% and where it last leaves the settled band.

    The model starts the quantity after the delay with one time constant,
    which meets both instants."""
    times = np.asarray(times, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    outside = np.flatnonzero(np.abs(fractions - 1) > settled)
    if outside.size == 0:
        return 0.0, 0.0
    if outside[-1] == fractions.size - 1:
        raise edges.MeasurementError("the start has not settled by the end of the run")
    settle = float(times[outside[-1] + 1])
    rise = np.flatnonzero(fractions >= 0.1)
    first = float(times[rise[0]]) if rise.size else settle
    first = min(first, settle)
    tau = (settle - first) / (math.log(1 / settled) - math.log(1 / 0.9))
    delay = max(0.0, first - tau * math.log(1 / 0.9))
    return delay, settle


def trip_level(levels, flags, rising):
    """vc where a clocked flag first changes, midway between two decisions."""
    levels = np.asarray(levels, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if levels.size < 3 or flags.size != levels.size:
        raise edges.MeasurementError("too few decisions for a trip level")
    if np.any(np.diff(levels) * (1 if rising else -1) <= 0):
        raise edges.MeasurementError("the ramp is not monotonic")
    if flags[0] == flags[-1]:
        raise edges.MeasurementError("the flag never changes over the ramp")
    change = np.flatnonzero(flags != flags[0])[0]
    return 0.5 * (levels[change - 1] + levels[change])


def printed(text, names):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            name = parts[0].strip()
            if name in names:
                values[name] = float(parts[1].split()[0])
    missing = [name for name in names if name not in values]
    if missing:
        raise edges.MeasurementError(f"no value printed for {missing}")
    return values


# decks

class Bench:
    def __init__(self, folder, models, corner, vdd, temp=None, drift=True):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.models = list(models)
        self.corner = corner
        self.vdd = vdd
        self.temp = self._temp() if temp is None else float(temp)
        self.drift = drift
        self.supplies = ([supply for supply in DRIFT_SUPPLIES if abs(supply - vdd) > 1e-9]
                         if drift else [])
        netlist = os.environ.get("SIGNOFF_NETLIST")
        self.circuits = [line for line in self.models if self._is_circuit(line, netlist)]
        if not self.circuits:
            raise RuntimeError("the model lines include no circuits")
        self.signoff = bool(os.environ.get("SIGNOFF_HEADER"))
        self.set_name = ("signoff's set ($SIGNOFF_HEADER)" if self.signoff
                         else "the combined set at the corner's FETs, R and C")
        self.cpu = {}

    def _temp(self):
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp:
            return float(temp)
        for line in self.models:
            if line.lower().startswith(".temp"):
                return float(line.split()[1])
        raise RuntimeError("the model lines give no temperature")

    @staticmethod
    def _is_circuit(line, netlist):
        if not line.lower().startswith(".include"):
            return False
        path = line.split(None, 1)[1].strip().strip('"')
        if netlist and Path(path) == Path(netlist):
            return True
        return Path(path).parent == ROOT / "circuits"

    def run(self, name, body, control, models=None):
        deck = "\n".join([
            f"* {name}",
            *(models if models is not None else self.models),
            *body,
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set numdgt=10",
            *control,
            "quit",
            ".endc",
            ".end",
        ])
        began = time.monotonic()
        log(f"deck {name}: {self.folder / (name + '.sp')}")
        self.cpu[name] = loop.run_ngspice(deck, self.folder, name)
        log(f"deck {name}: {time.monotonic() - began:.0f} s, {self.cpu[name]:.1f} s of CPU")
        text = (self.folder / f"{name}.log").read_text()
        for line in text.splitlines():
            lowered = line.lower()
            if "failed" in lowered and "meas" in lowered or "aborted" in lowered:
                raise RuntimeError(f"ngspice reported '{line.strip()}' in {name}.log")
        return text

    def wave(self, name, columns):
        return edges.read_wrdata(self.folder / name, columns)

    # ring

    def ring_conditions(self):
        """(temp, vdd) of each ring run, the fit's own first."""
        conditions = [(self.temp, self.vdd)]
        if self.drift:
            conditions += [(temp, self.vdd) for temp in DRIFT_TEMPS if temp != self.temp]
        conditions += [(self.temp, supply) for supply in self.supplies]
        return conditions

    def ring(self, band):
        conditions = self.ring_conditions()
        dwells = [RING_DWELL] * len(RING_FRACTIONS)
        result = self.ring_runs(f"ring{band}", band, conditions[:1], RING_FRACTIONS, dwells,
                                RING_STEP)
        if len(conditions) == 1:
            return result

        # the drift runs take their step and dwells from the own run's
        # frequencies, with room for the drift either way
        freqs = result[0][3][:DRIFT_STEPS]
        dwells = [RING_SETTLE + RING_PERIODS / (DRIFT_SLOWER * f) for f in freqs]
        step = 1 / (RING_STEPS_PER_CYCLE * DRIFT_FASTER * max(freqs))
        return result + self.ring_runs(f"ring{band}_drift", band, conditions[1:],
                                       RING_FRACTIONS[:DRIFT_STEPS], dwells, step, first=1)

    def ring_runs(self, name, band, conditions, fractions, dwells, step, first=0):
        """Staircase of vc, one step of each fraction of vdd, at each condition."""
        starts = list(RING_LEAD + np.concatenate([[0.0], np.cumsum(dwells)]))
        stop = starts.pop()
        steps = " ".join(
            f"{begin + 0.1e-9:.6g} {fraction} {begin + dwell:.6g} {fraction}"
            for begin, dwell, fraction in zip(starts, dwells, fractions))
        body = [
            "vdd vdd 0 {vdd}",
            f"vfrac frac 0 pwl(0 {fractions[0]} {RING_LEAD:.4g} {fractions[0]} {steps})",
            "bvc vc_drive 0 v=v(frac)*v(vdd)",
            "vvc vc_drive vc 0",
            f"bband0 band0 0 v={band & 1}*v(vdd)",
            f"bband1 band1 0 v={band >> 1}*v(vdd)",
            "xring vdd 0 vc band0 band1 ring_out ring",
            "xdiv2 vdd 0 ring_out clk160 clk160b div2",
            "cload1 clk160 0 5f",
            "cload2 clk160b 0 5f",
        ]
        control = []
        for index, (temp, supply) in enumerate(conditions, first):
            control += [
                f"option temp = {temp:g}",
                f"alter vdd dc = {supply:g}",
                f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                f"wrdata ring{band}_{index} v(ring_out) i(vvc)",
            ]
        self.run(name, body, control)

        result = []
        for index, (temp, supply) in enumerate(conditions, first):
            wave = self.wave(f"ring{band}_{index}", ["ring_out", "i_vc"])
            if wave["time"][-1] < 0.999 * stop:
                raise edges.MeasurementError(f"ring run {band}_{index} ended early")
            freqs = step_frequencies(wave["time"], wave["ring_out"], supply / 2,
                                     starts, dwells, RING_SETTLE)
            capacitance = None
            if index == 0:
                capacitance = float(np.median(step_capacitance(
                    wave["time"], wave["i_vc"], starts[1:DRIFT_STEPS],
                    [0.1 * supply] * (DRIFT_STEPS - 1))))
            result.append((temp, supply, list(fractions), freqs, capacitance))
        return result

    # bias

    def bias_body(self):
        body = ["vdd vdd 0 {vdd}",
                "ven en_hold 0 0",
                f"ven_step en_drive en_hold pwl(0 0 {EN_AT:.6g} 0 {EN_AT + 0.2e-9:.6g} {{vdd}})",
                "ren en_drive en 1k"]
        for bit in range(7):
            body += [f"vt{bit} trim{bit}_drive 0 0", f"rt{bit} trim{bit}_drive trim{bit} 1k"]
        body += [
            "xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr bias_out bias",
            "vmeas bias_out load 0",
            "xload load load 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58",
            "cvr vr 0 5f",
            # res_xhigh_po's voltage law has a false solution at hundreds of volts
            ".nodeset v(xbias.src)={0.278*vdd} v(xbias.gate)={0.62*vdd}",
            ".options gminsteps=5 reltol=1e-5",
        ]
        return body

    @staticmethod
    def op_lines(tag):
        # newton can stop in res_xhigh_po's false solution at tight reltol, so
        # a point out of regulation is solved once more at 1e-4
        return ["op",
                "if abs(v(xbias.src) - v(xbias.sel)) gt 5e-3",
                "option reltol=1e-4", "op", "option reltol=1e-5",
                "end",
                f"let iref_{tag} = i(vmeas)", f"let vr_{tag} = v(vr)",
                f"let offset_{tag} = v(xbias.src) - v(xbias.sel)",
                f"print iref_{tag}", f"print vr_{tag}", f"print offset_{tag}"]

    @staticmethod
    def regulated(values, names):
        for name in names:
            if name.startswith("offset_") and abs(values[name]) > 5e-3:
                raise edges.MeasurementError(
                    f"bias out of regulation at {name[7:]}: {values[name] * 1e3:.1f} mV")

    def code_lines(self, code, supply):
        return [f"alter vt{bit} dc = {supply if (code >> bit) & 1 else 0:g}" for bit in range(7)]

    def bias(self):
        control = [f"alter ven dc = {self.vdd:g}"]
        names = []
        for code in CODES:
            control += self.code_lines(code, self.vdd)
            control += self.op_lines(str(code))
            names += [f"iref_{code}", f"vr_{code}", f"offset_{code}"]
        control += self.code_lines(64, self.vdd)
        for supply in self.supplies:
            tag = f"{round(supply * 100)}"
            control += [f"alter vdd dc = {supply:g}", f"alter ven dc = {supply:g}",
                        *self.code_lines(64, supply), *self.op_lines(f"v{tag}")]
            names += [f"iref_v{tag}", f"vr_v{tag}", f"offset_v{tag}"]
        control += [f"alter vdd dc = {self.vdd:g}", *self.code_lines(64, self.vdd),
                    "alter ven dc = 0", "option reltol=1e-4",
                    f"tran {BIAS_STEP:.4g} {EN_AT + 1.5e-6:.4g} 0 {BIAS_MAX_STEP:.4g}",
                    "wrdata bias_start i(vmeas)"]
        values = printed(self.run("bias", self.bias_body(), control), names)
        self.regulated(values, names)

        wave = self.wave("bias_start", ["iref"])
        time, iref = wave["time"], -wave["iref"] if np.mean(wave["iref"]) < 0 else wave["iref"]
        final = edges.time_average(time, iref, time[-1] - 0.2e-6, time[-1])
        after = time >= EN_AT
        delay, settle = start_fit(time[after] - EN_AT, iref[after] / final, 0.002)
        return values, (delay, settle)

    def primary_bias(self):
        temps = sorted(set(DRIFT_TEMPS) | {self.temp})
        models = kit.primary_lines(self.corner, self.temp, self.vdd) + self.circuits
        control = [f"alter ven dc = {self.vdd:g}", *self.code_lines(64, self.vdd)]
        names = []
        for index, temp in enumerate(temps):
            control += [f"option temp = {temp:g}", *self.op_lines(f"t{index}")]
            names += [f"iref_t{index}", f"vr_t{index}", f"offset_t{index}"]
        values = printed(self.run("bias_primary", self.bias_body(), control, models), names)
        self.regulated(values, names)
        return temps, [abs(values[f"iref_t{index}"]) for index in range(len(temps))], \
            [values[f"vr_t{index}"] for index in range(len(temps))]

    # converter

    def converter_body(self, vr, start, length=None, periods=None):
        period = 1 / CLOCK_HZ
        release = EN_AT + (START_CYCLES * period if length is None else length)
        start_line = (f"vstart start_drive 0 pwl(0 0 {EN_AT:.6g} 0 {EN_AT + 0.2e-9:.6g} {{vdd}} "
                      f"{release:.6g} {{vdd}} {release + 0.2e-9:.6g} 0)"
                      if start else "vstart start_drive 0 0")
        clock = ([f"vclk clk_drive 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4g} {CLOCK_EDGE:.4g} "
                  f"{CLOCK_EDGE:.4g} {period / 2 - CLOCK_EDGE:.5g} {period:.5g})"]
                 if periods is None else clock_source("vclk", "clk_drive", periods))
        return [
            "vdd vdd 0 {vdd}",
            f"vvr vr_drive 0 {vr:.6g}",
            "rvr vr_drive vr 1k",
            "cvr vr 0 5f",
            start_line,
            "rstart start_drive start 1k",
            *clock,
            "rclk clk_drive clk 1k",
            "xnonoverlap vdd 0 clk ph1 ph1b ph2 ph2b sample nonoverlap",
            "xconverter vdd 0 vr ph1 ph1b ph2 ph2b start converter_out converter",
            "vmeas converter_out load 0",
            # the comparator's input diode as the load
            "xload load load 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58",
            "csample sample 0 6f",
            kit.converter_power_up("xconverter", f"{self.vdd:.4g}"),
            # at the default trtol the longer steps scatter the cycle means by up to 1%,
            # which left the free run at ff, 27 C and 1.8 V unsettled at its end
            ".options trtol=2",
        ]

    def converter(self, vr, start, length=None, dynamics=False):
        """Start or free run of the converter from en. length is how long
        start is held, 20 nominal cycles if None. With dynamics the start
        run goes on under the clock modulation, whose record also gives the
        settled current."""
        name = "converter_start" if start else "converter_free"
        period = 1 / CLOCK_HZ
        if start:
            length = START_CYCLES * period if length is None else length
            stop = EN_AT + length + CONVERTER_AFTER_RELEASE
        else:
            stop = CONVERTER_FREE_STOP
        periods = None
        if dynamics:
            if not start:
                raise ValueError("the clock modulation follows the start run")
            steady = math.ceil((EN_AT + length + MODULATION_AFTER_RELEASE - CLOCK_DELAY) / period)
            periods = np.concatenate([np.full(steady, period), modulated_periods(period),
                                      np.full(2, period)])
            stop = CLOCK_DELAY + float(np.sum(periods))
        self.run(name, self.converter_body(vr, start, length, periods),
                 [f"tran 2n {stop:.6g} 0 {MODULATION_MAX_STEP if dynamics else CONVERTER_MAX_STEP:.4g}",
                  f"wrdata {name} i(vmeas) v(ph1)"])
        wave = self.wave(name, ["icnv", "ph1"])
        time = wave["time"]
        if time[-1] < 0.999 * stop:
            raise edges.MeasurementError(f"{name} ended early")
        dumps = edges.crossings(time, wave["ph1"], self.vdd / 2)

        modulation = None
        if dynamics:
            begin = CLOCK_DELAY + steady * period
            everything = dumps
            dumps = dumps[dumps <= begin]
        fit = filter_fit(time, wave["icnv"], dumps) if start else None
        if dynamics:
            modulation = self.modulation(time, wave["icnv"], everything, begin, fit[1])
            modulation["points"] = float(np.mean(time > begin))
            modulation["cpu"] = self.cpu.get(name, 0.0)
        means = cycle_means(time, wave["icnv"], dumps)
        period = float(np.mean(np.diff(dumps[-6:])))
        final = modulation["dump"] / period if dynamics else float(np.mean(means[-5:]))
        if final <= 0:
            raise edges.MeasurementError(f"{name}: the converter draws no current")
        ends = dumps[1:] - EN_AT
        after = ends > 0
        delay, settle = start_fit(ends[after], means[after] / final, 0.01)
        initial = float(means[np.flatnonzero(after)[0]] / final)
        return {"final": final, "delay": delay, "settle": settle, "initial": initial,
                "filter": fit, "clock": 1 / period, "modulation": modulation}

    def modulation(self, time, current, dumps, begin, delay):
        """Cycle charges under the clock modulation that begins with the clock
        edge at begin, and the pole they give after the delay."""
        cycles = MODULATION_LEAD + MODULATION_CYCLES
        # each dump follows its clock edge by the non-overlap delay
        first = int(np.searchsorted(dumps, begin))
        if first < 6 or first + cycles >= dumps.size or dumps[first] - begin > 0.5 / CLOCK_HZ:
            raise edges.MeasurementError("the run holds no whole modulation record")
        marks = dumps[first:first + cycles + 1]
        charges = cycle_means(time, current, marks) * np.diff(marks)
        steady = float(np.mean(np.diff(dumps[first - 6:first + 1])))
        return modulation_fit(np.diff(marks), charges, steady, delay)

    def converter_drift(self, name, models, conditions):
        """Running converter current at each (temp, vdd, vr), started as the sequencer does."""
        control = []
        first = None
        for index, (temp, supply, vr) in enumerate(conditions):
            control += [f"alterparam vdd = {supply:g}", "reset", f"option temp = {temp:g}",
                        f"alter vvr dc = {vr:.6g}",
                        f"tran 2n {DRIFT_STOP:.4g} 0 {CONVERTER_MAX_STEP:.4g}",
                        f"wrdata {name}_{index} i(vmeas)"]
            first = first or vr
        for index in range(len(conditions)):
            (self.folder / f"{name}_{index}").unlink(missing_ok=True)
        self.run(name, self.converter_body(first, True), control, models)

        # the mean is taken here, because meas avg drops the piece between each end
        # of its window and the nearest sample, which at this step biased it by 3e-4
        currents = []
        for index in range(len(conditions)):
            wave = self.wave(f"{name}_{index}", ["icnv"])
            time = wave["time"]
            if time[-1] < 0.999 * DRIFT_STOP:
                raise edges.MeasurementError(f"{name} run {index} ended early")
            window = [DRIFT_STOP - DRIFT_WINDOW, min(DRIFT_STOP, time[-1])]
            currents.append(abs(float(cycle_means(time, wave["icnv"], window)[0])))
        return currents

    # comparator, hold and park

    def comparator_body(self, current, pulses, step, reverse, parks=None):
        mid = 0.5 * self.vdd
        if parks:
            park, low = parks
            levels = [f"pwl(0 0 {park:.4g} 0 {park + 0.2e-9:.4g} {{vdd}})",
                      f"pwl(0 0 {low:.4g} 0 {low + 0.2e-9:.4g} {{vdd}})"]
        else:
            levels = ["0", "0"]
        body = [
            "vdd vdd 0 {vdd}",
            "ven en_drive 0 {vdd}",
            "ren en_drive en 1k",
            f"vpark park_drive 0 {levels[0]}",
            "rpark park_drive park 1k",
            f"vparklow parklow_drive 0 {levels[1]}",
            "rparklow parklow_drive parklow 1k",
            "vsample_hold sample_hold 0 0",
            f"vsample sample_drive sample_hold pwl(0 0 {pulses})",
            "rsample sample_drive sample 1k",
            f"iiref vdd iref {current:.6g}",
            f"iicnv vdd icnv {current:.6g}",
            f"istep vdd iref pwl(0 0 1n {step:.4g} {reverse:.4g} {step:.4g} "
            f"{reverse + 1e-9:.4g} {-step:.4g})",
            "vforce force 0 {0.5*vdd}",
            "vmeter vc_meter force 0",
            "rforce vc vc_meter 1e12",
            "xcomparator vdd 0 en park parklow sample iref icnv vc comparator",
            "cw_vc vc 0 10f",
        ]
        if parks:
            # the window loads vc as in the top netlist
            body += ["vclk clk 0 0",
                     "vnarrow narrow 0 {vdd}",
                     "xwindow vdd 0 clk narrow vc above below window",
                     f".ic v(xcomparator.cc)={mid:.4f} v(vc)={mid:.4f}",
                     ".options reltol=1e-5 vntol=1e-8"]
        return body

    def comparator_dc(self, current):
        """Output conductance and offset with equal inputs.

        As on the comparator's own bench, one operating point and then a
        sweep from it, because the park divider's idle nodes float and
        upset newton from scratch at some corners."""
        low, high = 0.4 * self.vdd, 0.6 * self.vdd
        control = [f"alter vsample_hold dc = {self.vdd:g}", "alter rforce = 1", "op",
                   f"dc vforce {low:.5g} {high:.5g} {(high - low) / 2:.5g}",
                   "let iout = i(vmeter)",
                   "let points = length(iout)", "print points"]
        names = ["points"]
        for index in range(3):
            control += [f"let iout_{index} = iout[{index}]", f"print iout_{index}"]
            names.append(f"iout_{index}")
        body = self.comparator_body(current, "1 0", 0.0, 1e-6)
        values = printed(self.run("comparator_dc", body, control), names)
        if values["points"] != 3:
            raise edges.MeasurementError(f"the sweep gave {values['points']:g} points, not 3")
        return {"conductance": -(values["iout_2"] - values["iout_0"]) / (high - low),
                "offset": values["iout_1"]}

    def comparator_hold(self, current):
        """Cc from the ramp rates for a known current difference, the hold's
        charge sharing from two samples of opposite difference, and then the
        two park levels."""
        step = 0.15e-6
        first, second = 200e-9, 700e-9
        reverse = 300e-9
        width = 5e-9
        # each park level is read 290 ns after the park, within 1e-5 vdd of
        # where vc settles at tt and ss
        park, low = 760e-9, 1060e-9
        stop = 1360e-9

        def pulse(at):
            return (f"{at:.4g} 0 {at + 0.2e-9:.4g} {{vdd}} {at + width:.4g} {{vdd}} "
                    f"{at + width + 0.2e-9:.4g} 0")

        body = self.comparator_body(current, f"{pulse(first)} {pulse(second)}",
                                    step, reverse, (park, low))
        self.run("comparator_hold", body, [f"tran {HOLD_STEP:.4g} {stop:.4g} 0 {HOLD_MAX_STEP:.4g}",
                                           "wrdata comparator v(xcomparator.cc) v(vc)"])
        wave = self.wave("comparator", ["cc", "vc"])
        time = wave["time"]
        if time[-1] < 0.999 * stop:
            raise edges.MeasurementError("comparator run ended early")
        up = slope(time, wave["cc"], 20e-9, first - 10e-9)
        down = slope(time, wave["cc"], reverse + 20e-9, second - 10e-9)
        if up <= 0 or down >= 0:
            raise edges.MeasurementError(
                f"Cc ramps {up:.4g} and {down:.4g} V/s, not up then down")
        cc = 2 * step / (up - down)

        drops, gaps = [], []
        for instant, rate in ((first, up), (second, down)):
            before = instant - 2e-9
            after = instant + width + 10e-9
            cc_before = at(time, wave["cc"], before)
            vc_before = at(time, wave["vc"], before)
            cc_after = at(time, wave["cc"], after) - rate * (after - before)
            drops.append(cc_before - cc_after)
            gaps.append(cc_before - vc_before)
        if abs(gaps[0] - gaps[1]) < 5e-3:
            raise edges.MeasurementError("the hold saw too small a difference to share")
        share = (drops[0] - drops[1]) / (gaps[0] - gaps[1])
        if not 0 < share < 1:
            raise edges.MeasurementError(f"charge-sharing ratio {share:.3f} is out of range")
        return {"cc": cc, "hold": share * cc / (1 - share), "share": share,
                "park_mid": at(time, wave["vc"], low - 10e-9) / self.vdd,
                "park_low": at(time, wave["vc"], stop - 10e-9) / self.vdd}

    # window

    def window(self):
        period = 1 / CLOCK_HZ
        # ramps of 0.015 vdd either side of each tap at 0.002 vdd a cycle, six
        # times the offset that the window's own rows allow
        cycles = 15
        lead = 0.2e-6
        ramps = [(0.385, 0.415, 1, "narrow_low"), (0.585, 0.615, 1, "narrow_high"),
                 (0.285, 0.315, 0, "wide_low"), (0.685, 0.715, 0, "wide_high")]
        points = [f"0 {ramps[0][0] * self.vdd:.5f}"]
        narrow = ["0 {vdd}"]
        level = "{vdd}"
        for index, (low, high, is_narrow, _) in enumerate(ramps):
            begin = lead + index * cycles * period
            end = begin + cycles * period
            points += [f"{begin + 20e-9:.5g} {low * self.vdd:.5f}",
                       f"{end:.5g} {high * self.vdd:.5f}"]
            narrow += [f"{begin - 50e-9:.5g} {level}"]
            level = "{vdd}" if is_narrow else "0"
            narrow += [f"{begin - 49.8e-9:.5g} {level}"]
        stop = lead + len(ramps) * cycles * period
        body = [
            "vdd vdd 0 {vdd}",
            f"vvc vc_drive 0 pwl({' '.join(points)})",
            "rvc vc_drive vc 1k",
            "chold vc 0 0.2p",
            f"vclk clk_drive 0 pulse(0 {{vdd}} 0 200p 200p {period / 2 - 200e-12:.5g} {period:.5g})",
            "rclk clk_drive clk 1k",
            f"vnarrow narrow_drive 0 pwl({' '.join(narrow)})",
            "rnarrow narrow_drive narrow 1k",
            "xwindow vdd 0 clk narrow vc above below window",
            "cabove above 0 3f",
            "cbelow below 0 3f",
        ]
        self.run("window", body, [f"tran {WINDOW_STEP:.4g} {stop:.5g} 0 {WINDOW_MAX_STEP:.4g}",
                                  "wrdata window v(vc) v(above) v(below) v(clk)"])
        wave = self.wave("window", ["vc", "above", "below", "clk"])
        time = wave["time"]
        if time[-1] < 0.999 * stop:
            raise edges.MeasurementError("window run ended early")
        clocks = edges.crossings(time, wave["clk"], self.vdd / 2)
        levels = {}
        for index, (low, high, _, name) in enumerate(ramps):
            begin = lead + index * cycles * period
            inside = edges.window(clocks, begin + 0.5 * period, begin + cycles * period)
            vc = [at(time, wave["vc"], edge) for edge in inside]
            flag = "above" if name.endswith("high") else "below"
            decided = [at(time, wave[flag], edge + 0.45 * period) > self.vdd / 2 for edge in inside]
            levels[name] = trip_level(vc, decided, True) / self.vdd
        return levels


def fit(folder, models, corner, vdd, temp=None, drift=True, dynamics=False):
    """fit_runs in folder, saved there as fit.json."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = fit_runs(folder, models, corner, vdd, temp, drift=drift, dynamics=dynamics)
    params.save(folder / "fit.json")
    return params


def fit_runs(folder, models, corner, vdd, temp=None, drift=True, dynamics=False):
    """Block runs at the corner and the model parameters they give. temp
    stands in for the run's own temperature where the lines were moved.

    Without drift the ring runs at the fit's own condition alone and the
    reference has no drift runs, so the model holds that one condition and
    refuses any other. With dynamics the converter's delay and pole come
    from the clock modulation, and otherwise from the 10 MHz fundamental of
    the start run, which is enough for a bench that reads no loop dynamics."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench = Bench(folder, models, corner, vdd, temp, drift)
    log(f"fit at {corner}, {bench.temp:g} C, {vdd:g} V"
        + ("" if drift else ", without drift runs"))
    if drift:
        log(f"ring, comparator, window, bias codes, converter start and supply drift: "
            f"{bench.set_name}")
        log("reference drift over temperature: the kit's primary set (mekref.kit.primary_lines)")
    else:
        log(f"ring, comparator, window, bias codes and converter start: {bench.set_name}")

    with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        bias_job = pool.submit(bench.bias)
        primary_job = pool.submit(bench.primary_bias) if drift else None
        comparator_jobs = [pool.submit(bench.comparator_dc, 5e-6),
                           pool.submit(bench.comparator_hold, 5e-6)]
        window_job = pool.submit(bench.window)
        ring_jobs = [pool.submit(bench.ring, band) for band in range(BANDS)]

        values, bias_start = bias_job.result()
        vr = values["vr_64"]
        # start is held for as many cycles of the clk10 that the ring gives
        # parked in band 1 at mid-window as the sequencer counts
        park_mid = comparator_jobs[1].result()["park_mid"]
        _, _, fractions, freqs, _ = ring_jobs[1].result()[0]
        order = np.argsort(fractions)
        parked_hz = float(np.interp(park_mid, np.asarray(fractions)[order],
                                    np.asarray(freqs)[order])) / RING_PER_CYCLE
        start_length = START_CYCLES / parked_hz
        start_job = pool.submit(bench.converter, vr, True, start_length, dynamics)
        free_job = pool.submit(bench.converter, vr, False)
        if drift:
            supply_job = pool.submit(
                bench.converter_drift, "converter_supply", bench.models,
                [(bench.temp, vdd, vr)]
                + [(bench.temp, supply, values[f"vr_v{round(supply * 100)}"])
                   for supply in bench.supplies])
            temps, primary_iref, primary_vr = primary_job.result()
            temp_job = pool.submit(
                bench.converter_drift, "converter_primary",
                kit.primary_lines(corner, bench.temp, vdd) + bench.circuits,
                [(temp, vdd, level) for temp, level in zip(temps, primary_vr)])

        comparator = {**comparator_jobs[0].result(), **comparator_jobs[1].result()}
        window = window_job.result()
        rings = [job.result() for job in ring_jobs]
        started = start_job.result()
        free = free_job.result()
        if drift:
            supply_icnv = supply_job.result()
            temp_icnv = temp_job.result()

    # ring curves, one per condition
    curves = []
    for index, (temp, supply, _, _, _) in enumerate(rings[0]):
        fractions = rings[0][index][2]
        order = np.argsort(fractions)
        curves.append({
            "temp": temp, "vdd": supply,
            "vc": [float(fractions[k] * supply) for k in order],
            "bands": [[float(rings[band][index][3][k]) for k in order] for band in range(BANDS)],
        })
    input_capacitance = float(np.mean([rings[band][0][4] for band in range(BANDS)]))

    # reference: balance relative to the fit conditions, each drift from
    # converter runs of one length, so the converter's slow tail cancels
    iref_nominal = abs(values["iref_64"])
    if drift:
        ratio_nominal = iref_nominal / supply_icnv[0]
        supply_ratio = {s: abs(values[f"iref_v{round(s * 100)}"]) / i
                        for s, i in zip(bench.supplies, supply_icnv[1:])}
        supply_ratio[vdd] = ratio_nominal
        supplies = sorted(supply_ratio)
        supply_factor = [supply_ratio[s] / ratio_nominal for s in supplies]
        temp_ratio = [i / c for i, c in zip(primary_iref, temp_icnv)]
        base = temp_ratio[temps.index(bench.temp)]
        temp_factor = [r / base for r in temp_ratio]
    else:
        temps, temp_factor = [bench.temp], [1.0]
        supplies, supply_factor = [vdd], [1.0]

    tau, delay, period = started["filter"]
    modulation = started["modulation"]
    if dynamics:
        fundamental = (tau, delay)
        tau, delay = modulation["tau"], modulation["delay"]
    ceff = started["final"] / (started["clock"] * vr)
    data = {
        "generated_by": "",
        "corner": corner, "temp": bench.temp, "vdd": vdd,
        "sources": ({
            "ring, comparator, window, bias, converter, supply drift": bench.set_name,
            "reference drift over temperature": "the kit's primary set",
        } if drift else {
            "ring, comparator, window, bias, converter": bench.set_name,
            "drift": "none, the fit holds its own temperature and supply only",
        }),
        "ring": {"curves": curves, "input_capacitance": input_capacitance},
        "reference": {
            "codes": list(CODES),
            "iref": [abs(values[f"iref_{code}"]) for code in CODES],
            "ceff": ceff, "vr": vr,
            "drift": {"temp": temps, "temp_factor": temp_factor,
                      "vdd": supplies, "vdd_factor": supply_factor},
        },
        "converter": {
            "filter_tau": tau, "filter_delay": delay,
            "filter_source": ("charge response to the clock modulation" if dynamics
                              else "10 MHz fundamental of the start run"),
            "start_length_s": start_length,
            "start_s": max(started["settle"], period),
            "start_delay_s": started["delay"],
            "free_s": max(free["settle"], period),
            "free_delay_s": free["delay"],
            "initial": min(max(started["initial"], 0.0), 2.0),
        },
        "bias": {"start_s": max(bias_start[1], period), "start_delay_s": bias_start[0]},
        "comparator": {"cc": comparator["cc"], "hold_capacitance": comparator["hold"],
                       "conductance": comparator["conductance"],
                       "offset": comparator["offset"]},
        "window": {"narrow": [window["narrow_low"], window["narrow_high"]],
                   "wide": [window["wide_low"], window["wide_high"]]},
        "park": {"mid": comparator["park_mid"], "low": comparator["park_low"]},
    }
    log("Cc {:.4g} pF, hold {:.4g} pF with the ring's {:.4g} pF, conductance {:.4g} nS, "
        "offset {:.4g} nA".format(comparator["cc"] * 1e12, comparator["hold"] * 1e12,
                                  input_capacitance * 1e12, comparator["conductance"] * 1e9,
                                  comparator["offset"] * 1e9))
    log("Iref {:.5g} uA at code 64, Ceff {:.5g} pF, Vr {:.5g} V, filter {:.4g} ns "
        "after {:.4g} ns".format(iref_nominal * 1e6, ceff * 1e12, vr, tau * 1e9, delay * 1e9))
    if dynamics:
        tones = ", ".join(
            f"{tone * CLOCK_HZ / MODULATION_CYCLES / 1e3:.0f} kHz {abs(measured) * 1e6:.4g} "
            f"and {abs(fitted) * 1e6:.4g} pC/us at {math.degrees(cmath.phase(measured)):.1f} "
            f"and {math.degrees(cmath.phase(fitted)):.1f} deg ({margin:.0f} times the residual)"
            for tone, measured, fitted, margin in zip(
                MODULATION_TONES, modulation["measured"], modulation["fitted"],
                modulation["margins"]))
        log(f"converter from the clock modulation: pole {tau * 1e9:.4g} ns after the 10 MHz "
            f"fundamental's delay of {delay * 1e9:.4g} ns (the fundamental alone gives a pole "
            f"of {fundamental[0] * 1e9:.4g} ns); residual {100 * modulation['misfit']:.2f}% of "
            f"the charge response over the tones, the converter's transfer within "
            f"{100 * modulation['transfer']:.2f}% at every tone")
        log(f"charge response, measured and fitted: {tones}")
        cpu = modulation["cpu"]
        log(f"clock modulation: {MODULATION_LEAD + MODULATION_CYCLES} cycles after the start "
            f"run, {100 * modulation['points']:.0f}% of its time points and of its "
            f"{cpu:.1f} s of CPU, about {cpu * modulation['points']:.1f} s")
    log(f"start held {start_length * 1e6:.4g} us, {START_CYCLES} cycles of clk10 at "
        f"{parked_hz / 1e6:.4g} MHz from the ring parked in band 1 at mid-window")
    log("start from en: bias {:.3g} us, converter {:.3g} us with start, {:.3g} us "
        "without".format(bias_start[1] * 1e6, started["settle"] * 1e6, free["settle"] * 1e6))
    log("window " + ", ".join(f"{k} {v:.4f} vdd" for k, v in window.items())
        + f", park {comparator['park_mid']:.4f} and {comparator['park_low']:.4f} vdd")
    log("reference drift " + ", ".join(f"{t:g} C {f:.5f}" for t, f in zip(temps, temp_factor))
        + "; " + ", ".join(f"{s:g} V {f:.5f}" for s, f in zip(supplies, supply_factor)))
    for curve in curves:
        log(f"ring at {curve['temp']:g} C, {curve['vdd']:g} V: " + "; ".join(
            f"band {band} " + " ".join(f"{f / 1e6:.0f}" for f in curve["bands"][band])
            for band in range(BANDS)) + " MHz")

    # children's CPU, so a fit that runs beside another also counts the
    # other's decks that end meanwhile
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log(f"fit at {corner}, {bench.temp:g} C, {vdd:g} V: {cpu:.0f} s of CPU in ngspice while it ran")
    return Params(data)


# figures

def lock_bands(model, code):
    """Bands whose balance at code lies inside the window that the lock
    count takes: the narrow window, and the wide one past an end band's
    outer threshold."""
    found = []
    for band in range(BANDS):
        try:
            vc = model.balance_vc(code, band)
        except ValueError:
            continue
        if loop.balance_margin(model, vc, band) > 0:
            found.append(band)
    return found


def worst_figures(figures):
    """The worst of each loop figure over the bands, a dict of figures a
    band, with the band that gives it."""
    pick = {"bandwidth_khz": max, "phase_margin_deg": min, "overshoot_pct": max,
            "kvco_mhz_per_v": max, "jitter_acc_ps": max, "jitter_period_ps": max}
    if not figures:
        raise RuntimeError("no band has loop figures")
    worst = {}
    for name, choose in pick.items():
        missing = [band for band, values in figures.items() if name not in values]
        if missing:
            raise RuntimeError(f"band {missing[0]} has no {name}")
        band = choose(figures, key=lambda band: figures[band][name])
        worst[name] = (figures[band][name], band)
    return worst


def nearest_code(model, target):
    return min(range(128), key=lambda code: abs(model.balance_hz(code) - target))


def fast_end(model, code, band):
    vc = model.balance_vc(code, band)
    speeds = {}
    for temp in DRIFT_TEMPS:
        model.temp = temp
        speeds[temp] = model.ring_hz(vc, band)
    model.temp = model.params.temp
    return max(speeds, key=speeds.get)


def run(folder, models, corner, vdd):
    folder = Path(folder)
    # the code that the factory trim leaves, from a fit at 27 C and 1.8 V where the
    # corner stands elsewhere, run at the corner's conditions; both fits run at once
    from mekref import loop
    params, trim = loop.fits(folder, models, corner, vdd)
    params.data["generated_by"] = "python3 -m mekref.loop --stage model (bench model)"
    params_path = folder / "params.json"
    params.save(params_path)
    params = Params.load(params_path)
    trim_path = folder / "params_trim.json"
    trim.save(trim_path)
    trim_model = Loop(Params.load(trim_path))
    trim_model.temp, trim_model.vdd = TRIM_TEMP, TRIM_VDD
    code = nearest_code(trim_model, TARGET_RING_HZ)
    model = Loop(params)
    bands = lock_bands(model, code)

    from mekref import rtl
    log("logic: running the RTL (mekref.rtl) in Icarus around the model")
    power_up = rtl.run("power_up", params_path, folder / "rtl", code=code)
    trim = rtl.run("trim", trim_path, folder / "rtl")
    if "band" not in power_up:
        raise RuntimeError("the RTL power-up case reports no band")
    band = int(power_up["band"])
    log(f"the balance at code {code} lies inside the lock window in band "
        f"{', '.join(map(str, bands)) or 'none'}; the RTL's power-up search locks in band {band}")
    if band not in bands:
        log(f"band {band}, where the RTL locks, is judged too")
        bands = sorted(set(bands) | {band})
    start = fast_end(model, code, band)
    stop = DRIFT_TEMPS[1] if start == DRIFT_TEMPS[0] else DRIFT_TEMPS[0]
    drift = rtl.run("drift", params_path, folder / "rtl", code=code, start_temp=start,
                    stop_temp=stop, sweep_cycles=SWEEP_CYCLES)
    for name, result in (("power_up", power_up), ("trim", trim), ("drift", drift)):
        log(f"RTL case {name}: " + json.dumps(result))
        if result.get("failed"):
            log(f"RTL case {name} failed its own checks: {result['failed']}")
    log(f"drift case from {start:g} C to {stop:g} C over {SWEEP_CYCLES} cycles at {vdd:g} V")

    # every band that can hold lock is judged, since which one the loop
    # settles in depends on where the search starts
    from mekref import jitter
    noise = jitter.estimate(folder / "jitter", models, model, code, bands)
    figures = {}
    for each in bands:
        figures[each] = {**model.linear_figures(code, each), **noise[each]}
        log(f"band {each}: bandwidth {figures[each]['bandwidth_khz']:.4g} kHz, phase margin "
            f"{figures[each]['phase_margin_deg']:.4g} deg, overshoot "
            f"{figures[each]['overshoot_pct']:.3g}%, jitter {figures[each]['jitter_acc_ps']:.4g} "
            f"ps over 16 output cycles and {figures[each]['jitter_period_ps']:.3g} ps over one")
    worst = worst_figures(figures)
    log("worst over the bands: " + ", ".join(
        f"{name} {value:.4g} in band {each}" for name, (value, each) in worst.items()))
    noisiest = worst["jitter_acc_ps"][1]
    per_band = {f"band{each}_{name}": figures[each][name] for each in bands
                for name in ("bandwidth_khz", "phase_margin_deg", "overshoot_pct",
                             "jitter_acc_ps", "jitter_period_ps")}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "lock_us": power_up["lock_us"],
        "lock_early": power_up["lock_early"],
        "trim_code": trim["code"],
        "trim_error_pct": abs(trim["trim_error_pct"]),
        **{name: value for name, (value, _) in worst.items()},
        "lock_band": band,
        "drift_band_changes": drift["band_changes"],
        "drift_out_of_lock_us": drift["out_of_lock_us"],
        "drift_margin_mv": drift["least_margin_mv"],
        "drift_peak_mhz": drift["peak_mhz"],
        **{name: value for name, value in noise[noisiest].items()
           if name not in ("jitter_acc_ps", "jitter_period_ps")},
        **per_band,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="one fit of the model in a run folder")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--models", type=Path, required=True,
                        help="file of the deck's model and circuit lines, one a line")
    args = parser.parse_args(argv)

    models = [line for line in args.models.read_text().splitlines() if line.strip()]
    fit(args.dir, models, args.corner, args.vdd, args.temp)
    log(f"wrote {args.dir / 'fit.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
