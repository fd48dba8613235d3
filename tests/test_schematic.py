"""The enhancer's xschem schematics against the device table, and the dc bench's parts."""
import filecmp
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from andrailkit.checks.devices import compare, read_netlist
from andrailkit.sizing.design import table
from andrailkit.sizing.kit import SizingError
from andrailkit.sizing.tables import SIZES_FILE, read_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
sys.path.insert(0, str(ROOT / "benches"))
import op_fallback  # noqa: E402

# nets that benches steer or probe, so the top cell labels them
NAMED = ("G", "VBN", "VC1", "VC2", "D7", "G8", "GX", "DX", "GH")


def netlist(schematic, folder, *options):
    environment = dict(os.environ, HOME=str(folder), PDK="ihp-sg13g2")
    subprocess.run(["scripts/netlist.sh", str(schematic), str(folder), *options], cwd=ROOT,
                   env=environment, check=True, capture_output=True, text=True)
    return folder / f"{Path(schematic).stem}.spice"


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return netlist(ROOT / "xschem" / "psr_enhancer.sch", tmp_path_factory.mktemp("block"))


def test_the_schematic_holds_the_device_table(block):
    assert compare(block, SIZES_FILE) == []


@pytest.mark.parametrize("case, sizes, expected", [
    ("changed_w.spice", "sizes.spice",
     ["M5 at psr_enhancer/xclamp/XM5: W = 7 um in the netlist, 6.5 um in the table"]),
    ("missing_device.spice", "sizes.spice", ["M5: sg13_hv_pmos of the table is not in the netlist"]),
])
def test_a_changed_case_fails(case, sizes, expected):
    assert compare(CASES / case, CASES / sizes) == expected


def test_a_garbled_table_case_fails():
    with pytest.raises(SizingError, match=r"garbled_sizes.spice:17: cannot read 'm5_w=6.5xu'"):
        compare(CASES / "psr_enhancer.spice", CASES / "garbled_sizes.spice")


def test_the_top_cell_has_three_ports_and_names_the_probed_nets(block):
    top = read_netlist(block)["psr_enhancer"]
    assert tuple(top.ports) == ("VDD", "VOUT", "VSS")
    nets = {node for instance in top.instances for node in instance.nodes}
    assert set(NAMED) <= nets


def test_the_committed_schematics_are_the_generators(tmp_path):
    subprocess.run([sys.executable, "scripts/draw_schematics.py", "--out", str(tmp_path)],
                   cwd=ROOT, check=True)
    drawn = sorted(path.name for path in tmp_path.iterdir())
    assert len(drawn) == 26
    _, differ, missing = filecmp.cmpfiles(tmp_path, ROOT / "xschem", drawn, shallow=False)
    assert (differ, missing) == ([], [])


def test_the_bench_reads_the_bias_with_copies_of_m17_and_m18(tmp_path):
    deck = netlist(ROOT / "xschem" / "psr_enhancer_tb_dc.sch", tmp_path, "--bench").read_text()
    parts = table(read_sizes())
    for name, copy in (("M17", "XMREF17"), ("M18", "XMREF18")):
        line = re.search(rf"^{copy} .*$", deck, re.M).group(0)
        device = parts[name]
        assert f" {device.model} w={device.width:g}u l={device.l:g}u ng={device.ng} " in line


def test_the_pass_fault_draws_the_width_the_sizing_code_names():
    patch = (ROOT / "tests" / "faults" / "undersized_pass_dropout.patch").read_text()
    assert patch.startswith("deliberate test bug")
    fingers = int(re.search(r"^\.param m8fault_ng=(\d+)$", SIZES_FILE.read_text(), re.M).group(1))
    m8 = table(read_sizes())["M8"]
    assert f"\n+w={fingers * m8.w:g}u\n+ng={fingers}\n" in patch
    assert f"\n-w={m8.width:g}u\n-ng={m8.ng}\n" in patch


CELLS = """.subckt psr_enhancer VDD VOUT VSS
xfilter VSS VC1 VC2 psr_lowpass_filter
XM8 VOUT G8 VDD VDD sg13_lv_pmos w=210u l=0.2u ng=42 m=1
.ends
"""
DECK = "xdut vdd vout 0 psr_enhancer\nBtie xdut.vc1 xdut.vc2 I=(v(xdut.vc1)-v(xdut.vc2))*1e-18\n"


def fallback_run(folder, text, deck=DECK, cells=CELLS):
    (folder / "run.log").write_text(text)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    return op_fallback.main({"SIGNOFF_DIR": str(folder)})


def test_the_post_script_passes_a_clean_log(tmp_path, capsys):
    assert fallback_run(tmp_path, "Note: Simulation executed from .control section\n") == 0
    assert capsys.readouterr().out == "fallback_ops = 0\n"


def test_the_post_script_fails_a_transient_op(tmp_path, capsys):
    log = "Note: Transient op started\nNote: Simulation executed from .control section\n"
    assert fallback_run(tmp_path, log) == 1
    assert capsys.readouterr().out == "fallback_ops = 1\n"


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_DIR": "/nonexistent"}])
def test_the_post_script_fails_without_a_log(environ):
    assert op_fallback.main(environ) == 1


def test_the_post_script_fails_a_log_cut_short(tmp_path):
    assert fallback_run(tmp_path, "Doing analysis at TEMP = 27\n") == 1


CLEAN = "Note: Simulation executed from .control section\n"


def test_the_post_script_fails_a_net_the_cell_lacks(tmp_path):
    assert fallback_run(tmp_path, CLEAN, deck=DECK + ".nodeset v(xdut.gh)=0.6\n") == 1


def test_the_post_script_takes_the_pieces_of_an_extracted_net(tmp_path):
    pieces = CELLS.replace("VSS VC1 VC2", "VSS VC1__1 VC2__3")
    assert fallback_run(tmp_path, CLEAN, cells=pieces) == 0
    assert fallback_run(tmp_path, CLEAN, cells=pieces.replace("VC2__3", "VC22")) == 1


@pytest.mark.parametrize("cells", ["", CELLS.replace(".ends\n", ""), CELLS.replace("psr_enhancer", "other")])
def test_the_post_script_fails_without_the_cell(tmp_path, cells):
    assert fallback_run(tmp_path, CLEAN, cells=cells) == 1


def test_the_dc_bench_probes_only_nets_of_the_top_cell(block, tmp_path):
    deck = netlist(ROOT / "xschem" / "psr_enhancer_tb_dc.sch", tmp_path, "--bench").read_text()
    assert op_fallback.missing_nets(deck, block.read_text()) == []
