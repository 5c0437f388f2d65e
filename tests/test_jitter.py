import math
from pathlib import Path

import numpy as np
import pytest

from mekref import edges, jitter
from mekref.model import Loop, Params
from test_model import linear_params

PERIOD = 1 / 320e6
SHARE = 0.02


def known_gamma(phase):
    return 0.1 + 0.3 * np.sin(phase) - 0.2 * np.cos(2 * phase)


def synthetic_kicks(kicks=32, gap=6, lead=30):
    """Edges of an unkicked and a kicked ring whose kicks leave the delays
    that known_gamma gives, with the kicked node's own edges."""
    times = (lead + (np.arange(kicks) + 0.5) * (gap + 1 / kicks)) * PERIOD
    cycles = np.arange(lead + kicks * (gap + 1) + gap)
    node = cycles * PERIOD
    reference = node + 0.4 * PERIOD
    kicked = reference.copy()
    phases = []
    for at in times:
        later = np.searchsorted(node, at)
        phase = 2 * math.pi * (at - node[later - 1]) / PERIOD
        delay = -known_gamma(phase) * SHARE * PERIOD / (2 * math.pi)
        # the output lags the kicked node, so an output edge just after a
        # kick does not move yet; the node moves from its next edge
        kicked[reference > at + PERIOD] += delay
        node = np.where(node > at, node + delay, node)
        phases.append(phase)
    return reference, kicked, node, times, np.array(phases)


def test_known_sensitivity_from_synthetic_kicks():
    reference, kicked, node, times, phases = synthetic_kicks()
    found_phases, delays = jitter.kick_response(reference, kicked, node, times, PERIOD)
    assert found_phases == pytest.approx(phases, abs=1e-6)
    gamma = jitter.isf(delays, PERIOD, SHARE, 1.0)
    assert gamma == pytest.approx(known_gamma(phases), abs=1e-6)
    rms, dc = jitter.gamma_figures(found_phases, gamma)
    assert dc == pytest.approx(0.1, rel=0.02)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.045 + 0.02), rel=0.02)


def test_a_kick_that_delays_the_edges_has_a_negative_sensitivity():
    assert jitter.isf([1e-12], PERIOD, 1e-16, 1e-14)[0] < 0
    assert jitter.isf([-1e-12], PERIOD, 1e-16, 1e-14)[0] > 0


def test_a_lost_edge_fails():
    reference, kicked, node, times, _ = synthetic_kicks()
    lost = np.delete(kicked, np.searchsorted(kicked, times[5] + 4 * PERIOD))
    with pytest.raises(edges.MeasurementError):
        jitter.kick_response(reference, lost, node, times, PERIOD)


def test_a_kick_outside_the_node_edges_fails():
    reference, kicked, node, times, _ = synthetic_kicks()
    with pytest.raises(edges.MeasurementError):
        jitter.kick_response(reference, kicked, node[node < times[-1]], times, PERIOD)


def test_kicks_too_close_to_settle_fail():
    reference, kicked, node, times, _ = synthetic_kicks()
    with pytest.raises(edges.MeasurementError):
        jitter.kick_response(reference, kicked, node, times[:3] * 0.1, PERIOD)


def test_white_frequency_noise_accumulates_as_the_root_of_the_delay():
    # S_x = a / f^2 gives 2 pi^2 a tau
    a = 1e-12 ** 2 * 1e6
    grid = np.logspace(3, 10.5, 40000)
    for delay in (100e-9, 6.25e-9):
        found = jitter.accumulated_jitter(grid, a / grid ** 2, delay)
        assert found == pytest.approx(math.sqrt(2 * math.pi ** 2 * a * delay), rel=0.01)


def test_flat_timing_noise_reads_its_variance_twice():
    # white phase noise up to a band edge: each edge carries the variance
    # of the whole band, so a difference of two carries it twice
    grid = np.linspace(1e3, 1e9, 400001)
    density = np.where(grid < 1e8, 1e-30, 0.0)
    found = jitter.accumulated_jitter(grid, density, 100e-9)
    assert found == pytest.approx(math.sqrt(2 * 1e-30 * 1e8), rel=0.01)


