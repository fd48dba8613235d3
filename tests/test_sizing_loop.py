"""Tian's return ratio and the phase margin of the core's loop."""
import math

import numpy as np
import pytest

from andrailkit.sizing import analysis, core, kit, loop
from andrailkit.sizing.kit import SizingError
from andrailkit.sizing.ngspice import run_deck
from andrailkit.sizing.probe import _deck
from andrailkit.sizing.tables import read_sizes


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")


# a loop of two stages: y drives a transconductance g1 into node m (r1 || c1), m drives -g2
# into the break's driving side x (rd || cd), and x meets the loaded side y (rl || cl)
G1, R1, C1 = 1e-4, 1e6, 1e-12
G2, RD, CD = 1e-3, 1e5, 2e-12
RL, CL = 3e5, 0.5e-12


def parallel(r, c, frequency):
    return r / (1 + 2j * math.pi * frequency * r * c)


def analytic(frequency):
    zd, zl, z1 = (parallel(r, c, frequency) for r, c in ((RD, CD), (RL, CL), (R1, C1)))
    return G1 * z1 * G2 * zd * zl / (zd + zl)


def injections(frequency):
    """vx and vy of the voltage run and the current through the voltage source of the current
    run, solved by hand for the two-stage loop."""
    zd, zl, z1 = (parallel(r, c, frequency) for r, c in ((RD, CD), (RL, CL), (R1, C1)))
    gain = G1 * z1 * G2             # current into x per volt at y, with a minus sign
    # voltage run: vy = vx + 1, and x takes -gain vy = vx / zd + vy / zl
    vy = 1 / (1 + zd * (gain + 1 / zl))
    vx = vy - 1
    # current run: x = y = v, 1 - gain v = v / zd + v / zl; the source carries v / zl from x to y
    v = 1 / (gain + 1 / zd + 1 / zl)
    return vx, vy, -v / zl


def test_return_ratio_against_the_hand_solution_of_a_two_stage_loop():
    frequency = np.logspace(1, 9, 81)
    vx, vy, iz = injections(frequency)
    assert np.allclose(loop.return_ratio(vx, vy, iz), analytic(frequency), rtol=1e-9)


def test_return_ratio_of_a_dead_probe_fails():
    with pytest.raises(SizingError, match="no signal"):
        loop.return_ratio([0.5], [0.0], [1e-3])


def hand_margin():
    frequency = np.logspace(1, 9, 200001)
    ratio = analytic(frequency)
    index = np.nonzero(np.abs(ratio) < 1)[0][0]
    return 180 + math.degrees(np.unwrap(np.angle(ratio))[index]), frequency[index]


def test_margins_against_the_hand_margin_of_the_two_stage_loop():
    frequency = np.logspace(1, 9, 8 * loop.POINTS_PER_DECADE + 1)
    pm, unity = hand_margin()
    found = loop.margins(frequency, analytic(frequency))
    assert found["pm"] == pytest.approx(pm, abs=0.5)
    assert found["unity"] == pytest.approx(unity, rel=0.02)
    assert found["crossings"] == 1


def test_ngspice_probe_of_the_two_stage_loop_against_the_hand_margin():
    # the same loop as a deck with the core's probe names, so that the control, the sign of
    # ngspice's source current and the tables are those of the core's loop run
    body = (f"Gm1 0 m g8m 0 {G1:g}\nR1 m 0 {R1:g}\nC1 m 0 {C1:g}\n"
            f"Gm2 g8 0 m 0 {G2:g}\nRd g8 0 {RD:g}\nCd g8 0 {CD:g}\n"
            f"Rl g8m 0 {RL:g}\nCl g8m 0 {CL:g}\n"
            "Vlp g8m g8 0 ac 0\nIlp 0 g8 0 ac 0\n")
    deck = _deck("two-stage loop", "", body, loop._control())
    _, tables = run_deck(deck, "loop-hand", ["voltage.txt", "current.txt"])
    voltage, current = tables["voltage.txt"], tables["current.txt"]
    ratio = loop.return_ratio(voltage[:, 1] + 1j * voltage[:, 2],
                              voltage[:, 3] + 1j * voltage[:, 4], current[:, 1] + 1j * current[:, 2])
    assert np.allclose(ratio, analytic(voltage[:, 0]), rtol=1e-3)
    pm, _ = hand_margin()
    assert loop.margins(voltage[:, 0], ratio)["pm"] == pytest.approx(pm, abs=0.5)


