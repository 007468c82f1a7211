import numpy as np
import pytest

from measure import behavioural, loop, waves


def write_table(path, lengths, vdd=1.2):
    edges = np.concatenate([[5e-9], 5e-9 + np.cumsum(lengths)])
    time, value = [0.0], [0.0]
    for edge in edges:
        time += [edge - 1e-12, edge, edge + 5e-9, edge + 5e-9 + 1e-12]
        value += [0.0, vdd, vdd, 0.0]
    rows = "\n".join(f"{t:.9e} {v:g} 0.6 0" for t, v in zip(time, value))
    path.write_text("time v(div) v(vctrl) v(late)\n" + rows + "\n")


def test_locked_table(tmp_path, monkeypatch, capsys):
    period = 1 / loop.REFERENCE_HZ
    write_table(tmp_path / "behavioural_loop.txt", [period * 1.02] * 5 + [period] * 20)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert behavioural.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["freq_error_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["settle_us"]) == pytest.approx((5e-9 + 5 * period * 1.02 - 2e-9) * 1e6, abs=1e-5)


def test_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        behavioural.main()
