import math

import pytest

from dowsefilter import trim


def test_ladder_ends_and_nominal():
    assert trim.ladder_ratio(0) == pytest.approx(1.325)
    assert trim.ladder_ratio(18) == pytest.approx(1.0, abs=1e-3)
    assert trim.ladder_ratio(31) == pytest.approx(0.764, abs=1e-3)


def test_f0_rises_with_code():
    ratios = [trim.f0_ratio(code) for code in trim.CODES]
    assert all(b > a for a, b in zip(ratios, ratios[1:]))
    assert trim.f0_ratio(18) == pytest.approx(1.0)


def test_law_with_share():
    r = trim.ladder_ratio(0) / trim.ladder_ratio(18)
    assert trim.f0_ratio(0, share=1.0 - 1e-12) == pytest.approx(1 / math.sqrt(r), rel=1e-6)
    assert trim.f0_ratio(0, share=0.3) == pytest.approx(1 / math.sqrt(r * (0.3 + 0.7 * r)), rel=1e-3)


def test_nominal_measurement_keeps_nominal_code():
    assert trim.pick_code(500e3) == 18


@pytest.mark.parametrize("f0", [417e3, 607e3, 455e3, 548e3])
def test_pick_lands_within_half_a_step(f0):
    code = trim.pick_code(f0)
    predicted = f0 * trim.f0_ratio(code)
    neighbours = [f0 * trim.f0_ratio(c) for c in (code - 1, code + 1) if c in trim.CODES]
    assert all(abs(predicted - 500e3) <= abs(n - 500e3) for n in neighbours)
    assert abs(predicted - 500e3) / 500e3 < 0.012


def test_pick_direction():
    assert trim.pick_code(420e3) > 18
    assert trim.pick_code(600e3) < 18


@pytest.mark.parametrize("f0, code", [(250e3, 31), (900e3, 0)])
def test_pick_holds_the_ends(f0, code):
    assert trim.pick_code(f0) == code


@pytest.mark.parametrize("low, high", [(17, 18), (18, 17)])
def test_pick_between_two_codes_in_either_order(low, high):
    # a measurement that puts the target exactly between two codes picks the lower one
    between = 500e3 / ((trim.f0_ratio(low) + trim.f0_ratio(high)) / 2)
    assert trim.pick_code(between) == min(low, high)
    nearer_high = 500e3 / (0.25 * trim.f0_ratio(min(low, high)) + 0.75 * trim.f0_ratio(max(low, high)))
    assert trim.pick_code(nearer_high) == max(low, high)


def test_target_moves_the_code():
    assert trim.pick_code(500e3, target_hz=510e3) > trim.pick_code(500e3, target_hz=490e3)


@pytest.mark.parametrize("bad", [0, -500e3, float("nan"), float("inf"), "500e3", None])
def test_bad_measurement_fails(bad):
    with pytest.raises(ValueError):
        trim.pick_code(bad)


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        trim.ladder_ratio(code)


def test_bits():
    assert trim.bits(18) == [0, 1, 0, 0, 1]
    assert trim.bits(31) == [1, 1, 1, 1, 1]
