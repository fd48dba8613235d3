"""The load step of the core: its figures, its deck and its budgets."""
import numpy as np
import pytest

from andrailkit.sizing import analysis, core, kit, step
from andrailkit.sizing import budgets as bud
from andrailkit.sizing.analysis import CornerFigures
from andrailkit.sizing.design import DEVICES
from andrailkit.sizing.kit import SizingError
from andrailkit.sizing.tables import read_sizes

TT = kit.Corner("tt", "tt", 27.0)
END = core.STEP_END
RELEASE = core.STEP_RELEASE


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def waveform(dip=0.04, drop=0.002, overshoot=0.03, ring=0.0):
    """A VOUT of 1.1 V that dips at the step, settles lower, overshoots at the release and
    rings at the end."""
    time = np.linspace(0, END, 20001)
    vout = np.full_like(time, 1.1)
    held = (time > core.STEP_START) & (time <= RELEASE + 0.1e-6)
    vout[held] -= drop
    dip_at = core.STEP_START + 0.3e-6
    vout -= (dip - drop) * np.exp(-((time - dip_at) / 0.1e-6) ** 2)
    vout += overshoot * np.exp(-((time - RELEASE - 1.5e-6) / 0.2e-6) ** 2)
    vout += 0.5 * ring * np.sin(2 * np.pi * time / 0.4e-6) * (time > END - step.RING_WINDOW)
    return time, vout


def test_step_figures_of_a_known_waveform():
    figures = step.step_figures(*waveform(dip=0.04, drop=0.002, overshoot=0.03, ring=0.004))
    assert figures["undershoot"] == pytest.approx(0.04, abs=1e-4)
    assert figures["drop"] == pytest.approx(0.002, abs=1e-4)
    assert figures["overshoot"] == pytest.approx(0.03, abs=1e-3)
    assert figures["ringing"] == pytest.approx(0.004, abs=1e-4)


def test_dip_after_the_release_of_a_known_waveform():
    time, vout = waveform(overshoot=0.03)
    vout -= 0.012 * np.exp(-((time - RELEASE - 4e-6) / 0.3e-6) ** 2)
    figures = step.step_figures(time, vout)
    assert figures["dip_after_release"] == pytest.approx(0.012, abs=1e-4)
    assert figures["overshoot"] == pytest.approx(0.03, abs=1e-3)


def test_an_overshoot_during_the_step_is_no_undershoot():
    # VOUT rising at the step counts as no undershoot, not as the size of the rise
    figures = step.step_figures(*waveform(dip=-0.02, drop=0.0))
    assert abs(figures["undershoot"]) < 1e-6


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(t > 10e-6, np.nan, v)), "not finite"),
    (lambda t, v: (t[::-1], v), "does not rise"),
    (lambda t, v: (t[t < 20e-6], v[t < 20e-6]), "spans"),
    (lambda t, v: (t[:5], v[:5]), "cannot be read"),
    (lambda t, v: (t[t > 1.6e-6], v[t > 1.6e-6]), "spans"),
])
def test_a_garbled_step_run_fails(change, message):
    with pytest.raises(SizingError, match=message):
        step.step_figures(*change(*waveform()))


def test_a_step_that_does_not_rise_is_refused():
    with pytest.raises(ValueError, match="must rise"):
        core.netlist(DEVICES, TT, 500e-6, step=0.0)


def test_the_step_deck_against_an_rc_load_by_hand(monkeypatch):
    # the core's load source and capacitor on 100 ohm from 1.1 V: tau = 5 ns is far below the
    # 1 us edge, so VOUT follows 1.1 V - 100 ohm x the load, 50 mV while the load is high
    real = core.netlist(DEVICES, TT, 0.0, step=500e-6)
    load_lines = [text for text in real.splitlines() if text.startswith(("Iload", "Cload"))]
    assert len(load_lines) == 2
    rc = "Vsource source 0 1.1\nRseries source vout 100\n" + "\n".join(load_lines) + "\n"
    monkeypatch.setattr(step, "netlist", lambda *args, **kwargs: rc)
    monkeypatch.setattr(core, "_nodesets", lambda nodes: "")
    monkeypatch.setattr(core, "header_for", lambda corner, header=None: "")
    guess = {"vout": 1.1, "vc1": 0.6, "vbn": 0.3, "g": 0.5, "d7": 0.4, "g8": 0.9}
    figures = step.load_step(DEVICES, TT, 0.0, 500e-6, guess)
    assert figures["rest"] == pytest.approx(1.1, abs=1e-6)
    assert figures["undershoot"] == pytest.approx(0.050, rel=0.01)
    assert figures["drop"] == pytest.approx(0.050, rel=0.01)
    assert abs(figures["overshoot"]) < 0.5e-3
    assert figures["ringing"] < 1e-4


