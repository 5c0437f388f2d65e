"""Sampled loop model at the converter rate, with parameters fitted to the
block benches at one corner.

One step is one clk10 cycle. The hold samples Cc at the start of the cycle
and holds vc through it, the ring runs at the frequency of that vc, and the
converter dumps Cs into its filter node just after the sample. Cc collects
Iref over the whole cycle and gives back what the converter has drawn from
its filter node by the next sample.
"""

import json
import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RING_PER_CYCLE = 32
BANDS = 4
RING_DIP = 0.01

# settling marks of the start-up fits: bias within 0.2%, converter within 1%
BIAS_SETTLED = 0.002
CONVERTER_SETTLED = 0.01

# time since en of a loop preset in its running state, far past both starts
RUNNING = 1e-3

CONDITION_TOLERANCE = 1e-6


class ParamsError(ValueError):
    pass


def filter_shares(period, delay, tau):
    """Shares of the converter's owed charge and of a fresh dump that are
    still owed at the end of a cycle, as (kept, late_kept)."""
    delay = min(delay, period)
    return math.exp(-period / tau), math.exp(-(period - delay) / tau)


def cycle_charges(periods, dump, delay, tau, steady):
    """Charge that the converter draws in each cycle of a run of cycle
    lengths, dumping at the start of each, from its running state at the
    steady cycle length."""
    kept, late_kept = filter_shares(steady, delay, tau)
    owed = dump * late_kept / (1 - kept)
    drawn = np.empty(len(periods))
    for index, period in enumerate(periods):
        kept, late_kept = filter_shares(period, delay, tau)
        drawn[index] = owed * (1 - kept) + dump * (1 - late_kept)
        owed = owed * kept + dump * late_kept
    return drawn


class ConditionError(RuntimeError):
    """A temperature or supply outside what the fit covers. Not a ValueError,
    so that a search over bands or codes does not pass it over."""


def _number(data, key, where, positive=True):
    if key not in data:
        raise ParamsError(f"{where} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where}.{key} is not a number")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ParamsError(f"{where}.{key} = {value} is out of range")
    return value


