"""Random jitter estimate from the ring's impulse sensitivity function and
.noise at the bias points of the ring's and the converter's cycles, carried
through the fitted loop.

ngspice has no periodic noise analysis and its devices are silent in
transient, so no figure here comes from a noisy run.
"""

import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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

# a step of current into the ring's own supply after the period run's lead
# gives the mean sensitivity that the supply's common source sees
SUPPLY_STEP = 0.5e-6
SUPPLY_SHIFT = (1e-3, 0.1)
RING_SHARED = 0.005

# .noise at the bias points of one cycle
NOISE_POINTS = 16
RING_NOISE_BAND = (1e3, 1e9)
REFERENCE_NOISE_BAND = (1e2, 1e8)
POINTS_PER_DECADE = 10
SUMMED = 0.02

# poly resistors in the noise decks
POLY_RESISTORS = {
    "sky130_fd_pr__res_xhigh_po": "0 sky130_fd_pr__res_xhigh_po w=0.69 l=20",
    "sky130_fd_pr__res_high_po": "0 sky130_fd_pr__res_high_po w=0.69 l=20",
    "sky130_fd_pr__res_generic_po": "sky130_fd_pr__res_generic_po w=0.5 l=200",
}
CHECK_CURRENT = 1e-6
CHECK_HZ = 1e5
SILENT_SHARE = 0.5
# a copy of a resistor that carries no current gets this much across it
OFFSET_VOLTS = 1e-3
RAIL_MARGIN = 0.1
REFERENCE_CELLS = {"bias": "xbias", "converter": "xconverter", "comparator": "xcomparator"}

# switch states over the converter's cycle, (ph1, ph2); the gap between the
# phases joins ph2, since x sees Cs through neither switch, and held with both
# open Cs's top floats and leaves the op to a false solution (ff)
CONVERTER_STATES = {"ph1": (1, 0), "ph2": (0, 1)}
# one whole clock cycle after the first
PHASE_STEP = 0.02e-9
PHASE_MAX_STEP = 0.2e-9
PHASE_WINDOW = (120e-9, 220e-9)
PHASE_STOP = 230e-9
LEAST_PHASE = 0.1
CURRENT_TOLERANCE = 0.1

# integration of the timing error; wander below LOWEST_HZ is frequency
# error, which the accuracy rows hold, and GRID_LOW_HZ shows its size
LOWEST_HZ = 1e3
GRID_LOW_HZ = 1e2
GRID_POINTS = 40000
SMOOTH_CYCLES = 50
TOP_RATIO = 10

REFERENCE_SOURCES = ("converter", "comparator", "bias", "resistors")

NOTE = ("note: jitter_acc_ps and jitter_period_ps are estimates from the ring's impulse "
        "sensitivity function (charge kicks in one transient) and .noise at the bias points "
        "of the ring's and the converter's cycles, carried through the fitted loop model; "
        "ngspice devices are silent in transient and no noisy transient was run")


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


