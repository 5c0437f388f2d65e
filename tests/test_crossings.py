import numpy as np
import pytest

from mekref import crossings, edges, kit

# the staircase of frac in benches/ring.sp: level and its flat stretch in ns
STAIRCASE = [(0.0, 0, 30), (0.2, 30.1, 50), (0.25, 50.1, 70), (0.3, 70.1, 90), (0.35, 90.1, 110),
             (0.4, 110.1, 126), (0.45, 126.1, 142), (0.5, 142.1, 158), (0.55, 158.1, 174),
             (0.6, 174.1, 190), (0.65, 190.1, 206), (0.7, 206.1, 222), (0.75, 222.1, 238),
             (0.8, 238.1, 254)]
STEP = 10e-12


def write_band(folder, code, base, slope):
    """A ring output at base * (1 + slope * frac), as the deck writes it."""
    time = np.arange(0, 254e-9, STEP)
    corners = [(start * 1e-9, level) for level, start, _ in STAIRCASE]
    corners += [(stop * 1e-9, level) for level, _, stop in STAIRCASE]
    moments, levels = zip(*sorted(corners))
    frac = np.interp(time, moments, levels)
    phase = np.cumsum(base * (1 + slope * frac) * STEP)
    out = np.where(phase % 1 < 0.5, 1.8, 0.0)
    columns = [time, out, frac, np.full_like(time, 1.8), np.full_like(time, -1e-4),
               np.full_like(time, 27.0), np.full_like(time, code % 2), np.full_like(time, code // 2)]
    np.savetxt(folder / f"ring_band{code}", np.column_stack(columns))


def bands(folder, bases, slopes):
    for code, (base, slope) in enumerate(zip(bases, slopes)):
        write_band(folder, code, base, slope)
    return crossings.ring_bands(folder)


def test_band_figures_of_known_bands(tmp_path):
    figures = bands(tmp_path, [150e6, 190e6, 230e6, 270e6], [1, 1, 1, 1])
    assert figures["band_span"] == pytest.approx(1.7 / 1.3, rel=2e-3)
    # 255 against 247 MHz is the least overlap, band 2 holds 320 MHz best
    assert figures["band_overlap_pct"] == pytest.approx(100 * (255 / 247 - 1), abs=0.2)
    assert figures["target_margin_pct"] == pytest.approx(100 * (1 - 299 / 320), abs=0.2)
    assert figures["vc0_mhz"] == pytest.approx(150, rel=2e-3)
    assert figures["band_mhz"][3] == pytest.approx([351, 459], rel=2e-3)


@pytest.mark.parametrize("slopes", [[1.4, 1, 1, 1], [1, 1, 1, 1.4]])
def test_widest_band_found_in_both_orders(tmp_path, slopes):
    figures = bands(tmp_path, [150e6, 190e6, 230e6, 270e6], slopes)
    assert figures["band_span"] == pytest.approx(1.98 / 1.42, rel=2e-3)


def test_missing_band_file_fails(tmp_path):
    for code in range(3):
        write_band(tmp_path, code, 200e6, 1)
    with pytest.raises(Exception, match="ring_band3"):
        crossings.ring_bands(tmp_path)


def test_garbled_band_file_fails(tmp_path):
    for code in range(4):
        write_band(tmp_path, code, 200e6, 1)
    (tmp_path / "ring_band2").write_text("time out\n1 2 3\n")
    with pytest.raises(edges.MeasurementError):
        crossings.ring_bands(tmp_path)


def test_figures_of_keeps_only_named_numbers():
    text = "iout_change_pct = 3.8e-02\nother = 1\nduty_pct = nan?\n supply 1.71 V: icnv 4e-6 A\n"
    assert crossings.figures_of(text, ["iout_change_pct", "duty_pct"]) == {"iout_change_pct": 0.038}


def test_combined_set_takes_each_passive_corner():
    lines = kit.combined_lines("ss", "res_low__cap_high", -40, 1.71)
    assert any(line.endswith('parameters_res_low.spice"') for line in lines)
    assert any(line.endswith('parameters_cap_high.spice"') for line in lines)
    assert any(line.endswith('rescap/res_low__cap_high__lin.spice"') for line in lines)
    typical = kit.combined_lines("tt", "res_typical__cap_typical", 27, 1.8)
    assert any(line.endswith('parameters_res_nom.spice"') for line in typical)


def test_unknown_model_file_fails():
    with pytest.raises(RuntimeError, match="missing model file"):
        kit.model_lines("ss", "res_odd__cap_odd", 27, 1.8)


def test_bias_settled_sets_the_code_and_ramps(monkeypatch):
    bench = "\n".join(crossings.bench_lines("bias"))
    monkeypatch.setattr(crossings, "deck_text", lambda *args: "* head\n" + bench)
    text = crossings.bias_settled_text("slow_cold", "primary", 77)
    assert "vcode code 0 77" in text
    assert "vsup vdd 0 pwl(0 0 1u {vdd})" in text and "ven enable 0 pwl(0 0 1u {vdd})" in text
    assert "echo \"code = 77\"" in text and "setplot const" not in text


def test_bias_settled_fails_on_a_bench_without_its_code_source(monkeypatch):
    bench = "\n".join(crossings.bench_lines("bias")).replace("vcode code 0 0", "vcode code 0 5")
    monkeypatch.setattr(crossings, "deck_text", lambda *args: "* head\n" + bench)
    with pytest.raises(RuntimeError, match="vcode"):
        crossings.bias_settled_text("slow_cold", "primary", 3)
