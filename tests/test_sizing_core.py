"""The core as drawn: its netlist, its operating point, its PSR paths and their budgets."""
import math

import numpy as np
import pytest

from andrailkit.sizing import analysis, core, kit, probe
from andrailkit.sizing import budgets as bud
from andrailkit.sizing.analysis import CornerFigures
from andrailkit.sizing.design import DEVICES, M19_OPTION, table
from andrailkit.sizing.kit import SizingError
from andrailkit.sizing.tables import read_sizes

TT = kit.Corner("tt", "tt", 27.0)


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def figures(psr=-36.0, ibias=0.5e-6, dropout=0.09, iq=4e-6, pm=60.0):
    return {"psr": psr, "ibias": ibias, "dropout": dropout, "iq": iq, "pm": pm}


def result(corner, **by_load):
    """CornerFigures holding only the core's figures, keyed by load in uA, and a load step
    that meets its budgets."""
    loads = {float(load[1:]) * 1e-6: values for load, values in by_load.items()}
    return CornerFigures(corner, 27.0, {"core": {"loads": loads, "step": {
        "undershoot": 0.03, "ringing": 0.0}}})


def core_budget(name, results):
    return {budget.name: budget for budget in analysis.core_budgets(results)}[name]


# budgets

@pytest.mark.parametrize("name, key, sense, limit", [
    ("PSR paths", "psr", "max", bud.PSR_CORE_LIMIT_DB),
    ("bias core", "ibias", "min", bud.BIAS_FLOOR),
    ("dropout as drawn", "dropout", "max", bud.DROPOUT_LIMIT),
    ("quiescent current as drawn", "iq", "max", bud.IQ_LIMIT),
    ("phase margin", "pm", "min", bud.PHASE_MARGIN_LIMIT),
])
def test_each_core_budget_just_inside_and_just_past(name, key, sense, limit):
    step = abs(limit) * 1e-3
    inside = limit - step if sense == "max" else limit + step
    past = limit + step if sense == "max" else limit - step
    good = figures(**{key: inside})
    assert core_budget(name, [result("tt", u0=good, u500=good)]).met()
    for order in ((good, figures(**{key: past})), (figures(**{key: past}), good)):
        assert not core_budget(name, [result("tt", u0=order[0], u500=order[1])]).met()
        assert not core_budget(name, [result("tt", u0=good), result("ss_cold", u0=order[0],
                                                                     u500=order[1])]).met()


def test_psr_budget_limit_is_three_db_inside_the_psr_1k_row():
    assert bud.PSR_CORE_LIMIT_DB == pytest.approx(-33.0)
    assert bud.PSR_1K_LIMIT_DB == pytest.approx(-30.0)


@pytest.mark.parametrize("order", [0, 1])
def test_psr_worst_is_the_highest_corner_and_load_in_either_order(order):
    results = [result("ff_hot", u0=figures(psr=-34.0), u500=figures(psr=-38.0)),
               result("ss_cold", u0=figures(psr=-39.0), u500=figures(psr=-35.0))]
    if order:
        results.reverse()
    worst = core_budget("PSR paths", results).worst()
    assert (worst.corner, worst.value) == ("ff_hot, 0 uA", -34.0)


@pytest.mark.parametrize("order", [0, 1])
def test_bias_worst_is_the_least_current_in_either_order(order):
    results = [result("ff_hot", u0=figures(ibias=0.34e-6), u500=figures(ibias=0.33e-6)),
               result("ss_cold", u0=figures(ibias=0.77e-6), u500=figures(ibias=0.76e-6))]
    if order:
        results.reverse()
    worst = core_budget("bias core", results).worst()
    assert (worst.corner, worst.value) == ("ff_hot", 0.33e-6)


def test_a_corner_without_the_core_fails():
    with pytest.raises(SizingError, match="not simulated"):
        analysis.core_budgets([CornerFigures("tt", 27.0, {})])


def test_a_load_without_a_figure_fails():
    garbled = figures()
    del garbled["psr"]
    with pytest.raises(SizingError, match="no psr"):
        analysis.core_budgets([result("tt", u0=figures(), u500=garbled)])


