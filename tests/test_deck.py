from pathlib import Path

import pytest

from measure import deck, waves

ROOT = Path(__file__).parents[1]

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.14
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# filling

def test_fill_places_models_and_cells_after_the_title(tmp_path):
    write(tmp_path, "drivers.spice", "* cells\n")
    bench = write(tmp_path, "bench.sp", "pfd bench\n.include drivers.spice\nvsup vdd 0 {vdd}\n.end\n")
    lines = deck.fill(bench, "header.spice", "cells.spice", tmp_path)
    assert lines[0] == "pfd bench"
    assert lines[1] == f".include {Path('header.spice').resolve()}"
    assert lines[2] == f".include {Path('cells.spice').resolve()}"
    assert lines[3] == f".include {deck.ROOT / 'spice/vco.spice'}"
    assert lines[4] == f".include {(tmp_path / 'drivers.spice').resolve()}"
    assert lines[5:] == ["vsup vdd 0 {vdd}", ".end"]


def test_fill_refuses_models_and_missing_includes(tmp_path):
    bench = write(tmp_path, "models.sp", "bench\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.end\n")
    with pytest.raises(waves.MeasureError):
        deck.fill(bench, "header.spice", "cells.spice", tmp_path)
    bench = write(tmp_path, "missing.sp", "bench\n.include absent.spice\n.end\n")
    with pytest.raises(waves.MeasureError):
        deck.fill(bench, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(waves.MeasureError):
        deck.fill(tmp_path / "absent.sp", "header.spice", "cells.spice", tmp_path)
    bench = write(tmp_path, "untitled.sp", "\nvsup vdd 0 1.2\n")
    with pytest.raises(waves.MeasureError):
        deck.fill(bench, "header.spice", "cells.spice", tmp_path)


@pytest.mark.parametrize("name", ["pfd.sp", "prescaler.sp", "outbuf.sp"])
def test_project_decks_fill(name):
    lines = deck.fill(ROOT / "benches" / name, "header.spice", "cells.spice", ROOT)
    assert not any(line.lower().startswith((".lib", ".include spice")) for line in lines)


# figures

LOG = """
No. of Data Rows : 31292
up_rise_zero        =  4.521000e-08
reset_delay_ps = 207.475
late_small = 0
saving_pct = 4.163420e+01
Transient analysis time = 38.2
"""


def test_figures_known():
    assert deck.figures(LOG) == [("reset_delay_ps", 207.475), ("late_small", 0.0), ("saving_pct", 41.6342)]


def test_figures_empty_or_garbled():
    with pytest.raises(waves.MeasureError):
        deck.figures("No. of Data Rows : 10\n")
    with pytest.raises(waves.MeasureError):
        deck.figures(LOG + "late_big = \n")
    with pytest.raises(waves.MeasureError):
        deck.figures(LOG + "late_big = nan?\n")


def test_failed_measure():
    with pytest.raises(waves.MeasureError):
        deck.figures(LOG + " meas tran window_end when v(xdut.ld)=half rise=1 from=144n to=160n failed!\n")


# corner

def corner_environment(monkeypatch, folder, header, passives=None):
    for name, value in (("corner", "slow"), ("process", "ss"), ("vdd", "1.14"), ("temp", "125"), ("header", str(header)), ("netlist", "cells.spice"), ("dir", str(folder))):
        monkeypatch.setenv("SIGNOFF_" + name.upper(), value)
    if passives:
        monkeypatch.setenv("SIGNOFF_PASSIVES", passives)
    else:
        monkeypatch.delenv("SIGNOFF_PASSIVES", raising=False)


def test_corner_drops_the_passives_parameter(tmp_path, monkeypatch):
    header = write(tmp_path, "header.spice", HEADER + ".param passives=bcs\n")
    corner_environment(monkeypatch, tmp_path, header, "bcs")
    text = Path(deck.corner()["header"]).read_text()
    assert "passives" not in text
    assert "res_bcs" in text and "cap_bcs" in text and "mos_ss" in text and ".param vdd=1.14" in text


def test_corner_without_crossing(tmp_path, monkeypatch):
    header = write(tmp_path, "header.spice", HEADER)
    corner_environment(monkeypatch, tmp_path, header)
    assert deck.corner()["header"] == str(header)


def test_not_run_by_signoff_needs_the_kit(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(waves.MeasureError):
        deck.main(["benches/pfd.sp"])
    with pytest.raises(waves.MeasureError):
        deck.main([])


def test_hand_corner_from_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    setup = deck.hand_corner("slow", ROOT, tmp_path)
    header = Path(setup["header"]).read_text()
    assert "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in header
    assert "res_wcs" in header and "cap_wcs" in header and ".temp 125" in header and ".param vdd=1.14" in header
    assert setup["vdd"] == 1.14 and setup["temp"] == 125
    assert ".subckt pfd " in Path(setup["netlist"]).read_text()
    assert "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in (tmp_path / "slow" / ".spiceinit").read_text()
    fast = Path(deck.hand_corner("fast", ROOT, tmp_path)["header"]).read_text()
    assert "mos_ff" in fast and "res_bcs" in fast and ".temp -40" in fast
    with pytest.raises(waves.MeasureError):
        deck.hand_corner("nokit", ROOT, tmp_path)


# settings and run files

def test_fill_sets_parameters_and_run_files(tmp_path):
    write(tmp_path, "codes.spice", "* codes\n")
    bench = write(tmp_path, "bench.sp", "bench\n.include codes.spice\n.param freq=1.1g stop=1u\n.param vstart=0.35\n.end\n")
    made = write(tmp_path, "made.spice", "* made\n")
    lines = deck.fill(bench, "header.spice", "cells.spice", tmp_path, {"vstart": "0.85"}, {"codes.spice": made})
    assert lines[4] == f".include {made.resolve()}"
    assert lines[5] == ".param freq=1.1g stop=1u"
    assert lines[6] == ".param vstart=0.85"


def test_fill_refuses_unknown_settings(tmp_path):
    bench = write(tmp_path, "bench.sp", "bench\n.param vstart=0.35\n.end\n")
    with pytest.raises(waves.MeasureError):
        deck.fill(bench, "header.spice", "cells.spice", tmp_path, {"vstop": "0.85"})
    with pytest.raises(waves.MeasureError):
        deck.fill(bench, "header.spice", "cells.spice", tmp_path, files={"codes.spice": tmp_path / "bench.sp"})


# cell pins

OWN_DECKS = ["outbuf.sp", "prescaler.sp", "pump_gain.sp", "divider.sp", "divider_ring.sp", "mondiv.sp", "mondiv_ring.sp"]


@pytest.mark.parametrize("name", OWN_DECKS)
def test_outbuf_instances_have_every_pin(name):
    cell = (ROOT / "spice" / "outbuf.spice").read_text().split(".subckt outbuf", 1)[1].splitlines()[0].split()
    for line in (ROOT / "benches" / name).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "outbuf":
            assert len(words) - 2 == len(cell), line
