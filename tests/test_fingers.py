import pytest

from measure import fingers, waves

HEADER = "* ring, extracted by Magic\n.subckt ring vdd vss a b g\n"


def netlist(*lines):
    return HEADER + "\n".join(lines) + "\n.ends ring\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def settings(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_become_one_multiplied_finger():
    text, before, after = fingers.merge(netlist(
        "X0 a g b vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
        "X1 b g a vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
        "X2 a g b vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
        "Cw0 a b 1.5e-15"))
    assert (before, after) == (3, 1)
    [words] = devices(text)
    assert words[:6] == ["X0", "a", "g", "b", "vdd", "sg13_lv_pmos"]
    found = settings(words)
    assert found["m"] == "3" and "ng" not in found
    assert float(found["w"]) == pytest.approx(2e-6) and float(found["l"]) == pytest.approx(0.13e-6)
    # net a: drains of X0 and X2 and the source of X1; net b: the rest
    assert float(found["ad"]) == pytest.approx((0.38 + 0.38 + 0.38) / 3 * 1e-12)
    assert float(found["as"]) == pytest.approx((0.68 + 0.38 + 0.38) / 3 * 1e-12)
    assert float(found["ps"]) == pytest.approx((4.68 + 2.38 + 2.38) / 3 * 1e-6)
    assert "Cw0 a b 1.5e-15" in text.splitlines()


def test_unequal_diffusions_stay_with_their_nets_in_either_order():
    first = "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=1u l=0.13u"
    second = "X1 b g a vss sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=1u l=0.13u"
    for lines, drain, area in (((first, second), "a", 2e-12), ((second, first), "b", 2e-12)):
        [words] = devices(fingers.merge(netlist(*lines))[0])
        assert words[1] == drain and float(settings(words)["ad"]) == pytest.approx(area)
    [words] = devices(fingers.merge(netlist(first, first.replace("X0", "X9")))[0])
    assert float(settings(words)["ad"]) == pytest.approx(1e-12) and float(settings(words)["as"]) == pytest.approx(3e-12)


def test_different_gates_lengths_widths_and_models_stay_apart():
    base = "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u"
    text, before, after = fingers.merge(netlist(
        base,
        "X1 a b g vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",
        "X2 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.26u",
        "X3 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
        "X4 a g b vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",
        "X5 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u"))
    assert (before, after) == (6, 5)
    assert [settings(words)["m"] for words in devices(text)] == ["2", "1", "1", "1", "1"]


def test_capacitors_and_mim_pass_through():
    lines = ["X7 a b cap_cmim l=3.18u w=3.18u", "Cw3 a vss 2.1e-15",
             "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u"]
    text, _, _ = fingers.merge(netlist(*lines))
    assert lines[0] in text and lines[1] in text and text.rstrip().endswith(".ends ring")


def test_continuation_lines_join():
    text, before, _ = fingers.merge(netlist("X0 a g b vss sg13_lv_nmos ad=1p pd=1u", "+ as=1p ps=1u w=1u l=0.13u"))
    assert before == 1 and float(settings(devices(text)[0])["w"]) == pytest.approx(1e-6)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p w=1u l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1x l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u ng=2",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u m=2",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w 1u l=0.13u",
])
def test_garbled_fingers_fail(line):
    with pytest.raises(waves.MeasureError):
        fingers.merge(netlist(line))


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        fingers.merge(netlist("Cw0 a b 1e-15"))
    with pytest.raises(waves.MeasureError):
        fingers.merge("+ w=1u\n")
    with pytest.raises(waves.MeasureError):
        fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
