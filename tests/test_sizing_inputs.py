"""Bad inputs of the sizing code fail with a clear message and never return a number."""
import numpy as np
import pytest

from andrailkit.sizing import kit, probe
from andrailkit.sizing.kit import Corner, SizingError
from andrailkit.sizing.ngspice import figures, read_table, run_deck

TT = Corner("tt", "tt", 27.0)


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def test_a_missing_model_file_fails(tmp_path):
    (tmp_path / "models").mkdir()
    with pytest.raises(SizingError, match="cornerMOSlv.lib is missing"):
        kit.model_header(TT, models=tmp_path / "models")
    with pytest.raises(SizingError, match="cornerRES.lib is missing"):
        kit.passive_header(TT, models=tmp_path / "models")


def test_a_missing_model_file_fails_in_a_probe(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(SizingError, match="missing"):
        probe.params("sg13_lv_pmos", 2.0, 0.5, TT, 1e-6, 0.6)


def test_an_unknown_corner_fails():
    with pytest.raises(ValueError, match="nocorner"):
        kit.corner_named("nocorner")
    with pytest.raises(ValueError, match="process 'xx'"):
        Corner("xx_hot", "xx", 80.0)
    with pytest.raises(ValueError, match="temp 125"):
        Corner("tt_hot", "tt", 125.0)
    with pytest.raises(ValueError, match="not a Corner"):
        probe.params("sg13_lv_pmos", 2.0, 0.5, "tt", 1e-6, 0.6)


def test_an_unknown_device_fails():
    with pytest.raises(ValueError, match="'nokit'"):
        probe.params("nokit", 2.0, 0.5, TT, 1e-6, 0.6)
    with pytest.raises(ValueError, match="'nokit'"):
        probe.off_leakage_per_um("nokit", 2.0, 0.5, TT, 0.15)


def test_an_unknown_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ValueError, match="nokit"):
        probe.params("sg13_lv_pmos", 2.0, 0.5, TT, 1e-6, 0.6)
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(SizingError, match="nokit"):
        kit.locked_corners(limits)


def test_a_missing_or_empty_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        kit.locked_corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(SizingError, match="no"):
        kit.locked_corners(empty)


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_a_zero_or_negative_width_fails(width):
    with pytest.raises(ValueError, match="w = .* must be positive"):
        probe.params("sg13_lv_pmos", width, 0.5, TT, 1e-6, 0.6)
    with pytest.raises(ValueError, match="must be positive"):
        probe.cmim_capacitance(width, 10.0, TT)


def test_a_width_or_length_outside_the_model_fails():
    with pytest.raises(ValueError, match="outside the model"):
        probe.params("sg13_lv_pmos", 20.0, 0.5, TT, 1e-6, 0.6)
    with pytest.raises(ValueError, match="outside the model"):
        probe.params("sg13_hv_pmos", 1.0, 0.13, TT, 1e-6, 0.6)


def test_a_current_outside_the_sweep_fails():
    with pytest.raises(SizingError, match="outside"):
        probe.params("sg13_lv_nmos", 0.15, 10.0, TT, 1e-2, 0.6)


def test_an_ngspice_run_that_errors_fails():
    deck = "* broken\nXM1 d g 0 0 nokit_model w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SizingError, match="ngspice failed"):
        run_deck(deck, "broken")


def test_an_ngspice_run_that_prints_no_value_fails():
    deck = "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    output, _ = run_deck(deck, "silent")
    with pytest.raises(SizingError, match="printed no value for r"):
        figures(output, ["r"], "silent")


def test_an_ngspice_run_that_writes_no_table_fails():
    deck = "* no table\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SizingError, match="wrote no sweep.txt"):
        run_deck(deck, "notable", files=["sweep.txt"])


@pytest.mark.parametrize("text, message", [("r = abc", "not a number"), ("r = nan", "not finite"),
                                           ("r = inf", "not finite")])