def test_garbled_timing_density_fails():
    grid = np.logspace(3, 9, 100)
    with pytest.raises(edges.MeasurementError):
        jitter.accumulated_jitter(grid[::-1], np.ones(100), 1e-7)
    with pytest.raises(edges.MeasurementError):
        jitter.accumulated_jitter(grid, np.full(100, np.nan), 1e-7)
    with pytest.raises(edges.MeasurementError):
        jitter.accumulated_jitter(grid, np.ones(99), 1e-7)


def test_known_flicker_corner():
    frequency = np.logspace(3, 10, 71)
    density = 1e-24 * (1 + 2e6 / frequency)
    white, flicker = jitter.fit_flicker(frequency, density)
    assert white == pytest.approx(1e-24, rel=1e-6)
    assert flicker / white == pytest.approx(2e6, rel=1e-6)


def test_garbled_spectrum_fails():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(edges.MeasurementError):
        jitter.fit_flicker(frequency, np.full(71, -1e-24))
    with pytest.raises(edges.MeasurementError):
        jitter.fit_flicker(frequency[:3], np.ones(3))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        jitter.read_spectrum(tmp_path / "ring_noise0", 71)


def test_first_order_loop_shapes_as_known():
    model = Loop(Params(linear_params()))
    grid = np.array([1e3, 1e4, 1e8])
    high_pass, reference, dc, kvco, cycle = jitter.loop_responses(model, 64, 1, grid)
    gain = 0.5e-12 * 300e6 / (320e6 * 1.9e-12)
    assert kvco == pytest.approx(300e6, rel=1e-6)
    assert cycle == pytest.approx(100e-9, rel=1e-6)
    assert dc == pytest.approx(320e6 / 5e-6, rel=1e-3)
    assert abs(high_pass[0]) == pytest.approx(2 * math.pi * 1e3 * 100e-9 / gain, rel=1e-3)
    assert abs(reference[1]) == pytest.approx(dc, rel=1e-3)
    assert high_pass[2] == 1 and reference[2] == 0


def test_hold_noise_carries_the_known_kt_over_c():
    # a held white sequence keeps its variance, kvco^2 kT Cc / (Ch (Cc + Ch))
    model = Loop(Params(linear_params(hold=0.2e-12)))
    grid = np.linspace(1, 1e9, 2000001)
    density = jitter.hold_noise(model, 300e6, 100e-9, grid)
    variance = 1.380649e-23 * 300.15 * 1.9e-12 / (0.2e-12 * 2.1e-12)
    area = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
    assert area == pytest.approx(300e6 ** 2 * variance, rel=0.01)
    assert density[0] == pytest.approx(2 * 300e6 ** 2 * variance * 100e-9, rel=1e-3)


# reference path and ring supply

CASES = Path(__file__).resolve().parent / "cases"


def test_first_order_noise_bandwidth_is_known():
    corner, top = 1e5, 1e8
    grid = np.linspace(1, top, 2000001)
    transfer = 3.0 / (1 + 1j * grid / corner)
    found = jitter.noise_bandwidth(grid, transfer, 3.0)
    assert found == pytest.approx(corner * math.atan(top / corner), rel=1e-3)


def test_garbled_transfer_has_no_noise_bandwidth():
    grid = np.linspace(1, 1e6, 100)
    with pytest.raises(edges.MeasurementError):
        jitter.noise_bandwidth(grid[::-1], np.ones(100), 1.0)
    with pytest.raises(edges.MeasurementError):
        jitter.noise_bandwidth(grid, np.ones(99), 1.0)
    with pytest.raises(edges.MeasurementError):
        jitter.noise_bandwidth(grid, np.full(100, np.nan), 1.0)
    with pytest.raises(edges.MeasurementError):
        jitter.noise_bandwidth(grid, np.ones(100), 0.0)


