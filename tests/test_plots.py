import pytest

from measure import plots, waves


def write_points(path, rows):
    path.write_text("code vctrl frequency steps\n" + "".join(f"{code} {level} {value} 70\n" for code, level, value in rows))
    return path


def test_tuning_points(tmp_path):
    path = write_points(tmp_path / "vco_points.txt", [(0, 0.85, 1.8e9), (0, 0.35, 1.4e9), (1, 0.35, 1.3e9), (1, 0.85, 1.6e9), (32, 0.6, 1.5e9)])
    bands = plots.tuning_points(path)
    assert sorted(bands) == [0, 1]
    assert bands[0].tolist() == [[0.35, 1.4e9], [0.85, 1.8e9]]
    assert bands[1][:, 1].tolist() == [1.3e9, 1.6e9]


def test_tuning_points_one_level(tmp_path):
    path = write_points(tmp_path / "vco_points.txt", [(0, 0.35, 1.4e9), (0, 0.85, 1.8e9), (1, 0.35, 1.3e9)])
    with pytest.raises(waves.MeasureError):
        plots.tuning_points(path)


def test_tuning_points_missing(tmp_path):
    with pytest.raises(waves.MeasureError):
        plots.tuning_points(tmp_path / "vco_points.txt")


def test_main_without_names_draws_both(monkeypatch):
    drawn = []
    monkeypatch.setattr(plots, "lock_transient", lambda folder, corner, out: drawn.append(("lock", corner)) or out)
    monkeypatch.setattr(plots, "tuning_curves", lambda folder: drawn.append(("tuning", None)) or folder)
    assert plots.main(["--corners", "typ"]) == 0
    assert drawn == [("lock", "typ"), ("tuning", None)]


def test_main_refuses_an_unknown_plot():
    with pytest.raises(SystemExit):
        plots.main(["phase"])


def test_run_ratio(tmp_path):
    (tmp_path / "command.log").write_text("ratio = 10\noscillator band 20, vctrl 0.6000 V: 0.50137 GHz\npreset_band = 20\n")
    assert plots.run_ratio(tmp_path) == 10
    (tmp_path / "command.log").write_text("preset_band = 20\n")
    with pytest.raises(waves.MeasureError):
        plots.run_ratio(tmp_path)
    (tmp_path / "command.log").unlink()
    with pytest.raises(waves.MeasureError):
        plots.run_ratio(tmp_path)
