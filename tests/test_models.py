import pytest

from nyatile.kits import KitError, get_kit
from nyatile.kits.models import CORNERS, corner, header, spiceinit, supply


def test_gated_corners_match_the_limits(sky130, ihp):
    assert (corner("tt").process, corner("tt").temp) == ("tt", 27)
    assert (corner("ss_hot").process, corner("ss_hot").temp, corner("ss_hot").res) == ("ss", 125, "high")
    assert (corner("ff_cold").process, corner("ff_cold").temp, corner("ff_cold").res) == ("ff", -40, "low")
    assert supply(sky130, corner("tt")) == 1.5 and supply(ihp, corner("tt")) == 1.08
    assert supply(sky130, corner("tt_nominal_supply")) == 1.8


def test_unknown_corner_is_refused():
    with pytest.raises(KitError, match="unknown corner 'xx'"):
        corner("xx")


def test_sky130_header_writes_out_the_section_with_passives_swapped(sky130):
    text = header(sky130, corner("ss_hot"), seed=7)
    assert "MC_MM_SWITCH=1" in text and "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "res_high__cap_high" in text
    assert ".option seed=7" in text and ".temp 125" in text and ".param vdd=1.5" in text
    assert ".lib" not in text
    assert "MC_MM_SWITCH=0" in header(sky130, corner("tt"))


def test_ihp_header_takes_the_mismatch_sections(ihp):
    text = header(ihp, corner("ff_cold"), seed=3)
    assert "cornerMOSlv.lib mos_ff_mismatch" in text and "cornerRES.lib res_bcs_mismatch" in text
    assert "cornerMOSlv.lib mos_tt\n" in header(ihp, corner("tt"))
    assert "osdi" in spiceinit(ihp) and "ngbehavior=hsa" in spiceinit(get_kit("sky130A"))


def test_every_corner_has_a_header_on_both_kits(kit):
    for name in CORNERS:
        assert ".temp" in header(kit, corner(name))
