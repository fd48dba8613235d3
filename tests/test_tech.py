import json
import os
from pathlib import Path

import pytest

from andrailkit.layout.primitive import ROLES, Box, Port
from andrailkit.layout.tech import (DBU, DEVICES, GRID, LAYERS, PIN_LAYERS, RULES, TEXT_LAYERS,
                                    on_grid, snap, snap_down, to_dbu)

AREA_RULES = {"M1.d", "Mn.d"}


def test_layer_numbers_are_unique():
    assert len(set(LAYERS.values())) == len(LAYERS)


@pytest.mark.parametrize("metal", ["Metal1", "Metal2", "Metal3"])
def test_pin_and_text_layers_share_the_metal_number(metal):
    number, datatype = LAYERS[metal]
    assert datatype == 0
    assert LAYERS[PIN_LAYERS[metal]] == (number, 2)
    assert LAYERS[TEXT_LAYERS[metal]] == (number, 25)


def test_length_rules_lie_on_the_grid():
    for name, value in RULES.items():
        assert value > 0, name
        if name not in AREA_RULES:
            assert on_grid(value), f"{name} = {value} um is off the {GRID} um grid"


def test_least_channel_length():
    assert RULES["Gat.a"] == pytest.approx(0.13)


def test_devices_have_a_known_type():
    assert DEVICES
    for name, device in DEVICES.items():
        assert device["type"] in ("n", "p"), name
        for low, high in (device["w_range"], device["l_range"]):
            assert on_grid(low) and on_grid(high) and low < high, name


def test_device_ranges_are_the_sizing_code_own():
    from andrailkit.sizing.kit import DEVICES as MODELS

    for name, device in DEVICES.items():
        assert device["w_range"] == MODELS[name].w_range, name
        assert device["l_range"] == MODELS[name].l_range, name


def kit_parameters():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; it names the folder that holds the kit"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    with open(path) as handle:
        return json.load(handle)["techParams"]


def micrometres(value):
    assert value.endswith("u"), value
    return float(value[:-1])


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_limits_match_the_kit(name):
    device = DEVICES[name]
    parameters = kit_parameters()
    kit_name = device["kit_name"]
    assert int(parameters[f"{kit_name}_maxNG"]) == device["max_gates"]
    assert micrometres(parameters[f"{kit_name}_minW"]) == pytest.approx(device["w_range"][0])
    assert micrometres(parameters[f"{kit_name}_maxW"]) == pytest.approx(device["w_range"][1])
    assert micrometres(parameters[f"{kit_name}_maxL"]) == pytest.approx(device["l_range"][1])
    assert micrometres(parameters[f"{kit_name}_minL"]) == pytest.approx(device["l_range"][0])


@pytest.mark.parametrize("value, snapped", [
    (0.0, 0.0), (0.123, 0.125), (0.1224, 0.12), (-0.1226, -0.125), (1.0000001, 1.0), (29.8626, 29.865),
])
def test_snap(value, snapped):
    assert snap(value) == pytest.approx(snapped, abs=1e-9)
    assert on_grid(snap(value))


def test_on_grid():
    assert on_grid(0.13)
    assert on_grid(-2.975)
    assert not on_grid(0.1325)
    assert not on_grid(0.001)


def test_to_dbu():
    assert DBU == 0.001
    assert to_dbu(0.13) == 130
    assert to_dbu(-2.975) == -2975
    assert to_dbu(0.0004) == 0


def test_box_rejects_corners_out_of_order():
    with pytest.raises(ValueError, match="^box:"):
        Box(1.0, 0.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="^box:"):
        Box(0.0, 1.0, 1.0, 0.0)


@pytest.mark.parametrize("role", ["drain", "", None, "Gate"])
def test_port_refuses_an_unknown_role(role):
    with pytest.raises(ValueError, match="^role:"):
        Port("IN", "Metal2", Box(0.0, 0.0, 1.0, 0.26), role)


def test_every_role_is_described():
    assert set(ROLES) == {"gate", "diffusion", "ring", "pin"}
    assert all(ROLES.values())


def test_box_arithmetic():
    box = Box(0.0, 0.0, 2.0, 1.0)
    assert (box.width, box.height) == (2.0, 1.0)
    assert box.center == (1.0, 0.5)
    assert box.grown(0.5) == Box(-0.5, -0.5, 2.5, 1.5)
    assert box.moved(1.0, -1.0) == Box(1.0, -1.0, 3.0, 0.0)
    assert box.union(Box(-1.0, 0.5, 0.5, 3.0)) == Box(-1.0, 0.0, 2.0, 3.0)
    assert box.contains(Box(0.5, 0.5, 1.0, 1.0))
    assert not box.contains(Box(0.5, 0.5, 2.5, 1.0))


@pytest.mark.parametrize("x, y", [(0.0, 0.0), (-4.9875, 1.0), (1.0, -4.7525), (-0.0026, 0.0024)])
def test_square_keeps_its_size_off_grid(x, y):
    import klayout.db as db
    from andrailkit.layout.primitive import Canvas

    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, layout.create_cell("square"))
    box = canvas.square("Cont", x, y, RULES["Cnt.a"])
    assert box.width == pytest.approx(RULES["Cnt.a"], abs=1e-9)
    assert box.height == pytest.approx(RULES["Cnt.a"], abs=1e-9)
    assert on_grid(box.left) and on_grid(box.bottom)
    assert abs(box.center[0] - x) <= GRID and abs(box.center[1] - y) <= GRID


@pytest.mark.parametrize("edges", [(0.0025, 0.0, 1.0, 1.0), (0.0, 0.0, 1.0, 0.9975)])
def test_box_off_the_grid_is_refused(edges):
    import klayout.db as db
    from andrailkit.layout.primitive import Canvas

    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("box")
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        Canvas(layout, cell).box("Metal1", *edges)
    assert cell.is_empty()


def test_snap_down():
    assert snap_down(0.1475) == pytest.approx(0.145, abs=1e-9)
    assert snap_down(0.15) == pytest.approx(0.15, abs=1e-9)
    assert snap_down(0.1499999999) == pytest.approx(0.15, abs=1e-9)
    assert snap_down(-0.0025) == pytest.approx(-0.005, abs=1e-9)