def test_a_garbled_value_fails(text, message):
    with pytest.raises(SizingError, match=message):
        figures(text + "\n", ["r"], "garbled")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("content, message", [("", "too few"), ("0 1\n1 2\n", "too few"),
                                              ("0 1\n1 x\n2 3\n", "cannot be read"),
                                              ("0 1\n1 nan\n2 3\n", "not finite")])
def test_a_garbled_table_fails(tmp_path, content, message):
    path = tmp_path / "sweep.txt"
    path.write_text(content)
    with pytest.raises(SizingError, match=message):
        read_table(path, "garbled")


def fake_ngspice(tmp_path, printed):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in printed))
    script.chmod(0o755)
    return str(script)


def test_a_fallback_to_a_transient_op_fails_in_every_deck(tmp_path):
    printed = ["Warning: source stepping failed", "Note: Transient op started",
               "Note: Transient op finished successfully", "r = 1000"]
    with pytest.raises(SizingError, match="fell back to a transient op"):
        run_deck("* x\n.end\n", "fallback", executable=fake_ngspice(tmp_path, printed))


def test_gmin_stepping_that_ends_is_no_fallback(tmp_path):
    printed = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
               "r = 1000"]
    output, _ = run_deck("* x\n.end\n", "stepped", executable=fake_ngspice(tmp_path, printed))
    assert figures(output, ["r"], "stepped")["r"] == 1000.0


def test_a_missing_ngspice_fails(monkeypatch):
    with pytest.raises(SizingError, match="not on PATH"):
        run_deck("* x\n.end\n", "nongspice", executable="nokit-ngspice")


def test_a_corner_given_by_name_fails_in_every_probe():
    with pytest.raises(ValueError, match="not a Corner"):
        probe.cmim_capacitance(10.0, 10.0, "tt")
    with pytest.raises(ValueError, match="not a Corner"):
        probe.rppd_resistance(0.5, 10.0, "tt")
    with pytest.raises(ValueError, match="not a Corner"):
        probe.string_resistance("sg13_lv_pmos", 0.15, 4.0, 5, "tt", 0.7)


def test_an_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        kit.model_header(TT)


def precharge_parts():
    from andrailkit.sizing.design import M19_OPTION, table
    from andrailkit.sizing.tables import read_sizes
    return table(read_sizes() + (M19_OPTION,))


@pytest.mark.parametrize("change, message", [
    ({"pulse": 0.0}, "must be positive"),
    ({"current": -1e-6}, "must be positive"),
    ({"switches": []}, "at least one switch"),
    ({"switches": "far"}, "not between nets"),
    ({"switches": "bulk"}, "not known"),
    ({"count": 0}, "whole number"),
])
def test_a_bad_precharge_fails_before_ngspice(change, message):
    parts = precharge_parts()
    switch = (parts["M29"], "vc2", "vc1", "vss", "high")
    arguments = {"switches": [switch], "pulse": 20e-6, "current": 1e-6, "count": 5}
    if change.get("switches") == "far":
        change = {"switches": [(parts["M29"], "vc3", "vc1", "vss", "high")]}
    elif change.get("switches") == "bulk":
        change = {"switches": [(parts["M29"], "vc2", "vc1", "vdd", "high")]}
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        probe.precharge(parts["M5"], parts["M6"], parts["MR1"], arguments["count"], parts["MC"],
                        arguments["switches"], arguments["current"], TT, arguments["pulse"])


def test_a_mirror_of_the_wrong_device_type_fails():
    parts = precharge_parts()
    with pytest.raises(ValueError, match="must be an NMOS"):
        probe.sink_mirror((parts["M17"], parts["M18"]), (parts["M5"], parts["M12"]), 1e-6, TT)
    with pytest.raises(ValueError, match="must be a PMOS"):
        probe.clamp_mirror(parts["M5"], parts["M6"], parts["M11"], 1e-6, TT)
    with pytest.raises(ValueError, match="must be positive"):
        probe.sink_mirror((parts["M17"], parts["M18"]), (parts["M11"], parts["M12"]), 0.0, TT)


