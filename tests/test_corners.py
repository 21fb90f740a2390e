# corner table tests
import re

import pytest

from benches import spice


def libraries(text):
    return dict(re.findall(r"(?m)^\.lib \S+/(corner\w+)\.lib (\w+)$", text))


def test_slow_cold_header_names_every_part():
    text = spice.header("ss_cold")
    assert libraries(text) == {"cornerMOSlv": "mos_ss", "cornerMOShv": "mos_ss", "cornerRES": "res_wcs",
                               "cornerCAP": "cap_wcs", "cornerHBT": "hbt_wcs", "cornerDIO": "dio_ss"}
    assert ".temp -40" in text
    assert ".param vdd=1.14" in text


def test_fast_hot_low_supply_takes_fast_passives():
    text = spice.header("ff_hot_low")
    found = libraries(text)
    assert (found["cornerMOSlv"], found["cornerRES"], found["cornerCAP"]) == ("mos_ff", "res_bcs", "cap_bcs")
    assert ".temp 125" in text
    assert ".param vdd=1.14" in text


@pytest.mark.parametrize("name, process", [("sf", "sf"), ("fs", "fs"), ("sf_hot", "sf"), ("fs_cold", "fs")])
def test_crossed_process_takes_typical_diodes(name, process):
    found = libraries(spice.header(name))
    assert found["cornerMOSlv"] == f"mos_{process}"
    assert found["cornerDIO"] == "dio_tt"


def test_passives_cross_the_transistors_both_ways():
    slow = libraries(spice.header("ss_res_bcs"))
    fast = libraries(spice.header("ff_res_wcs"))
    assert (slow["cornerMOSlv"], slow["cornerRES"], slow["cornerCAP"]) == ("mos_ss", "res_bcs", "cap_bcs")
    assert (fast["cornerMOSlv"], fast["cornerRES"], fast["cornerCAP"]) == ("mos_ff", "res_wcs", "cap_wcs")


def test_crossed_corners_keep_apart_from_the_signed_off_ones():
    assert set(spice.CROSSED).isdisjoint(spice.corners())


def test_temperature_override_applies_to_a_crossed_corner():
    assert ".temp 85" in spice.header("sf", temp=85)
    assert ".temp 27" not in spice.header("sf", temp=85)


def test_every_crossed_library_exists_in_the_kit():
    if not spice.MODELS.is_dir():
        pytest.fail(f"kit models not found at {spice.MODELS}")
    sections = set()
    for path in spice.MODELS.glob("corner*.lib"):
        sections |= {name.lower() for name in re.findall(r"(?im)^\.lib\s+(\w+)", path.read_text())}
    for name in spice.CROSSED:
        for library in libraries(spice.header(name)).values():
            assert library in sections, f"{name} asks for {library}"


def test_unknown_corner_is_refused_with_the_choices():
    with pytest.raises(spice.SimulationError, match=r"unknown corner 'nokit'.*ss_cold"):
        spice.corner("nokit")


def test_command_line_reports_an_unknown_corner(tmp_path, capsys):
    assert spice.main([str(spice.ROOT / "benches" / "pad_esd.sp"), "--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_only_the_shunt_corner_adds_a_shunt():
    assert ".option rshunt=1e12" in spice.header("ss_cold_shunt")
    assert "rshunt" not in spice.header("ss_cold")
    assert all("rshunt" not in spice.header(name) for name in spice.corners())
