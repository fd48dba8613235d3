import math

import pytest

from andrailkit.sizing import budgets as bud
from andrailkit.sizing.budgets import Budget, Row


def budget(sense, limit, *values, scale=1.0):
    rows = [Row(f"c{index}", value) for index, value in enumerate(values)]
    return Budget("b", "u", limit, sense, rows, scale)


# one case just inside and one just past each budget's limit, as analysis.budgets builds them
LIMITS = [
    ("filter offset", "max", bud.FILTER_OFFSET_LIMIT),
    ("switch conduction", "max", bud.SWITCH_RESIDUAL_LIMIT),
    ("filter corner", "max", bud.filter_corner_limit()),
    ("pass headroom", "min", bud.HEADROOM_MARGIN),
    ("M8 least width", "max", 355.0),
    ("M8 greatest width", "min", 355.0),
    ("quiescent current", "max", bud.IQ_LIMIT),
]


@pytest.mark.parametrize("name, sense, limit", LIMITS)
def test_each_budget_just_inside_and_just_past(name, sense, limit):
    step = max(abs(limit) * 1e-3, 1e-6)
    inside = limit - step if sense == "max" else limit + step
    past = limit + step if sense == "max" else limit - step
    assert budget(sense, limit, inside).met(), name
    assert not budget(sense, limit, past).met(), name
    assert not budget(sense, limit, inside, past).met(), name
    assert not budget(sense, limit, past, inside).met(), name


def test_a_budget_with_no_rows_or_a_nan_is_not_met():
    assert not budget("max", 1.0).met()
    assert not budget("max", 1.0, float("nan")).met()
    assert not budget("min", 1.0, float("nan")).met()
    with pytest.raises(ValueError, match="no rows"):
        budget("max", 1.0).worst()


def test_a_budget_needs_a_known_sense():
    with pytest.raises(ValueError, match="sense"):
        budget("most", 1.0, 0.5)


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_a_max_budget_is_the_greatest_in_either_order(values):
    worst = budget("max", 5.0, *values).worst()
    assert worst.value == 3.0
    assert worst.corner == f"c{values.index(3.0)}"


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_a_min_budget_is_the_least_in_either_order(values):
    worst = budget("min", 0.0, *values).worst()
    assert worst.value == 1.0
    assert worst.corner == f"c{values.index(1.0)}"


def test_filter_corner_limit_against_hand_calculation():
    # -30 dB row plus 6 dB margin: |H| = 10^(-36/20) = 0.015849; fc = 1 kHz / sqrt(1/|H|^2 - 1)
    assert bud.filter_corner_limit() == pytest.approx(15.851, abs=2e-3)
    # a first-order filter at that corner attenuates 1 kHz by exactly 36 dB
    fc = bud.filter_corner_limit()
    assert 20 * math.log10(1 / math.sqrt(1 + (1e3 / fc) ** 2)) == pytest.approx(-36.0, abs=1e-9)


def test_filter_corner_and_offset_against_hand_calculation():
    assert bud.filter_corner(1e10, 2e-12) == pytest.approx(1 / (2 * math.pi * 0.02), rel=1e-12)
    assert bud.filter_offset(2e-15, 1e12) == pytest.approx(2e-3)


@pytest.mark.parametrize("residual", [1e-3, -1e-3])
def test_total_offset_adds_the_residual_of_either_sign(residual):
    # 2 fA through 1 TOhm is 2 mV, and 1 mV left by the precharge makes 3 mV
    assert bud.filter_total_offset(2e-15, 1e12, residual) == pytest.approx(3e-3)


def test_total_offset_refuses_a_residual_that_is_no_number():
    with pytest.raises(ValueError, match="residual"):
        bud.filter_total_offset(2e-15, 1e12, float("nan"))


def switch_row(width, offset, residual=1e-4, starved=1e-3):
    return {"w": width, "offset": offset, "offset_corner": "ss_cold", "residual": residual,
            "residual_corner": "ss_cold", "starved": starved, "starved_corner": "ss_cold"}


@pytest.mark.parametrize("order", [1, -1])
def test_switch_width_takes_the_least_worst_offset_in_either_order(order):
    from andrailkit.sizing.analysis import switch_width
    rows = [switch_row(0.3, 3.1e-3, residual=1e-3), switch_row(0.45, 2.9e-3),
            switch_row(0.6, 3.0e-3)][::order]
    assert switch_width(rows)["w"] == 0.45


@pytest.mark.parametrize("order", [1, -1])
def test_switch_width_skips_a_width_whose_starved_precharge_misses_in_either_order(order):
    from andrailkit.sizing.analysis import switch_width
    limit = bud.SWITCH_RESIDUAL_LIMIT
    rows = [switch_row(0.6, 2.9e-3, starved=limit * 1.001), switch_row(0.8, 3.4e-3, starved=limit),
            switch_row(1.0, 3.1e-3, starved=limit * 1.5)][::order]
    assert switch_width(rows)["w"] == 0.8


def test_switch_width_without_a_robust_width_takes_the_least_offset():
    from andrailkit.sizing.analysis import switch_width
    limit = bud.SWITCH_RESIDUAL_LIMIT
    rows = [switch_row(0.6, 2.9e-3, starved=2 * limit), switch_row(0.8, 3.4e-3, starved=3 * limit)]
    assert switch_width(rows)["w"] == 0.6


def test_switch_width_needs_a_candidate():
    from andrailkit.sizing.analysis import switch_width
    from andrailkit.sizing.kit import SizingError
    with pytest.raises(SizingError, match="no candidate"):
        switch_width([])