def test_a_psr_that_is_no_number_is_not_met():
    assert not core_budget("PSR paths", [result("tt", u0=figures(psr=math.nan))]).met()


# netlist and decks

def test_the_netlist_refuses_a_bad_well_or_load():
    with pytest.raises(ValueError, match="M3's well"):
        core.netlist(DEVICES, TT, 0.0, well3="nowell")
    with pytest.raises(ValueError, match="negative"):
        core.netlist(DEVICES, TT, -1e-6)
    with pytest.raises(ValueError, match="positive"):
        core.netlist(DEVICES, TT, 0.0, ideal_sink=0.0)


def test_m19_is_needed_only_with_the_well_on_its_drain():
    assert "XM19" not in core.netlist(DEVICES, TT, 0.0)
    with pytest.raises(SizingError, match="no M19"):
        core.netlist(DEVICES, TT, 0.0, well3="m19")
    assert "XM19 w3 vbn 0 0" in core.netlist(DEVICES + (M19_OPTION,), TT, 0.0, well3="m19")


def test_the_well_of_m3_is_vdd_as_drawn():
    line = next(text for text in core.netlist(DEVICES, TT, 0.0).splitlines()
                if text.startswith("XM3 "))
    assert line.split()[1:5] == ["x", "g", "vdd_bias", "vdd_bias"]


def test_a_guess_without_a_node_fails():
    with pytest.raises(SizingError, match="no d7"):
        core.full_guess({"vout": 1.1, "vc1": 0.6, "vbn": 0.3, "g": 0.5, "g8": 0.9}, 1.2)


def test_a_transfer_of_zero_has_no_level():
    with pytest.raises(SizingError):
        core.decibels(0.0)
    assert core.decibels(0.1) == pytest.approx(-20.0)


def test_paths_that_do_not_add_up_fail(monkeypatch):
    def fake(*args, ideal_sink=None, sources=None, **kwargs):
        if ideal_sink is None:
            return ({"total": 0.02, "bias": 0.01, "clamp": 0.0, "pass": 0.02}, {"pass": 80.0})
        return {"pass": 0.01}, {"pass": 140.0}

    monkeypatch.setattr(core, "_ac", fake)
    with pytest.raises(SizingError, match="paths sum"):
        core.psr_paths(DEVICES, TT, 0.0, {}, 1e-6)


def test_an_operating_point_in_the_zero_current_state_fails(monkeypatch):
    def zero(output, names, run):
        return {name: 0.0 for name in names}

    monkeypatch.setattr(core, "figures", zero)
    monkeypatch.setattr(core, "run_deck", lambda deck, name, files=(): ("", {}))
    guess = {"vout": 1.1, "vc1": 0.6, "vbn": 0.3, "g": 0.5, "d7": 0.4, "g8": 0.9}
    with pytest.raises(SizingError, match="zero-current"):
        core.operating_point(DEVICES, TT, 0.0, guess)


# against the probes and a hand calculation, at tt and 500 uA

@pytest.fixture(scope="module")
def tt_figures(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(tmp_path_factory.mktemp("core")))
        patch.setenv("PDK", "ihp-sg13g2")
        devices = read_sizes()
        return devices, analysis.at_corner(devices, kit.corner_named("tt")).values


def test_core_bias_current_against_the_probe(tt_figures):
    _, values = tt_figures
    full = values["core"]["loads"][analysis.CURRENTS.load_max]
    assert full["ibias"] == pytest.approx(values["bias"], rel=0.1)


def test_core_dropout_against_the_equations(tt_figures):
    _, values = tt_figures
    full = values["core"]["loads"][analysis.CURRENTS.load_max]
    assert full["dropout"] == pytest.approx(values["dropout"], abs=0.005)


def test_core_quiescent_current_against_the_branch_sum(tt_figures):
    _, values = tt_figures
    idle = values["core"]["loads"][0.0]
    assert idle["iq"] == pytest.approx(sum(values["iq_branches"].values()), rel=0.15)


