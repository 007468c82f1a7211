"""The fit store: what changes a fingerprint and what does not, and reading a kept fit."""

import shutil
from pathlib import Path

import pytest

from measure import fitstore, waves

ROOT = Path(__file__).resolve().parent.parent
CELLS = """* cells
.subckt inner a b
r1 a b 1k
.ends
.subckt outer a b
xi a m inner
c1 m b 1f
.ends
.subckt other a b
r9 a b 9k
.ends
"""
DECK = """* test deck
.include model_corner.spice
xo in 0 outer
xd in 0 bench_level level=1.2
.end
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project tree with one deck, the parent netlists and a corner's header and cells; the header's
    models lie in the kit, whose files count by their paths."""
    monkeypatch.setenv("PDK_ROOT", "/kit")
    root = tmp_path / "project"
    for path in fitstore.LIBRARIES + fitstore.CODE:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)
    (root / "benches/model_test.sp").write_text(DECK)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* typ\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    (run / "cells.spice").write_text(CELLS)
    corner = {"corner": "typ", "process": "tt", "vdd": 1.2, "temp": 27.0, "passives": None,
              "header": str(run / "header.spice"), "netlist": str(run / "cells.spice")}
    return root, corner


def digest(project, arguments=(1, 0.5), kind="test", version="ngspice-45"):
    root, corner = project
    return fitstore.fingerprint(kind, corner, ["model_test"], arguments, root=root, version=version)


def edit(path, old, new):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new))


def test_same_inputs_same_fingerprint(project):
    assert digest(project) == digest(project)


def test_nested_cell_changes_it(project):
    before = digest(project)
    edit(project[1]["netlist"], "r1 a b 1k", "r1 a b 2k")
    assert digest(project) != before


def test_unreached_cell_leaves_it(project):
    before = digest(project)
    edit(project[1]["netlist"], "r9 a b 9k", "r9 a b 5k")
    assert digest(project) == before


def test_unreached_driver_leaves_it(project):
    before = digest(project)
    edit(project[0] / "benches/drivers.spice", "wp=2u wn=1u", "wp=4u wn=2u")
    assert digest(project) == before


def test_comment_leaves_it(project):
    before = digest(project)
    edit(project[1]["netlist"], "c1 m b 1f", "c1 m b 1f $ a note")
    assert digest(project) == before


@pytest.mark.parametrize("change", ["header", "top_line", "deck", "arguments", "kind", "version", "code", "driver", "corner"])
def test_each_input_changes_it(project, change):
    root, corner = project
    before = digest(project)
    arguments, kind, version = (1, 0.5), "test", "ngspice-45"
    if change == "header":
        edit(corner["header"], ".temp 27", ".temp 28")
    elif change == "top_line":
        Path(corner["netlist"]).write_text(".param scale=2\n" + CELLS)
    elif change == "deck":
        edit(root / "benches/model_test.sp", "level=1.2", "level=1.1")
    elif change == "arguments":
        arguments = (1, 0.25)
    elif change == "kind":
        kind = "other"
    elif change == "version":
        version = "ngspice-44"
    elif change == "code":
        (root / "measure/fit.py").write_text((root / "measure/fit.py").read_text() + "\n# changed\n")
    elif change == "driver":
        edit(root / "benches/drivers.spice", "rout src out 1k", "rout src out 2k")
    elif change == "corner":
        corner["vdd"] = 1.08
    assert digest(project, arguments, kind, version) != before


def test_kit_model_outside_the_kit_must_exist(project):
    edit(project[1]["header"], "/kit/models", "/elsewhere/models")
    with pytest.raises(waves.MeasureError):
        digest(project)


def test_included_file_counts(project, tmp_path):
    root, corner = project
    extra = tmp_path / "run" / "extra.spice"
    extra.write_text(".param k=1\n")
    Path(corner["netlist"]).write_text(".include extra.spice\n" + CELLS)
    before = digest(project)
    extra.write_text(".param k=2\n")
    assert digest(project) != before
    extra.unlink()
    with pytest.raises(waves.MeasureError):
        digest(project)


def test_deck_with_another_include_fails(project):
    root, _ = project
    edit(root / "benches/model_test.sp", ".include model_corner.spice", ".include model_corner.spice\n.include extra_cells.spice")
    with pytest.raises(waves.MeasureError):
        digest(project)


def test_deck_values_include_counts_as_arguments(project):
    root, _ = project
    edit(root / "benches/model_test.sp", ".include model_corner.spice", ".include model_corner.spice\n.include model_test_values.spice")
    assert digest(project)


def test_missing_netlist_fails(project):
    Path(project[1]["netlist"]).unlink()
    with pytest.raises(waves.MeasureError):
        digest(project)


def test_unclosed_cell_fails(project):
    Path(project[1]["netlist"]).write_text(".subckt inner a b\nr1 a b 1k\n")
    with pytest.raises(waves.MeasureError):
        digest(project)


def test_kept_runs_once_and_keeps_types(project, tmp_path):
    root, corner = project
    calls = []

    def run():
        calls.append(1)
        return {"oscillator": {7: {"hz": [1.0e9, 1.1e9]}}, "window": (0.35, 0.85)}

    store = tmp_path / "store"
    first = fitstore.kept("test", corner, ["model_test"], (7,), run, store=store, root=root, version="v")
    second = fitstore.kept("test", corner, ["model_test"], (7,), run, store=store, root=root, version="v")
    assert calls == [1]
    assert second == first and isinstance(second["window"], tuple) and 7 in second["oscillator"]
    fitstore.kept("test", corner, ["model_test"], (8,), run, store=store, root=root, version="v")
    assert calls == [1, 1]


def test_garbled_kept_fit_runs_again(project, tmp_path):
    root, corner = project
    store = tmp_path / "store"
    fitstore.kept("test", corner, ["model_test"], (), lambda: {"a": 1}, store=store, root=root, version="v")
    (kept,) = store.glob("test-*.pickle")
    kept.write_bytes(b"not a pickle")
    assert fitstore.kept("test", corner, ["model_test"], (), lambda: {"a": 2}, store=store, root=root, version="v") == {"a": 2}
    assert fitstore.kept("test", corner, ["model_test"], (), lambda: {"a": 3}, store=store, root=root, version="v") == {"a": 2}


def test_failed_run_keeps_nothing(project, tmp_path):
    root, corner = project
    store = tmp_path / "store"

    def run():
        raise waves.MeasureError("no table")

    with pytest.raises(waves.MeasureError):
        fitstore.kept("test", corner, ["model_test"], (), run, store=store, root=root, version="v")
    assert not list(store.glob("*")) if store.exists() else True
