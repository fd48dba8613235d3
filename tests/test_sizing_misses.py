import re

import pytest

from andrailkit.sizing.budgets import Budget, Row
from andrailkit.sizing.kit import SizingError
from andrailkit.sizing.misses import LISTED_FILE, Miss, judge, read_listed

ATTEMPTS = ('"first: 6.8 mV"', '"second: 6.4 mV"', '"third: 6.1 mV"')
ENTRY = """[[miss]]
budget = "filter offset"
best = "6.1 mV at ss_hot"
attempts = [{attempts}]
row = "psr_1k"
reason = "the leakage of the string sets the offset"
"""


def budget(name, sense, limit, *values, scale=1.0):
    rows = [Row(f"c{index}", value) for index, value in enumerate(values)]
    return Budget(name, "mV", limit, sense, rows, scale)


def miss(name):
    return Miss(name, "6.1 mV at ss_hot", ("a", "b", "c"), "psr_1k", "leakage")


def write(tmp_path, text):
    path = tmp_path / "listed.toml"
    path.write_text(text)
    return path


def entry(attempts=ATTEMPTS):
    return ENTRY.format(attempts=", ".join(attempts))


# judging

def test_an_unlisted_miss_fails():
    lines, failures = judge([budget("filter offset", "max", 5e-3, 6e-3)], [])
    assert lines == []
    assert failures == ["filter offset: not met and not listed"]


def test_a_listed_miss_is_printed_and_passes():
    budgets = [budget("filter offset", "max", 5e-3, 4e-3, 6.1e-3, scale=1e-3),
               budget("filter corner", "max", 10.0, 1.0)]
    lines, failures = judge(budgets, [miss("filter offset")])
    assert failures == []
    assert lines == ["listed miss: filter offset: worst 6.1 mV at c1, best 6.1 mV at ss_hot, "
                     "keeps psr_1k open"]


def test_a_listed_budget_now_met_fails():
    _, failures = judge([budget("filter offset", "max", 5e-3, 4e-3)], [miss("filter offset")])
    assert failures == ["filter offset: listed as a miss but met: take it off the list"]


def test_a_listed_name_with_no_budget_fails():
    _, failures = judge([budget("filter offset", "max", 5e-3, 4e-3)], [miss("filter ofset")])
    assert failures == ["filter ofset: listed but no such budget"]


@pytest.mark.parametrize("sense, limit, inside, past", [
    ("max", 5e-3, 5e-3 - 1e-9, 5e-3 + 1e-9),
    ("min", 0.0, 1e-9, -1e-9),
])
def test_just_inside_and_just_past_each_side(sense, limit, inside, past):
    name = f"{sense} budget"
    assert judge([budget(name, sense, limit, inside)], []) == ([], [])
    assert judge([budget(name, sense, limit, past)], [])[1] == [f"{name}: not met and not listed"]
    _, failures = judge([budget(name, sense, limit, past)], [miss(name)])
    assert failures == []
    _, failures = judge([budget(name, sense, limit, inside)], [miss(name)])
    assert failures == [f"{name}: listed as a miss but met: take it off the list"]


# reading

def test_an_entry_reads(tmp_path):
    [listed] = read_listed(write(tmp_path, entry()))
    assert listed.budget == "filter offset"
    assert len(listed.attempts) == 3


def test_an_empty_file_lists_none(tmp_path):
    assert read_listed(write(tmp_path, "# none\n")) == []


def test_the_committed_list_reads():
    assert isinstance(read_listed(LISTED_FILE), list)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_listed(tmp_path / "nothing.toml")


def test_garbled_toml_fails(tmp_path):
    path = write(tmp_path, "[[miss]\nbudget = \n")
    with pytest.raises(SizingError, match=re.escape(f"{path} cannot be read")):
        read_listed(path)


def test_two_attempts_fail(tmp_path):
    with pytest.raises(SizingError, match="2 attempts"):
        read_listed(write(tmp_path, entry(ATTEMPTS[:2])))


def test_a_duplicated_name_fails(tmp_path):
    with pytest.raises(SizingError, match="more than once: filter offset"):
        read_listed(write(tmp_path, entry() + entry()))


def test_an_unknown_key_fails(tmp_path):
    with pytest.raises(SizingError, match="unknown keys owner"):
        read_listed(write(tmp_path, entry() + 'owner = "someone"\n'))


@pytest.mark.parametrize("key", ["budget", "best", "attempts", "row", "reason"])
def test_a_missing_key_fails(tmp_path, key):
    text = "\n".join(line for line in entry().splitlines() if not line.startswith(key))
    with pytest.raises(SizingError, match=f"missing keys {key}"):
        read_listed(write(tmp_path, text))


@pytest.mark.parametrize("key, value", [("best", '""'), ("row", "3"),
                                        ("attempts", '["a", "", "c"]')])
def test_an_empty_or_wrong_value_fails(tmp_path, key, value):
    text = "\n".join(f"{key} = {value}" if line.startswith(key) else line
                     for line in entry().splitlines())
    with pytest.raises(SizingError, match=key):
        read_listed(write(tmp_path, text))