def single_pole(frequency, gain=1000.0, pole=1e3, second=1e6):
    s = 1j * np.asarray(frequency) / pole
    return gain / (1 + s) / (1 + 1j * np.asarray(frequency) / second)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_of_two_crossings_is_taken_in_either_order(order):
    # a gain that dips below 1 and rises again crosses three times; margins with less phase
    # lag at the first or at the last crossing
    frequency = np.logspace(1, 8, 701)
    notch = 1 + 0.9j * (frequency / 1e5) / (1 + 1j * frequency / 1e5) ** 2
    ratio = single_pole(frequency) * (notch if order > 0 else 1 / notch)
    found = loop.margins(frequency, ratio)
    gain = np.abs(ratio)
    crossings = np.nonzero((gain[:-1] >= 1) != (gain[1:] >= 1))[0]
    phases = [180 + math.degrees(np.unwrap(np.angle(ratio))[index]) for index in crossings]
    assert found["crossings"] == len(crossings)
    assert found["pm"] == pytest.approx(min(phases), abs=1.0)


@pytest.mark.parametrize("ratio, message", [
    (lambda f: -single_pole(f), "no negative feedback"),
    (lambda f: single_pole(f, gain=5.0), "less than"),
    (lambda f: single_pole(f, second=1e12) * 0 + 1e3, "does not cross"),
])
def test_a_loop_that_cannot_be_read_fails(ratio, message):
    frequency = np.logspace(1, 9, 321)
    with pytest.raises(SizingError, match=message):
        loop.margins(frequency, ratio(frequency))


def test_a_garbled_sweep_fails():
    frequency = np.logspace(1, 9, 321)
    ratio = single_pole(frequency)
    ratio[100] = np.nan
    with pytest.raises(SizingError, match="not finite"):
        loop.margins(frequency, ratio)
    with pytest.raises(SizingError, match="cannot be read"):
        loop.margins(frequency[:2], ratio[:2])
    with pytest.raises(SizingError, match="not finite or not rising"):
        loop.margins(frequency[::-1], ratio)


# the core's loop against a loop broken with a replica load, at tt and 50 uA

BREAK_HENRY = 1e12


def broken_loop_margin(devices, corner, load, guess):
    """Phase margin of the core with M8's gate driven through a large capacitor and held at
    its operating point by an inductor, the driving side loaded by a copy of M8 whose drain
    sits at VOUT's operating point: a second way to the loop gain at M8's gate."""
    point = core.operating_point(devices, corner, load, guess)
    m8 = [text for text in core.netlist(devices, corner, load).splitlines()
          if text.startswith("XM8 ")][0].split()
    body = core.netlist(devices, corner, load).replace("XM8 vout g8 ", "XM8 vout g8m ")
    body += (f"Lbreak g8 g8m {BREAK_HENRY:g}\nCinject g8m drive 1\nVinject drive 0 0 ac 1\n"
             f"XM8copy vcopy g8 {' '.join(m8[3:])}\nVcopy vcopy 0 {point['vout']:.6g}\n")
    control = (f"op\nset wr_singlescale\nac dec {loop.POINTS_PER_DECADE} {loop.START_HZ:g} "
               f"{loop.STOP_HZ:g}\nlet t_re = real(-v(g8) / v(g8m))\n"
               "let t_im = imag(-v(g8) / v(g8m))\nwrdata broken.txt t_re t_im\n")
    _, tables = core.run(devices, corner, body, guess, control, "core-broken-loop",
                         files=["broken.txt"])
    data = tables["broken.txt"]
    ratio = data[:, 1] + 1j * data[:, 2]
    return loop.margins(data[:, 0], ratio)


def test_core_phase_margin_against_a_loop_broken_with_a_replica_load():
    devices = read_sizes()
    tt = kit.corner_named("tt")
    load = 50e-6
    bias, detail = analysis.bias_current(devices, tt)
    figures = analysis.operating(devices, tt, bias, load)
    guess = analysis._guess(tt, {"bias": bias, **detail}, figures)
    point = core.operating_point(devices, tt, load, guess)
    guess = {node: point[node] for node in ("vout", "vc1", "vbn", "g", "d7", "g8")}
    tian = loop.phase_margin(devices, tt, load, guess)
    broken = broken_loop_margin(devices, tt, load, guess)
    assert broken["pm"] == pytest.approx(tian["pm"], abs=3.0)
    assert broken["unity"] == pytest.approx(tian["unity"], rel=0.1)