def noise_bandwidth(frequency, transfer, dc):
    """Noise bandwidth of a transfer on a rising grid, against its dc value."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(transfer)) ** 2
    if frequency.size != power.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise edges.MeasurementError("the transfer needs a rising grid of its own length")
    if not (np.all(np.isfinite(power)) and dc != 0 and math.isfinite(dc)):
        raise edges.MeasurementError("the transfer or its dc value is not a number")
    area = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))
    return area / abs(dc) ** 2


def band_average(frequency, density, transfer):
    """rms density (A/rtHz) of a current noise density (A^2/Hz), weighted by
    the power of the transfer that carries it, on a rising grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    power = np.abs(np.asarray(transfer)) ** 2
    if not frequency.size == density.size == power.size or frequency.size < 2:
        raise edges.MeasurementError("grid, density and transfer differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise edges.MeasurementError("the frequency grid must rise")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.isfinite(power))):
        raise edges.MeasurementError("the density must be finite and not negative")
    step = np.diff(frequency)
    weight = float(np.sum(0.5 * (power[1:] + power[:-1]) * step))
    if not weight > 0:
        raise edges.MeasurementError("the transfer carries nothing")
    product = density * power
    return math.sqrt(float(np.sum(0.5 * (product[1:] + product[:-1]) * step)) / weight)


def state_weights(time, first, second, level, start, stop):
    """Shares of the cycle with ph1 alone high, ph2 alone high and neither,
    over [start, stop] of a run of the non-overlap generator."""
    time = np.asarray(time, dtype=float)
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise edges.MeasurementError("a phase is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise edges.MeasurementError(f"{start:.4g} to {stop:.4g} s is outside the run")
    grid = np.linspace(start, stop, 20001)
    one = np.interp(grid, time, first) > level
    two = np.interp(grid, time, second) > level
    if np.mean(one & two) > 1e-3:
        raise edges.MeasurementError("ph1 and ph2 are high at once")
    weights = {"ph1": float(np.mean(one)), "ph2": float(np.mean(two)),
               "gap": float(np.mean(~one & ~two))}
    if min(weights["ph1"], weights["ph2"]) < LEAST_PHASE:
        raise edges.MeasurementError(
            f"ph1 is high {100 * weights['ph1']:.1f}% and ph2 {100 * weights['ph2']:.1f}% "
            "of the cycle, so the phases do not switch")
    return weights


def supply_sensitivity(before, after, step):
    """Ring frequency change (Hz/A) for a current step into its supply,
    from the rising edges before and after the step."""
    if step == 0:
        raise edges.MeasurementError("a step of no current has no sensitivity")
    slow, fast = edges.frequency(before, least=3), edges.frequency(after, least=3)
    shift = (fast - slow) / slow
    if not SUPPLY_SHIFT[0] <= abs(shift) <= SUPPLY_SHIFT[1]:
        raise edges.MeasurementError(
            f"the supply step moved the ring by {100 * shift:.3g}%, outside "
            f"{100 * SUPPLY_SHIFT[0]:g}% to {100 * SUPPLY_SHIFT[1]:g}%")
    return (fast - slow) / step


def noisy_share(density, volts, current, temp):
    """Measured thermal density (V/rtHz) of a resistor over 4kTR, R from
    its operating point."""
    if not (current != 0 and volts / current > 0 and density >= 0 and math.isfinite(density)):
        raise edges.MeasurementError("a resistor check gave no resistance or density")
    return density ** 2 / (4 * BOLTZMANN * (temp + 273.15) * volts / current)


def read_noise_raw(path):
    """Vector names and densities of an ASCII raw file of a noise spectrum,
    one row a frequency."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise edges.MeasurementError(f"cannot read {path}: {error}") from error
    head, found, body = text.partition("\nValues:\n")
    lines = head.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise edges.MeasurementError(f"{path} has no variable list") from error
    if not found or "Flags: real" not in head:
        raise edges.MeasurementError(f"{path} holds no real values")
    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise edges.MeasurementError(f"{path} holds a value that is not a number") from error
    if numbers.size != points * (count + 1) or points < 2:
        raise edges.MeasurementError(f"{path} holds {numbers.size} numbers, not "
                                     f"{points} points of {count} vectors")
    values = numbers.reshape(points, count + 1)[:, 1:]
    if names[0] != "frequency" or np.any(np.diff(values[:, 0]) <= 0):
        raise edges.MeasurementError(f"{path} is not a spectrum on a rising grid")
    return names, values


def split_noise(names, values, blocks):
    """Output noise (A^2/Hz, from a 1 V/A meter) by group: each block's
    resistors, each block's other devices and the testbench, keyed
    (block, "resistors"), (block, "devices") and ("testbench", "devices").
    Each device is counted once, by its total, and the groups must add up
    to the output's own total."""
    index = {name: column for column, name in enumerate(names)}
    if "onoise_spectrum" not in index:
        raise edges.MeasurementError("the spectrum has no onoise_spectrum")
    devices = {name for name in names
               if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    if not devices:
        raise edges.MeasurementError("the spectrum holds no device contributions")

    # a generator inside a device extends the device's own name by _ or .
    totals = [name for name in devices
              if not any(name[:at] in devices for at, mark in enumerate(name)
                         if mark in "_." and at > len("onoise_"))]
    groups = {}
    for name in totals:
        parts = name[len("onoise_"):].lower().split(".")
        if len(parts) > 2 and parts[1] in blocks:
            key = (parts[1], "resistors" if parts[0] == "r" else "devices")
        else:
            key = ("testbench", "devices")
        groups[key] = groups.get(key, 0.0) + values[:, index[name]] ** 2
    total = values[:, index["onoise_spectrum"]] ** 2
    summed = sum(groups.values())
    if np.any(np.abs(summed - total) > SUMMED * total):
        raise edges.MeasurementError("the device contributions do not add up to the total")
    return values[:, 0], groups


# netlists

@dataclass
class Resistor:
    cell: str
    name: str
    nodes: list
    model: str
    params: list


def netlist_lines(text):
    """Logical lines of a netlist, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RuntimeError("a netlist opens with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _plain(words, line):
    if "=" in words:
        raise RuntimeError(f"a parameter with spaces around '=' in '{line}'")
    return [word for word in words[1:] if "=" not in word]


def subcircuits(lines):
    """Ports of each subcircuit and the subcircuits that it instantiates."""
    ports, children, cell = {}, {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            cell = words[1]
            ports[cell] = [word for word in words[2:] if "=" not in word]
            children[cell] = set()
        elif words[0].startswith(".ends"):
            cell = None
        elif cell and words[0].startswith("x"):
            children[cell].add(_plain(words, line)[-1])
    return ports, children


def resistor_instances(lines, kinds, cells):
    """Instances of the poly resistor kinds (and their width variants)
    placed directly in cells. Fails if a subcircuit below cells holds one,
    since its instances would be named by more than one path."""
    ports, children = subcircuits(lines)
    below, todo = set(), [cell for cell in cells if cell in children]
    while todo:
        for child in children.get(todo.pop(), ()):
            if child in children and child not in below and child not in cells:
                below.add(child)
                todo.append(child)
    found, cell = [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
            continue
        if head.startswith(".ends"):
            cell = None
            continue
        if not (cell and head.startswith("x")):
            continue
        plain = _plain(words, line)
        model = plain[-1].lower()
        if not any(model == kind or model.startswith(kind + "_") for kind in kinds):
            continue
        if cell in below:
            raise RuntimeError(f"{head} ({model}) sits in {cell}, below {', '.join(cells)}")
        if cell in cells:
            found.append(Resistor(cell, head, [node.lower() for node in plain[:-1]], model,
                                  [word for word in words[1:] if "=" in word]))
    return found


def replace_resistors(lines, values):
    """The netlist with each resistor in values, keyed (cell, instance), a
    plain resistor of that many ohms."""
    out, cell, done = [], None, set()
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
        elif head.startswith(".ends"):
            cell = None
        if (cell, head) in values:
            if not values[(cell, head)] > 0:
                raise RuntimeError(f"{head} in {cell} has no positive resistance")
            first, second = _plain(words, line)[:2]
            out.append(f"r{head}_op {first} {second} {values[(cell, head)]:.6g}")
            done.add((cell, head))
        else:
            out.append(line)
    missing = set(values) - done
    if missing:
        raise RuntimeError(f"no instance for {sorted(missing)} in the netlist")
    return "\n".join(out) + "\n"


def flat_node(node, ports, instance, connections):
    """Name of a subcircuit's node seen from the top level."""
    node = node.lower()
    if node in ("0", "gnd"):
        return "0"
    if node in ports:
        outer = connections[ports.index(node)].lower()
        return "0" if outer in ("0", "gnd") else outer
    return f"{instance}.{node}"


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

def ring_nodes(lines):
    """Kicked node n1, its stage's input n7 and the ring's own supply, seen
    from the top level, with the drain and gate nodes of every device fed
    from that supply. The loop of seven stages is checked in the netlist."""
    found, cell = [], None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0].startswith(".ends"):
            cell = None
        elif cell == "ring" and words[0].startswith(("x", "m")):
            found.append(_plain(words, line))
    if not found:
        raise RuntimeError("no included netlist holds the ring subcircuit")

    # drain and gate of each instance
    drives = {(nodes[0], nodes[1]) for nodes in found if len(nodes) >= 4}
    loop = [(f"n{stage}", f"n{stage - 1 if stage > 1 else STAGES}")
            for stage in range(1, STAGES + 1)]
    missing = [f"{drain} from {gate}" for drain, gate in loop if (drain, gate) not in drives]
    if missing:
        raise RuntimeError(f"the ring is not a loop of {STAGES} stages n1 to n{STAGES}: "
                           f"nothing drives {', '.join(missing)}")
    supplies = {nodes[2] for nodes in found
                if len(nodes) >= 5 and (nodes[0], nodes[1]) == ("n1", f"n{STAGES}")
                and "pfet" in nodes[-1]}
    if len(supplies) != 1:
        raise RuntimeError(f"the first stage's pfet has no single source: {sorted(supplies)}")
    supply = supplies.pop()
    fed = sorted({node for nodes in found if len(nodes) >= 5 and nodes[2] == supply
                  for node in nodes[:2]})
    return "xring.n1", f"xring.n{STAGES}", f"xring.{supply}", [f"xring.{node}" for node in fed]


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


def printed(text, names):
    from mekref import model_bench
    return model_bench.printed(text, names)


def instance_nodes(body, instance):
    for line in body:
        words = line.lower().split()
        if words and words[0] == instance:
            return _plain(words, line)[:-1]
    raise RuntimeError(f"the deck has no instance {instance}")


class Decks:
    """Noise decks of one run: the included cell netlists, read once, and
    the poly resistors that .noise cannot hear, replaced deck by deck."""

    def __init__(self, bench):
        self.bench = bench
        text = []
        for line in bench.circuits:
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            if not path.is_file():
                raise RuntimeError(f"the included netlist {path} is missing")
            text.append(path.read_text(errors="replace"))
        self.lines = netlist_lines("\n".join(text))
        self.ports, _ = subcircuits(self.lines)
        self.header = [line for line in bench.models if line not in bench.circuits]
        self.silent = None

    def check_resistors(self):
        """Poly resistor kinds whose thermal noise .noise leaves out."""
        body = ["vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k"]
        control = ["op"]
        names = []
        for index, (kind, rest) in enumerate(POLY_RESISTORS.items()):
            body += [f"icheck{index} 0 check{index} {CHECK_CURRENT:g}",
                     f"xcheck{index} check{index} 0 {rest}"]
            control += [f"let volts{index} = v(check{index})", f"print volts{index}"]
            names.append(f"volts{index}")
        for index in range(len(POLY_RESISTORS)):
            control += [f"noise v(check{index}) vdummy dec 1 {CHECK_HZ:g} {10 * CHECK_HZ:g}",
                        f"setplot noise{2 * index + 1}",
                        f"let density{index} = onoise_spectrum[0]", f"print density{index}"]
            names.append(f"density{index}")
        values = printed(self.bench.run("resistor_check", body, control), names)
        self.silent, shares = [], []
        for index, kind in enumerate(POLY_RESISTORS):
            share = noisy_share(values[f"density{index}"], values[f"volts{index}"],
                                CHECK_CURRENT, self.bench.temp)
            if share > 1 / SILENT_SHARE:
                raise edges.MeasurementError(f"{kind} reads {share:.3g} of its thermal noise")
            if share < SILENT_SHARE:
                self.silent.append(kind)
            shares.append(f"{kind[len('sky130_fd_pr__'):]} {100 * share:.3g}%")
        log("thermal noise that .noise gives a lone poly resistor, against 4kTR at its "
            "operating point: " + ", ".join(shares))
        log("in the noise decks alone, every instance of " + (", ".join(
            kind[len("sky130_fd_pr__"):] for kind in self.silent) or "no kind")
            + " in the included netlists of the decks' blocks is replaced by a plain resistor "
            "of its resistance at the deck's own operating point, read from copies of the "
            "device held at the voltages that the instance sees")

    def values(self, name, body, states, cells):
        """Resistance of each silent resistor in cells at each state's
        operating point: one dict a state, and the text of the op run.
        states are control lines, each ending in its own op."""
        if self.silent is None:
            raise RuntimeError("the resistor check has not run")
        resistors = resistor_instances(self.lines, self.silent, list(cells))
        connections = {cell: instance_nodes(body, instance) for cell, instance in cells.items()}

        def node_of(resistor, node):
            return flat_node(node, self.ports[resistor.cell], cells[resistor.cell],
                             connections[resistor.cell])

        nodes = sorted({node_of(r, node) for r in resistors for node in r.nodes} - {"0"})
        control, names = [], []
        for index, alters in enumerate(states):
            control += alters
            for number, node in enumerate(nodes):
                control += [f"let node{index}_{number} = v({node})", f"print node{index}_{number}"]
                names.append(f"node{index}_{number}")
        text = self.bench.run(f"{name}_op", body, control)
        read = printed(text, names)
        if not resistors:
            return [{} for _ in states], text

        copies, control, names = [], ["op"], []
        for index in range(len(states)):
            volts = {node: read[f"node{index}_{number}"] for number, node in enumerate(nodes)}
            outside = [node for node, level in volts.items()
                       if not -RAIL_MARGIN <= level <= self.bench.vdd + RAIL_MARGIN]
            if outside:
                raise edges.MeasurementError(
                    f"{name}: the operating point of state {index} puts {outside[0]} at "
                    f"{volts[outside[0]]:.4g} V, a false solution")
            volts["0"] = 0.0
            for number, resistor in enumerate(resistors):
                levels = [volts[node_of(resistor, node)] for node in resistor.nodes]
                if abs(levels[0] - levels[1]) < OFFSET_VOLTS:
                    levels[1] = levels[0] - OFFSET_VOLTS
                tag = f"{index}_{number}"
                for terminal, level in enumerate(levels):
                    copies.append(f"vcopy{tag}_{terminal} copy{tag}_{terminal} 0 {level:.9g}")
                copies.append(f"xcopy{tag} " + " ".join(
                    f"copy{tag}_{terminal}" for terminal in range(len(levels)))
                    + f" {resistor.model} {' '.join(resistor.params)}")
                control += [f"let current{tag} = i(vcopy{tag}_0)", f"print current{tag}"]
                names.append((tag, levels[0] - levels[1]))
        found = printed(self.bench.run(f"{name}_copies", copies, control),
                              [f"current{tag}" for tag, _ in names])
        result = [{} for _ in states]
        for (tag, across), resistor in zip(names, resistors * len(states)):
            index = int(tag.split("_")[0])
            current = -found[f"current{tag}"]
            if not (current != 0 and across / current > 0):
                raise edges.MeasurementError(
                    f"the copy of {resistor.name} in {resistor.cell} gives no resistance")
            result[index][(resistor.cell, resistor.name)] = across / current
        return result, text

    def noise(self, name, body, alters, values, output, span, cells):
        """One .noise with the resistors in values replaced: (frequency,
        groups) as split_noise gives them."""
        path = self.bench.folder / f"{name}_cells.spice"
        path.write_text(replace_resistors(self.lines, values))
        low, high = span
        control = [*alters, "set filetype=ascii",
                   f"noise v({output}) vdummy dec {POINTS_PER_DECADE} {low:g} {high:g} 1",
                   "setplot noise1", f"write {name}.raw"]
        (self.bench.folder / f"{name}.raw").unlink(missing_ok=True)
        self.bench.run(name, body + ["vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k"],
                       control, self.header + [f".include {path}"])
        names, data = read_noise_raw(self.bench.folder / f"{name}.raw")
        frequency, groups = split_noise(names, data, set(cells.values()))
        left = groups.get(("testbench", "devices"))
        if left is not None:
            share = float(np.max(left / sum(groups.values())))
            if share > 0.01:
                log(f"{name}: the testbench's own devices give up to {100 * share:.2g}% of the "
                    "output noise, left out")
        return frequency, groups


# reference path

def bias_noise(decks, model, code, gain):
    """Noise of the current that the bias and the converter's copy of vr
    leave at Cc: Iref less gain times vr, so their common part cancels as
    it does in the loop."""
    bench = decks.bench
    vdd = model.vdd
    body = bench.bias_body() + ["hmeas nmeas 0 vmeas 1",
                                f"bnet nnet 0 v = v(nmeas) - {gain:.6g}*v(vr)"]
    state = [f"alter ven dc = {vdd:g}", *bench.code_lines(code, vdd), *bench.op_lines("n")]
    cells = {"bias": "xbias"}
    (values,), text = decks.values("bias_noise", body, [state], cells)
    point = printed(text, ["iref_n", "vr_n", "offset_n"])
    bench.regulated(point, ["offset_n"])
    frequency, groups = decks.noise("bias_noise", body, state, values, "nnet",
                                    REFERENCE_NOISE_BAND, cells)
    return point["vr_n"], abs(point["iref_n"]), frequency, groups


def converter_weights(bench, vr):
    body = bench.converter_body(vr, False)
    bench.run("converter_phases", body, [
        f"tran {PHASE_STEP:.4g} {PHASE_STOP:.4g} 0 {PHASE_MAX_STEP:.4g}",
        "wrdata converter_phases v(ph1) v(ph2)"])
    wave = bench.wave("converter_phases", ["ph1", "ph2"])
    return state_weights(wave["time"], wave["ph1"], wave["ph2"], bench.vdd / 2, *PHASE_WINDOW)


def converter_noise(decks, model, vr, conductance, expected):
    """Output current noise of the converter in each switch state, held,
    with the average dump drawn from x by a noiseless conductance, weighted
    by the state's share of the cycle."""
    bench = decks.bench
    vdd = model.vdd
    weights = converter_weights(bench, vr)
    kept = {}
    for line in bench.converter_body(vr, False):
        words = line.lower().split()
        if words and words[0] in ("xconverter", "xload"):
            kept[words[0]] = line
    if len(kept) != 2:
        raise RuntimeError("the converter bench has no xconverter or xload line")
    body = ["vdd vdd 0 {vdd}", f"vvr vr 0 {vr:.6g}", "vstart start 0 0",
            "vph1 ph1 0 0", f"vph1b ph1b 0 {vdd:g}", "vph2 ph2 0 0", f"vph2b ph2b 0 {vdd:g}",
            kept["xconverter"], "vmeas converter_out load 0", kept["xload"],
            f"gdump xconverter.x 0 xconverter.x 0 {conductance:.6g}",
            "hmeas nmeas 0 vmeas 1"]
    states = []
    for first, second in CONVERTER_STATES.values():
        states.append([f"alter vph1 dc = {vdd * first:g}", f"alter vph1b dc = {vdd * (1 - first):g}",
                       f"alter vph2 dc = {vdd * second:g}", f"alter vph2b dc = {vdd * (1 - second):g}",
                       "op", "let icnv = i(vmeas)", "print icnv"])
    cells = {"converter": "xconverter"}
    values, _ = decks.values("converter_noise", body, states, cells)
    result, currents = {}, []
    weights = {"ph1": weights["ph1"], "ph2": weights["ph2"] + weights["gap"]}
    for state, alters, replaced in zip(CONVERTER_STATES, states, values):
        weight = weights[state]
        frequency, groups = decks.noise(f"converter_{state}", body, alters, replaced, "nmeas",
                                        REFERENCE_NOISE_BAND, cells)
        log_text = (bench.folder / f"converter_{state}.log").read_text()
        current = abs(printed(log_text, ["icnv"])["icnv"])
        if abs(current / expected - 1) > CURRENT_TOLERANCE:
            raise edges.MeasurementError(
                f"the converter held in {state} draws {current * 1e6:.3g} uA, not about "
                f"{expected * 1e6:.3g} uA")
        currents.append(f"{state} {100 * weight:.1f}% of the cycle at {current * 1e6:.3g} uA")
        for key, density in groups.items():
            result[key] = result.get(key, 0.0) + weight * density
    log("converter: switches held in each state at its operating point, x loaded by a "
        f"noiseless {conductance * 1e6:.4g} uS (f Ceff), the spectra weighted by the "
        "states' shares of the cycle from a run of the non-overlap generator, the gap "
        "between the phases with ph2: " + ", ".join(currents))
    return frequency, result


def comparator_noise(decks, model, code, bands, current):
    """Output current noise of the comparator at vc held at each band's
    balance, both inputs from ideal sources."""
    bench = decks.bench
    body = [line.replace("rforce vc vc_meter 1e12", "vshort vc vc_meter 0")
            for line in bench.comparator_body(current, "1 0", 0.0, 1e-6)]
    if body == bench.comparator_body(current, "1 0", 0.0, 1e-6):
        raise RuntimeError("the comparator body has no rforce line to replace")
    body += ["hmeas nmeas 0 vmeter 1"]
    states = [[f"alter vsample_hold dc = {model.vdd:g}",
               f"alter vforce dc = {model.balance_vc(code, band):.6g}", "op"] for band in bands]
    cells = {"comparator": "xcomparator"}
    values, _ = decks.values("comparator_noise", body, states, cells)
    return {band: decks.noise(f"comparator_band{band}", body, alters, replaced, "nmeas",
                              REFERENCE_NOISE_BAND, cells)
            for band, alters, replaced in zip(bands, states, values)}


# ring

def ring_supply(decks, model, code, band):
    """Period, supply level and supply sensitivity of the ring at the loop's
    balance in band, and the current noise of the supply's common source."""
    bench = decks.bench
    vdd = model.vdd
    kicked_node, _, supply, fed = ring_nodes(decks.lines)
    vc = model.balance_vc(code, band)
    f0 = model.ring_hz(vc, band)
    step = 1 / (f0 * STEPS_PER_CYCLE)
    lead = LEAD_CYCLES / f0
    name = f"ring_period_band{band}"
    bench.run(name, ring_body(vdd, vc, band) + [
        f".ic v({kicked_node})=0",
        f"isupply 0 {supply} pwl(0 0 {lead:.6g} 0 {lead + 10e-12:.6g} {SUPPLY_STEP:g})"],
        [f"tran {step:.4g} {2 * lead:.4g} 0 {step:.4g}", f"wrdata {name} v(ring_out) v({supply})"])
    wave = bench.wave(name, ["out", "supply"])
    if wave["time"][-1] < 0.999 * 2 * lead:
        raise edges.MeasurementError(f"{name} ended early")
    rising = edges.crossings(wave["time"], wave["out"], vdd / 2)
    running = edges.window(rising, lead / 2, lead)
    period = float(np.mean(edges.periods(running, least=5)))
    sensitivity = supply_sensitivity(running, edges.window(rising, 1.5 * lead, 2 * lead),
                                     SUPPLY_STEP)
    level = edges.time_average(wave["time"], wave["supply"], running[0], running[-1])

    # every device fed from the ring's supply held off, drain and gate at
    # the supply's level, so that only the common source reaches it
    body = ring_body(vdd, vc, band, held=True) + [
        f"vsupply {supply} 0 {level:.6g}", "hmeas nmeas 0 vsupply 1"]
    body += [f"vfed{index} {node} 0 {level:.6g}" for index, node in enumerate(fed)]
    cells = {"ring": "xring"}
    name = f"ring_source_band{band}"
    (values,), _ = decks.values(name, body, [["op"]], cells)
    frequency, groups = decks.noise(name, body, ["op"], values, "nmeas",
                                    REFERENCE_NOISE_BAND, cells)
    density = sum(groups.values())
    at_1mhz = math.sqrt(float(np.interp(6, np.log10(frequency), density)))
    log(f"ring, band {band}: vc {vc:.4f} V, {1e-6 / period:.2f} MHz ({f0 / 1e6:.1f} MHz on "
        f"the model); the supply's common source (mirror, followers and their resistors) "
        f"gives {at_1mhz * 1e12:.3g} pA/rtHz at 1 MHz into {supply} held at {level:.4f} V, and "
        f"{SUPPLY_STEP * 1e6:g} uA into it moves the ring by {sensitivity * 1e-12:.4g} MHz/uA")
    return {"band": band, "vc": vc, "model_hz": f0, "period": period,
            "supply_hz_per_a": sensitivity, "supply_level": level,
            "source_frequency": frequency, "source_density": density}


def ring_cycle(decks, model, code, band, period):
    """Impulse sensitivity and stage noise over one cycle of the ring at
    the loop's balance in band, with kicks spaced by its measured period."""
    bench = decks.bench
    folder = bench.folder
    vdd = model.vdd
    kicked_node, input_node, supply, _ = ring_nodes(decks.lines)
    vc = model.balance_vc(code, band)
    charge = KICK_SHARE * NODE_GUESS * vdd
    step = period / STEPS_PER_CYCLE
    lead = LEAD_CYCLES * period
    tag = f"band{band}"
    log(f"ring, band {band}: {KICKS} kicks of {charge * 1e15:.3g} fC on {kicked_node}")

    # the kicks are spaced by the ring's own period, because a fitted
    # frequency off by a few tenths of a percent would bunch their phases
    kicks = [lead + index * (KICK_GAP + 1 / KICKS) * period for index in range(KICKS)]
    stop = kicks[-1] + KICK_GAP * period
    transient = [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    saved = f"v(ring_out) v({kicked_node}) v({input_node}) v({supply})"

    def ring_run(name, amount):
        body = ring_body(vdd, vc, band, kicks, amount) + [f".ic v({kicked_node})=0"]
        bench.run(name, body, transient + [f"wrdata {name} {saved}"])
        wave = bench.wave(name, ["out", "node", "input", "supply"])
        if wave["time"][-1] < 0.999 * stop:
            raise edges.MeasurementError(f"{name} ended early")
        return wave

    kicked = ring_run(f"isf_kicked_{tag}", charge)
    quiet = ring_run(f"isf_quiet_{tag}", 0.0)

    # bias points of one late cycle of the unkicked run
    time = quiet["time"]
    rises = edges.crossings(time, quiet["node"], vdd / 2)
    rises = rises[rises < stop - 2 * period]
    if rises.size < 2:
        raise edges.MeasurementError("the unkicked ring made too few cycles")
    start, end = rises[-2], rises[-1]
    instants = start + (end - start) * np.arange(NOISE_POINTS) / NOISE_POINTS
    levels = {key: np.interp(instants, time, quiet[key]) for key in ("node", "input", "supply")}

    # the ring's supply is held at each point, so that the stage noise
    # leaves out the common source, which is counted once
    points = [[f"alter vforce dc = {level_in:.6g}", f"alter vhold dc = {level_out:.6g}",
               f"alter vsupply dc = {level_supply:.6g}"]
              for level_in, level_out, level_supply in zip(
                  levels["input"], levels["node"], levels["supply"])]
    body = ring_body(vdd, vc, band, held=True) + [
        f"vforce {input_node} 0 {levels['input'][0]:.6g}",
        f"vsense {kicked_node} hold 0",
        f"vhold hold 0 {levels['node'][0]:.6g}",
        f"vsupply {supply} 0 {levels['supply'][0]:.6g}",
        "hmeas nmeas 0 vsense 1",
        "vdummy dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k"]
    control, count = noise_control(f"ring_noise_{tag}_", points, "nmeas", RING_NOISE_BAND)
    bench.run(f"ring_noise_{tag}", body, control)

    # impulse sensitivity
    out_quiet = edges.crossings(quiet["time"], quiet["out"], vdd / 2)
    out_kicked = edges.crossings(kicked["time"], kicked["out"], vdd / 2)
    node_kicked = edges.crossings(kicked["time"], kicked["node"], vdd / 2)
    measured = float(np.mean(np.diff(edges.window(out_quiet, kicks[0] - 10 * period, stop))))
    phases, delays = kick_response(out_quiet, out_kicked, node_kicked, kicks, measured)
    _, later = kick_response(out_quiet, out_kicked, node_kicked, kicks, measured, KICK_GAP - 1)
    log(f"ring, band {band}: delays read {KICK_GAP - 1} periods after the kicks differ from those "
        f"read {KICK_SKIP} after by "
        f"{100 * np.sqrt(np.mean((later - delays) ** 2) / np.mean(delays ** 2)):.2g}% rms")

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
    log(f"ring, band {band}: {1e-6 / measured:.2f} MHz unkicked, node {capacitance * 1e15:.3g} fF, "
        f"qmax {qmax * 1e15:.3g} fC, kick {100 * share:.2g}% of qmax")
    log(f"ring, band {band}: impulse sensitivity of n1 rms {gamma_rms:.4f}, mean {gamma_dc:.4f}, "
        f"from {gamma.min():.3f} to {gamma.max():.3f}")

    # stage noise over the cycle
    whites, flickers = [], []
    for index in range(NOISE_POINTS):
        frequency, density = read_spectrum(folder / f"ring_noise_{tag}_{index}", count)
        white, flicker = fit_flicker(frequency, density)
        whites.append(white)
        flickers.append(flicker)
    whites, flickers = np.array(whites), np.array(flickers)
    noise_phases = 2 * math.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    gamma_at = np.interp(noise_phases, np.sort(phases), gamma[np.argsort(phases)], period=2 * math.pi)
    white_term = float(np.mean(gamma_at ** 2 * whites))
    flicker_term = float(np.mean(gamma_at * np.sqrt(flickers)) ** 2)
    corner_hz = float(np.mean(flickers) / np.mean(whites))
    log(f"ring, band {band}: stage noise over the cycle with the supply held, white "
        f"{np.sqrt(whites.min()) * 1e12:.3g} to {np.sqrt(whites.max()) * 1e12:.3g} pA/rtHz, "
        f"flicker corner of the mean {corner_hz / 1e6:.3g} MHz; effective sensitivity white "
        f"{math.sqrt(white_term / np.mean(whites)):.4f} rms, flicker "
        f"{math.sqrt(flicker_term / np.mean(flickers)):.4f} mean")
    return {"band": band, "ring_hz": 1 / measured, "charge": charge,
            "node_capacitance": capacitance, "qmax": qmax, "phases": phases, "gamma": gamma,
            "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "white": whites,
            "flicker": flickers, "white_term": white_term, "flicker_term": flicker_term,
            "corner_hz": corner_hz}


# the estimate

def on_grid(grid, frequency, density):
    return np.interp(np.log(grid), np.log(frequency), density)


def band_figures(model, code, band, ring, supply, reference, folder):
    """Timing noise of each source through the loop in band, its share of
    the accumulated variance, and each reference source's current noise
    averaged over the loop's noise bandwidth."""
    f0 = ring["ring_hz"]
    lock_hz = model.balance_hz(code, band)
    grid = np.logspace(math.log10(GRID_LOW_HZ), math.log10(TOP_RATIO * f0), GRID_POINTS)
    omega = 2 * math.pi * grid
    qmax = ring["qmax"]
    high_pass, transfer, dc_gain, kvco, cycle = loop_responses(model, code, band, grid)
    shaping = np.abs(high_pass) ** 2
    currents = {name: on_grid(grid, *reference[name]) for name in REFERENCE_SOURCES}
    sources = {name: np.abs(transfer) ** 2 * currents[name] / grid ** 2
               for name in REFERENCE_SOURCES}
    sources["ring white"] = STAGES * ring["white_term"] / (qmax ** 2 * omega ** 2) * shaping
    sources["ring flicker"] = (STAGES * ring["flicker_term"] / (qmax ** 2 * omega ** 2 * grid)
                               * shaping)
    sources["ring source"] = (supply["supply_hz_per_a"] ** 2 / grid ** 2 * shaping
                              * on_grid(grid, supply["source_frequency"], supply["source_density"]))
    supply_gamma = qmax * 2 * math.pi * supply["supply_hz_per_a"]
    sources["hold"] = hold_noise(model, kvco, cycle, grid) * shaping / grid ** 2

    to_time = 1 / (2 * math.pi * f0) ** 2
    delay_acc = OUTPUT_CYCLES * 2 / f0
    delay_period = 2 / f0
    total = sum(sources.values())
    used = grid >= LOWEST_HZ

    def rms(density, delay, keep=used):
        return accumulated_jitter(grid[keep], density[keep] * to_time, delay)

    variance = {name: rms(density, delay_acc) ** 2 for name, density in sources.items()}
    jitter_acc = rms(total, delay_acc)
    jitter_period = rms(total, delay_period)
    shares = {name: 100 * value / jitter_acc ** 2 for name, value in variance.items()}
    bandwidth = noise_bandwidth(grid[used], transfer[used], dc_gain)
    averaged = {name: band_average(grid[used], currents[name][used], transfer[used])
                for name in REFERENCE_SOURCES}
    summed = math.sqrt(sum(value ** 2 for value in averaged.values()))
    tag = f"band {band}"
    log(f"{tag}: a current at Cc moves the ring by {dc_gain * 1e-12:.4g} MHz/uA at dc, balance "
        f"over Iref is {lock_hz / abs(model.iref(code)) * 1e-12:.4g} MHz/uA; noise bandwidth "
        f"of that transfer {bandwidth / 1e3:.4g} kHz from {LOWEST_HZ:g} Hz")
    log(f"{tag}: reference current noise averaged over that bandwidth: " + ", ".join(
        f"{name} {value * 1e12:.3g}" for name, value in averaged.items())
        + f", together {summed * 1e12:.3g} pA/rtHz at {abs(model.iref(code)) * 1e6:.3g} uA")
    log(f"{tag}: from {GRID_LOW_HZ:g} Hz in place of {LOWEST_HZ:g} Hz: "
        f"{rms(total, delay_acc, grid > 0) * 1e12:.3g} ps accumulated, "
        f"{rms(total, delay_period, grid > 0) * 1e12:.3g} ps period")
    free = {"white": sources["ring white"] / shaping,
            "white, flicker and source": (sources["ring white"] + sources["ring flicker"]
                                          + sources["ring source"]) / shaping}
    for name, density in free.items():
        log(f"{tag}: free-running ring, {name}: {rms(density, 1 / f0) * 1e12:.3g} ps over one "
            f"ring period, {rms(density, 32 / f0) * 1e12:.3g} ps over 32")
    log(f"{tag}: share of the accumulated variance: " + ", ".join(
        f"{name} {value:.1f}%" for name, value in shares.items()))
    log(f"{tag}: jitter {jitter_acc * 1e12:.4g} ps over {OUTPUT_CYCLES} output cycles, "
        f"{jitter_period * 1e12:.4g} ps over one")

    log(f"{tag}: the supply's common source is carried once through the supply's mean "
        f"sensitivity, Gamma_dc {supply_gamma:.4f} against a stage's qmax, the ring's impulse "
        f"sensitivity and stage noise from band {ring['band']}")
    record = {"code": code, "band": band, "lock_hz": lock_hz, "vc": supply["vc"],
              "model_hz": supply["model_hz"], "ring_hz": f0, "cycle_band": ring["band"],
              "charge": ring["charge"],
              "node_capacitance": ring["node_capacitance"], "qmax": qmax,
              "phases": ring["phases"].tolist(), "gamma": ring["gamma"].tolist(),
              "gamma_rms": ring["gamma_rms"], "gamma_dc": ring["gamma_dc"],
              "white": ring["white"].tolist(), "flicker": ring["flicker"].tolist(),
              "corner_hz": ring["corner_hz"], "supply_hz_per_a": supply["supply_hz_per_a"],
              "supply_gamma_dc": supply_gamma, "noise_bandwidth_hz": bandwidth,
              "averaged_a_rthz": averaged, "shares_pct": shares,
              "jitter_acc_ps": jitter_acc * 1e12, "jitter_period_ps": jitter_period * 1e12}
    (folder / f"jitter_band{band}.json").write_text(json.dumps(record, indent=1) + "\n")

    figures = {"jitter_acc_ps": jitter_acc * 1e12, "jitter_period_ps": jitter_period * 1e12,
               "isf_gamma_rms": ring["gamma_rms"], "isf_gamma_dc": ring["gamma_dc"],
               "ring_supply_gamma_dc": supply_gamma,
               "ring_flicker_corner_mhz": ring["corner_hz"] / 1e6,
               "noise_bandwidth_khz": bandwidth / 1e3}
    for name, value in shares.items():
        figures[f"jitter_{name.replace(' ', '_')}_pct"] = value
    figures["jitter_reference_pct"] = sum(shares[name] for name in REFERENCE_SOURCES)
    for name, value in averaged.items():
        figures[f"{name}_noise_pa_rthz"] = value * 1e12
    figures["reference_noise_pa_rthz"] = summed * 1e12
    return figures, (grid, sources, shares)


def estimate(folder, models, model, code, bands):
    """Jitter figures in each band, a dict of figures a band, with
    jitter_cpu_s in each for the whole estimate. The bias, converter and
    resistor check serve every band; the ring and the comparator run in
    each."""
    from mekref import model_bench

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(folder)
    bench = model_bench.Bench(folder, models, model.params.corner, model.vdd)
    if not bands:
        raise RuntimeError("no band to estimate the jitter in")
    decks = Decks(bench)
    decks.check_resistors()
    current = abs(model.iref(code))
    clock = model.balance_hz(code) / model_bench.RING_PER_CYCLE
    conductance = clock * model.params.ceff
    log(f"jitter estimate at code {code} in band {', '.join(map(str, bands))}; the converter's "
        f"vr reaches Cc as {conductance * 1e6:.4g} uS (f Ceff at {clock / 1e6:.3g} MHz), "
        "through the converter's pole in the loop but taken flat here")
    vr, iref, bias_frequency, bias_groups = bias_noise(decks, model, code, conductance)

    with ThreadPoolExecutor(max_workers=model_bench.SIMULTANEOUS) as pool:
        converter_job = pool.submit(converter_noise, decks, model, vr, conductance,
                                    conductance * vr)
        comparator_job = pool.submit(comparator_noise, decks, model, code, bands, current)
        supply_jobs = {band: pool.submit(ring_supply, decks, model, code, band) for band in bands}

        # the ring runs at the loop's balance in every band, so a band whose
        # balance lies as close as RING_SHARED to one whose cycle is run
        # shares its impulse sensitivity and stage noise, which the band
        # does not set; only its supply's source differs
        supplies, cycle_jobs, served = {}, {}, {}
        for band in bands:
            supplies[band] = supply_jobs[band].result()
            period = supplies[band]["period"]
            near = [other for other in cycle_jobs
                    if abs(supplies[other]["period"] / period - 1) < RING_SHARED]
            if near:
                served[band] = near[0]
                log(f"ring, band {band}: runs within "
                    f"{100 * abs(supplies[near[0]]['period'] / period - 1):.2g}% of band "
                    f"{near[0]}'s frequency, whose impulse sensitivity and stage noise serve it")
            else:
                served[band] = band
                cycle_jobs[band] = pool.submit(ring_cycle, decks, model, code, band, period)
        converter_frequency, converter_groups = converter_job.result()
        comparators = comparator_job.result()
        cycles = {band: job.result() for band, job in cycle_jobs.items()}

    # the converter's sampling: each opening of a switch leaves kT Ceff on
    # Cs, twice a cycle, which .noise cannot see
    sampled = 4 * BOLTZMANN * (bench.temp + 273.15) * conductance
    log(f"converter: Cs's sampled kT/C adds {math.sqrt(sampled) * 1e12:.3g} pA/rtHz, white "
        "(4kT f Ceff)")
    log(f"bias at code {code}: Iref {iref * 1e6:.4g} uA (the model's {current * 1e6:.4g} uA), "
        f"vr {vr:.5g} V")

    results, plots = {}, {}
    for band in bands:
        comparator_frequency, comparator_groups = comparators[band]
        spectra = [(bias_frequency, bias_groups, "xbias"),
                   (converter_frequency, converter_groups, "xconverter"),
                   (comparator_frequency, comparator_groups, "xcomparator")]
        if any(not np.array_equal(frequency, bias_frequency) for frequency, _, _ in spectra):
            raise edges.MeasurementError("the reference spectra lie on different grids")
        zero = np.zeros(bias_frequency.size)
        reference = {
            "converter": converter_groups.get(("xconverter", "devices"), zero) + sampled,
            "comparator": comparator_groups.get(("xcomparator", "devices"), zero),
            "bias": bias_groups.get(("xbias", "devices"), zero),
            "resistors": sum(groups.get((block, "resistors"), zero)
                             for _, groups, block in spectra),
        }
        reference = {name: (bias_frequency, density) for name, density in reference.items()}
        results[band], plots[band] = band_figures(model, code, band, cycles[served[band]],
                                                  supplies[band], reference, folder)

    worst = max(bands, key=lambda band: results[band]["jitter_acc_ps"])
    grid, sources, shares = plots[worst]
    plot(folder / "phase_noise.png", grid, sources, shares, model.params.corner, worst)
    print(NOTE, flush=True)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    for figures in results.values():
        figures["jitter_cpu_s"] = cpu
    return results


def plot(path, grid, sources, shares, corner, band):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # single-sideband phase noise of the 160 MHz output, a quarter of the ring's
    total = sum(sources.values())
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for name, density in list(sources.items()) + [("total", total)]:
        keep = (grid >= 1e3) & (grid <= 1e8) & (density > 0)
        label = name if name == "total" else f"{name} ({shares[name]:.1f}%)"
        axes.semilogx(grid[keep], 10 * np.log10(density[keep] / 8),
                      label=label, linewidth=2 if name == "total" else 1)
    # the hold's sinc nulls would set the scale
    top = 10 * np.log10(total[grid >= 1e3][0] / 8)
    axes.set_ylim(top - 150, top + 10)
    axes.set_xlabel("offset from 160 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"clk_out phase noise at {corner} in band {band}, estimate from ISF and "
                   ".noise (model)\nshare of the accumulated variance in brackets", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
