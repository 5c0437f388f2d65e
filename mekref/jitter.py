"""Random jitter estimate from the ring's impulse sensitivity function and
.noise at the bias points of its cycle, carried through the fitted loop.

ngspice has no periodic noise analysis and its devices are silent in
transient, so no figure here comes from a noisy run.
"""

import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mekref import edges

BOLTZMANN = 1.380649e-23
STAGES = 7
OUTPUT_CYCLES = 16

# kicks into the first stage's output
KICKS = 20
KICK_GAP = 5
KICK_SKIP = 3
KICK_SHARE = 0.02
NODE_GUESS = 6e-15
KICK_RISE = 2e-12
KICK_FLAT = 8e-12
# from its third cycle after the initial condition the ring is within 2e-4
# of its period, and the period run averages the second half of these cycles
LEAD_CYCLES = 14
STEPS_PER_CYCLE = 200
RAIL_SHARE = 0.1
LEAST_SHARE, MOST_SHARE = 0.005, 0.05

# .noise at the bias points of one cycle
NOISE_POINTS = 16
RING_NOISE_BAND = (1e3, 1e9)
REFERENCE_NOISE_BAND = (1e2, 1e8)
POINTS_PER_DECADE = 10

# integration of the timing error; wander below LOWEST_HZ is frequency
# error, which the accuracy rows hold, and GRID_LOW_HZ shows its size
LOWEST_HZ = 1e3
GRID_LOW_HZ = 1e2
GRID_POINTS = 40000
SMOOTH_CYCLES = 50
TOP_RATIO = 10

NOTE = ("note: jitter_acc_ps and jitter_period_ps are estimates from the ring's impulse "
        "sensitivity function (charge kicks in one transient) and .noise at the bias points "
        "of its cycle, carried through the fitted loop model; ngspice devices are silent in "
        "transient and no noisy transient was run")


def log(message):
    print(message, file=sys.stderr, flush=True)


# measurements

def paired_shift(reference, kicked, start, stop, period):
    """Mean delay of the kicked run's edges behind the unkicked run's,
    over the unkicked edges inside [start, stop]."""
    reference = edges.window(reference, start, stop)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 1 or kicked.size < 1:
        raise edges.MeasurementError(f"no edges to pair from {start:.4g} s to {stop:.4g} s")
    nearest = kicked[np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)]
    before = kicked[np.clip(np.searchsorted(kicked, reference) - 1, 0, kicked.size - 1)]
    pick = np.where(np.abs(nearest - reference) < np.abs(before - reference), nearest, before)
    shift = pick - reference
    if np.any(np.abs(shift) > period / 4):
        raise edges.MeasurementError(
            f"an edge moved by more than a quarter period near {start:.4g} s")
    return float(np.mean(shift))


def kick_response(reference, kicked, node, kicks, period, skip=KICK_SKIP):
    """Phase of each kick on the kicked node's cycle, and the delay that it
    leaves on the output edges once settled.

    reference and kicked are output edges of the unkicked and kicked runs,
    node the kicked node's rising edges in the kicked run, kicks the
    centres of the kicks in time order. A kick's delay is read over the
    edges from skip periods after it to the next kick, against the same
    reading before it.
    """
    kicks = np.asarray(kicks, dtype=float)
    node = np.asarray(node, dtype=float)
    if kicks.size < 3 or np.any(np.diff(kicks) <= (skip + 1) * period):
        raise edges.MeasurementError("kicks are too few or too close for their delays to settle")
    if not period > 0:
        raise edges.MeasurementError("the period must be positive")
    first = kicks[0] - (kicks[1] - kicks[0]) + skip * period
    shifts = [paired_shift(reference, kicked, first, kicks[0], period)]
    ends = list(kicks[1:]) + [kicks[-1] + (kicks[-1] - kicks[-2])]
    for at, end in zip(kicks, ends):
        shifts.append(paired_shift(reference, kicked, at + skip * period, end, period))
    delays = np.diff(shifts)

    phases = []
    for at in kicks:
        later = np.searchsorted(node, at)
        if later == 0 or later >= node.size:
            raise edges.MeasurementError(f"the kicked node has no cycle around {at:.4g} s")
        begin, end = node[later - 1], node[later]
        if not 0.5 * period < end - begin < 1.5 * period:
            raise edges.MeasurementError(f"the kicked node's cycle at {at:.4g} s is garbled")
        phases.append(2 * math.pi * ((at - begin) / period % 1))
    return np.array(phases), delays


