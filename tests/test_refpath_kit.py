import pytest

from mekref import kit


def test_slow_corner_takes_high_passives(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    for name in ["sky130.lib.spice", "corners/ss.spice", "corners/ss/specialized_cells.spice",
                 "r+c/res_high__cap_high.spice", "r+c/res_high__cap_high__lin.spice"]:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    lines = kit.primary_lines("ss", 125, 1.71)
    assert lines[:2] == [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert [path.split("ngspice/")[1] for path in includes] == [
        "corners/ss.spice", "r+c/res_high__cap_high.spice",
        "r+c/res_high__cap_high__lin.spice", "corners/ss/specialized_cells.spice"]
    assert lines[-2:] == [".temp 125", ".param vdd=1.71"]

    # the fast corner's low pair is missing from this stand-in kit
    with pytest.raises(RuntimeError):
        kit.primary_lines("ff", -40, 1.89)


def test_unknown_corner_or_kit_fails(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        kit.primary_lines("sf", 27, 1.8)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        kit.primary_lines("tt", 27, 1.8)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        kit.primary_lines("tt", 27, 1.8)
