from pathlib import Path

import pytest

from measure import logic, waves

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_passing_run():
    result = logic.parse(text("logic_pass.txt"))
    assert result == {"failures": 0, "cases": 19, "x_outputs": 0, "misses": {}}


def test_failing_case_stays_a_listed_miss():
    result = logic.parse(text("logic_fail.txt"))
    assert result["cases"] == 19
    assert result["failures"] == 3
    assert result["misses"]["mon_step"] == "fail 1: freq_fault raised by the step"
    assert result["misses"]["duty_fault"] == "fail 2: DUTY_FAULT with DUTY 51 and DUTY_TOL 13: STATUS reads 01000001"


def test_model_error_fails_the_case_in_progress():
    result = logic.parse(text("logic_fail.txt"))
    assert result["misses"]["stale_entry"].startswith("model: ERROR: model/fanclk_vco.sv")
    assert "refused_writes" not in result["misses"]
    assert "refill_on_recal" not in result["misses"]
    assert "duty_reading" not in result["misses"] and "duty_idle" not in result["misses"]


def test_unknown_outputs_are_counted():
    result = logic.parse(text("logic_pass.txt").replace("x_outputs = 0", "x_outputs = 3"))
    assert result["x_outputs"] == 3


def test_missing_case_line_fails():
    with pytest.raises(waves.MeasureError, match="refill_on_recal"):
        logic.parse(text("logic_missing.txt"))


def test_missing_duty_case_fails():
    damaged = text("logic_pass.txt").replace("case duty_idle pass\n", "")
    with pytest.raises(waves.MeasureError, match="duty_idle"):
        logic.parse(damaged)


def test_garbled_case_line_fails():
    with pytest.raises(waves.MeasureError, match="unparsed case line"):
        logic.parse(text("logic_garbled.txt"))


@pytest.mark.parametrize("old, new, message", [
    ("x_outputs = 0\n", "", "unknown outputs"),
    ("x_outputs = 0", "x_outputs = none", "unparsed line"),
    ("bench done\n", "", "did not finish"),
    ("case nearer_band pass", "case nearer_band pass\ncase nearer_band pass", "twice"),
    ("case reset pass", "case reset pass\ncase overtime pass", "unknown case"),
    ("case mon_step pass", "case mon_step fail 0: nothing", "unparsed case line"),
    ("case mon_step pass", "case mon_step fail 2:", "unparsed case line"),
    ("x_outputs = 0", "ERROR: model/fanclk_pump.sv:146: late\nx_outputs = 0", "after the last case"),
])
def test_damaged_output_fails(old, new, message):
    damaged = text("logic_pass.txt").replace(old, new, 1)
    assert damaged != text("logic_pass.txt")
    with pytest.raises(waves.MeasureError, match=message):
        logic.parse(damaged)


def test_truncated_run_fails():
    lines = text("logic_pass.txt").splitlines()
    with pytest.raises(waves.MeasureError, match="no result"):
        logic.parse("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(waves.MeasureError, match="no result"):
        logic.parse("")


def test_missing_sources_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="rtl"):
        logic.sources(tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "top.sv").write_text("module top; endmodule\n")
    with pytest.raises(waves.MeasureError, match="model"):
        logic.sources(tmp_path)


def test_sources_of_this_project():
    names = [path.name for path in logic.sources()]
    assert names[-2:] == ["system.sv", "logic_bench.sv"]
    assert "fanclk_logic.sv" in names and "fanclk_model.sv" in names
    assert "tb_phase_step.sv" not in names


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    with pytest.raises(waves.MeasureError, match="iverilog not found"):
        logic.main()


def test_failed_command_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="exit 3"):
        logic.run(["sh", "-c", "exit 3"], tmp_path, 1, "crash")
    with pytest.raises(waves.MeasureError, match="ran past"):
        logic.run(["sleep", "5"], tmp_path, 0.01, "hang")
