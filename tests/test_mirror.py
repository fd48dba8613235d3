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


def centroid(pattern, letter):
    places = [index for index, found in enumerate(pattern) if found == letter]
    return sum(places) / len(places)


def device_runs(pattern):
    """Lengths of the runs of one device between others or dummies."""
    return [len(run) for run in re.findall(r"A+|B+", pattern)]


@pytest.mark.parametrize("ratio", range(1, 9))
@pytest.mark.parametrize("diode_fingers", [None, 4])
def test_centroids_coincide(ratio, diode_fingers):
    pattern = mirror_pattern(ratio, diode_fingers)
    assert centroid(pattern, "A") == centroid(pattern, "B") == (len(pattern) - 1) / 2
    assert all(run % 2 == 0 for run in device_runs(pattern)), pattern
    left, diode, right = runs(pattern)
    assert left == right
    assert left + right == ratio * diode
    assert diode == (diode_fingers or (2 if ratio % 2 == 0 else 4))


@pytest.mark.parametrize("ratio, diode_fingers", [(1, 2), (3, 2), (5, 6), (7, 10), (2, 3), (4, 1)])
def test_every_run_is_even_or_refused(ratio, diode_fingers):
    with pytest.raises(ValueError, match="^diode_fingers:"):
        mirror_pattern(ratio, diode_fingers)


@pytest.mark.parametrize("ratio, pattern", [
    (1, "DBBAAAABBD"),
    (2, "DBBAABBD"),
    (3, "DBBBBBBAAAABBBBBBD"),
    (4, "DBBBBAABBBBD"),
    (5, "D" + "B" * 10 + "AAAA" + "B" * 10 + "D"),
])
def test_pattern_order(ratio, pattern):
    assert mirror_pattern(ratio) == pattern


@pytest.mark.parametrize("ratio, least", [(2, 2), (3, 4), (4, 2), (1, 4)])
def test_default_is_the_least_symmetric_count(ratio, least):
    assert mirror_pattern(ratio).count("A") == least
    smaller = least - 2
    if smaller >= 2:
        with pytest.raises(ValueError, match="^diode_fingers:"):
            mirror_pattern(ratio, smaller)


@pytest.mark.parametrize("ratio, diode_fingers, offset, use", [
    (3, 2, "1.33", "use 4 "),
    (1, 2, "2.00", "use 4 "),
    (5, 2, "1.20", "use 4 "),
    (3, 6, "1.33", "use 4 or 8 "),
])
def test_odd_ratio_with_two_diode_fingers_is_refused(ratio, diode_fingers, offset, use):
    with pytest.raises(ValueError, match=f"^diode_fingers: {diode_fingers} at ratio {ratio}") as error:
        mirror_pattern(ratio, diode_fingers)
    assert f" {offset} finger pitches" in str(error.value)
    assert use in str(error.value)


def test_unequal_ratios_differ_only_in_output_fingers():
    small, large = mirror_pattern(2), mirror_pattern(6)
    assert small.count("A") == large.count("A") == 2
    assert (small.count("B"), large.count("B")) == (4, 12)
    assert mirror_pattern(2.0) == small
    odd, even = mirror_pattern(3, 4), mirror_pattern(4, 4)
    assert (odd.count("B"), even.count("B")) == (12, 16)


@pytest.mark.parametrize("device, w, l", [(NMOS, 1.0, 2.0), (PMOS, 2.0, 0.5)])
@pytest.mark.parametrize("ratio", [2, 3])
def test_bbox_matches_gds(layout, read_back, device, w, l, ratio):
    primitive = mirror(layout, "mirror", device, w, l, ratio)
    assert_same_bbox(read_back(layout), primitive)


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("ratio", [1, 2, 3])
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


@pytest.mark.parametrize("device, rail", [(NMOS, "VSS"), (PMOS, "VDD")])
def test_default_nets_follow_the_device(layout, device, rail):
    primitive = mirror(layout, "mirror", device, 1.0, 0.5, 2)
    assert sorted((port.net, port.role) for port in primitive.ports) == sorted(
        [("IN", "gate"), ("IN", "diffusion"), ("OUT", "diffusion"), (rail, "diffusion")])


def test_input_port_is_chosen_by_role(layout):
    primitive = mirror(layout, "mirror", NMOS, 1.0, 0.5, 2)
    gate = primitive.port("IN", role="gate")
    drain = primitive.port("IN", role="diffusion")
    assert gate.box.bottom > 1.0 > 0 > drain.box.top
    assert primitive.port("OUT").role == "diffusion"
    assert primitive.port("IN", "Metal2", "gate") == gate
    with pytest.raises(ValueError, match="net IN has 2 ports .*gate.*diffusion") as error:
        primitive.port("IN")
    assert "gate, diffusion, ring, pin" in str(error.value)
    with pytest.raises(ValueError, match="net IN has 2 ports"):
        primitive.port("IN", layer="Metal2")
    with pytest.raises(KeyError, match="no port of net IN on Metal1"):
        primitive.port("IN", layer="Metal1")
    with pytest.raises(KeyError, match="no port of net VDD"):
        primitive.port("VDD")
    with pytest.raises(ValueError, match="^role:"):
        primitive.port("IN", role="drain")


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("w, l", [(10.0, 0.13), (0.30, 10.0)])
def test_largest_model_sizes_draw(layout, read_back, device, w, l):
    primitive = mirror(layout, "mirror", device, w, l, 2)
    written = read_back(layout)
    assert_same_bbox(written, primitive)
    assert read_pattern(written, primitive, DRAINS) == "DBBAABBD"


