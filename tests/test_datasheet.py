# Datasheet extremes over several runs

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import datasheet  # noqa: E402


def test_extremes_over_two_runs():
    # Pick the crossing below every corner and the corner above every crossing
    ci = {"typ": 88.6, "slow": 77.9, "fast": 88.7}
    crossings = {"fast_hot_low": 74.1, "slow_bcs": 79.0}
    text, place = datasheet.extremes([("CI", ci), ("crossings", crossings)], 1)
    assert text == ["74.1", "88.6", "88.7"]
    assert place == "fast_hot_low (crossings), fast (CI)"


def test_extremes_in_either_order():
    # Give the same answer with the runs and the values in the other order
    first = {"a": 1.0, "b": 3.0}
    second = {"c": 2.0, "d": 0.5}
    forward = datasheet.extremes([("one", first), ("two", second)], 2)
    backward = datasheet.extremes([("two", dict(reversed(second.items()))), ("one", dict(reversed(first.items())))], 2)
    assert forward[0][0] == backward[0][0] == "0.50"
    assert forward[0][2] == backward[0][2] == "3.00"
    assert "d (two)" in forward[1] and "b (one)" in forward[1]
    assert "d (two)" in backward[1] and "b (one)" in backward[1]


def test_typical_from_first_run_only():
    # Leave typical empty where the first run has no typ value
    text, _ = datasheet.extremes([("CI", {"fast": 1.0}), ("crossings", {"typ": 2.0})], 1)
    assert text == ["1.0", "", "2.0"]


def test_no_values_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.extremes([("CI", {})], 1)


def test_missing_crossings_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_crossings(str(tmp_path / "none"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_crossings(str(tmp_path))


def test_garbled_values_fail(tmp_path):
    # Refuse a values.csv whose value is not a number
    spec = tmp_path / "corners" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit\nsfdr,fast_hot_low,many,dBc\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_crossings(str(tmp_path))
