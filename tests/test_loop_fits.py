"""The loop and model benches' two fits, the corner's and the trim's, with the fit replaced."""

import threading

import pytest

from mekref import loop, model_bench


def fake_fits(monkeypatch, tmp_path, temp, vdd, drift=True):
    header = tmp_path / "header.spice"
    header.write_text(f"* run\n.temp {temp}\n.param vdd={vdd}\n.include models.spice\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    calls, lock = [], threading.Lock()

    def fit(folder, models, corner, supply, temp=None, drift=True, dynamics=False):
        with lock:
            calls.append((folder.name, list(models), corner, supply, temp, drift, dynamics))
        return {"folder": folder.name, "temp": temp}

    monkeypatch.setattr(model_bench, "fit", fit)
    models = [f".include {header}", ".include cells.spice"]
    return loop.fits(tmp_path, models, "ss", vdd, drift=drift), calls


def test_corner_away_from_27c_fits_twice(monkeypatch, tmp_path):
    (params, trim), calls = fake_fits(monkeypatch, tmp_path, 125, 1.71)
    assert params == {"folder": "fit", "temp": None}
    assert trim == {"folder": "fit_trim", "temp": 27.0}
    moved = tmp_path / "header_trim.spice"
    assert ".temp 27" in moved.read_text() and ".param vdd=1.8" in moved.read_text()
    trim_call = next(call for call in calls if call[0] == "fit_trim")
    assert trim_call[1][0] == f".include {moved}" and trim_call[3] == 1.8
    # the trim's temperature is passed, and the environment is left alone
    import os
    assert os.environ["SIGNOFF_TEMP"] == "125"


@pytest.mark.parametrize("drift", [True, False])
def test_only_the_corner_fit_reads_the_dynamics(monkeypatch, tmp_path, drift):
    _, calls = fake_fits(monkeypatch, tmp_path, 125, 1.71, drift=drift)
    flags = {call[0]: call[5:] for call in calls}
    # the trim's fit is read at one condition and for its balance alone
    assert flags == {"fit": (drift, True), "fit_trim": (False, False)}


def test_corner_at_27c_uses_its_own_fit(monkeypatch, tmp_path):
    (params, trim), calls = fake_fits(monkeypatch, tmp_path, 27, 1.8)
    assert trim is params
    assert [call[0] for call in calls] == ["fit"]


class FakeParams:
    def __init__(self, data):
        self.data = data

    def save(self, path):
        import json
        path.write_text(json.dumps(self.data))


def test_every_fit_is_made_in_its_own_folder(monkeypatch, tmp_path):
    runs = []

    def fit_runs(folder, models, corner, vdd, temp=None, drift=True, dynamics=False):
        runs.append(folder)
        return FakeParams({"made_in": folder.parent.name})

    monkeypatch.setattr(model_bench, "fit_runs", fit_runs)
    models = [".temp 27", ".include cells.spice"]
    for bench in ("model", "loop"):
        model_bench.fit(tmp_path / bench / "fit", models, "tt", 1.8, 27.0)
    assert runs == [tmp_path / "model" / "fit", tmp_path / "loop" / "fit"]
    assert (tmp_path / "loop" / "fit" / "fit.json").read_text() == '{"made_in": "loop"}'