def isf(delays, period, charge, qmax):
    """Impulse sensitivity from the delays that kicks of one charge leave:
    a kick that delays the edges has a negative sensitivity."""
    if not (period > 0 and charge != 0 and qmax > 0):
        raise edges.MeasurementError("period, charge and qmax must be positive")
    return -2 * math.pi * np.asarray(delays, dtype=float) / period * qmax / charge


def periodic(phases, values, points=None):
    """Values over a cycle, resampled on a uniform grid of phase."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 4:
        raise edges.MeasurementError("a cycle needs four points or more, one value each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise edges.MeasurementError("a phase or value is not a number")
    if np.any(phases < 0) or np.any(phases >= 2 * math.pi):
        raise edges.MeasurementError("phases must lie in one cycle")
    order = np.argsort(phases)
    grid = np.linspace(0, 2 * math.pi, points or 720, endpoint=False)
    return grid, np.interp(grid, phases[order], values[order], period=2 * math.pi)


def gamma_figures(phases, gamma):
    """rms and mean of the impulse sensitivity over a cycle."""
    _, resampled = periodic(phases, gamma)
    return float(np.sqrt(np.mean(resampled ** 2))), float(np.mean(resampled))


def fit_flicker(frequency, density):
    """White level and flicker coefficient of a current noise density,
    density = white + flicker / frequency, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or frequency.size < 4:
        raise edges.MeasurementError("a spectrum needs four points or more")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise edges.MeasurementError("a spectrum needs positive finite densities")
    rows = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(frequency.size), rcond=None)
    if not white > 0 or flicker < 0:
        raise edges.MeasurementError(f"the spectrum fits no white floor ({white:.3g}, {flicker:.3g})")
    return float(white), float(flicker)


def accumulated_jitter(frequency, timing, delay):
    """rms change of the timing error over delay, from its single-sided
    density (s^2/Hz) on a rising grid that ends in a 1/f^2 slope."""
    frequency = np.asarray(frequency, dtype=float)
    timing = np.asarray(timing, dtype=float)
    if frequency.size != timing.size or frequency.size < 2:
        raise edges.MeasurementError("frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise edges.MeasurementError("the frequency grid must rise from above zero")
    if not (np.all(np.isfinite(timing)) and np.all(timing >= 0)):
        raise edges.MeasurementError("the timing density must be finite and not negative")
    if not delay > 0:
        raise edges.MeasurementError("the delay must be positive")
    weight = np.where(frequency < SMOOTH_CYCLES / delay,
                      np.sin(math.pi * frequency * delay) ** 2, 0.5)
    integrand = 4 * timing * weight
    area = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(frequency)))
    tail = 2 * timing[-1] * frequency[-1]
    return math.sqrt(area + tail)


# the fitted loop

