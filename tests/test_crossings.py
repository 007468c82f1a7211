import tomllib

import pytest

from measure import crossings

CROSSINGS = [("ss_cold", "slow", ["temp=-40"], ""), ("ff_hot", "fast", ["vdd=1.14", "temp=125"], "")]
BENCHES = [("pfd", ["reset_delay_ps", "late_big"])]


def command_log(folder, bench, text, run="slow_temp_-40.0"):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_command_carries_every_setting(tmp_path):
    line = crossings.command("pump", "fast", ["vdd=1.14", "temp=125"], tmp_path, config="build/crossings/crossings.toml")
    assert line[:4] == ["signoff", "sim", "build/crossings/crossings.toml", "pump"]
    assert line[line.index("--corner") + 1] == "fast"
    assert [line[index + 1] for index, word in enumerate(line) if word == "--at"] == ["vdd=1.14", "temp=125"]
    assert line[line.index("--samples") + 1] == "0" and line[line.index("-j") + 1] == "1"


def test_figures_known(tmp_path):
    command_log(tmp_path, "pfd", "passives crossed to bcs: header\nreset_delay_ps = 207.475\nlate_big = 1\nlow end from 0.350 V: 4 runs\n")
    assert crossings.figures(tmp_path, "pfd") == {"reset_delay_ps": 207.475, "late_big": 1.0}


def test_figures_garbled_or_missing(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.figures(tmp_path, "pfd")
    command_log(tmp_path, "pfd", "reset_delay_ps = 2O7\n")
    with pytest.raises(crossings.CrossingError):
        crossings.figures(tmp_path, "pfd")
    command_log(tmp_path, "pfd", "reset_delay_ps = 207\n", run="slow_temp_125")
    with pytest.raises(crossings.CrossingError):
        crossings.figures(tmp_path, "pfd")


def test_table_rows_and_columns():
    results = {
        ("pfd", "ss_cold"): ({"reset_delay_ps": 276.47, "late_big": 1.0}, None, 44.6),
        ("pfd", "ff_hot"): ({"reset_delay_ps": 199.39, "late_big": 1.0}, None, 40.2),
    }
    lines, failures = crossings.table(results, CROSSINGS, BENCHES)
    assert failures == []
    assert lines[3:7] == ["   * - bench", "     - figure", "     - ss_cold", "     - ff_hot"]
    row = lines.index("     - reset_delay_ps")
    assert lines[row + 1:row + 3] == ["     - 276.5", "     - 199.4"]
    row = lines.index("     - cpu_s")
    assert lines[row + 1:row + 3] == ["     - 45", "     - 40"]


def test_table_lists_failed_runs_and_missing_figures():
    results = {
        ("pfd", "ss_cold"): (None, "signoff sim exited with 1", 3.0),
        ("pfd", "ff_hot"): ({"reset_delay_ps": 199.39}, None, 40.2),
    }
    lines, failures = crossings.table(results, CROSSINGS, BENCHES)
    assert "pfd at ss_cold: signoff sim exited with 1" in failures
    assert "pfd at ff_hot: no figure late_big" in failures
    assert "     - failed" in lines and "     - missing" in lines


def test_records_round_trip_and_gaps(tmp_path):
    crossing = CROSSINGS[0]
    crossings.record("pfd", crossing, ({"reset_delay_ps": 276.47}, None, 44.6), tmp_path)
    assert crossings.recorded("pfd", crossing, tmp_path) == ({"reset_delay_ps": 276.47}, None, 44.6)
    assert crossings.recorded("pfd", CROSSINGS[1], tmp_path)[1] == "not run"
    (tmp_path / "pfd_ff_hot.json").write_text("{figures")
    assert crossings.recorded("pfd", CROSSINGS[1], tmp_path)[1] == "pfd_ff_hot.json is unreadable"


def test_unknown_bench_refused():
    assert crossings.main(["nokit"]) == 2


LIMITS = """kind = "models"
kit = "ihp-sg13g2"
[models]
no_liberty = "blocks"
[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
[[spec]]
name = "locked"
figure = "pump.spur_dbc"
max = -35
"""

CONFIG = """include = "LIMITS"
[library]
cells = ["pfd", "pump"]
schematic = "spice/{cell}.spice"
[[bench]]
name = "pfd"
command = "python3 -m measure.deck benches/pfd.sp"
cell = ["pfd"]
[[bench]]
name = "loop"
command = "python3 -m measure.loop"
[[spec]]
name = "pfd_reset_delay_ss_cold"
figure = "pfd.reset_delay_ps"
corners = ["slow"]
at = {temp = -40}
min = 150
"""


def test_configuration_keeps_benches_and_drops_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace("LIMITS", str(limits)))
    data = tomllib.loads(crossings.configuration(config, ["pfd"]))
    assert "spec" not in data and "include" not in data
    assert [bench["name"] for bench in data["bench"]] == ["pfd"]
    assert data["corner"] == [{"name": "slow", "process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs"}]
    assert data["library"]["cells"] == ["pfd", "pump"] and data["models"]["no_liberty"] == "blocks"
    with pytest.raises(crossings.CrossingError):
        crossings.configuration(config, ["pfd", "nokit"])


def test_value_text():
    assert tomllib.loads("x = " + crossings.value_text({"temp": -40, "passives": 'b"c'}))["x"] == {"temp": -40, "passives": 'b"c'}
    assert crossings.value_text([1.14, True]) == "[1.14, true]"
