"""Segment turn-on order arithmetic."""
import math

import pytest

from hvcol import order

ORDER = ["p1", "p2", "p3"]


def test_gaps_follow_the_designed_order():
    times = {"p1": 10.0, "p2": 13.0, "p3": 18.0}
    assert order.signed_gaps(times, ORDER) == [3.0, 5.0]


def test_an_inverted_pair_gives_a_negative_gap_in_either_place():
    assert order.signed_gaps({"p1": 13.0, "p2": 10.0, "p3": 18.0}, ORDER) == [-3.0, 8.0]
    assert order.signed_gaps({"p1": 10.0, "p2": 18.0, "p3": 13.0}, ORDER) == [8.0, -5.0]


@pytest.mark.parametrize("times, message", [
    ({"p1": 10.0, "p3": 18.0}, "p2: no crossing"),
    ({"p1": 10.0, "p2": None, "p3": 18.0}, "p2: no crossing"),
    ({"p1": 10.0, "p2": math.nan, "p3": 18.0}, "not a number"),
    ({"p1": 10.0, "p2": "13", "p3": 18.0}, "not a number"),
])
def test_a_missing_or_garbled_crossing_fails(times, message):
    with pytest.raises(order.OrderError, match=message):
        order.signed_gaps(times, ORDER)


def test_one_segment_is_no_order():
    with pytest.raises(order.OrderError):
        order.signed_gaps({"p1": 1.0}, ["p1"])


def test_break_before_make_takes_the_last_turn_off_in_both_orders():
    times = {"n1": 5.0, "n2": 7.0, "p1": 9.0}
    assert order.break_before_make(times, "p1", ["n1", "n2"]) == 2.0
    assert order.break_before_make(times, "p1", ["n2", "n1"]) == 2.0
    assert order.break_before_make({"n1": 10.0, "n2": 7.0, "p1": 9.0}, "p1", ["n1", "n2"]) == -1.0


def test_break_before_make_with_a_missing_turn_off_fails():
    with pytest.raises(order.OrderError, match="n2: no crossing"):
        order.break_before_make({"n1": 5.0, "p1": 9.0}, "p1", ["n1", "n2"])
    with pytest.raises(order.OrderError, match="no turn-off"):
        order.break_before_make({"p1": 9.0}, "p1", [])


def test_bounds_are_half_the_designed_spacing():
    assert order.gap_bound_ps("tt") == pytest.approx(164.5)
    assert order.gap_bound_ps("ss") == pytest.approx(250.5)
    with pytest.raises(order.OrderError, match="nokit"):
        order.gap_bound_ps("nokit")


def test_least_gap_is_judged_in_both_orders():
    assert order.judge([300.0, 170.0], "tt").least_gap_ps == 170.0
    assert order.judge([170.0, 300.0], "tt").least_gap_ps == 170.0


def test_a_gap_one_step_under_the_bound_fails():
    bound = order.gap_bound_ps("tt")
    assert order.judge([bound], "tt").met
    assert not order.judge([bound - 0.01], "tt").met
    assert not order.judge([400.0, bound - 0.01], "ss").met


def test_no_gap_fails():
    with pytest.raises(order.OrderError):
        order.judge([], "tt")