# budgets

def corner(name, undershoot=0.03, ringing=0.0, pm=60.0):
    figures = {"psr": -36.0, "ibias": 0.5e-6, "dropout": 0.09, "iq": 4e-6, "pm": pm}
    return CornerFigures(name, 27.0, {"core": {"loads": {0.0: figures},
                                               "step": {"undershoot": undershoot,
                                                        "ringing": ringing}}})


def budget(name, results):
    return {b.name: b for b in analysis.core_budgets(results)}[name]


@pytest.mark.parametrize("name, key, limit", [
    ("undershoot", "undershoot", bud.UNDERSHOOT_LIMIT),
    ("release ringing", "ringing", bud.RINGING_LIMIT),
])
def test_each_step_budget_just_inside_and_just_past_in_either_order(name, key, limit):
    inside, past = limit * 0.999, limit * 1.001
    assert budget(name, [corner("tt", **{key: inside})]).met()
    for first, second in ((inside, past), (past, inside)):
        found = budget(name, [corner("tt", **{key: first}), corner("ss_hot", **{key: second})])
        assert not found.met()
        assert found.worst().value == past


def test_a_corner_without_the_step_fails():
    broken = corner("tt")
    del broken.values["core"]["step"]
    with pytest.raises(SizingError, match="load step of the core was not simulated"):
        analysis.core_budgets([broken])
    garbled = corner("tt")
    del garbled.values["core"]["step"]["ringing"]
    with pytest.raises(SizingError, match="gave no ringing"):
        analysis.core_budgets([garbled])


def test_the_step_limits_stand_inside_the_specification_rows():
    assert bud.UNDERSHOOT_LIMIT < 0.060
    assert bud.PHASE_MARGIN_LIMIT > 45.0


# a second step soon after a release (design review L4): D7 still sits high from the release
# and the bucket has spent its charge, so the dip exceeds the undershoot row at ss_hot

SECOND_STEP = 10e-6


@pytest.mark.xfail(strict=True, reason="listed miss: a step 1 us after a release dips 97 mV at "
                   "ss_hot in the review's deck (design review L4)")
def test_a_step_soon_after_a_release_keeps_the_undershoot_row_at_ss_hot():
    devices = read_sizes()
    ss_hot = kit.corner_named("ss_hot")
    high = analysis.CURRENTS.load_max
    bias, detail = analysis.bias_current(devices, ss_hot)
    figures = analysis.operating(devices, ss_hot, bias, 0.0)
    guess = analysis._guess(ss_hot, {"bias": bias, **detail}, figures)
    rest = core.operating_point(devices, ss_hot, 0.0, guess)["vout"]
    figures = analysis.operating(devices, ss_hot, bias, high)
    guess = analysis._guess(ss_hot, {"bias": bias, **detail}, figures)
    body = core.netlist(devices, ss_hot, high)
    release = SECOND_STEP - 2 * core.STEP_EDGE
    body = body.replace(f"Iload vout 0 {high:.6g}\n", (
        f"Iload vout 0 pwl(0 {high:g} {release:g} {high:g} {release + core.STEP_EDGE:g} 0 "
        f"{SECOND_STEP:g} 0 {SECOND_STEP + core.STEP_EDGE:g} {high:g})\n"))
    assert "pwl(" in body
    control = (f"tran 1n {SECOND_STEP + 10e-6:g} 0 {step.MAX_STEP:g}\nset wr_singlescale\n"
               "wrdata step.txt v(vout)\n")
    _, tables = core.run(devices, ss_hot, body, guess, control, "core-second-step",
                         files=["step.txt"])
    data = tables["step.txt"]
    after = data[data[:, 0] >= SECOND_STEP, 1]
    assert rest - after.min() <= 0.060
