import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from mekref.model import Loop, Params

TARGET_RING_HZ = 320e6
TARGET_OUT_HZ = 160e6
REF_HZ = 10e6
START_BAND = 1
START_CYCLES = 20
IGNORE_SAMPLES = 3
LOCK_SAMPLES = 32
LOSE_SAMPLES = 4
LOCK_ERROR = 0.002
TRIM_ERROR = 0.005
TRIM_CODES = (8, 120)
EDGE_FS = 1000

# register map of mekref_registers
CONTROL, CODE, BAND, STATUS, COUNT_LOW, COUNT_HIGH = range(6)
ENABLE, MANUAL, TRIM_START = 1, 2, 4
OUTPUTS = ["en", "park", "parklow", "start", "narrow", "band", "trim", "lock", "cal_error"]


def options():
    return json.loads(os.environ.get("MEKREF_OPTIONS") or "{}")


def save(figures, failed):
    figures = dict(figures, failed=failed)
    Path(os.environ["MEKREF_FIGURES"]).write_text(json.dumps(figures, indent=1) + "\n")
    assert not failed, "; ".join(failed)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.options = options()
        self.params = Params.load(os.environ["MEKREF_PARAMS"])
        self.loop = Loop(self.params, rc_scale=self.options.get("rc_scale", 1.0))
        if "temp" in self.options:
            self.loop.temp = self.options["temp"]
        if "vdd" in self.options:
            self.loop.vdd = self.options["vdd"]
        self.time = 0.0
        self.cycle = 0
        self.window = (0, 0)
        self.port = (0, 0, 0)
        self.trace = []
        self.flags = []
        self.forced = []
        self.delays = self.options.get("flag_delays_fs", [EDGE_FS])
        self.failed = []
        self.balance_cache = {}
        self.handles = [(name, getattr(dut, name)) for name in OUTPUTS]
        self.driven = {}

    def check(self, condition, message):
        if not condition:
            self.failed.append(message)
            self.dut._log.error(message)
        return condition

    # clocks and reset

    def start_reference(self, hz=REF_HZ):
        if hz:
            period = round(1e15 / hz / 2) * 2
            Clock(self.dut.ref_clk, period, unit="fs", impl="gpi").start()
        else:
            self.dut.ref_clk.value = 0

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("above", "below", "reg_addr", "reg_wdata", "reg_we"):
            self.drive(name, 0)
        for _ in range(3):
            await self.tick()
        dut.rst_n.value = 1
        for _ in range(3):
            await self.tick()

    def outputs(self):
        return {name: int(handle.value) for name, handle in self.handles}

    def drive(self, name, value):
        if self.driven.get(name) != value:
            getattr(self.dut, name).value = value
            self.driven[name] = value

    async def tick(self):
        """One clk10 cycle, whose length the model gives from the outputs after the edge."""
        dut = self.dut
        delay = self.delays[self.cycle % len(self.delays)]
        dut.clk10.value = 1

        # the window latched at this edge what the model saw in the cycle before
        # flags with no delay are written in the same time step as the edge and after it,
        # where a rising-edge flop that reads them can take the new value while logic
        # behind a combinational path still holds the old one
        if delay:
            await Timer(delay, "fs")
        for name, value in zip(("above", "below"), self.window):
            self.drive(name, value)
        if delay < EDGE_FS:
            await Timer(EDGE_FS - delay, "fs")
        for name, value in zip(("reg_addr", "reg_wdata", "reg_we"), self.port):
            self.drive(name, value)
        self.port = (self.port[0], 0, 0)

        out = self.outputs()
        sample = self.loop.step(en=out["en"], park=out["park"], parklow=out["parklow"],
                                start=out["start"], narrow=out["narrow"], band=out["band"],
                                code=out["trim"])
        self.window = (int(sample.above), int(sample.below))

        # directed readings replace the model's
        if self.forced:
            self.window = self.forced.pop(0)
        self.flags.append(self.window)
        self.trace.append((self.time, out, sample, self.loop.temp, self.loop.rc_scale))

        half = round(sample.period * 0.5e15)
        await Timer(half - max(delay, EDGE_FS), "fs")
        dut.clk10.value = 0
        await Timer(half, "fs")
        self.time += 2 * half * 1e-15
        self.cycle += 1
        return out, sample

    # register port

    async def write(self, address, data):
        self.port = (address, data, 1)
        await self.tick()
        await self.tick()

    async def read(self, address):
        self.port = (address, 0, 0)
        await self.tick()
        await self.tick()
        return int(self.dut.reg_rdata.value)

    # model references

    def balance(self, code, band):
        key = (code, band, self.loop.temp, self.loop.vdd, self.loop.rc_scale)
        if key not in self.balance_cache:
            try:
                self.balance_cache[key] = self.loop.balance_hz(code, band)
            except ValueError:
                self.balance_cache[key] = math.nan
        return self.balance_cache[key]

    def settled_vc(self, code, band):
        """Lock voltage in a band, at a rail where the band cannot balance."""
        try:
            return self.loop.balance_vc(code, band)
        except ValueError:
            fast = self.loop.ring_hz(0.0, band) > self.loop.balance_hz(code)
            return 0.0 if fast else self.loop.vdd

    def expected_band(self, code, start=START_BAND):
        """Band where a search from start stops, from the static lock voltages."""
        low, high = self.loop.thresholds(True)
        band = start
        for _ in range(4):
            vc = self.settled_vc(code, band)
            if vc > high and band < 3:
                band += 1
            elif vc < low and band > 0:
                band -= 1
            else:
                return band
        return band

    def code_for(self, ring_hz=TARGET_RING_HZ):
        return min(range(128), key=lambda code: abs(self.loop.balance_hz(code) - ring_hz))

    def scale_for_vc(self, code, band, level):
        """rc_scale that puts the lock voltage of a band at level x vdd."""
        saved = self.loop.rc_scale
        low, high = 0.3, 3.0
        for _ in range(50):
            self.loop.rc_scale = math.sqrt(low * high)
            if self.settled_vc(code, band) > level * self.loop.vdd:
                low = self.loop.rc_scale
            else:
                high = self.loop.rc_scale
        self.loop.rc_scale = saved
        return math.sqrt(low * high)

    # sequences

    async def enable(self, code):
        await self.write(CODE, code)
        await self.write(CONTROL, ENABLE)

    async def until(self, condition, cycles):
        for _ in range(cycles):
            out, sample = await self.tick()
            if condition(out, sample):
                return True
        return False

    async def until_locked(self, cycles):
        return await self.until(lambda out, sample: out["lock"], cycles)

    def first(self, name, value=1, since=0):
        for index in range(since, len(self.trace)):
            if self.trace[index][1][name] == value:
                return index
        return None

    def lock_early(self, since=0):
        count = 0
        for _, out, sample, _, _ in self.trace[since:]:
            if out["lock"]:
                reference = self.balance(out["trim"], out["band"])
                if not abs(sample.f_ring / reference - 1) <= LOCK_ERROR:
                    count += 1
        return count

    def steps(self, since=0):
        """Band changes with en held: cycle, old and new band, park cycle, vc that left."""
        found = []
        for index in range(max(since, 2), len(self.trace)):
            before, now = self.trace[index - 1][1], self.trace[index][1]
            if now["band"] != before["band"] and now["en"] and before["en"]:
                park = index if now["band"] < before["band"] else index - 1
                found.append((index, before["band"], now["band"], park,
                              self.trace[park - 1][2].vc))
        return found

    def check_release(self, since=0):
        """start and park high together for exactly START_CYCLES, then start low until en falls."""
        rise = self.first("start", 1, since)
        if not self.check(rise is not None, "start never rose"):
            return None
        self.check(self.trace[rise][1]["en"], "start raised with en low")
        end = self.first("en", 0, rise)
        end = len(self.trace) if end is None else end
        starts = [index for index in range(rise, end) if self.trace[index][1]["start"]]
        self.check(starts == list(range(rise, rise + START_CYCLES)),
                   f"start high in {len(starts)} cycles, not the {START_CYCLES} of the release")
        self.check(all(self.trace[index][1]["park"] and not self.trace[index][1]["parklow"]
                       for index in range(rise, min(rise + START_CYCLES, end))),
                   "park not held mid-window over the start count")
        if rise + START_CYCLES < end:
            self.check(not self.trace[rise + START_CYCLES][1]["park"],
                       "park held past the start count")
        return rise

    def check_parks(self, since=0):
        """One park cycle a step with start low, mid-window in the old band before an
        up-step, at the lower narrow threshold in the new band at a down-step."""
        for index, old, new, park, _ in self.steps(since):
            self.check(abs(new - old) == 1, f"band stepped from {old} to {new}")
            self.check_cause(old, new, park)
            out = self.trace[park][1]
            self.check(out["park"] and not out["start"],
                       f"step to band {new} without its park, or with start")
            self.check(out["parklow"] == (new < old),
                       f"step from band {old} to {new} parked {'low' if out['parklow'] else 'mid'}")
            if park + 1 < len(self.trace):
                self.check(not self.trace[park + 1][1]["park"],
                           f"park of the step to band {new} lasted over a cycle")
        self.check_lock_count(since)

    def check_cause(self, old, new, park):
        """A step follows two readings in a row beyond a narrow threshold, or, once locked,
        LOSE_SAMPLES readings in a row beyond the wide window, whose loss takes one more edge."""
        lost = park >= 2 and self.trace[park - 2][1]["lock"]
        needed = LOSE_SAMPLES if lost else 2
        last = park - 3 if lost else park - 2
        readings = self.flags[max(last - needed + 1, 0):last + 1]
        side = 0 if new > old else 1
        self.check(len(readings) == needed and all(reading[side] for reading in readings),
                   f"step from band {old} to {new} without {needed} readings "
                   f"{'above' if side == 0 else 'below'} in a row")

    def counts(self, index):
        """Whether the reading of a cycle counts towards lock, as the lock detector judges it.

        The reading is taken in the window of its own cycle and reaches the logic two edges
        later, when the band is the one of the next cycle."""
        above, below = self.flags[index]
        band = self.trace[min(index + 1, len(self.trace) - 1)][1]["band"]
        tolerated = self.trace[index][1]["narrow"] and (
            (band == 0 and below) or (band == 3 and above))
        return bool(tolerated or not (above or below))

    def check_lock_count(self, since=0):
        """Every lock that follows a park rises exactly LOCK_SAMPLES readings after the
        park's own reading, the ignored ones and the last reading out of the window."""
        park = None
        for index in range(since, len(self.trace)):
            out = self.trace[index][1]
            if out["park"] or not out["en"]:
                park = index if out["park"] else None
            rising = out["lock"] and index > 0 and not self.trace[index - 1][1]["lock"]
            if rising and park is not None:
                first = park + 1 + IGNORE_SAMPLES
                broken = [k for k in range(first, index - 1) if not self.counts(k)]
                expected = (broken[-1] + 1 if broken else first) + LOCK_SAMPLES + 1
                self.check(index == expected,
                           f"lock asserted {index - park} cycles after the last park, "
                           f"not {expected - park}")

    def mean_ring(self, cycles):
        return sum(sample.f_ring for _, _, sample, _, _ in self.trace[-cycles:]) / cycles

    async def trim(self, watchdog_cycles=30000):
        await self.write(CONTROL, ENABLE | TRIM_START)
        status = 0
        for _ in range(watchdog_cycles // 64):
            await self.until(lambda out, sample: False, 62)
            status = await self.read(STATUS)
            if status & 2 and not status & 8:
                break
        self.check(status & 2, "trim search never finished")
        code = await self.read(CODE)
        return code, bool(status & 4)


async def power_up_lock(bench, code, bound=400, after=40):
    await bench.reset()
    await bench.enable(code)
    locked = await bench.until_locked(bound)
    await bench.until(lambda out, sample: False, after)
    rise = bench.check_release()
    bench.check(rise is not None and bench.first("en") == rise, "start did not rise with en")
    lock_index = bench.first("lock")
    lock_us = math.nan
    if locked and rise is not None:
        lock_us = (bench.trace[lock_index][0] - bench.trace[rise][0]) * 1e6
    return locked, rise, lock_us


# cases that the model bench calls

@cocotb.test()
async def power_up(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    code = bench.options.get("code", bench.code_for())
    expected = bench.expected_band(code)
    locked, rise, lock_us = await power_up_lock(bench, code)
    band = bench.trace[-1][1]["band"]

    bench.check(locked, f"no lock within 400 cycles of en (code {code})")
    early = bench.lock_early()
    bench.check(early == 0, f"{early} samples with lock high beyond 0.2%")
    bench.check(band == expected, f"locked in band {band}, the model holds the target in {expected}")
    bench.check_parks()
    save({"lock_us": lock_us, "lock_early": early, "band": band, "code": code}, bench.failed)


@cocotb.test()
async def trim(dut):
    bench = Bench(dut)
    bench.loop.temp = bench.options.get("temp", 27.0)
    bench.loop.vdd = bench.options.get("vdd", 1.8)
    if bench.options.get("inside_range"):
        inside_range(bench)
    ref_hz = bench.options.get("ref_hz", REF_HZ)
    bench.start_reference(ref_hz)
    await bench.reset()
    await bench.enable(bench.options.get("start_code", 64))
    await bench.until_locked(400)
    code, cal_error = await bench.trim()
    await bench.until_locked(400)
    await bench.until(lambda out, sample: False, 64)
    out_hz = bench.mean_ring(64) / 2
    error_pct = 100 * (out_hz / TARGET_OUT_HZ - 1)

    ideal = bench.code_for(TARGET_RING_HZ * ref_hz / REF_HZ)
    bench.check(abs(code - ideal) <= 1, f"trim chose code {code}, the model's nearest is {ideal}")
    bench.check(not cal_error, "cal_error raised on a reachable target")
    bench.check(abs(out_hz / (16 * ref_hz) - 1) <= TRIM_ERROR,
                f"output {out_hz / 1e6:.3f} MHz after trim, {error_pct:.3f}% off")
    bench.check(int(dut.trim.value) == code, "trim output differs from the code register")
    save({"code": code, "ideal_code": ideal, "trim_error_pct": error_pct,
          "cal_error": int(cal_error)}, bench.failed)


@cocotb.test()
async def drift(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    start_temp = bench.options.get("start_temp", -40.0)
    stop_temp = bench.options.get("stop_temp", 125.0)
    sweep = int(bench.options.get("sweep_cycles", 20000))
    vdd = bench.loop.vdd

    # the code a factory trim at 27 C and 1.8 V would choose
    bench.loop.temp, bench.loop.vdd = 27.0, 1.8
    code = bench.options.get("code", bench.code_for())
    bench.loop.temp, bench.loop.vdd = start_temp, vdd
    locked, _, _ = await power_up_lock(bench, code)
    bench.check(locked, f"no lock at {start_temp} C before the sweep")

    since = len(bench.trace)
    for index in range(sweep):
        bench.loop.temp = start_temp + (stop_temp - start_temp) * (index + 1) / sweep
        await bench.tick()

    low, high = bench.loop.thresholds(False)
    swept = bench.trace[since:]
    margin = min(min(sample.vc - low, high - sample.vc) for _, _, sample, _, _ in swept)
    unlocked = [(sample.period, sample.f_ring) for _, out, sample, _, _ in swept if not out["lock"]]
    bench.check_parks(since)
    save({"band_changes": len(bench.steps(since)),
          "out_of_lock_us": 1e6 * sum(period for period, _ in unlocked),
          "least_margin_mv": 1e3 * margin,
          "peak_mhz": max((f for _, f in unlocked), default=0.0) / 1e6,
          "code": code}, bench.failed)


# self-checking cases

def two_bands_up(bench, code):
    """rc_scale whose target the start band and the next both miss upwards."""
    loop = bench.loop
    low, high = loop.thresholds(True)
    floor = max(loop.ring_hz(high, START_BAND + 1), loop.ring_hz(low, START_BAND + 2)) * 1.01
    ceiling = loop.ring_hz(high, START_BAND + 2) * 0.99
    if floor >= ceiling:
        return None
    return loop.balance_hz(code) / math.sqrt(floor * ceiling)


@cocotb.test()
async def band_two(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    code = bench.code_for()
    scale = two_bands_up(bench, code)
    if not bench.check(scale is not None, "no target lies two bands above the start band"):
        save({}, bench.failed)
        return
    bench.loop.rc_scale = scale
    expected = bench.expected_band(code)
    bench.check(expected == START_BAND + 2, f"the model holds the target in band {expected}")
    locked, _, lock_us = await power_up_lock(bench, code)
    band = bench.trace[-1][1]["band"]
    steps = bench.steps()

    bench.check(locked, "no lock after two band steps")
    bench.check(band == START_BAND + 2, f"locked in band {band}")
    bench.check([(old, new) for _, old, new, _, _ in steps] == [(1, 2), (2, 3)],
                f"band steps {[(old, new) for _, old, new, _, _ in steps]}")
    early = bench.lock_early()
    bench.check(early == 0, f"{early} samples with lock high beyond 0.2%")
    bench.check_parks()
    save({"rc_scale": scale, "lock_us": lock_us, "band": band, "lock_early": early}, bench.failed)


@cocotb.test()
async def band_zero_low(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    code = bench.code_for()
    level = bench.options.get("level", 0.37)
    bench.loop.rc_scale = bench.scale_for_vc(code, 0, level)
    narrow_low = bench.loop.thresholds(True)[0]
    bench.check(bench.settled_vc(code, START_BAND) < narrow_low,
                "the start band holds the target, so no down-step is made")
    locked, _, lock_us = await power_up_lock(bench, code)
    band = bench.trace[-1][1]["band"]
    lock_index = bench.first("lock")

    bench.check(locked, f"no lock in band 0 with the target at {level} vdd")
    bench.check(band == 0, f"ended in band {band}")
    bench.check([new for _, _, new, _, _ in bench.steps()] == [0],
                f"band steps {[(old, new) for _, old, new, _, _ in bench.steps()]}")
    if locked:
        entry = bench.steps()[0][0] if bench.steps() else 0
        bench.check(any(not out["narrow"] for _, out, _, _, _ in bench.trace[entry:lock_index]),
                    "band 0 never turned to the wide window before lock")
        final = bench.trace[-1][2].vc / bench.loop.vdd
        bench.check(abs(final - level) < 0.01, f"vc settled at {final:.3f} vdd, not {level}")
    early = bench.lock_early()
    bench.check(early == 0, f"{early} samples with lock high beyond 0.2%")
    bench.check_parks()
    save({"lock_us": lock_us, "band": band, "lock_early": early}, bench.failed)


async def ramp(bench, rate, cycles, since):
    """Move rc_scale by rate a cycle until a band step has relocked, at most cycles."""
    for _ in range(cycles):
        bench.loop.rc_scale *= 1 + rate
        out, _ = await bench.tick()
        if bench.steps(since) and out["lock"]:
            return True
    return False


@cocotb.test()
async def relock(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    code = bench.code_for()
    locked, _, _ = await power_up_lock(bench, code)
    bench.check(locked, "no lock before the drift")
    band = bench.trace[-1][1]["band"]
    rate = bench.options.get("rate", 1e-4)

    # a slower reference pulls vc down, so the first step goes down unless band 0 holds it
    directions = [1, -1] if band > 0 else [-1, 1]
    since = len(bench.trace)
    for direction in directions:
        start = len(bench.trace)
        done = await ramp(bench, direction * rate, 8000, start)
        bench.check(done, f"no relock after a drift {'down' if direction > 0 else 'up'}")

    steps = bench.steps(since)
    wide_low, wide_high = bench.loop.thresholds(False)
    for _, old, new, _, vc in steps:
        left_high = vc > wide_high
        bench.check(new == old + (1 if left_high else -1),
                    f"step from band {old} to {new} with vc {vc:.3f} V")

    # where the comparator holds vc at each park, as the model has it
    narrow_low = bench.loop.thresholds(True)[0]
    mid = bench.params.park_mid * bench.loop.vdd
    for _, old, new, park, _ in steps:
        level = bench.trace[park][2].vc
        wanted = narrow_low if new < old else mid
        bench.check(abs(level - wanted) <= 0.02 * bench.loop.vdd,
                    f"step from band {old} to {new} parked vc at {level / bench.loop.vdd:.3f} vdd")
    bench.check(any(new < old for _, old, new, _, _ in steps), "no down-step")
    bench.check(any(new > old for _, old, new, _, _ in steps), "no up-step")
    bench.check_parks(since)
    bench.check(not any(out["start"] for _, out, _, _, _ in bench.trace[since:]),
                "start raised during the re-search")

    # the ring must not run fast of the balance while lock is low
    fast = 0.0
    for _, out, sample, _, scale in bench.trace[since:]:
        if not out["lock"]:
            balance = bench.loop.balance_hz(out["trim"]) * bench.loop.rc_scale / scale
            fast = max(fast, sample.f_ring / balance - 1)
    bench.check(fast <= 0.02, f"ring {100 * fast:.2f}% fast of the balance while out of lock")
    save({"steps": len(steps), "peak_fast_pct": 100 * fast}, bench.failed)


@cocotb.test()
async def lose(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    code = bench.code_for()
    locked, _, _ = await power_up_lock(bench, code)
    bench.check(locked, "no lock before the readings beyond the wide window")
    band = bench.trace[-1][1]["band"]
    up = band < 3
    beyond = (1, 0) if up else (0, 1)

    # one reading fewer than the loss count keeps lock
    first = len(bench.trace)
    bench.forced = [beyond] * (LOSE_SAMPLES - 1)
    await bench.until(lambda out, sample: False, LOSE_SAMPLES + 8)
    held = all(out["lock"] for _, out, _, _, _ in bench.trace[first:])
    bench.check(held, f"lock dropped after {LOSE_SAMPLES - 1} readings beyond the wide window")

    # the full count drops lock two edges after its last reading, then steps once
    first = len(bench.trace)
    bench.forced = [beyond] * LOSE_SAMPLES
    await bench.until(lambda out, sample: bool(bench.steps(first)), 60)
    drop = bench.first("lock", 0, first)
    bench.check(drop == first + LOSE_SAMPLES + 1,
                f"lock dropped {'never' if drop is None else drop - first} cycles after the "
                f"first of {LOSE_SAMPLES} readings beyond the wide window, not {LOSE_SAMPLES + 1}")
    steps = bench.steps(first)
    wanted = band + (1 if up else -1)
    bench.check(steps and steps[0][2] == wanted,
                f"steps {[(old, new) for _, old, new, _, _ in steps]} after the loss in band {band}")

    relocked = await bench.until_locked(600)
    bench.check(relocked, "no lock after the loss")
    bench.check_parks(first)
    save({"band": band, "lose_cycles": -1 if drop is None else drop - first,
          "relock_band": bench.trace[-1][1]["band"]}, bench.failed)


@cocotb.test()
async def start_low(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    code = bench.code_for()
    down = bench.scale_for_vc(code, 0, 0.45)
    up = two_bands_up(bench, code)
    bench.loop.rc_scale = down
    locked, _, _ = await power_up_lock(bench, code)
    bench.check(locked, "no lock after a down-step")
    bench.check(bench.steps(), "no down-step was made")

    # off and on again with a target above
    await bench.write(CONTROL, 0)
    await bench.until(lambda out, sample: False, 8)
    again = len(bench.trace)
    if up is not None:
        bench.loop.rc_scale = up
    await bench.write(CONTROL, ENABLE)
    relocked = await bench.until_locked(400)
    bench.check(relocked, "no lock after the up-steps")
    bench.check(bench.steps(again), "no up-step was made")

    for since in (0, again):
        bench.check_release(since)
    starts = sum(out["start"] for _, out, _, _, _ in bench.trace)
    bench.check(starts == 2 * START_CYCLES, f"start high for {starts} cycles over two releases")
    bench.check_parks()
    save({"start_cycles": starts, "steps": len(bench.steps())}, bench.failed)


def factory(bench):
    """Conditions of the factory trim, which every trim case and its references use."""
    bench.loop.temp = 27.0
    bench.loop.vdd = 1.8
    return bench


def inside_range(bench):
    """Move a target that the fit puts beyond codes 8 to 120 onto the nearer of them.

    The ss and ff fits stand at 125 C and -40 C, and their reference reaches 27 C through
    the primary set's drift, so their natural target can sit past the end of the range."""
    natural = bench.code_for()
    kept = min(max(natural, TRIM_CODES[0]), TRIM_CODES[1])
    if kept != natural:
        bench.loop.rc_scale = bench.loop.balance_hz(kept) / TARGET_RING_HZ
    return bench


async def trim_at(bench, ref_hz=REF_HZ):
    bench.start_reference(ref_hz)
    await bench.reset()
    await bench.enable(64)
    await bench.until_locked(400)
    code, cal_error = await bench.trim()
    await bench.until_locked(400)
    await bench.until(lambda out, sample: False, 64)
    return code, cal_error, bench.mean_ring(64) / 2


@cocotb.test()
async def trim_sweep(dut):
    bench = factory(Bench(dut))
    targets = bench.options.get("codes", [10.9, 60.9, 115.9])
    target = targets[bench.options.get("index", 0)]

    # a target just below a code leaves the search one code under it, and only the
    # count of the upper neighbour finds the nearer code
    below = bench.loop.balance_hz(math.floor(target))
    above = bench.loop.balance_hz(math.ceil(target))
    scale = (below + (above - below) * (target - math.floor(target))) / TARGET_RING_HZ
    bench.loop.rc_scale = scale
    nearest = bench.code_for()
    code, cal_error, out_hz = await trim_at(bench)
    error = out_hz / TARGET_OUT_HZ - 1

    bench.check(code == nearest, f"code {code}, the model's nearest is {nearest}")
    bench.check(not cal_error, f"cal_error at code {code}")
    bench.check(abs(error) <= TRIM_ERROR, f"{100 * error:.3f}% off after trim at code {code}")
    save({"code": code, "nearest": nearest, "rc_scale": scale,
          "trim_error_pct": 100 * error}, bench.failed)


@cocotb.test()
async def trim_beyond(dut):
    bench = factory(Bench(dut))
    high = bench.options.get("high", True)
    end = 127 if high else 0

    # slow at the top and fast at the bottom, just past the 0.5% that a part may be off
    beyond = bench.options.get("beyond", 0.0055)
    bench.loop.rc_scale = bench.loop.balance_hz(end) / TARGET_RING_HZ * (
        1 + beyond if high else 1 / (1 + beyond))
    code, cal_error, out_hz = await trim_at(bench)
    bench.check(cal_error, f"no cal_error with the target beyond code {end}")
    bench.check(code == end, f"search ended at code {code}, not {end}")
    bench.check(int(dut.cal_error.value) == 1, "cal_error pin low")
    save({"code": code, "cal_error": int(cal_error),
          "trim_error_pct": 100 * (out_hz / TARGET_OUT_HZ - 1)}, bench.failed)


@cocotb.test()
async def ref_offset(dut):
    bench = inside_range(factory(Bench(dut)))
    offset = bench.options.get("offset", 5e-4)
    ref_hz = REF_HZ * (1 + offset)
    nearest = bench.code_for(TARGET_RING_HZ * (1 + offset))
    code, cal_error, out_hz = await trim_at(bench, ref_hz)
    error = out_hz / (16 * ref_hz) - 1

    bench.check(abs(code - nearest) <= 1, f"code {code}, the model's nearest is {nearest}")
    bench.check(not cal_error, "cal_error with a reference 0.05% off")
    bench.check(abs(error) <= TRIM_ERROR, f"{100 * error:.3f}% off the reference after trim")
    save({"code": code, "nearest": nearest, "trim_error_pct": 100 * error}, bench.failed)


@cocotb.test()
async def ref_absent(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    await bench.reset()
    await bench.enable(64)
    await bench.until_locked(400)
    begin = len(bench.trace)
    code, cal_error = await bench.trim(watchdog_cycles=6000)
    cycles = len(bench.trace) - begin

    bench.check(cal_error, "no cal_error without a reference clock")
    bench.check(code == 127, f"search ended at code {code}, not 127")
    bench.check(cycles <= 5000, f"watchdog took {cycles} cycles")
    save({"code": code, "cal_error": int(cal_error), "cycles": cycles}, bench.failed)


@cocotb.test()
async def registers(dut):
    bench = Bench(dut)
    bench.start_reference(0)
    await bench.reset()

    # reset values
    expected = {CONTROL: 0, CODE: 64, BAND: START_BAND, STATUS: START_BAND << 4,
                COUNT_LOW: 0, COUNT_HIGH: 0, 6: 0, 7: 0}
    for address, value in expected.items():
        read = await bench.read(address)
        bench.check(read == value, f"register {address} reads {read:#x} after reset, not {value:#x}")

    # write and read back, unused bits read 0
    for address, value, back in ((CODE, 0xD5, 0x55), (BAND, 0xFE, 2), (CODE, 0x00, 0)):
        await bench.write(address, value)
        read = await bench.read(address)
        bench.check(read == back, f"register {address} reads {read:#x} after writing {value:#x}")
    bench.check(int(dut.trim.value) == 0, "trim output does not follow the code register")
    await bench.write(STATUS, 0xFF)
    read = await bench.read(STATUS)
    bench.check(read == START_BAND << 4, f"status took a write, reads {read:#x}")

    # manual entry in the band that holds the target
    code = bench.code_for()
    band = bench.expected_band(code)
    await bench.write(CODE, code)
    await bench.write(BAND, band)
    entry = len(bench.trace)
    await bench.write(CONTROL, MANUAL)
    locked = await bench.until_locked(400)
    manual = bench.trace[entry + 2:]
    bench.check(locked, f"no lock in manual entry, band {band}")
    bench.check(all(out["en"] and out["band"] == band and out["trim"] == code
                    for _, out, _, _, _ in manual), "manual entry did not hold en, band and code")
    status = await bench.read(STATUS)
    bench.check(status == (band << 4) | 1, f"status reads {status:#x} in manual lock")

    # a wrong band in manual entry loses lock and never steps
    wide_low, wide_high = bench.loop.thresholds(False)
    outside = [other for other in range(4)
               if not wide_low < bench.settled_vc(code, other) < wide_high]
    if not bench.check(outside, f"every band holds code {code} inside the wide window"):
        save({"manual_band": band, "code": code}, bench.failed)
        return
    wrong = max(outside, key=lambda other: abs(other - band))
    await bench.write(BAND, wrong)
    lost = await bench.until(lambda out, sample: not out["lock"], 200)
    await bench.until(lambda out, sample: False, 100)
    bench.check(lost, f"lock held in band {wrong}")
    bench.check(not any(out["lock"] for _, out, _, _, _ in bench.trace[-50:]),
                f"lock asserted again in band {wrong}")
    manual = bench.trace[entry + 2:]
    bench.check(not any(out["park"] or out["start"] for _, out, _, _, _ in manual),
                "park or start raised in manual entry")
    bench.check({out["band"] for _, out, _, _, _ in manual} <= {band, wrong},
                "band moved away from the register in manual entry")

    # leaving manual entry with enable set goes through the release
    since = len(bench.trace)
    await bench.write(CONTROL, ENABLE)
    await bench.until_locked(400)
    bench.check_release(since)
    control = await bench.read(CONTROL)
    bench.check(control == ENABLE, f"control reads {control:#x}")
    save({"manual_band": band, "code": code}, bench.failed)


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS + ["reg_rdata"]:
        count += sum(1 for bit in str(getattr(dut, name).value) if bit not in "01")
    return count


@cocotb.test()
async def reset(dut):
    bench = Bench(dut)
    unknown = 0
    failed = []

    # reset asserts with no clock edge at all
    dut.clk10.value = 0
    dut.rst_n.value = 0
    for name in ("above", "below", "reg_addr", "reg_wdata", "reg_we"):
        bench.drive(name, 0)
    dut.ref_clk.value = 0
    await Timer(5, "ns")
    unknown += unknown_bits(dut)
    if unknown:
        failed.append(f"{unknown} output bits unknown in reset before any clock")
        save({"x_outputs": unknown}, failed)
        return

    bench.start_reference(REF_HZ)
    await bench.reset()
    await bench.write(CONTROL, ENABLE)
    for _ in range(300):
        await bench.tick()
        unknown += unknown_bits(dut)

    # reset in the middle of a cycle takes effect before the next edge
    await Timer(20, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    unknown += unknown_bits(dut)
    resting = {"en": 0, "park": 0, "parklow": 0, "start": 0, "narrow": 1, "band": START_BAND,
               "trim": 64, "lock": 0, "cal_error": 0}
    if not unknown:
        out = bench.outputs()
        if out != resting:
            failed.append(f"outputs {out} in reset")
        if int(dut.reg_rdata.value) != 0:
            failed.append("reg_rdata not 0 in reset")
    if unknown:
        failed.append(f"{unknown} output bits unknown after reset")
    save({"x_outputs": unknown}, failed)