def loop_responses(model, code, band, frequency):
    """Sensitivity of the ring's phase noise to the loop, 1 / (1 + L), and
    the transfer from a current at Cc to the ring's frequency (Hz/A), on
    the frequency grid, with the latter's dc value, the ring's gain and the
    cycle. Beyond half the converter rate the loop is taken as open and the
    reference's current as held off."""
    system, kvco, f0 = model.open_loop(code, band)
    p = model.params
    a, b, c = np.asarray(system.A), np.asarray(system.B), np.asarray(system.C)
    inject = np.array([[(1 - p.share) * system.dt / p.cc], [0.0]])
    output = np.array([[kvco, 0.0]])
    closed = a - b @ c
    size = a.shape[0]
    high_pass = np.ones(frequency.size, dtype=complex)
    reference = np.zeros(frequency.size, dtype=complex)
    inside = frequency < 0.5 / system.dt
    for index in np.flatnonzero(inside):
        z = np.exp(2j * math.pi * frequency[index] * system.dt)
        gain = (c @ np.linalg.solve(z * np.eye(size) - a, b))[0, 0]
        high_pass[index] = 1 / (1 + gain)
        reference[index] = (output @ np.linalg.solve(z * np.eye(size) - closed, inject))[0, 0]
    dc = (output @ np.linalg.solve(np.eye(size) - closed, inject))[0, 0]
    return high_pass, reference, float(np.real(dc)), kvco, system.dt


def hold_noise(model, kvco, cycle, frequency):
    """Frequency noise (Hz^2/Hz) of the ring from the hold's kT/C.

    Each time the hold opens it leaves a fresh thermal charge between Cc
    and the hold side, which moves the held vc for one cycle and leaves
    the total charge, so it is a held white sequence of frequency errors.
    """
    p = model.params
    held = p.hold + p.hold_load
    variance = BOLTZMANN * (model.temp + 273.15) * p.cc / (held * (p.cc + held))
    return 2 * kvco ** 2 * variance * cycle * np.sinc(frequency * cycle) ** 2


# decks

def ring_nodes(circuits):
    """Stage output nodes n1 and n7 of the ring subcircuit, checked in the
    netlist that the run includes."""
    for line in circuits:
        path = Path(line.split(None, 1)[1].strip().strip('"'))
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        found = re.search(r"(?ims)^\.subckt\s+ring\s.*?^\.ends", text)
        if not found:
            continue

        # drain and gate of each instance
        drives = set()
        for row in found.group(0).lower().splitlines()[1:]:
            fields = row.split("$")[0].split()
            if len(fields) >= 3 and fields[0].startswith(("x", "m")):
                drives.add((fields[1], fields[2]))
        loop = [(f"n{stage}", f"n{stage - 1 if stage > 1 else STAGES}")
                for stage in range(1, STAGES + 1)]
        missing = [f"{drain} from {gate}" for drain, gate in loop if (drain, gate) not in drives]
        if missing:
            raise RuntimeError(f"the ring in {path} is not a loop of {STAGES} stages n1 to "
                               f"n{STAGES}: nothing drives {', '.join(missing)}")
        return "xring.n1", f"xring.n{STAGES}"
    raise RuntimeError("no included netlist holds the ring subcircuit")


