"""The check of the block's netlist against the device table."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from andrailkit.checks.devices import (NetlistError, compare, flatten, hierarchy_differences,
                                       number, read_netlist)
from andrailkit.sizing.design import DEVICES
from andrailkit.sizing.kit import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
NETLIST = CASES / "psr_enhancer.spice"
SIZES = CASES / "sizes.spice"
HIERARCHY = CASES / "hierarchy.spice"


def edited(source, tmp_path, old, new):
    """A copy of a case file with one piece of text replaced."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "andrailkit.checks.devices", *map(str, arguments)],
                          cwd=ROOT, env={**os.environ, "PYTHONPATH": "src"},
                          capture_output=True, text=True)


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.5e-6", 0.5e-6), ("52e-6", 52e-6),
                                         ("1.5meg", 1.5e6), ("3m", 3e-3), (".25U", 0.25e-6)])
def test_spice_numbers_are_read(text, value):
    assert number(text, "here") == pytest.approx(value)


def test_the_hierarchy_is_flattened_with_every_path():
    subcircuits = read_netlist(HIERARCHY)
    found = flatten(subcircuits, "demo")
    assert [(o.name, o.model, o.ng, o.path) for o in found] == [
        ("M1", "sg13_lv_nmos", 2, "demo/xa/XM1"),
        ("M2", "sg13_hv_pmos", 4, "demo/xa/XM2"),
        ("MC", "cap_cmim", 1, "demo/xa/xload/XMC"),
        ("M1", "sg13_lv_nmos", 2, "demo/xb/XM1"),
        ("M2", "sg13_hv_pmos", 4, "demo/xb/XM2"),
        ("MC", "cap_cmim", 1, "demo/xb/xload/XMC"),
        ("RM", "rppd", 1, "demo/XRM")]
    assert [size for o in found for size in (o.w, o.l)] == pytest.approx(
        [2, 0.5, 40, 0.5, 52, 52, 2, 0.5, 40, 0.5, 52, 52, 0.5, 13.5])
    assert hierarchy_differences(subcircuits, "demo") == []


def test_the_equal_netlist_has_no_difference():
    assert compare(NETLIST, SIZES) == []


@pytest.mark.parametrize("old, new, expected", [
    ("sg13_hv_pmos w=6.5u", "sg13_hv_pmos w=7u",
     ["M5 at psr_enhancer/xclamp/XM5: W = 7 um in the netlist, 6.5 um in the table"]),
    ("XM5 m5_d m5_g VDD VDD sg13_hv_pmos w=6.5u l=0.5u ng=1 m=1\n", "",
     ["M5: sg13_hv_pmos of the table is not in the netlist"]),
    ("ng=42 m=1\n", "ng=42 m=1\nXM99 a b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n",
     ["M99: sg13_lv_nmos at psr_enhancer/XM99 is not in the table"]),
    ("xsinks VDD VOUT VSS psr_current_sinks\n",
     "xsinks VDD VOUT VSS psr_current_sinks\nxsinks2 VDD VOUT VSS psr_current_sinks\n",
     [f"{name}: occurs 2 times, at psr_enhancer/xsinks/X{name}, psr_enhancer/xsinks2/X{name}"
      for name in ("M11", "M12", "M13", "M14")]),
    ("sg13_hv_pmos w=6.5u", "sg13_lv_pmos w=6.5u",
     ["M5 at psr_enhancer/xclamp/XM5: model sg13_lv_pmos in the netlist, sg13_hv_pmos in the table"]),
    ("ng=42", "ng=40", ["M8 at psr_enhancer/XM8: ng = 40 in the netlist, 42 in the table"]),
    ("w=0.51u l=4u", "w=0.51u l=3.9u",
     ["M3 at psr_enhancer/xbias/XM3: L = 3.9 um in the netlist, 4 um in the table"]),
    ("w=52e-6 l=52e-6 m=1", "w=52e-6 l=52e-6 m=2", ["MC at psr_enhancer/xfilter/XMC: m = 2, not 1"]),
    ("VSS psr_bleeder\n", "VSS psr_bleeder m=1\n",
     ["psr_enhancer/xbleed: m=1 on an instance of psr_bleeder; repeat the instance instead"]),
    ("VSS psr_compensation\n", "VSS psr_compensator\n",
     ["psr_enhancer/xcomp: psr_compensator is neither a subcircuit of the netlist nor a kit device",
      "RM: rppd of the table is not in the netlist",
      "CM: cap_cmim of the table is not in the netlist",
      "CC: cap_cmim of the table is not in the netlist"]),
])
def test_a_changed_netlist_fails_with_the_difference(tmp_path, old, new, expected):
    assert compare(edited(NETLIST, tmp_path, old, new), SIZES) == expected


@pytest.mark.parametrize("old, new, line, message", [
    ("XM1 OUT g VSS VSS sg13_lv_nmos", "XM1 sg13_lv_nmos", 12, "an instance needs a name, nodes"),
    ("XM1 OUT g VSS VSS", "XM1 OUT g VSS", 12, "sg13_lv_nmos XM1 has 3 nodes, not 4"),
    ("ng=2 m=1", "ng=2 m", 12, "'m' is not name=value"),
    ("+ w=40e-6", "+ w=40e-6x", 13, "cannot read the number '40e-6x'"),
    (".subckt load A B\n", "", 21, ".ends without .subckt"),
])
def test_a_garbled_netlist_line_is_an_error(tmp_path, old, new, line, message):
    path = edited(HIERARCHY, tmp_path, old, new)
    with pytest.raises(NetlistError, match=f"^{re.escape(str(path))}:{line}: .*{re.escape(message)}"):
        compare(path, SIZES, top="demo")


def test_an_empty_or_missing_netlist_or_top_is_an_error(tmp_path):
    (tmp_path / "empty.spice").write_text("\n")
    with pytest.raises(NetlistError, match="empty.spice is empty"):
        compare(tmp_path / "empty.spice", SIZES)
    with pytest.raises(NetlistError, match="none.spice is missing"):
        compare(tmp_path / "none.spice", SIZES)
    with pytest.raises(NetlistError, match="hierarchy.spice holds no .subckt psr_enhancer"):
        compare(HIERARCHY, SIZES)


def test_a_garbled_or_missing_table_is_an_error(tmp_path):
    with pytest.raises(SizingError, match=r"sizes.spice:\d+: cannot read 'm5_w=6.5xu'"):
        compare(NETLIST, edited(SIZES, tmp_path, "m5_w=6.5u", "m5_w=6.5xu"))
    with pytest.raises(SizingError, match="none.spice is missing"):
        compare(NETLIST, tmp_path / "none.spice")


def test_the_command_line_exits_0_only_when_equal(tmp_path):
    equal = run(NETLIST, "--sizes", SIZES)
    assert (equal.returncode, equal.stdout) == (0, f"devices: {len(DEVICES)} compared, no difference\n")

    changed = run(edited(NETLIST, tmp_path, "ng=42", "ng=40"), "--sizes", SIZES)
    assert (changed.returncode, changed.stdout) == (
        1, "M8 at psr_enhancer/XM8: ng = 40 in the netlist, 42 in the table\n")

    missing = run(NETLIST, "--sizes", tmp_path / "none.spice", "--top", "psr_enhancer")
    assert (missing.returncode, missing.stdout) == (1, "")
    assert "none.spice is missing" in missing.stderr

    unknown = run(NETLIST, "--bogus")
    assert unknown.returncode == 1