@pytest.mark.parametrize("ratio, diode_fingers", [(50, None), (25, 4), (1, 100)],
                         ids=["ratio-50", "ratio-25-of-4", "diode-100"])
def test_greatest_gates_of_one_device_draw(layout, read_back, ratio, diode_fingers):
    primitive = mirror(layout, "mirror", NMOS, 1.0, 0.5, ratio, diode_fingers)
    assert max(primitive.fingers.count("A"), primitive.fingers.count("B")) == 100
    assert len(gate_regions(read_back(layout), "mirror")) == len(primitive.fingers)


BAD = [
    ("ratio", dict(ratio=0)),
    ("ratio", dict(ratio=2.5)),
    ("ratio", dict(ratio=-1)),
    ("ratio", dict(ratio="2")),
    ("ratio", dict(ratio=True)),
    ("ratio", dict(ratio=float("nan"))),
    ("ratio", dict(ratio=float("inf"))),
    ("ratio", dict(ratio=None)),
    ("ratio", dict(ratio=51)),
    ("ratio", dict(ratio=26, diode_fingers=4)),
    ("ratio", dict(ratio=51, diode_fingers=2)),
    ("ratio", dict(ratio=1000)),
    ("ratio", dict(ratio=10 ** 400)),
    ("diode_fingers", dict(diode_fingers=0)),
    ("diode_fingers", dict(diode_fingers=3)),
    ("diode_fingers", dict(diode_fingers=2.0)),
    ("diode_fingers", dict(diode_fingers=True)),
    ("diode_fingers", dict(diode_fingers=float("nan"))),
    ("diode_fingers", dict(diode_fingers="4")),
    ("diode_fingers", dict(ratio=3, diode_fingers=2)),
    ("diode_fingers", dict(ratio=1, diode_fingers=101)),
    ("diode_fingers", dict(ratio=1, diode_fingers=104)),
    ("w", dict(w="2")),
    ("w", dict(w=float("nan"))),
    ("w", dict(w=float("inf"))),
    ("w", dict(w=False)),
    ("w", dict(w=10.005)),
    ("w", dict(w=1000.0)),
    ("l", dict(l=0.12)),
    ("l", dict(l=10.005)),
    ("l", dict(l=float("nan"))),
    ("l", dict(l="0.5")),
    ("device", dict(device="nokit")),
    ("nets", dict(nets=("IN", "IN", "VSS"))),
    ("nets", dict(nets=("IN", "OUT"))),
    ("nets", dict(nets=("IN", "", "VSS"))),
    ("nets", dict(nets=("IN", None, "VSS"))),
    ("nets", dict(nets="IN OUT VSS")),
    ("name", dict(name="")),
    ("name", dict(name=None)),
    ("name", dict(name="bystander")),
]
BAD_IDS = ["ratio-zero", "ratio-not-whole", "ratio-negative", "ratio-text", "ratio-bool", "ratio-nan",
           "ratio-inf", "ratio-none", "ratio-51-past-100-outputs", "ratio-26-of-4-past-100-outputs",
           "ratio-51-of-2-past-100-outputs", "ratio-1000", "ratio-huge-integer", "zero-diode-fingers",
           "odd-diode-fingers", "diode-fingers-float", "diode-fingers-bool", "diode-fingers-nan",
           "diode-fingers-text", "asymmetric-diode-fingers", "diode-fingers-101", "diode-fingers-104",
           "w-text", "w-nan", "w-inf", "w-bool", "w-one-step-past-the-model", "w-1000-um", "l-below-gat-a",
           "l-one-step-past-the-model", "l-nan", "l-text", "unknown-device", "shared-net", "two-nets",
           "empty-net", "no-net", "nets-text", "empty-name", "no-name", "taken-name"]


@pytest.mark.parametrize("parameter, change", BAD, ids=BAD_IDS)
def test_bad_parameter_draws_nothing(layout, parameter, change):
    arguments = dict(name="mirror", device=NMOS, w=1.0, l=0.5, ratio=2, diode_fingers=None, nets=NETS)
    arguments.update(change)
    count = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        mirror(layout, **arguments)
    assert layout.cells() == count


def test_first_refusal_wins_the_name(layout):
    mirror(layout, "mirror", NMOS, 1.0, 0.5, 2)
    with pytest.raises(ValueError, match="^name: cell 'mirror' is already in the layout"):
        mirror(layout, "mirror", NMOS, 1.0, 0.5, 2)
    assert not layout.has_cell("mirror$1")


@pytest.mark.parametrize("ratio", [0, 2.5, float("inf"), float("nan"), 101])
def test_bad_ratio_in_the_pattern(ratio):
    with pytest.raises(ValueError, match="^ratio:"):
        mirror_pattern(ratio)


def test_numpy_integer_ratio():
    assert mirror_pattern(np.int64(2)) == mirror_pattern(2)
    assert mirror_pattern(4, np.int64(2)) == mirror_pattern(4)
    assert mirror_pattern(np.float64(3.0)) == mirror_pattern(3)
