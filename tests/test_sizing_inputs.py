"""Bad inputs of the sizing code fail with a clear message and never return a number."""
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
