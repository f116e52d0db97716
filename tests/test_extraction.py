import pytest

from wicktail import extraction
from wicktail.extraction import ExtractionError

FINGERS = [
    "* bank, extracted by Magic",
    ".subckt bank a b g vss",
    "X0 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=2.5u l=0.13u pre_layout=0",
    "X1 b g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.8p ps=4u w=2.5u l=0.13u pre_layout=0",
    "X2 a g vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0",
    "X3 a b cap_cmim l=5.96u w=5.96u",
    "Cw1 a vss 1.5e-15",
    ".ends",
]


def fields(line):
    parts = line.split()
    return parts[:6], dict(part.split("=", 1) for part in parts[6:])


def test_swapped_fingers_join_with_their_areas_turned():
    merged, count = extraction.merge(FINGERS)
    assert count == 2
    nodes, params = fields(merged[2])
    assert nodes == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params["m"] == "2" and params["w"] == "2.5u" and params["ng"] == "1"
    # X1 is turned, so its as (0.8p) is a drain area: the drain mean is (0.4 + 0.8) / 2
    assert float(params["ad"]) == pytest.approx(0.6e-12)
    assert float(params["as"]) == pytest.approx(0.4e-12)
    assert float(params["pd"]) == pytest.approx(3e-6)
    assert float(params["ps"]) == pytest.approx(2e-6)


def test_other_lines_stay_in_order():
    merged, _ = extraction.merge(FINGERS)
    assert merged[:2] == FINGERS[:2]
    assert merged[4:] == FINGERS[5:]
    assert fields(merged[3])[1]["m"] == "1"


def test_different_gates_or_widths_stay_apart():
    lines = ["X0 a g b vss sg13_lv_nmos w=2.5u l=0.13u", "X1 a h b vss sg13_lv_nmos w=2.5u l=0.13u",
             "X2 a g b vss sg13_lv_nmos w=5u l=0.13u"]
    merged, count = extraction.merge(lines)
    assert count == 3
    assert [fields(line)[1]["m"] for line in merged] == ["1", "1", "1"]


def test_a_source_counted_elsewhere_keeps_its_given_areas():
    lines = ["X0 v g v vss sg13_lv_nmos ad=1p as=0 pd=5u ps=0 w=5u l=0.25u rfmode=1",
             "X1 v g v vss sg13_lv_nmos ad=1p as=0 pd=5u ps=0 w=5u l=0.25u rfmode=1"]
    merged, _ = extraction.merge(lines)
    params = fields(merged[0])[1]
    assert float(params["as"]) == extraction.NEGLIGIBLE_AREA
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert params["rfmode"] == "1" and params["m"] == "2"


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos w=2.5u l=0.13u 7",
    "X0 a g b vss sg13_lv_nmos w=2.5x l=0.13u",
    "X0 a g b vss sg13_lv_nmos l=0.13u",
    "X0 a g b vss sg13_lv_nmos w=2.5u l=0.13u m=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(ExtractionError):
        extraction.merge([line])


def test_missing_or_empty_input_fails(tmp_path):
    assert extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert extraction.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_values_with_suffixes():
    assert extraction.value("0.512m") == pytest.approx(0.512e-3)
    assert extraction.value("63.18p") == pytest.approx(63.18e-12)
    assert extraction.value("2meg") == pytest.approx(2e6)
    assert extraction.value("1e-18") == pytest.approx(1e-18)