def ring_body(vdd, vc, band, kicks=None, charge=0.0, held=False):
    source = [f"vvc vc 0 {vc:.6g}"] if held else [
        f"vvc vc_drive 0 {vc:.6g}", "rvc vc_drive vc 1k", "chold vc 0 0.2p"]
    levels = [vdd if band & 1 else 0, vdd if band >> 1 else 0]
    body = ["vdd vdd 0 {vdd}", *source]
    for bit, level in enumerate(levels):
        body += ([f"vband{bit} band{bit} 0 {level:g}"] if held else
                 [f"vband{bit} band{bit}_drive 0 {level:g}", f"rband{bit} band{bit}_drive band{bit} 1k"])
    body += ["xring vdd 0 vc band0 band1 ring_out ring",
             "xdiv2 vdd 0 ring_out clk160 clk160b div2",
             "cload1 clk160 0 5f",
             "cload2 clk160b 0 5f"]
    if kicks is not None:
        height = charge / (KICK_RISE + KICK_FLAT)
        points = ["0 0"]
        for at in kicks:
            begin = at - 0.5 * KICK_FLAT - KICK_RISE
            points += [f"{begin:.6e} 0", f"{begin + KICK_RISE:.6e} {height:.6e}",
                       f"{begin + KICK_RISE + KICK_FLAT:.6e} {height:.6e}",
                       f"{begin + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
        body.append(f"ikick 0 xring.n1 pwl({' '.join(points)})")
    return body


def noise_control(name, points, output, span):
    low, high = span
    decades = round(math.log10(high / low))
    control = []
    for index, alters in enumerate(points):
        control += alters
        control += [f"noise v({output}) vdummy dec {POINTS_PER_DECADE} {low:g} {high:g}",
                    f"setplot noise{2 * index + 1}",
                    f"wrdata {name}{index} onoise_spectrum"]
    return control, decades * POINTS_PER_DECADE + 1


def read_spectrum(path, least):
    data = edges.read_wrdata(path, ["density"])
    if data["time"].size < least:
        raise edges.MeasurementError(f"{path} holds {data['time'].size} points, not {least}")
    return data["time"], data["density"] ** 2


# the estimate

def target_point(model, frequency):
    """Band and vc at which the model's ring runs at frequency: of the bands
    that reach it, the one whose vc lies nearest mid-window."""
    from mekref import loop

    found = []
    for band in range(len(model.params.nominal.bands)):
        try:
            vc = loop.vc_for(model, band, frequency)
        except ValueError:
            continue
        found.append((abs(vc / model.vdd - model.params.park_mid), band, vc))
    if not found:
        raise RuntimeError(f"no band of the model's ring reaches {frequency / 1e6:.1f} MHz")
    _, band, vc = min(found)
    return band, vc


def estimate(folder, models, model, code, band):
    from mekref import model_bench

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(folder)
    bench = model_bench.Bench(folder, models, model.params.corner, model.vdd)
    vdd = model.vdd
    kicked_node, input_node = ring_nodes(bench.circuits)
    lock_hz = model.balance_hz(code, band)
    ring_band, vc = target_point(model, model_bench.TARGET_RING_HZ)
    f0 = model.ring_hz(vc, ring_band)
    charge = KICK_SHARE * NODE_GUESS * vdd
    step = 1 / (f0 * STEPS_PER_CYCLE)
    lead = LEAD_CYCLES / f0
    log(f"jitter estimate: the ring at vc {vc:.4f} V in band {ring_band} for {f0 / 1e6:.1f} MHz, "
        f"the loop at code {code} in band {band}, which balances at {lock_hz / 1e6:.1f} MHz "
        f"(model); {KICKS} kicks of {charge * 1e15:.3g} fC on {kicked_node}")

    # the kicks are spaced by the ring's own period, because a fitted
    # frequency off by a few tenths of a percent would bunch their phases
    bench.run("isf_period", ring_body(vdd, vc, ring_band) + [f".ic v({kicked_node})=0"],
              [f"tran {step:.4g} {lead:.4g} 0 {step:.4g}", "wrdata isf_period v(ring_out)"])
    wave = bench.wave("isf_period", ["out"])
    running = edges.window(edges.crossings(wave["time"], wave["out"], vdd / 2), lead / 2)
    period = float(np.mean(edges.periods(running, least=5)))
    kicks = [lead + index * (KICK_GAP + 1 / KICKS) * period for index in range(KICKS)]
    stop = kicks[-1] + KICK_GAP * period

    transient = [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    saved = f"v(ring_out) v({kicked_node}) v({input_node})"

    def ring_run(name, amount):
        body = ring_body(vdd, vc, ring_band, kicks, amount) + [f".ic v({kicked_node})=0"]
        bench.run(name, body, transient + [f"wrdata {name} {saved}"])
        wave = bench.wave(name, ["out", "node", "input"])
        if wave["time"][-1] < 0.999 * stop:
            raise edges.MeasurementError(f"{name} ended early")
        return wave

    current = abs(model.iref(code))

    def reference_noise(kind):
        if kind == "bias":
            body = bench.bias_body() + ["hmeas nmeas 0 vmeas 1"]
            alters = [f"alter ven dc = {vdd:g}", *bench.code_lines(code, vdd),
                      *bench.op_lines("n")]
        else:
            body = [line.replace("rforce vc vc_meter 1e12", "vshort vc vc_meter 0")
                    for line in bench.comparator_body(current, "1 0", 0.0, 1e-6)]
            if body == bench.comparator_body(current, "1 0", 0.0, 1e-6):
                raise RuntimeError("the comparator body has no rforce line to replace")
            body += ["hmeas nmeas 0 vmeter 1"]
            alters = [f"alter vsample_hold dc = {vdd:g}",
                      f"alter vforce dc = {model.balance_vc(code, band):.6g}", "op"]
        body += ["vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k"]
        control, count = noise_control(f"{kind}_noise", [alters], "nmeas", REFERENCE_NOISE_BAND)
        text = bench.run(f"{kind}_noise", body, control)
        if kind == "bias":
            values = model_bench.printed(text, ["offset_n"])
            bench.regulated(values, ["offset_n"])
        return read_spectrum(folder / f"{kind}_noise0", count)

    with ThreadPoolExecutor(max_workers=model_bench.SIMULTANEOUS) as pool:
        kicked_job = pool.submit(ring_run, "isf_kicked", charge)
        quiet_job = pool.submit(ring_run, "isf_quiet", 0.0)
        bias_job = pool.submit(reference_noise, "bias")
        comparator_job = pool.submit(reference_noise, "comparator")
        kicked, quiet = kicked_job.result(), quiet_job.result()

        # bias points of one late cycle of the unkicked run
        time = quiet["time"]
        rises = edges.crossings(time, quiet["node"], vdd / 2)
        rises = rises[rises < stop - 2 * period]
        if rises.size < 2:
            raise edges.MeasurementError("the unkicked ring made too few cycles")
        start, end = rises[-2], rises[-1]
        instants = start + (end - start) * np.arange(NOISE_POINTS) / NOISE_POINTS
        node_levels = np.interp(instants, time, quiet["node"])
        input_levels = np.interp(instants, time, quiet["input"])
        points = [[f"alter vforce dc = {level_in:.6g}", f"alter vhold dc = {level_out:.6g}"]
                  for level_in, level_out in zip(input_levels, node_levels)]
        body = ring_body(vdd, vc, ring_band, held=True) + [
            f"vforce {input_node} 0 {input_levels[0]:.6g}",
            f"vsense {kicked_node} hold 0",
            f"vhold hold 0 {node_levels[0]:.6g}",
            "hmeas nmeas 0 vsense 1",
            "vdummy dummy 0 dc 0 ac 1",
            "rdummy dummy 0 1k"]
        control, count = noise_control("ring_noise", points, "nmeas", RING_NOISE_BAND)
        ring_noise_job = pool.submit(bench.run, "ring_noise", body, control)
        ring_noise_job.result()
        bias_frequency, bias_density = bias_job.result()
        comparator_frequency, comparator_density = comparator_job.result()

    # impulse sensitivity
    out_quiet = edges.crossings(quiet["time"], quiet["out"], vdd / 2)
    out_kicked = edges.crossings(kicked["time"], kicked["out"], vdd / 2)
    node_kicked = edges.crossings(kicked["time"], kicked["node"], vdd / 2)
    measured = float(np.mean(np.diff(edges.window(out_quiet, kicks[0] - 10 * period, stop))))
    phases, delays = kick_response(out_quiet, out_kicked, node_kicked, kicks, measured)
    _, later = kick_response(out_quiet, out_kicked, node_kicked, kicks, measured, KICK_GAP - 1)
    log(f"delays read {KICK_GAP - 1} periods after the kicks differ from those read "
        f"{KICK_SKIP} after by {100 * np.sqrt(np.mean((later - delays) ** 2) / np.mean(delays ** 2)):.2g}% rms")

    # node capacitance from the step that a kick leaves at a rail
    steps = []
    for at in kicks:
        begin = at - 0.5 * KICK_FLAT - KICK_RISE
        finish = begin + 2 * KICK_RISE + KICK_FLAT
        level = float(np.interp(begin, quiet["time"], quiet["node"]))
        if min(level, vdd - level) < RAIL_SHARE * vdd:
            step_volts = (float(np.interp(finish, kicked["time"], kicked["node"]))
                          - float(np.interp(finish, quiet["time"], quiet["node"])))
            if step_volts > 0:
                steps.append(charge / step_volts)
    if len(steps) < 3:
        raise edges.MeasurementError(f"{len(steps)} kicks landed at a rail, too few for the node capacitance")
    capacitance = float(np.median(steps))
    qmax = capacitance * vdd
    share = charge / qmax
    if not LEAST_SHARE <= share <= MOST_SHARE:
        raise edges.MeasurementError(
            f"a kick is {100 * share:.2g}% of qmax, outside {100 * LEAST_SHARE:g}% to {100 * MOST_SHARE:g}%")
    ordered = np.sort(phases)
    widest = np.max(np.diff(np.append(ordered, ordered[0] + 2 * math.pi)))
    if widest > 4 * 2 * math.pi / KICKS:
        raise edges.MeasurementError(
            f"the kicks leave {widest / (2 * math.pi):.2f} of the cycle between two of them")
    gamma = isf(delays, measured, charge, qmax)
    gamma_rms, gamma_dc = gamma_figures(phases, gamma)
    log(f"ring {1e-6 / measured:.2f} MHz unkicked, node {capacitance * 1e15:.3g} fF, "
        f"qmax {qmax * 1e15:.3g} fC, kick {100 * share:.2g}% of qmax")
    log(f"impulse sensitivity: rms {gamma_rms:.4f}, mean {gamma_dc:.4f}, "
        f"from {gamma.min():.3f} to {gamma.max():.3f}")

    # stage noise over the cycle
    whites, flickers = [], []
    for index in range(NOISE_POINTS):
        frequency, density = read_spectrum(folder / f"ring_noise{index}", count)
        white, flicker = fit_flicker(frequency, density)
        whites.append(white)
        flickers.append(flicker)
    whites, flickers = np.array(whites), np.array(flickers)
    noise_phases = 2 * math.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    gamma_at = np.interp(noise_phases, np.sort(phases), gamma[np.argsort(phases)], period=2 * math.pi)
    white_term = float(np.mean(gamma_at ** 2 * whites))
    flicker_term = float(np.mean(gamma_at * np.sqrt(flickers)) ** 2)
    corner_hz = float(np.mean(flickers) / np.mean(whites))
    log(f"stage noise over the cycle: white {np.sqrt(whites.min()) * 1e12:.3g} to "
        f"{np.sqrt(whites.max()) * 1e12:.3g} pA/rtHz, flicker corner of the mean "
        f"{corner_hz / 1e6:.3g} MHz")
    log(f"effective sensitivity: white {math.sqrt(white_term / np.mean(whites)):.4f} rms, "
        f"flicker {math.sqrt(flicker_term / np.mean(flickers)):.4f} mean, "
        "each weighted by the noise of its bias point")

    # through the loop
    grid = np.logspace(math.log10(GRID_LOW_HZ), math.log10(TOP_RATIO * f0), GRID_POINTS)
    omega = 2 * math.pi * grid
    free_white = STAGES * white_term / (qmax ** 2 * omega ** 2)
    free_flicker = STAGES * flicker_term / (qmax ** 2 * omega ** 2 * grid)
    high_pass, transfer, dc_gain, kvco, cycle = loop_responses(model, code, band, grid)
    shaping = np.abs(high_pass) ** 2
    current_density = (np.interp(np.log(grid), np.log(bias_frequency), bias_density)
                       + np.interp(np.log(grid), np.log(comparator_frequency), comparator_density))
    log(f"loop: a current at Cc moves the ring by {dc_gain * 1e-12:.4g} MHz/uA at dc, "
        f"balance over Iref is {lock_hz / current * 1e-12:.4g} MHz/uA")
    sources = {
        "ring white": free_white * shaping,
        "ring flicker": free_flicker * shaping,
        "reference path": np.abs(transfer) ** 2 * current_density / grid ** 2,
        "hold sampling": hold_noise(model, kvco, cycle, grid) * shaping / grid ** 2,
    }
    to_time = 1 / (2 * math.pi * f0) ** 2
    delay_acc = OUTPUT_CYCLES * 2 / f0
    delay_period = 2 / f0
    total = sum(sources.values())
    used = grid >= LOWEST_HZ

    def rms(density, delay, keep=used):
        return accumulated_jitter(grid[keep], density[keep] * to_time, delay)

    shares = {name: rms(density, delay_acc) ** 2 for name, density in sources.items()}
    jitter_acc = rms(total, delay_acc)
    jitter_period = rms(total, delay_period)
    log(f"from {GRID_LOW_HZ:g} Hz in place of {LOWEST_HZ:g} Hz: "
        f"{rms(total, delay_acc, grid > 0) * 1e12:.3g} ps accumulated, "
        f"{rms(total, delay_period, grid > 0) * 1e12:.3g} ps period")
    for name, density in (("white", free_white), ("white and flicker", free_white + free_flicker)):
        log(f"free-running ring, {name}: {rms(density, 1 / f0) * 1e12:.3g} ps over one ring "
            f"period, {rms(density, 32 / f0) * 1e12:.3g} ps over 32")
    log("share of the accumulated variance: " + ", ".join(
        f"{name} {100 * value / jitter_acc ** 2:.1f}%" for name, value in shares.items()))

    record = {"code": code, "band": band, "ring_band": ring_band, "lock_hz": lock_hz,
              "vc": vc, "model_hz": f0, "ring_hz": 1 / measured,
              "charge": charge, "node_capacitance": capacitance, "qmax": qmax,
              "phases": phases.tolist(), "gamma": gamma.tolist(),
              "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
              "noise_phases": noise_phases.tolist(), "white": whites.tolist(),
              "flicker": flickers.tolist(), "corner_hz": corner_hz,
              "jitter_acc_ps": jitter_acc * 1e12, "jitter_period_ps": jitter_period * 1e12}
    (folder / "jitter.json").write_text(json.dumps(record, indent=1) + "\n")
    plot(folder / "phase_noise.png", grid, sources, model.params.corner)
    print(NOTE, flush=True)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "jitter_acc_ps": jitter_acc * 1e12,
        "jitter_period_ps": jitter_period * 1e12,
        "isf_gamma_rms": gamma_rms,
        "isf_gamma_dc": gamma_dc,
        "ring_flicker_corner_mhz": corner_hz / 1e6,
        "jitter_ring_white_pct": 100 * shares["ring white"] / jitter_acc ** 2,
        "jitter_ring_flicker_pct": 100 * shares["ring flicker"] / jitter_acc ** 2,
        "jitter_reference_pct": 100 * shares["reference path"] / jitter_acc ** 2,
        "jitter_hold_pct": 100 * shares["hold sampling"] / jitter_acc ** 2,
        "jitter_cpu_s": (after.ru_utime + after.ru_stime
                         - before.ru_utime - before.ru_stime),
    }


def plot(path, grid, sources, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # single-sideband phase noise of the 160 MHz output, a quarter of the ring's
    total = sum(sources.values())
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for name, density in list(sources.items()) + [("total", total)]:
        keep = (grid >= 1e3) & (grid <= 1e8) & (density > 0)
        axes.semilogx(grid[keep], 10 * np.log10(density[keep] / 8),
                      label=name, linewidth=2 if name == "total" else 1)
    # the hold's sinc nulls would set the scale
    top = 10 * np.log10(total[grid >= 1e3][0] / 8)
    axes.set_ylim(top - 150, top + 10)
    axes.set_xlabel("offset from 160 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"clk_out phase noise at {corner}, estimate from ISF and .noise (model)",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