def test_band_average_weights_the_density_by_the_transfer():
    grid = np.linspace(0, 2e6, 200001)
    transfer = np.where(grid < 1e6, 2.0, 0.0)
    density = np.where(grid < 5e5, 9e-24, 1e-24)
    found = jitter.band_average(grid, density, transfer)
    assert found == pytest.approx(math.sqrt(5e-24), rel=1e-3)
    flat = jitter.band_average(grid, np.full(grid.size, 4e-24), 1 / (1 + 1j * grid / 1e5))
    assert flat == pytest.approx(2e-12, rel=1e-9)


def test_garbled_density_has_no_band_average():
    grid = np.linspace(1, 1e6, 100)
    with pytest.raises(edges.MeasurementError):
        jitter.band_average(grid[::-1], np.ones(100), np.ones(100))
    with pytest.raises(edges.MeasurementError):
        jitter.band_average(grid, -np.ones(100), np.ones(100))
    with pytest.raises(edges.MeasurementError):
        jitter.band_average(grid, np.ones(100), np.zeros(100))
    with pytest.raises(edges.MeasurementError):
        jitter.band_average(grid, np.ones(99), np.ones(100))


def phases(first_high, gap, period=100e-9, cycles=4, vdd=1.8):
    """ph1 high for first_high of each cycle from its start, then a gap, then
    ph2 until a gap before the next cycle."""
    time = np.linspace(0, cycles * period, 400001)
    where = (time % period) / period
    first = np.where(where < first_high, vdd, 0.0)
    second = np.where((where >= first_high + gap) & (where < 1 - gap), vdd, 0.0)
    return time, first, second


def test_state_weights_of_known_phases():
    time, first, second = phases(0.45, 0.02)
    weights = jitter.state_weights(time, first, second, 0.9, 100e-9, 300e-9)
    assert weights["ph1"] == pytest.approx(0.45, abs=1e-3)
    assert weights["ph2"] == pytest.approx(0.51, abs=1e-3)
    assert weights["gap"] == pytest.approx(0.04, abs=1e-3)
    swapped = jitter.state_weights(time, second, first, 0.9, 100e-9, 300e-9)
    assert swapped["ph1"] == pytest.approx(weights["ph2"])
    assert swapped["ph2"] == pytest.approx(weights["ph1"])


def test_overlapping_or_stuck_phases_fail():
    time, first, second = phases(0.45, 0.02)
    with pytest.raises(edges.MeasurementError):
        jitter.state_weights(time, first, np.maximum(second, first), 0.9, 100e-9, 300e-9)
    with pytest.raises(edges.MeasurementError):
        jitter.state_weights(time, first, np.zeros(time.size), 0.9, 100e-9, 300e-9)
    with pytest.raises(edges.MeasurementError):
        jitter.state_weights(time, first, np.full(time.size, np.nan), 0.9, 100e-9, 300e-9)
    with pytest.raises(edges.MeasurementError):
        jitter.state_weights(time, first, second, 0.9, 100e-9, 500e-9)


def test_supply_sensitivity_of_known_edges():
    before = np.arange(20) / 300e6
    after = 1e-6 + np.arange(20) / 303e6
    assert jitter.supply_sensitivity(before, after, 0.5e-6) == pytest.approx(6e12, rel=1e-6)
    assert jitter.supply_sensitivity(after, before, -0.5e-6) == pytest.approx(6e12, rel=1e-6)


def test_a_supply_step_that_moves_nothing_or_too_much_fails():
    before = np.arange(20) / 300e6
    with pytest.raises(edges.MeasurementError):
        jitter.supply_sensitivity(before, 1e-6 + before, 0.5e-6)
    with pytest.raises(edges.MeasurementError):
        jitter.supply_sensitivity(before, 1e-6 + np.arange(20) / 400e6, 0.5e-6)
    with pytest.raises(edges.MeasurementError):
        jitter.supply_sensitivity(before[:2], before[:2], 0.5e-6)