@pytest.mark.parametrize("current, resistance", [(-1e-15, 1e12), (1e-15, 0.0), (1e-15, -1.0)])
def test_filter_offset_rejects_unphysical_inputs(current, resistance):
    with pytest.raises(ValueError):
        bud.filter_offset(current, resistance)


def test_pass_headroom_against_hand_calculation():
    # 1.2 - 0.55 - 0.40 - 0.20 = 50 mV
    assert bud.pass_headroom(1.2, 0.55, 0.40, 0.20) == pytest.approx(0.05)


def test_pass_width_bounds_against_hand_calculation():
    # 500.5 uA at 2 uA/um takes 250.25 um; half of 0.5 uA at 1 nA/um allows 250 um
    assert bud.least_pass_width(500.5e-6, 2e-6) == pytest.approx(250.25)
    assert bud.greatest_pass_width(0.5e-6, 1e-9) == pytest.approx(250.0)


def test_pass_width_bounds_reject_no_current():
    with pytest.raises(ValueError, match="no width"):
        bud.least_pass_width(500e-6, 0.0)
    with pytest.raises(ValueError, match="leakage probe"):
        bud.greatest_pass_width(0.5e-6, 0.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_iq_table_takes_each_branch_at_its_highest_corner_in_either_order(order):
    values = {"a": {"hot": 2e-6, "cold": 1e-6}, "b": {"hot": 0.5e-6, "cold": 3e-6}}
    branches = {branch: values[branch] for branch in order}
    table, total = bud.iq_table(branches)
    assert table["a"] == ("hot", 2e-6)
    assert table["b"] == ("cold", 3e-6)
    assert total == pytest.approx(5e-6)
    reversed_corners = {branch: dict(reversed(list(by.items()))) for branch, by in branches.items()}
    assert bud.iq_table(reversed_corners) == (table, total)


def test_iq_table_just_inside_and_past_the_limit():
    _, total = bud.iq_table({"a": {"tt": 6e-6}, "b": {"tt": 3.99e-6}})
    assert budget("max", bud.IQ_LIMIT, total).met()
    _, total = bud.iq_table({"a": {"tt": 6e-6}, "b": {"tt": 4.01e-6}})
    assert not budget("max", bud.IQ_LIMIT, total).met()


@pytest.mark.parametrize("branches", [{"a": {}}, {"a": {"tt": -1e-6}}, {"a": {"tt": float("nan")}},
                                      {"a": {"tt": 1e-6, "ss": float("nan")}}])
def test_iq_table_rejects_a_branch_with_no_current(branches):
    with pytest.raises(ValueError, match="branch a"):
        bud.iq_table(branches)


def candidate(length, least, greatest):
    return {"l": length, "least": least, "greatest": greatest}


@pytest.mark.parametrize("order", [1, -1])
def test_pass_length_is_the_shortest_whose_window_is_wide_enough(order):
    from andrailkit.sizing.analysis import PASS_WINDOW, pass_length
    rows = [candidate(0.2, 100.0, 100.0 * PASS_WINDOW * 0.99),     # just short of the window
            candidate(0.25, 100.0, 100.0 * PASS_WINDOW * 1.01),    # just inside it
            candidate(0.3, 100.0, 100.0 * PASS_WINDOW * 2.0)][::order]
    assert pass_length(rows)["l"] == 0.25


@pytest.mark.parametrize("order", [1, -1])
def test_pass_length_without_a_wide_window_takes_the_widest(order):
    from andrailkit.sizing.analysis import pass_length
    rows = [candidate(0.2, 100.0, 101.0), candidate(0.3, 100.0, 120.0)][::order]
    assert pass_length(rows)["l"] == 0.3


def test_pass_length_needs_a_candidate():
    from andrailkit.sizing.analysis import pass_length
    from andrailkit.sizing.kit import SizingError
    with pytest.raises(SizingError, match="no candidate"):
        pass_length([])


@pytest.mark.parametrize("order", [1, -1])
def test_branch_currents_settle_only_when_every_one_is_close(order):
    from andrailkit.sizing.analysis import MIRROR_SETTLED, Branches
    base = Branches(1e-6, 1e-6, 2e-6)
    inside = Branches(1e-6 * (1 + MIRROR_SETTLED / 2), 1e-6, 2e-6)
    past = Branches(1e-6, 1e-6, 2e-6 * (1 + 2 * MIRROR_SETTLED))
    pair = (base, inside)[::order]
    assert pair[0].close_to(pair[1])
    pair = (base, past)[::order]
    assert not pair[0].close_to(pair[1])


def test_mirror_currents_that_never_settle_fail(monkeypatch):
    import numpy as np
    from andrailkit.sizing import analysis
    from andrailkit.sizing.kit import Corner, SizingError
    volts = np.linspace(0.0, 1.2, 121)
    calls = iter(range(100))
    monkeypatch.setattr(analysis, "sink_curve",
                        lambda *args, **kwargs: ((volts, 1e-6 * np.ones_like(volts), "flat"), 0.4))
    monkeypatch.setattr(analysis, "clamp",
                        lambda *args: {"vsg5": 0.6, "vsg8": 0.5, "vsg9": 0.4})
    monkeypatch.setattr(analysis, "shifter_curve",
                        lambda *args: ((volts, (1 + next(calls) % 2) * 1e-6 * np.ones_like(volts),
                                        "swinging"), 0.06))
    with pytest.raises(SizingError, match="did not settle"):
        analysis.operating((), Corner("tt", "tt", 27.0), 1e-6, 500e-6)
