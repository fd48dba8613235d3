"""The device table file, the command line and its bench mode."""
import threading

import pytest

from andrailkit.sizing import analysis, kit, probe
from andrailkit.sizing import budgets as bud
from andrailkit.sizing.__main__ import fault, main, spice_number, write_together
from andrailkit.sizing.analysis import CornerFigures
from andrailkit.sizing.design import DEVICES, PULSE_EDGE, PULSE_WIDTH, table, with_size
from andrailkit.sizing.kit import SizingError
from andrailkit.sizing.ngspice import figures as printed_figures
from andrailkit.sizing.ngspice import run_deck
from andrailkit.sizing.tables import SIZES_FILE, fault_fingers, read_sizes, same_sizes, write_sizes


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def test_the_table_reads_back_what_was_written(tmp_path):
    devices = with_size(with_size(DEVICES, "M8", ng=71), "M5", w=6.23)
    path = tmp_path / "sizes.spice"
    write_sizes(devices, path, ["test"], fault_fingers=25)
    assert same_sizes(devices, read_sizes(path)) == []
    assert fault_fingers(path) == 25
    assert table(read_sizes(path))["M8"].width == pytest.approx(355.0)


def test_the_committed_table_holds_every_device():
    assert [device.name for device in read_sizes(SIZES_FILE)] == [device.name for device in DEVICES]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".param m3_w=", ".param m3_x="), "cannot read"),
    (lambda text: text.replace(".param m3_w=", "m3_w="), "not a .param line"),
    (lambda text: text.replace("m3_l=4u", "m3_l=4"), "no unit u"),
    (lambda text: text.replace(" m3_l=4u", ""), "M3 has no l"),
    (lambda text: text + ".param m3_l=4u\n", "given twice"),
    (lambda text: text + ".param m99_w=1u\n", "m99_w"),
    (lambda text: text.replace("m8_ng=71", "m8_ng=0"), "whole number"),
    (lambda text: text.replace("m3_w=0.36u", "m3_w=-0.36u"), "M3 has w"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "sizes.spice"
    devices = with_size(with_size(DEVICES, "M8", ng=71), "M3", w=0.36)
    write_sizes(devices, path, ["test"])
    path.write_text(change(path.read_text()))
    with pytest.raises(SizingError, match=message):
        read_sizes(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_sizes(tmp_path / "none.spice")


@pytest.mark.parametrize("text, value", [("50u", 50e-6), ("1.2", 1.2), ("2meg", 2e6), ("5m", 5e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def result(corner, temp, least):
    return CornerFigures(corner, temp, {"width_limit": least})


@pytest.mark.parametrize("order", [0, 1])
def test_fault_width_is_half_the_greatest_least_width_of_the_cold_ss_corners(order):
    cold = [result("ss_cold", -20.0, 253.4), result("ss_cold_b", -20.0, 240.0)]
    if order:
        cold.reverse()
    results = [result("tt", 27.0, 62.0), result("ss_hot", 80.0, 300.0), *cold]
    found = fault(results, with_size(DEVICES, "M8", ng=71))
    assert found["corner"] == "ss_cold" and found["least"] == 253.4
    assert found["fingers"] == 25    # 126.7 um in 5 um fingers, rounded down


def test_fault_width_needs_a_cold_ss_corner():
    with pytest.raises(SizingError, match="no ss corner"):
        fault([result("tt", 27.0, 62.0), result("ss_hot", 80.0, 300.0),
               result("ff_cold", -20.0, 40.0)], DEVICES)


def bench_env(monkeypatch, tmp_path, **changes):
    corner = kit.corner_named("tt")
    header = tmp_path / "header.spice"
    header.write_text(kit.model_header(corner) + kit.passive_header(corner) + ".param vdd=1.2\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
              "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header), "SIGNOFF_ILOAD": "50u"}
    values.update(changes)
    for key, value in values.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return corner


def test_bench_prints_the_dropout_of_the_committed_table(monkeypatch, tmp_path, capsys):
    corner = bench_env(monkeypatch, tmp_path)
    assert main(["--bench"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    devices = read_sizes()
    bias, _ = analysis.bias_current(devices, corner)
    expected = analysis.operating(devices, corner, bias, 50e-6)["dropout"] * 1e3
    assert float(printed["dropout_mv"]) == pytest.approx(expected, abs=0.01)
    assert 50 < float(printed["dropout_mv"]) < 150


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_ILOAD": None}, "SIGNOFF_ILOAD not set"),
    ({"SIGNOFF_ILOAD": "fifty"}, "cannot be read"),
    ({"SIGNOFF_ILOAD": "0"}, "no load"),
    ({"SIGNOFF_PROCESS": "xx"}, "process 'xx'"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "missing"),
])
def test_bench_fails_on_a_bad_environment(monkeypatch, tmp_path, capsys, changes, message):
    bench_env(monkeypatch, tmp_path, **changes)
    assert main(["--bench"]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "dropout_mv" not in captured.out


def test_bench_fails_when_the_header_breaks_ngspice(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    (tmp_path / "header.spice").write_text(".lib /nonexistent/cornerMOSlv.lib mos_tt\n")
    assert main(["--bench"]) == 1
    assert "dropout_mv" not in capsys.readouterr().out


def test_every_budget_is_met_with_the_committed_table(capsys):
    assert main(["--check", "--jobs", "4"]) == 0, capsys.readouterr().out


def test_the_fault_width_of_m8_fails_its_width_budget_at_ss_cold():
    # undersized_pass_dropout in the sizing code: M8 at the fault's finger count against the
    # bounds of the committed design, which do not depend on M8's width
    devices = read_sizes()
    fault = with_size(devices, "M8", ng=fault_fingers())
    ss_cold = kit.corner_named("ss_cold")
    results = analysis.evaluate(devices, [ss_cold], alternatives=False)
    budgets = {b.name: b for b in analysis.part_budgets(results, fault)}
    assert not budgets["M8 least width"].met()
    assert budgets["M8 greatest width"].met()


def test_the_fault_width_of_m8_cannot_carry_the_load_at_ss_cold():
    # with so narrow an M8 the gate drive that 500 uA needs is more than the supply gives
    fault = with_size(read_sizes(), "M8", ng=fault_fingers())
    with pytest.raises(SizingError, match="more than VDD"):
        analysis.evaluate(fault, [kit.corner_named("ss_cold")], alternatives=False)


def test_a_table_without_the_fault_width_fails(tmp_path):
    path = tmp_path / "sizes.spice"
    write_sizes(with_size(DEVICES, "M8", ng=71), path, ["test"])
    with pytest.raises(SizingError, match="no m8fault_ng"):
        fault_fingers(path)


def figures(corner, **changes):
    """Corner figures that meet every budget, with some values changed."""
    values = {"filter_offset": 1e-3, "residual": 0.5e-3, "filter_corner": 1.0, "headroom": 0.05,
              "width_least": 100.0, "width_greatest": 1000.0,
              "iq_branches": {"bias": 1e-6}}
    values.update(changes)
    return CornerFigures(corner, 27.0, values)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_conduction_takes_the_greatest_residual_of_either_sign_in_either_order(order):
    results = [figures("tt", residual=1e-3), figures("ff_hot", residual=-2e-3),
               figures("ss_cold", residual=1.5e-3)][::order]
    budgets = {b.name: b for b in analysis.part_budgets(results, with_size(DEVICES, "M8", ng=60))}
    worst = budgets["switch conduction"].worst()
    assert worst.corner == "ff_hot" and worst.value == pytest.approx(2e-3)
    assert budgets["switch conduction"].met()


@pytest.mark.parametrize("residual", [2.6e-3, -2.6e-3])
def test_a_residual_just_past_the_limit_fails_in_either_sense(residual):
    results = [figures("tt"), figures("ss_cold", residual=residual)]
    budgets = {b.name: b for b in analysis.part_budgets(results, with_size(DEVICES, "M8", ng=60))}
    assert not budgets["switch conduction"].met()
    assert budgets["filter offset"].met()


def test_a_corner_without_a_residual_fails():
    results = [figures("tt"), CornerFigures("ss_cold", -20.0, {
        key: value for key, value in figures("ss_cold").values.items() if key != "residual"})]
    with pytest.raises(KeyError, match="residual"):
        analysis.part_budgets(results, with_size(DEVICES, "M8", ng=60))


def test_the_first_five_pmos_switches_leave_vc2_near_ground_at_ss_cold():
    # design review R10: hv PMOS switches across the units see only VC1 as their VSG
    devices = read_sizes()
    ss_cold = kit.corner_named("ss_cold")
    values = analysis.at_corner(devices, ss_cold).values
    assert values["residual_five_pmos"] > 0.8 * values["vc1"]
    assert abs(values["residual"]) < 0.1 * abs(values["residual_five_pmos"])


def committed_precharge(name, share=1.0):
    """The table's precharge at a corner with a share of its clamp current at 500 uA."""
    devices = read_sizes()
    parts = table(devices)
    corner = kit.corner_named(name)
    bias, _ = analysis.bias_current(devices, corner)
    current = share * analysis.operating(devices, corner, bias, 500e-6)["i_clamp"]
    found = probe.precharge(parts["M5"], parts["M6"], parts["MR1"], 5, parts["MC"],
                            analysis._switches(parts), current, corner, PULSE_WIDTH, PULSE_EDGE)
    return parts, corner, current, found


def test_the_precharge_keeps_its_limit_with_30_percent_less_clamp_current_at_ss_cold():
    # M29's gate drive is VSG5, which falls as the clamp current falls; at 60 % of the simulated
    # current the residual passes its limit at ss_cold (design review Z13)
    found = committed_precharge("ss_cold", 0.7)[-1]
    assert 0 < found["residual"] < bud.SWITCH_RESIDUAL_LIMIT


def test_the_precharge_agrees_with_a_deck_that_holds_vc2_by_a_switch_at_sf_cold():
    # second simulation of the same devices: VC2 held at ground by a switch until 2 ns, no
    # shunt on the nodes, and the default tolerance at which its operating point converges
    parts, sf_cold, current, found = committed_precharge("sf_cold")

    vdd, off = sf_cold.vdd, PULSE_WIDTH + PULSE_EDGE
    stop = off + 1e-6
    body = (f"Vdd vdd 0 {vdd}\nIclamp vc1 0 {current:.6g}\n"
            + probe._line("CT", "mid", "vc1", "vdd", "vdd", parts["M5"])
            + probe._line("CB", "vc1", "vc1", "mid", "vdd", parts["M6"])
            + f"Vhigh high 0 PWL(0 {vdd} {PULSE_WIDTH:.6g} {vdd} {off:.6g} 0)\n"
            + f"Vlow low 0 PWL(0 0 {PULSE_WIDTH:.6g} 0 {off:.6g} {vdd})\n"
            + f"XMC vc2 0 cap_cmim w={parts['MC'].w:g}e-6 l={parts['MC'].l:g}e-6\n"
            + "".join(probe._line(f"R{k}", "vc2" if k == 4 else f"n{k + 1}",
                                  "vc1" if k == 0 else f"n{k}", "vc1" if k == 0 else f"n{k}",
                                  "vc1", parts["MR1"]) for k in range(5))
            + probe._line("S0", "vc2", "high", "vc1", "0", parts["M29"])
            + probe._line("S1", "vc2", "low", "vc1", "vc1", parts["M30"])
            + "Vhold hold 0 PWL(0 1 1n 1 2n 0)\nShold vc2 0 hold 0 holdsw\n"
            + ".model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e16\n")
    control = (f"tran {PULSE_WIDTH / 1000:.6g} {stop * 1.05:.6g}\n"
               "let gap = v(vc1) - v(vc2)\nmeas tran start find v(vc2) at=0\n"
               f"meas tran residual find gap at={stop:.6g}\n")
    deck = probe._deck("switched precharge", probe._cap_header(sf_cold, None), body, control)
    output, _ = run_deck(deck, "switched-precharge")
    switched = printed_figures(output, ["start", "residual"], "switched-precharge")
    assert abs(switched["start"]) < 1e-3
    assert switched["residual"] > 1e-3
    assert found["residual"] == pytest.approx(switched["residual"], abs=0.05e-3)


@pytest.mark.parametrize("jobs", ["0", "-3", "two", "1.5"])
def test_a_job_count_below_one_or_garbled_is_refused(jobs, capsys, monkeypatch):
    monkeypatch.setattr(analysis, "evaluate", lambda *a, **k: pytest.fail("simulated"))
    with pytest.raises(SystemExit) as stop:
        main(["--check", "--jobs", jobs])
    assert stop.value.code == 2
    assert "at least 1" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, fails", [(1, False), (0, True), (-3, True), (True, True),
                                         (1.0, True)])
def test_workers_takes_only_a_whole_count_of_at_least_one(jobs, fails):
    if fails:
        with pytest.raises(ValueError, match="jobs"):
            analysis.workers(jobs)
    else:
        assert analysis.workers(jobs) == 1


@pytest.mark.parametrize("first", [0, 1])
def test_work_in_parallel_keeps_the_order_and_reports_each_as_it_ends(first):
    # the item that is not first waits until the first has been reported, so they end in that
    # order whatever the threads do
    reported = threading.Event()
    lines = []

    def progress(line):
        lines.append(line)
        if line.startswith(f"item {first} "):
            reported.set()

    def work(item):
        if item != first:
            assert reported.wait(10)
        return item * 10

    found = analysis.in_parallel(work, [0, 1], 2, progress, label=lambda item: f"item {item}")
    assert found == [0, 10]
    assert [line.split(" done")[0] for line in lines] == [f"item {first}", f"item {1 - first}"]
    assert lines[-1].startswith(f"item {1 - first} done, 2 of 2 after")


def test_a_failed_item_fails_the_whole_parallel_run():
    def work(item):
        if item == 1:
            raise SizingError("item 1 broke")
        return item

    with pytest.raises(SizingError, match="item 1 broke"):
        analysis.in_parallel(work, [0, 1, 2], 2)


@pytest.mark.parametrize("option", ["--report", "--sizes"])
def test_an_output_under_a_file_is_refused_before_any_simulation(option, tmp_path, capsys,
                                                                   monkeypatch):
    monkeypatch.setattr(analysis, "choose", lambda *a, **k: pytest.fail("simulated"))
    blocker = tmp_path / "SOME_FILE"
    blocker.write_text("")
    others = {"--report": tmp_path / "report.md", "--sizes": tmp_path / "sizes.spice"}
    others[option] = blocker / "x.md"
    arguments = [item for pair in others.items() for item in (pair[0], str(pair[1]))]
    assert main(arguments) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "is a file, not a folder" in error


def test_an_output_that_is_a_folder_or_the_other_output_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(analysis, "choose", lambda *a, **k: pytest.fail("simulated"))
    assert main(["--report", str(tmp_path), "--sizes", str(tmp_path / "s.spice")]) == 1
    assert "is a folder" in capsys.readouterr().err
    same = str(tmp_path / "both.md")
    assert main(["--report", same, "--sizes", same]) == 1
    assert "both name" in capsys.readouterr().err


@pytest.mark.parametrize("broken", [0, 1])
def test_writing_both_outputs_leaves_both_as_they_were_when_one_fails(broken, tmp_path):
    paths = [tmp_path / "report.md", tmp_path / "sizes.spice"]
    for path in paths:
        path.write_text("old\n")
    (tmp_path / "file").write_text("")
    texts = {path: "new\n" for path in paths}
    texts[tmp_path / "file" / "third"] = "new\n"
    if broken:
        texts = dict(reversed(list(texts.items())))
    with pytest.raises(SizingError, match="cannot write"):
        write_together(texts)
    assert [path.read_text() for path in paths] == ["old\n", "old\n"]
    assert sorted(item.name for item in tmp_path.iterdir()) == ["file", "report.md", "sizes.spice"]


def test_a_table_that_reads_back_wrong_leaves_both_outputs_as_they_were(tmp_path):
    paths = [tmp_path / "report.md", tmp_path / "sizes.spice"]
    for path in paths:
        path.write_text("old\n")

    def check(staged):
        raise SizingError("reads back different sizes")

    with pytest.raises(SizingError, match="reads back"):
        write_together({path: "new\n" for path in paths}, check=check)
    assert [path.read_text() for path in paths] == ["old\n", "old\n"]
    assert sorted(item.name for item in tmp_path.iterdir()) == ["report.md", "sizes.spice"]


def test_both_outputs_are_written_together(tmp_path):
    paths = [tmp_path / "a" / "report.md", tmp_path / "sizes.spice"]
    write_together({paths[0]: "report\n", paths[1]: "table\n"})
    assert [path.read_text() for path in paths] == ["report\n", "table\n"]
