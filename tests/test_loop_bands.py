# ============================================================================
# test_loop_bands.py : band carry of the loop bench's preset search
# ============================================================================
from loop import move_band


def test_medium_below_zero_borrows_a_coarse_step():
    assert move_band(4, -3, 10.2) == (3, 7)


def test_medium_above_fifteen_carries_into_coarse():
    assert move_band(4, 18, 10.2) == (5, 8)


def test_band_inside_range_is_kept():
    assert move_band(6, 2, 10.2) == (6, 2)


def test_ends_of_the_banks_clip():
    assert move_band(0, -4, 10.2) == (0, 0)
    assert move_band(15, 19, 10.2) == (15, 15)
