"""The simulation cost table: which figure a point gives, and inputs that must fail."""

import os

import pytest

from measure import cost, waves


def point(folder, log, wall=None):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* typ\n")
    (folder / "command.log").write_text(log)
    if wall is not None:
        os.utime(folder / "header.spice", (1000.0, 1000.0))
        os.utime(folder / "command.log", (1000.0 + wall, 1000.0 + wall))


def test_bench_cpu_wins_over_cpu(tmp_path):
    point(tmp_path / "loop" / "typ", "cpu_s = 12\nloop_cpu_s = 800\nbench_cpu_s = 1087.6\n", wall=50)
    assert cost.point_seconds(tmp_path / "loop" / "typ") == (1087.6, True)


def test_last_cpu_line(tmp_path):
    point(tmp_path / "vco" / "typ", "cpu_s = 100\nother = 3\ncpu_s = 215.5\n", wall=50)
    assert cost.point_seconds(tmp_path / "vco" / "typ") == (215.5, True)


def test_wall_from_the_folder(tmp_path):
    point(tmp_path / "pump" / "typ", "spur_dbc = -60\nmodel_cpu_s = 3\n", wall=100.0)
    assert cost.point_seconds(tmp_path / "pump" / "typ") == (pytest.approx(100.0, abs=1e-6), False)


def test_garbled_cpu_line_fails(tmp_path):
    point(tmp_path / "vco" / "typ", "cpu_s = lots\n", wall=5)
    with pytest.raises(waves.MeasureError):
        cost.point_seconds(tmp_path / "vco" / "typ")


def test_missing_log_fails(tmp_path):
    (tmp_path / "vco" / "typ").mkdir(parents=True)
    (tmp_path / "vco" / "typ" / "header.spice").write_text("* typ\n")
    with pytest.raises(waves.MeasureError):
        cost.point_seconds(tmp_path / "vco" / "typ")


def test_log_older_than_header_fails(tmp_path):
    point(tmp_path / "pump" / "typ", "spur_dbc = -60\n", wall=-10)
    with pytest.raises(waves.MeasureError):
        cost.point_seconds(tmp_path / "pump" / "typ")


def test_empty_run_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        cost.bench_costs(tmp_path)
    with pytest.raises(waves.MeasureError):
        cost.bench_costs(tmp_path / "nothing")


def test_table_places_corners_and_other_points(tmp_path):
    point(tmp_path / "vco" / "typ", "cpu_s = 200\n")
    point(tmp_path / "vco" / "slow", "cpu_s = 210\n")
    point(tmp_path / "vco" / "fast", "cpu_s = 220\n")
    point(tmp_path / "vco" / "slow_temp_-40.0", "cpu_s = 300\n")
    point(tmp_path / "vco" / "fast_passives_wcs", "cpu_s = 250\n")
    point(tmp_path / "pump" / "typ_sample_1", "x = 1\n", wall=80)
    text = cost.page("the run of test", cost.bench_costs(tmp_path))
    lines = text.splitlines()
    vco = lines.index("   * - vco")
    assert lines[vco + 1:vco + 5] == ["     - 200", "     - 210", "     - 220", "     - 2 more, 250 to 300"]
    pump = lines.index("   * - pump")
    assert lines[pump + 1:pump + 5] == ["     -", "     -", "     -", "     - 1 more, 80 to 80 (wall)"]
    assert "took 1,260 seconds together" in text