def _vector(data, key, where, least=2, positive=False, rising=False):
    if key not in data or not isinstance(data[key], list):
        raise ParamsError(f"{where} has no list {key}")
    try:
        values = np.array(data[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ParamsError(f"{where}.{key} holds a value that is not a number") from error
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise ParamsError(f"{where}.{key} needs {least} finite values or more")
    if positive and np.any(values <= 0):
        raise ParamsError(f"{where}.{key} needs positive values")
    if rising and np.any(np.diff(values) <= 0):
        raise ParamsError(f"{where}.{key} must rise")
    return values


def _start(data, prefix, where):
    """Delay and settling time of a start-up, as (delay, time constant)."""
    delay = _number(data, f"{prefix}_delay_s", where, positive=False)
    settle = _number(data, f"{prefix}_s", where)
    if delay < 0 or settle < delay:
        raise ParamsError(f"{where}.{prefix} settles before its delay")
    return delay, settle - delay


def _section(data, key):
    if not isinstance(data.get(key), dict):
        raise ParamsError(f"no section {key}")
    return data[key]


@dataclass
class Curves:
    """Ring frequency against vc in every band at one temperature and supply."""
    temp: float
    vdd: float
    vc: np.ndarray
    bands: list

    def frequency(self, vc, band):
        freqs = self.bands[band]
        if vc <= self.vc[0]:
            slope = max(0.0, (freqs[1] - freqs[0]) / (self.vc[1] - self.vc[0]))
            value = freqs[0] + slope * (vc - self.vc[0])
        elif vc >= self.vc[-1]:
            slope = max(0.0, (freqs[-1] - freqs[-2]) / (self.vc[-1] - self.vc[-2]))
            value = freqs[-1] + slope * (vc - self.vc[-1])
        else:
            value = float(np.interp(vc, self.vc, freqs))
        # the ring never stops, so the extrapolation is floored
        return max(value, 0.1 * freqs[0])


class Params:
    def __init__(self, data):
        if not isinstance(data, dict):
            raise ParamsError("parameters must be a mapping")
        self.data = data
        self.corner = data.get("corner")
        if not isinstance(self.corner, str):
            raise ParamsError("no corner name")
        self.temp = _number(data, "temp", "params", positive=False)
        self.vdd = _number(data, "vdd", "params")

        ring = _section(data, "ring")
        self.curves = []
        if not isinstance(ring.get("curves"), list) or not ring["curves"]:
            raise ParamsError("ring has no curves")
        for index, entry in enumerate(ring["curves"]):
            where = f"ring.curves[{index}]"
            if not isinstance(entry, dict):
                raise ParamsError(f"{where} is not a mapping")
            vc = _vector(entry, "vc", where, least=3, rising=True)
            bands = entry.get("bands")
            if not isinstance(bands, list) or len(bands) != BANDS:
                raise ParamsError(f"{where} needs {BANDS} bands")
            curves = []
            for band in range(BANDS):
                freqs = _vector({"f": bands[band]}, "f", f"{where}.bands[{band}]",
                                least=vc.size, positive=True)
                if freqs.size != vc.size:
                    raise ParamsError(f"{where}.bands[{band}] does not match vc")
                # where the vc devices are off the frequency is flat, and the
                # measurement may dip by a fraction of a percent
                if np.any(np.diff(freqs) < -RING_DIP * freqs[1:]) or freqs[-1] <= freqs[0]:
                    raise ParamsError(f"{where}.bands[{band}] does not rise with vc")
                curves.append(freqs)
            self.curves.append(Curves(
                _number(entry, "temp", where, positive=False),
                _number(entry, "vdd", where), vc, curves))
        self.nominal = self._curve(self.temp, self.vdd)
        self.hold_load = _number(ring, "input_capacitance", "ring", positive=False)

        reference = _section(data, "reference")
        self.codes = _vector(reference, "codes", "reference", rising=True)
        self.iref = _vector(reference, "iref", "reference", positive=True)
        if self.iref.size != self.codes.size:
            raise ParamsError("reference.iref does not match reference.codes")
        self.ceff = _number(reference, "ceff", "reference")
        self.vr = _number(reference, "vr", "reference")
        # a fit without drift runs holds one point on each axis, its own
        drift = _section(reference, "drift")
        self.ref_temps = _vector(drift, "temp", "reference.drift", least=1, rising=True)
        self.ref_temp_factor = _vector(drift, "temp_factor", "reference.drift", least=1,
                                       positive=True)
        self.ref_vdds = _vector(drift, "vdd", "reference.drift", least=1, rising=True)
        self.ref_vdd_factor = _vector(drift, "vdd_factor", "reference.drift", least=1,
                                      positive=True)
        if (self.ref_temp_factor.size != self.ref_temps.size
                or self.ref_vdd_factor.size != self.ref_vdds.size):
            raise ParamsError("reference.drift factors do not match their axes")
        self.span = ((float(self.ref_temps[0]) - CONDITION_TOLERANCE,
                      float(self.ref_temps[-1]) + CONDITION_TOLERANCE),
                     (float(self.ref_vdds[0]) - CONDITION_TOLERANCE,
                      float(self.ref_vdds[-1]) + CONDITION_TOLERANCE))
        if not self.covers(self.temp, self.vdd):
            raise ParamsError("reference.drift does not cover the fit's own condition")

        converter = _section(data, "converter")
        self.filter_tau = _number(converter, "filter_tau", "converter")
        self.filter_delay = _number(converter, "filter_delay", "converter", positive=False)
        self.converter_start = _start(converter, "start", "converter")
        self.converter_free = _start(converter, "free", "converter")
        self.converter_initial = _number(converter, "initial", "converter", positive=False)

        self.bias_start = _start(_section(data, "bias"), "start", "bias")

        comparator = _section(data, "comparator")
        self.cc = _number(comparator, "cc", "comparator")
        self.hold = _number(comparator, "hold_capacitance", "comparator")
        self.conductance = _number(comparator, "conductance", "comparator", positive=False)
        self.offset = _number(comparator, "offset", "comparator", positive=False)

        window = _section(data, "window")
        self.narrow = _vector(window, "narrow", "window", rising=True, positive=True)
        self.wide = _vector(window, "wide", "window", rising=True, positive=True)
        if self.narrow.size != 2 or self.wide.size != 2:
            raise ParamsError("window thresholds come in pairs")
        if not (self.wide[0] < self.narrow[0] and self.narrow[1] < self.wide[1] < 1):
            raise ParamsError("window thresholds are out of order")

        park = _section(data, "park")
        self.park_mid = _number(park, "mid", "park")
        self.park_low = _number(park, "low", "park")
        if not (self.park_low <= self.park_mid < 1):
            raise ParamsError("park levels are out of order")

    def covers(self, temp, vdd):
        """Whether temp and vdd lie inside the span of the fitted drift."""
        (cold, hot), (low, high) = self.span
        return cold <= temp <= hot and low <= vdd <= high

    def _curve(self, temp, vdd):
        for curve in self.curves:
            if abs(curve.temp - temp) < 1e-6 and abs(curve.vdd - vdd) < 1e-6:
                return curve
        raise ParamsError(f"ring has no curve at {temp} C and {vdd} V")

    @property
    def share(self):
        """Share of the held charge that stays on the hold side at a sample."""
        hold = self.hold + self.hold_load
        return hold / (self.cc + hold)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ParamsError(f"cannot read {path}: {error}") from error
        return cls(data)

    def save(self, path):
        Path(path).write_text(json.dumps(self.data, indent=1) + "\n")


@dataclass(frozen=True)
class Sample:
    above: bool
    below: bool
    period: float
    f_ring: float
    vc: float
    cc: float
    iref: float


class Loop:
    def __init__(self, params, rc_scale=1.0):
        self.params = params
        self.rc_scale = rc_scale
        self.temp = params.temp
        self.vdd = params.vdd
        self.time = 0.0
        self.since_enable = None
        self.readiness = params.converter_initial
        self.owed = 0.0
        self.cc = params.park_mid * self.vdd
        self.vc = self.cc

    # ring and reference at the present conditions

    def _check_condition(self):
        # the drift is held flat past its ends, so a model asked beyond them
        # would give its own condition's figures without a word
        if not self.params.covers(self.temp, self.vdd):
            raise ConditionError(
                f"the fit at {self.params.corner} covers {self.params.ref_temps[0]:g} to "
                f"{self.params.ref_temps[-1]:g} C and {self.params.ref_vdds[0]:g} to "
                f"{self.params.ref_vdds[-1]:g} V, not {self.temp:g} C and {self.vdd:g} V")

    def ring_hz(self, vc, band):
        self._check_condition()
        p = self.params
        frequency = p.nominal.frequency(vc, band)
        frequency *= self._ring_ratio(vc, band, [c for c in p.curves if c.vdd == p.vdd],
                                      "temp", self.temp)
        frequency *= self._ring_ratio(vc, band, [c for c in p.curves if c.temp == p.temp],
                                      "vdd", self.vdd)
        return frequency

    def _ring_ratio(self, vc, band, curves, axis, value):
        curves = sorted(curves, key=lambda curve: getattr(curve, axis))
        if len(curves) < 2:
            return 1.0
        points = [getattr(curve, axis) for curve in curves]
        base = self.params.nominal.frequency(vc, band)
        ratios = [curve.frequency(vc, band) / base for curve in curves]
        return float(np.interp(value, points, ratios))

    def reference_factor(self):
        self._check_condition()
        p = self.params
        return (float(np.interp(self.temp, p.ref_temps, p.ref_temp_factor))
                * float(np.interp(self.vdd, p.ref_vdds, p.ref_vdd_factor)))

    def iref(self, code):
        p = self.params
        if not 0 <= code <= 127:
            raise ValueError(f"trim code {code} is outside 0 to 127")
        return (float(np.interp(code, p.codes, p.iref)) * self.reference_factor()
                / self.rc_scale)

    @property
    def dump(self):
        return self.params.ceff * self.params.vr

    def _filter(self, period):
        return filter_shares(period, self.params.filter_delay, self.params.filter_tau)

    def thresholds(self, narrow):
        pair = self.params.narrow if narrow else self.params.wide
        return pair[0] * self.vdd, pair[1] * self.vdd

    def preset(self, vc, band):
        """Running state at a held vc: bias and converter started long ago,
        and the converter owing what a steady clock at that vc leaves owed."""
        self.since_enable = RUNNING
        self.readiness = 1.0
        kept, late_kept = self._filter(RING_PER_CYCLE / self.ring_hz(vc, band))
        self.owed = self.dump * late_kept / (1 - kept)
        self.cc = self.vc = vc

    # one clk10 cycle

    def step(self, en=1, park=0, parklow=0, start=0, narrow=1, band=1, code=64):
        p = self.params
        f_ring = self.ring_hz(self.vc, band)
        period = RING_PER_CYCLE / f_ring

        # bias and converter start
        if en:
            self.since_enable = 0.0 if self.since_enable is None else self.since_enable
            delay, rise = p.bias_start
            late = self.since_enable + period / 2 - delay
            bias = 0.0 if late <= 0 else 1 - math.exp(
                -late * math.log(1 / BIAS_SETTLED) / max(rise, 1e-12))
            delay, rise = p.converter_start if start else p.converter_free
            late = min(self.since_enable + period - delay, period)
            if late > 0:
                self.readiness += (1 - self.readiness) * (
                    1 - math.exp(-late * math.log(1 / CONVERTER_SETTLED) / max(rise, 1e-12)))
            self.since_enable += period
        else:
            self.since_enable = None
            bias = 0.0
        iref = self.iref(code) * bias

        # dump just after the sample; its charge reaches the output after the
        # filter's delay and then through its pole
        dump = self.dump * self.readiness
        kept, late_kept = self._filter(period)
        drawn = self.owed * (1 - kept) + dump * (1 - late_kept)
        self.owed = self.owed * kept + dump * late_kept

        if not en or park:
            level = p.park_low if (park and parklow) else p.park_mid
            self.cc = self.vc = level * self.vdd
        else:
            mid = p.park_mid * self.vdd
            leak = p.offset - p.conductance * (self.cc - mid)
            self.cc += (iref * period - drawn + leak * period) / p.cc
            self.cc = min(max(self.cc, 0.0), self.vdd)
            share = p.share
            self.vc = self.cc = (1 - share) * self.cc + share * self.vc

        self.time += period
        low, high = self.thresholds(narrow)
        return Sample(above=self.vc > high, below=self.vc < low, period=period,
                      f_ring=f_ring, vc=self.vc, cc=self.cc, iref=iref)

    # static balance

    def balance_hz(self, code, band=None):
        """Ring frequency where the loop balances for that code.

        With a band, the comparator's output conductance is taken at the
        vc that balances in that band.
        """
        p = self.params
        inflow = self.iref(code) + p.offset
        if band is None:
            return RING_PER_CYCLE * inflow / self.dump
        vc = self.balance_vc(code, band)
        return self.ring_hz(vc, band)

    def balance_vc(self, code, band):
        p = self.params
        mid = p.park_mid * self.vdd

        def error(vc):
            inflow = self.iref(code) + p.offset - p.conductance * (vc - mid)
            return inflow * RING_PER_CYCLE / self.ring_hz(vc, band) - self.dump

        low, high = 0.0, self.vdd
        if error(low) < 0 or error(high) > 0:
            raise ValueError(f"band {band} cannot balance code {code} between the rails")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if error(middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # small-signal loop

    def open_loop(self, code, band):
        """Loop gain around the balance, as a sampled state-space system.

        States are the held vc and the charge that the converter still owes
        at the end of the cycle. The input is the deviation of the cycle length and
        the output the deviation that the held vc gives back, sign reversed,
        so the loop closes with negative feedback.
        """
        import control

        p = self.params
        vc = self.balance_vc(code, band)
        f0 = self.ring_hz(vc, band)
        step = 1e-3 * self.vdd
        kvco = (self.ring_hz(vc + step, band) - self.ring_hz(vc - step, band)) / (2 * step)
        period = RING_PER_CYCLE / f0
        gain = period * kvco / f0

        kept, late_kept = self._filter(period)
        owed = self.dump * late_kept / (1 - kept)
        through = (owed * kept + self.dump * late_kept) / p.filter_tau
        share = p.share
        inflow = self.dump / period
        a = np.array([
            [1 - (1 - share) * p.conductance * period / p.cc,
             -(1 - share) * (1 - kept) / p.cc],
            [0.0, kept]])
        b = np.array([[(1 - share) * (inflow - through) / p.cc], [-through]])
        c = np.array([[gain, 0.0]])
        return control.ss(a, b, c, np.zeros((1, 1)), period), kvco, f0

    def linear_figures(self, code, band):
        import control

        loop, kvco, f0 = self.open_loop(code, band)
        # the integrator's pole at z = 1 divides by zero at dc, and the margin
        # search says so on stderr, where a bench log would read it as a figure
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            _, margin, _, crossover = control.margin(loop)
        if not math.isfinite(crossover) or not math.isfinite(margin):
            raise ValueError("the open loop has no gain crossover")

        # frequency step response to a step of the reference current
        p = self.params
        a, b, c = loop.A, loop.B, loop.C
        closed = a - b @ c
        inject = np.array([[(1 - p.share) * loop.dt / p.cc], [0.0]])
        frequency = control.ss(closed, inject, np.array([[kvco, 0.0]]),
                               np.zeros((1, 1)), loop.dt)
        cycles = np.arange(400) * loop.dt
        response = control.step_response(frequency, cycles).outputs
        final = response[-1]
        if final <= 0:
            raise ValueError("the closed loop does not follow a step")
        overshoot = max(0.0, 100 * (response.max() - final) / final)
        return {
            "bandwidth_khz": float(crossover) / (2 * math.pi) / 1e3,
            "phase_margin_deg": float(margin),
            "overshoot_pct": float(overshoot),
            "kvco_mhz_per_v": float(kvco) / 1e6,
            "balance_mhz": float(f0) / 1e6,
        }