def test_bias_path_against_the_supply_sensitivity_times_n_vt(tt_figures, monkeypatch):
    # the bias path is I_B's relative supply sensitivity times 1/gm7 times I7, which in weak
    # inversion is S_I n VT; S_I comes from a second operating point with the bias core's
    # supply raised by 10 mV
    devices, values = tt_figures
    load = analysis.CURRENTS.load_max
    full = values["core"]["loads"][load]
    guess = {node: full[node] for node in ("vout", "vc1", "vbn", "g", "d7", "g8")}
    step = 0.01
    sources = core._group_sources
    monkeypatch.setattr(core, "_group_sources", lambda vdd: sources(vdd).replace(
        f"Vbias vdd_bias 0 {vdd:.6g}", f"Vbias vdd_bias 0 {vdd + step:.6g}"))
    raised = core.operating_point(devices, TT, load, guess)
    sensitivity = (raised["ibias"] - full["ibias"]) / full["ibias"] / step
    m7 = table(devices)["M7"]
    n = probe.params(m7.model, m7.w, m7.l, TT, full["icontrol"], full["vout"] - full["d7"],
                     ng=m7.ng).n
    hand = sensitivity * n * probe.thermal_voltage(TT.temp)
    path = full["paths"]["bias"]
    assert path.real > 0
    assert abs(path) == pytest.approx(hand, rel=0.25)


def test_sink_path_against_the_sink_conductance_over_gm7(tt_figures):
    # the sink turns D7's ripple into a current through its output conductance at D7, which M7
    # turns into VOUT through 1/gm7; D7's ripple is A1 times VOUT's ripple from M8's source
    devices, values = tt_figures
    full = values["core"]["loads"][analysis.CURRENTS.load_max]
    volts, amps, _ = analysis.sink_curve(devices, TT, full["ibias"], "M11", "M12")[0]
    conductance = float(np.interp(full["d7"], volts, np.gradient(amps, volts)))
    m7 = table(devices)["M7"]
    n = probe.params(m7.model, m7.w, m7.l, TT, full["icontrol"], full["vout"] - full["d7"],
                     ng=m7.ng).n
    gm7 = full["icontrol"] / (n * probe.thermal_voltage(TT.temp))
    ripple = abs(full["paths"]["sink"] + full["paths"]["m7"])
    hand = conductance * full["gain_d7"] * ripple / gm7
    assert abs(full["paths"]["sink"]) == pytest.approx(hand, rel=0.25)


@pytest.fixture(scope="module")
def ff_hot_figures(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(tmp_path_factory.mktemp("core")))
        patch.setenv("PDK", "ihp-sg13g2")
        return analysis.at_corner(read_sizes(), kit.corner_named("ff_hot")).values


def test_vc2_path_against_the_filter_corner_at_ff_hot(ff_hot_figures):
    # VC1 follows VDD and the string and MC pass fc / f of it at 1 kHz, far above the corner;
    # at ff_hot and full load the string is at its lowest resistance and this share dominates
    values = ff_hot_figures
    full = values["core"]["loads"][analysis.CURRENTS.load_max]
    hand = values["filter_corner"] / core.FREQUENCY
    assert abs(full["paths"]["vc2"]) == pytest.approx(hand, rel=0.25)


def part_result(name, branches):
    values = {"filter_offset": 1e-3, "filter_corner": 1.0, "headroom": 0.05, "width_least": 100.0,
              "width_greatest": 400.0, "residual": 1e-4, "iq_branches": branches}
    return CornerFigures(name, 27.0, values)


def test_the_quiescent_current_budget_fails_without_the_branches_of_the_core():
    # a corner evaluated without the core lacks the bleeder and the load-step branches: the
    # branch sum fails there, and the budgets that need no core still read
    full = {"bias": 1e-6, **{name: 1e-6 for name in analysis.IQ_FROM_CORE}}
    devices = read_sizes()
    for order in ((full, {"bias": 1e-6}), ({"bias": 1e-6}, full)):
        results = [part_result("tt", order[0]), part_result("ss_cold", order[1])]
        budgets = {b.name: b for b in analysis.part_budgets(results, devices)}
        assert not budgets["quiescent current"].met()
        assert budgets["quiescent current"].worst().value == math.inf
        assert budgets["M8 least width"].met()
    budgets = {b.name: b for b in analysis.part_budgets([part_result("tt", full)], devices)}
    assert budgets["quiescent current"].met()
