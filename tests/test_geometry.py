"""Geometry helpers"""

import pytest

from gallerycells.geometry import Rect, bound, groups, um


def test_groups_merge_touching_pieces():
    pieces = [Rect(0, 0, 10, 10), Rect(20, 0, 30, 10), Rect(10, 0, 20, 5), Rect(100, 0, 110, 10)]
    assert groups(pieces) == [Rect(0, 0, 30, 10), Rect(100, 0, 110, 10)]


def test_groups_keep_apart_pieces_in_either_order():
    a, b = Rect(0, 0, 10, 10), Rect(11, 0, 20, 10)
    assert groups([a, b]) == groups([b, a]) == [a, b]


def test_bound_of_nothing_fails():
    with pytest.raises(ValueError):
        bound([])


def test_inverted_rect_fails():
    with pytest.raises(ValueError):
        Rect(10, 0, 0, 10)


def test_um_grid():
    assert um(0.005) == 5
    with pytest.raises(ValueError):
        um(0.0025)
