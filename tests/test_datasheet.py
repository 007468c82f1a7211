import pytest

from measure import datasheet, waves

CASES = "tests/cases/datasheet"


def rows_of(text):
    return [line for line in text.splitlines() if line.startswith("   * - ") and not line.endswith("- row")]


def test_corners_in_their_columns():
    text = datasheet.page("a run", [(f"{CASES}/config.toml", f"{CASES}/values.csv")])
    lines = text.splitlines()
    at = lines.index("   * - gain: gain at 1 MHz")
    assert lines[at + 1:at + 6] == ["     - at least 20 dB", "     - 25.5", "     - 21.25", "     - -3.5",
                                    "     - slow temp=-40: 22"]


def test_samples_give_their_range_either_order():
    found = {"typ sample 1": 4.0, "typ sample 2": -0.25, "typ sample 3": 1.5}
    assert datasheet.cells(found)[1] == "typ, 3 samples: -0.25 to 4"
    reversed_found = dict(reversed(list(found.items())))
    assert datasheet.cells(reversed_found)[1] == "typ, 3 samples: -0.25 to 4"


def test_groups_and_missing_figure():
    text = datasheet.page("a run", [(f"{CASES}/config.toml", f"{CASES}/values.csv")])
    assert "Specification rows of config" in text
    assert "Project rows of config" in text
    assert "Stretch rows of config" in text
    noise = text.splitlines().index("   * - noise: input noise")
    assert "no figure in this run" in text.splitlines()[noise + 5]


def test_limits_read_the_right_way():
    assert datasheet.limit({"name": "a", "max": 5, "unit": "mV"}) == "at most 5 mV"
    assert datasheet.limit({"name": "a", "min": 0.8, "max": 1.3}) == "0.8 to 1.3"
    with pytest.raises(waves.MeasureError):
        datasheet.limit({"name": "a"})


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        datasheet.load_values(tmp_path / "none.csv")
    with pytest.raises(waves.MeasureError):
        datasheet.load_values(f"{CASES}/garbled.csv")
    with pytest.raises(waves.MeasureError):
        datasheet.load_rows(tmp_path / "none.toml")
    with pytest.raises(waves.MeasureError):
        datasheet.main(["run only"])


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figure_table_by_corner(tmp_path):
    write_log(tmp_path / "amp" / "typ", "gain_db = 25.5\nnot a figure line\n")
    write_log(tmp_path / "amp" / "fast", "gain_db = -3.25\n")
    lines = datasheet.figure_table("Amplifier", [("amp", "gain_db", "gain, dB")], tmp_path)
    at = lines.index("   * - gain, dB")
    assert lines[at + 1:at + 5] == ["     - 25.5", "     - not run", "     - -3.25", "     - amp"]


def test_figure_table_fails_on_a_missing_figure_or_bench(tmp_path):
    write_log(tmp_path / "amp" / "typ", "gain_db = 25.5\n")
    with pytest.raises(waves.MeasureError):
        datasheet.figure_table("Amplifier", [("amp", "offset_mv", "offset")], tmp_path)
    with pytest.raises(waves.MeasureError):
        datasheet.figure_table("Amplifier", [("filter", "r_kohm", "R")], tmp_path)
    write_log(tmp_path / "bad" / "typ", "gain_db = high\n")
    with pytest.raises(waves.MeasureError):
        datasheet.figure_table("Bad", [("bad", "gain_db", "gain")], tmp_path)