@pytest.mark.parametrize("output", [(), ("M11", "M12", "M19")])
def test_a_sink_of_no_or_three_devices_fails(output):
    parts = precharge_parts()
    with pytest.raises(ValueError, match="one or two"):
        probe.sink_mirror((parts["M17"], parts["M18"]), tuple(parts[name] for name in output),
                          1e-6, TT)


def test_a_mirror_sweep_that_ngspice_cannot_write_fails(monkeypatch):
    parts = precharge_parts()
    monkeypatch.setattr(probe, "_output_sweep",
                        lambda *args, **kwargs: np.zeros((5, 4)))
    with pytest.raises(SizingError, match="not 6"):
        probe.clamp_mirror(parts["M5"], parts["M6"], parts["M10"], 1e-6, TT)
    monkeypatch.setattr(probe, "_output_sweep",
                        lambda *args, **kwargs: np.zeros((5, 2)))
    with pytest.raises(SizingError, match="not 4"):
        probe.sink_mirror((parts["M17"], parts["M18"]), (parts["M19"],), 1e-6, TT)


def test_the_same_deck_twice_at_once_runs_in_two_folders():
    from concurrent.futures import ThreadPoolExecutor
    deck = "* twice\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet r = v(a) / abs(i(V1))\nprint r\n.endc\n.end\n"
    with ThreadPoolExecutor(max_workers=4) as pool:
        outputs = list(pool.map(lambda _: run_deck(deck, "twice")[0], range(8)))
    assert all(figures(output, ["r"], "twice")["r"] == pytest.approx(1e3) for output in outputs)


def one_switch_precharge(parts):
    return probe.precharge(parts["M5"], parts["M6"], parts["MR1"], 5, parts["MC"],
                           [(parts["M29"], "vc2", "vc1", "vss", "high")], 1e-6, TT, 20e-6)


@pytest.mark.parametrize("start, fails", [(0.9e-3, False), (-0.9e-3, False), (1.1e-3, True),
                                         (-1.1e-3, True), (0.534, True)])
def test_a_precharge_whose_filter_capacitor_does_not_start_empty_fails(monkeypatch, start, fails):
    # 0.534 V is where the transient op left VC2 at sf_cold when the deck set it with .ic
    parts = precharge_parts()
    printed = f"start = {start}\nresidual = 1e-3\nvc1 = 0.5\n"
    monkeypatch.setattr(probe, "run_deck", lambda deck, name, files=(): (printed, {}))
    call = lambda: one_switch_precharge(parts)
    if fails:
        with pytest.raises(SizingError, match="VC2 starts at"):
            call()
    else:
        assert call()["residual"] == pytest.approx(1e-3)


def test_a_precharge_deck_that_prints_no_start_fails(monkeypatch):
    parts = precharge_parts()
    monkeypatch.setattr(probe, "run_deck",
                        lambda deck, name, files=(): ("residual = 1e-3\nvc1 = 0.5\n", {}))
    with pytest.raises(SizingError, match="start"):
        one_switch_precharge(parts)


@pytest.mark.parametrize("residuals, fails", [((1.0e-3, 1.04e-3), False), ((1.0e-3, 1.06e-3), True),
                                              ((1.06e-3, 1.0e-3), True)])
def test_a_precharge_that_moves_with_the_tolerance_fails(monkeypatch, residuals, fails):
    parts = precharge_parts()
    loose, tight = residuals

    def run(deck, name, files=()):
        value = loose if f"reltol={probe.PRECHARGE_RELTOL[0]:g}" in deck else tight
        return f"start = 2e-5\nresidual = {value}\nvc1 = 0.45\n", {}

    monkeypatch.setattr(probe, "run_deck", run)
    call = lambda: one_switch_precharge(parts)
    if fails:
        with pytest.raises(SizingError, match="moved by"):
            call()
    else:
        assert call()["residual"] == pytest.approx(tight)
