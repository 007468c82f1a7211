"""The simulation cost table: which figure a point gives, the totals, and inputs that must fail."""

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


def test_missing_cpu_figure_fails(tmp_path):
    point(tmp_path / "pump" / "typ", "spur_dbc = -60\nmodel_cpu_s = 3\n", wall=100.0)
    with pytest.raises(waves.MeasureError, match="no CPU figure"):
        cost.point_seconds(tmp_path / "pump" / "typ")
    with pytest.raises(waves.MeasureError, match="no CPU figure"):
        cost.bench_costs(tmp_path)


def test_wall_only_for_a_bench_so_listed(tmp_path):
    point(tmp_path / "noise" / "typ", "jitter_ps = 11\n", wall=100.0)
    assert cost.point_seconds(tmp_path / "noise" / "typ", wall_timed=True) == (pytest.approx(100.0, abs=1e-6), False)
    assert cost.bench_costs(tmp_path, wall_timed=("noise",))["noise"]["typ"][1] is False
    with pytest.raises(waves.MeasureError):
        cost.bench_costs(tmp_path, wall_timed=())


@pytest.mark.parametrize("log", ["cpu_s = lots\n", "cpu_s = \n", "cpu_s = -3\n", "cpu_s = nan\n", "bench_cpu_s = 12 s\n"])
def test_garbled_cpu_line_fails(tmp_path, log):
    point(tmp_path / "vco" / "typ", log, wall=5)
    with pytest.raises(waves.MeasureError):
        cost.point_seconds(tmp_path / "vco" / "typ", wall_timed=True)


def test_missing_log_fails(tmp_path):
    (tmp_path / "vco" / "typ").mkdir(parents=True)
    (tmp_path / "vco" / "typ" / "header.spice").write_text("* typ\n")
    with pytest.raises(waves.MeasureError):
        cost.point_seconds(tmp_path / "vco" / "typ")


def test_log_older_than_header_fails(tmp_path):
    point(tmp_path / "noise" / "typ", "jitter_ps = 11\n", wall=-10)
    with pytest.raises(waves.MeasureError):
        cost.point_seconds(tmp_path / "noise" / "typ", wall_timed=True)


def test_empty_run_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        cost.bench_costs(tmp_path)
    with pytest.raises(waves.MeasureError):
        cost.bench_costs(tmp_path / "nothing")


def rows(run):
    spec = run / "spec"
    point(spec / "vco" / "typ", "cpu_s = 200\n")
    point(spec / "vco" / "slow", "cpu_s = 210\n")
    point(spec / "vco" / "fast", "cpu_s = 220\n")
    point(spec / "vco" / "slow_temp_-40.0", "cpu_s = 300\n")
    point(spec / "vco" / "fast_passives_wcs", "cpu_s = 250\n")
    point(spec / "pump" / "typ_sample_1", "cpu_s = 80\n")
    point(spec / "noise" / "typ", "jitter_ps = 11\n", wall=400)


def test_table_places_corners_and_other_points(tmp_path):
    rows(tmp_path)
    text = cost.page("the run of test", cost.bench_costs(tmp_path / "spec"))
    lines = text.splitlines()
    vco = lines.index("   * - vco")
    assert lines[vco + 1:vco + 6] == ["     - 200", "     - 210", "     - 220", "     - 2 more, 250 to 300", "     - 1,180"]
    pump = lines.index("   * - pump")
    assert lines[pump + 1:pump + 6] == ["     -", "     -", "     -", "     - 1 more, 80 to 80", "     - 80"]
    noise = lines.index("   * - noise")
    assert lines[noise + 1:noise + 6] == ["     - 400 (wall)", "     -", "     -", "     -", "     - 400 (wall)"]
    assert "took 1,660 CPU seconds together, 1,660 in the rows and 0 in the faults, 8,340 under the aim" in text
    assert "marked (wall): noise at typ." in text


def test_fault_folders_counted(tmp_path):
    rows(tmp_path)
    for corner, seconds in (("typ", 40), ("slow", 38), ("fast", 46)):
        point(tmp_path / "faults" / "mc_keeper_missing" / "run" / "spec" / "divider_start" / corner, f"cpu_s = {seconds}\n")
    point(tmp_path / "faults" / "search_wrong_way" / "run" / "spec" / "logic" / "typ", "cpu_s = 9000\n")
    # a fault caught by another check leaves no bench run
    (tmp_path / "faults" / "missing_contact" / "run").mkdir(parents=True)
    faults = cost.fault_costs(tmp_path)
    assert sorted(faults) == ["mc_keeper_missing", "search_wrong_way"]
    assert faults["mc_keeper_missing"]["divider_start"]["fast"] == (46, True)

    text = cost.page("the run of test", cost.bench_costs(tmp_path / "spec"), faults)
    lines = text.splitlines()
    keeper = lines.index("   * - mc_keeper_missing")
    assert lines[keeper + 1:keeper + 4] == ["     - divider_start", "     - fast, slow, typ", "     - 124"]
    assert "took 10,784 CPU seconds together, 1,660 in the rows and 9,124 in the faults, 784 over the aim" in text


def test_fault_point_without_cpu_fails(tmp_path):
    rows(tmp_path)
    point(tmp_path / "faults" / "half_loop_resistor" / "run" / "spec" / "model" / "typ", "pm_n20_deg = 41\n", wall=60)
    with pytest.raises(waves.MeasureError, match="no CPU figure"):
        cost.fault_costs(tmp_path)


def test_main_writes_the_page(tmp_path):
    rows(tmp_path / "run")
    point(tmp_path / "run" / "faults" / "mc_keeper_missing" / "run" / "spec" / "divider_start" / "typ", "cpu_s = 40\n")
    assert cost.main(["the run of test", str(tmp_path / "run"), str(tmp_path / "cost.rst")]) == 0
    text = (tmp_path / "cost.rst").read_text()
    assert text.startswith(".. Generated by ``python3 -m measure.cost`` from the run folder of the run of test")
    assert "1,700 CPU seconds together, 1,660 in the rows and 40 in the faults" in text
    with pytest.raises(waves.MeasureError):
        cost.main(["the run of test", str(tmp_path / "nothing"), str(tmp_path / "cost.rst")])
