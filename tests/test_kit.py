"""Process kit"""

import pytest

from jabsizer.kit import KitError, find_kit


@pytest.fixture(scope="module")
def kit():
    return find_kit("sky130A")


def test_typical_passives_read_the_kit_section(kit):
    assert kit.model_lines("ss", "typ") == [f".lib {kit.models_lib} ss"]


@pytest.mark.parametrize("res", ["low", "high"])
def test_passive_corner_swaps_resistors_and_capacitors(kit, res):
    lines = kit.model_lines("ss", res)
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text
    assert f"parameters_res_{res}.spice" in text and f"parameters_cap_{res}.spice" in text
    assert f"res_{res}__cap_{res}.spice" in text
    assert "res_nom" not in text and "cap_nom" not in text and "typical" not in text
    assert all(line.split()[1].startswith("/") for line in lines if line.startswith(".include"))


def test_unknown_corners_fail(kit):
    with pytest.raises(KitError, match="no resistor corner 'nominal'"):
        kit.model_lines("tt", "nominal")
    with pytest.raises(KitError, match="no corner 'xx'"):
        kit.model_lines("xx", "low")


def test_resistor_types(kit):
    assert kit.resistor("res_high_po") == "sky130_fd_pr__res_high_po"
    assert kit.resistor("res_xhigh_po") == "sky130_fd_pr__res_xhigh_po"
    with pytest.raises(KitError, match="res_generic_nd"):
        kit.resistor("res_generic_nd")


def test_made_up_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit")
