import re

import numpy as np
import pytest

from andrailkit.layout import mirror, mirror_pattern

from conftest import assert_same_bbox, gate_regions, read_pattern

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
NETS = ("IN", "OUT", "VSS")
DRAINS = {"IN": "A", "OUT": "B"}


def runs(pattern):
    """Output run left of the diode, diode run, output run right of it."""
    match = re.fullmatch(r"D(B*)(A+)(B*)D", pattern)
    assert match, f"{pattern!r} is not dummy, outputs, diodes, outputs, dummy"
    return [len(run) for run in match.groups()]


@pytest.mark.parametrize("ratio", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("diode_fingers", [2, 4])
def test_pattern_counts(ratio, diode_fingers):
    pattern = mirror_pattern(ratio, diode_fingers)
    left, diode, right = runs(pattern)
    assert diode == diode_fingers
    assert left + right == ratio * diode_fingers
    assert left % 2 == 0 and right % 2 == 0
    assert 0 <= left - right <= 2
    assert len(pattern) == (ratio + 1) * diode_fingers + 2


@pytest.mark.parametrize("ratio, pattern", [
    (2, "DBBAABBD"),
    (5, "DBBBBBBAABBBBD"),
    (4, "DBBBBAABBBBD"),
])
def test_pattern_order(ratio, pattern):
    assert mirror_pattern(ratio) == pattern


def test_unequal_ratios_differ_only_in_output_fingers():
    small, large = mirror_pattern(2), mirror_pattern(5)
    assert small.count("A") == large.count("A") == 2
    assert (small.count("B"), large.count("B")) == (4, 10)
    assert mirror_pattern(2.0) == small


@pytest.mark.parametrize("device, w, l", [(NMOS, 1.0, 2.0), (PMOS, 2.0, 0.5)])
@pytest.mark.parametrize("ratio", [2, 5])
def test_bbox_matches_gds(layout, read_back, device, w, l, ratio):
    primitive = mirror(layout, "mirror", device, w, l, ratio)
    assert_same_bbox(read_back(layout), primitive)


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("ratio", [2, 5])
def test_fingers_follow_the_pattern(layout, read_back, device, ratio):
    primitive = mirror(layout, "mirror", device, 1.0, 0.5, ratio, nets=NETS)
    written = read_back(layout)
    pattern = mirror_pattern(ratio)

    assert primitive.fingers == pattern
    assert read_pattern(written, primitive, DRAINS) == pattern

    # gate fingers drawn across the activ
    activ = written.region("mirror", "Activ")
    channels = gate_regions(written, "mirror")
    assert len(channels) == len(pattern)
    poly = written.region("mirror", "GatPoly").interacting(activ)
    assert (poly - activ).count() == 2 * len(pattern)

    # dummies at both ends
    assert [dummy.index for dummy in primitive.dummies] == [0, len(pattern) - 1]
    assert primitive.dummies[0].gate.to_dbox().to_itype(written.dbu) == channels[0].bbox()
    assert primitive.dummies[-1].gate.to_dbox().to_itype(written.dbu) == channels[-1].bbox()


def test_ports_name_the_nets(layout):
    primitive = mirror(layout, "mirror", NMOS, 1.0, 0.5, 2, nets=("REF", "SINK", "GND"))
    assert {port.net for port in primitive.ports} == {"REF", "SINK", "GND"}
    assert all(port.layer == "Metal2" for port in primitive.ports)


@pytest.mark.parametrize("parameter, change", [
    ("ratio", dict(ratio=0)),
    ("ratio", dict(ratio=2.5)),
    ("ratio", dict(ratio=-1)),
    ("ratio", dict(ratio="2")),
    ("diode_fingers", dict(diode_fingers=0)),
    ("diode_fingers", dict(diode_fingers=3)),
    ("l", dict(l=0.12)),
    ("device", dict(device="nokit")),
    ("nets", dict(nets=("IN", "IN", "VSS"))),
], ids=["ratio-zero", "ratio-not-whole", "ratio-negative", "ratio-text", "zero-diode-fingers",
        "odd-diode-fingers", "l-below-gat-a", "unknown-device", "shared-net"])
def test_bad_parameter_draws_nothing(layout, parameter, change):
    arguments = dict(device=NMOS, w=1.0, l=0.5, ratio=2, diode_fingers=2, nets=NETS)
    arguments.update(change)
    cells = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        mirror(layout, "mirror", **arguments)
    assert layout.cells() == cells


@pytest.mark.parametrize("ratio", [0, 2.5])
def test_bad_ratio_in_the_pattern(ratio):
    with pytest.raises(ValueError, match="^ratio:"):
        mirror_pattern(ratio)


def test_numpy_integer_ratio():
    assert mirror_pattern(np.int64(2)) == mirror_pattern(2)
    assert mirror_pattern(4, np.int64(2)) == mirror_pattern(4)


@pytest.mark.parametrize("ratio", [float("inf"), float("nan")], ids=["inf", "nan"])
def test_ratio_that_is_no_number(ratio):
    with pytest.raises(ValueError, match="^ratio:"):
        mirror_pattern(ratio)