def test_noisy_share_of_a_thermal_resistor_is_one():
    thermal = math.sqrt(4 * jitter.BOLTZMANN * 300.15 * 1e5)
    assert jitter.noisy_share(thermal, 0.1, 1e-6, 27) == pytest.approx(1.0)
    assert jitter.noisy_share(0.05 * thermal, 0.1, 1e-6, 27) == pytest.approx(0.0025)
    with pytest.raises(edges.MeasurementError):
        jitter.noisy_share(thermal, 0.1, 0.0, 27)
    with pytest.raises(edges.MeasurementError):
        jitter.noisy_share(thermal, -0.1, 1e-6, 27)


def write_noise_raw(path, points=3):
    """An ASCII raw file of ngspice's .noise layout: a res_generic_po x1
    beside a plain r2, and a res_high_po x3 whose body and head generators
    stand apart, written with flat thermal densities of known size."""
    parts = {"onoise_r.x1.rsky130_fd_pr__res_generic_po": 1.955e-8,
             "onoise_r.x3.rbody": 3.2e-12, "onoise_r.x3.rhead": 5.9e-13,
             "onoise_r2": 1.05e-8, "onoise_rdummy": 0.0}
    names = ["frequency", "inoise_spectrum"]
    for name in parts:
        names += [name, f"{name}_1overf", f"{name}_thermal"]
    names.append("onoise_spectrum")
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    lines = ["Title: * noise raw", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        row = [10.0 ** (3 + point), 221.9]
        for value in parts.values():
            row += [value, 0.0, value]
        row.append(total)
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_raw_file_reads_and_splits_by_block(tmp_path):
    names, values = jitter.read_noise_raw(write_noise_raw(tmp_path / "noise.raw"))
    assert names[0] == "frequency" and len(names) == 18
    assert values[:, 0] == pytest.approx([1e3, 1e4, 1e5])
    frequency, groups = jitter.split_noise(names, values, {"x1"})
    column = names.index("onoise_r.x1.rsky130_fd_pr__res_generic_po")
    assert groups[("x1", "resistors")] == pytest.approx(values[:, column] ** 2)
    assert groups[("x1", "resistors")] + groups[("testbench", "devices")] == pytest.approx(
        values[:, -1] ** 2, rel=1e-6)
    order = list(reversed(range(1, len(names))))
    _, again = jitter.split_noise([names[0]] + [names[k] for k in order],
                                  values[:, [0] + order], {"x1"})
    assert again[("x1", "resistors")] == pytest.approx(groups[("x1", "resistors")])


def test_truncated_or_missing_noise_raw_fails(tmp_path):
    text = write_noise_raw(tmp_path / "noise.raw").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(edges.MeasurementError):
        jitter.read_noise_raw(cut)
    with pytest.raises(edges.MeasurementError):
        jitter.read_noise_raw(tmp_path / "none.raw")


def test_contributions_that_do_not_add_up_fail(tmp_path):
    names, values = jitter.read_noise_raw(write_noise_raw(tmp_path / "noise.raw"))
    keep = [k for k in range(len(names)) if not names[k].startswith("onoise_r2")]
    with pytest.raises(edges.MeasurementError):
        jitter.split_noise([names[k] for k in keep], values[:, keep], {"x1"})


def test_bsim_generators_count_once_under_their_device():
    names = ["frequency", "onoise.m.xb.m1", "onoise.m.xb.m1.id", "onoise.m.xb.m1.1overf",
             "onoise_r.xb.rx1_op", "onoise_r.xb.rx1_op_thermal", "onoise_spectrum"]
    values = np.array([[1e3, 3e-12, 2e-12, 2.2e-12, 4e-12, 4e-12, 5e-12],
                       [1e4, 3e-12, 2e-12, 2.2e-12, 4e-12, 4e-12, 5e-12]])
    _, groups = jitter.split_noise(names, values, {"xb"})
    assert groups[("xb", "devices")] == pytest.approx([9e-24, 9e-24])
    assert groups[("xb", "resistors")] == pytest.approx([16e-24, 16e-24])


NETLIST = """* cells
.subckt top vdd vss out
xa vdd mid vss sky130_fd_pr__res_xhigh_po_0p35 l=2 $ part of a serpentine
xb mid out vss sky130_fd_pr__res_xhigh_po w=0.69
+ l=4
xc out vss sky130_fd_pr__res_generic_po w=0.5 l=10
xd out inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt other a b
xe a b 0 sky130_fd_pr__res_xhigh_po w=0.69 l=4
.ends
"""


def test_resistor_instances_and_their_replacement():
    lines = jitter.netlist_lines(NETLIST)
    assert "xb mid out vss sky130_fd_pr__res_xhigh_po w=0.69 l=4" in lines
    found = jitter.resistor_instances(lines, ["sky130_fd_pr__res_xhigh_po"], ["top"])
    assert [(r.cell, r.name, r.nodes) for r in found] == [
        ("top", "xa", ["vdd", "mid", "vss"]), ("top", "xb", ["mid", "out", "vss"])]
    text = jitter.replace_resistors(lines, {("top", "xa"): 1.5e3, ("top", "xb"): 2e4})
    assert "rxa_op vdd mid 1500" in text and "rxb_op mid out 20000" in text
    assert "xc out vss sky130_fd_pr__res_generic_po" in text
    assert "xe a b 0" in text


def test_a_replacement_without_its_instance_or_value_fails():
    lines = jitter.netlist_lines(NETLIST)
    with pytest.raises(RuntimeError):
        jitter.replace_resistors(lines, {("top", "xz"): 1e3})
    with pytest.raises(RuntimeError):
        jitter.replace_resistors(lines, {("top", "xa"): 0.0})
    with pytest.raises(RuntimeError):
        jitter.netlist_lines("+ l=4\n")
    with pytest.raises(RuntimeError):
        jitter.resistor_instances(jitter.netlist_lines(".subckt s a\nxa a 0 m w = 1\n.ends\n"),
                                  ["m"], ["s"])


def test_a_resistor_below_the_cells_fails():
    nested = NETLIST.replace("xd out inner", "xf mid out other\nxd out inner")
    with pytest.raises(RuntimeError):
        jitter.resistor_instances(jitter.netlist_lines(nested),
                                  ["sky130_fd_pr__res_xhigh_po"], ["top"])


def test_flat_node_names():
    ports = ["vdd", "vss", "out"]
    assert jitter.flat_node("OUT", ports, "xtop", ["vdd", "0", "y"]) == "y"
    assert jitter.flat_node("vss", ports, "xtop", ["vdd", "0", "y"]) == "0"
    assert jitter.flat_node("mid", ports, "xtop", ["vdd", "0", "y"]) == "xtop.mid"


RING = """.subckt ring vdd vss vc band0 band1 out
xpc1 vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
""" + "".join(
    f"xp{k} n{k} n{k - 1 if k > 1 else 7} vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
    f"xn{k} n{k} n{k - 1 if k > 1 else 7} vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3\n"
    for k in range(1, 8)) + """xpr n8 n7 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends
"""


def test_ring_nodes_find_the_supply_and_what_it_feeds():
    kicked, driving, supply, fed = jitter.ring_nodes(jitter.netlist_lines(RING))
    assert (kicked, driving, supply) == ("xring.n1", "xring.n7", "xring.vr")
    assert fed == sorted(f"xring.n{k}" for k in range(1, 9))


def test_a_ring_that_is_not_a_loop_fails():
    with pytest.raises(RuntimeError):
        jitter.ring_nodes(jitter.netlist_lines(RING.replace("xp3 n3 n2", "xp3 n3 n9")
                                               .replace("xn3 n3 n2", "xn3 n3 n9")))
    with pytest.raises(RuntimeError):
        jitter.ring_nodes(jitter.netlist_lines(RING.replace(".subckt ring", ".subckt other")))
