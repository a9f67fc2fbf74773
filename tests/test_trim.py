import math
import os
import re

import pytest

from dowsefilter import trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def test_ladder_ends_and_nominal():
    assert trim.ladder_ratio(0) == pytest.approx(1.41, rel=1e-12)
    assert trim.ladder_ratio(18) == 1.0
    assert trim.ladder_ratio(31) == pytest.approx(0.717, rel=1e-12)


@pytest.mark.parametrize("code, step", [(0, 1.41 ** (-1 / 18)), (17, 1.41 ** (-1 / 18)),
                                        (18, 0.717 ** (1 / 13)), (30, 0.717 ** (1 / 13))])
def test_ladder_is_geometric_on_each_side(code, step):
    # 0.98109 a code below the nominal code and 0.97473 above it
    assert trim.ladder_ratio(code + 1) / trim.ladder_ratio(code) == pytest.approx(step, rel=1e-9)


def test_half_step_of_f0_at_both_ends():
    def half(code):
        return 50 * math.log(trim.f0_ratio(code + 1, law="units") / trim.f0_ratio(code, law="units"))
    assert half(0) == pytest.approx(0.842, abs=2e-3)
    assert half(17) == pytest.approx(0.812, abs=2e-3)
    assert half(18) == pytest.approx(1.086, abs=2e-3)
    assert half(30) == pytest.approx(1.042, abs=2e-3)
    assert max(half(code) for code in range(31)) < 1.09


def sheet_resistors(path):
    """Tap string pieces from the committed schematic, as the kit computes them at typical."""
    pattern = re.compile(r"\{name=R([PH])([UD])(\d+) w=(\S+) l=(\S+) model=(\w+)")
    pieces = {}
    with open(path) as handle:
        for match in map(pattern.search, handle):
            if not match:
                continue
            kind, side, code = match[1], match[2], int(match[3])
            w, l = float(match[4]), float(match[5])
            if kind == "P":
                value = 260 * l / (w + 0.012e-6) + 2 * 35e-6 / w
            else:
                value = 1360 * l / (w - 0.08e-6) + 2 * 80e-6 / w
            pieces[side, code] = pieces.get((side, code), 0) + value
    return pieces


def test_tap_string_follows_the_law():
    pieces = sheet_resistors(os.path.join(ROOT, "xschem", "ref_taps.sch"))
    assert len(pieces) == 64

    def tap(code):
        return sum(value for (_, piece), value in pieces.items() if piece >= code)
    assert tap(18) / 6 == pytest.approx(67.4e3, rel=1e-3)
    for code in trim.CODES:
        assert tap(code) / tap(18) == pytest.approx(trim.ladder_ratio(code), rel=5e-4)


def test_f0_rises_with_code():
    ratios = [trim.f0_ratio(code) for code in trim.CODES]
    assert all(b > a for a, b in zip(ratios, ratios[1:]))
    assert trim.f0_ratio(18) == pytest.approx(1.0)


def test_law_with_share():
    r = trim.ladder_ratio(0) / trim.ladder_ratio(18)
    assert trim.f0_ratio(0, share=1.0 - 1e-12, law="units") == pytest.approx(1 / math.sqrt(r), rel=1e-6)
    assert trim.f0_ratio(0, share=0.3, law="units") == pytest.approx(1 / math.sqrt(r * (0.3 + 0.7 * r)), rel=1e-3)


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


@pytest.mark.parametrize("low, high", [(17, 18), (18, 17), (30, 31), (31, 30)])
def test_pick_between_two_codes_in_either_order(low, high):
    first, second = trim.f0_ratio(low), trim.f0_ratio(high)
    assert trim.pick_code(500e3 / (0.25 * first + 0.75 * second)) == high
    assert trim.pick_code(500e3 / (0.75 * first + 0.25 * second)) == low


def test_tie_goes_to_the_lower_code(monkeypatch):
    # ratios of 15/16 and 1 put 480 and 512 kHz exactly 16 kHz either side of a 496 kHz target
    monkeypatch.setattr(trim, "f0_ratio", lambda code, *args, **kwargs: 1 + (code - 18) / 16)
    assert trim.pick_code(512e3, target_hz=496e3) == 17
    assert trim.pick_code(512e3, target_hz=496.001e3) == 18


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


def residue_file(tmp_path, values):
    path = tmp_path / "residue.txt"
    path.write_text("# generated by tests/test_trim.py\n" + "".join(f"{c} {v}\n" for c, v in enumerate(values)))
    return str(path)


def test_model_law_multiplies_the_unit_count_law(tmp_path):
    path = residue_file(tmp_path, [0.01] + [0] * 31)
    assert trim.f0_ratio(0, residue_file=path) == pytest.approx(1.01 * trim.f0_ratio(0, law="units"), rel=1e-12)
    assert trim.f0_ratio(5, residue_file=path) == pytest.approx(trim.f0_ratio(5, law="units"), rel=1e-12)


def test_committed_residue_is_read_by_default():
    residue = trim.read_residue()
    assert len(residue) == 32 and residue[18] == 0
    assert trim.f0_ratio(0) == pytest.approx(trim.f0_ratio(0, law="units") * (1 + residue[0]))


@pytest.mark.parametrize("f0, model_code, units_code", [(585.1e3, 9, 8), (595.0e3, 8, 7)])
def test_model_law_picks_another_code_than_the_unit_count_law(f0, model_code, units_code):
    # the model's f0 falls short of the unit-count law at low codes, so near a step's edge they part
    path = os.path.join(CASES, "f0_residue_typical.txt")
    assert trim.pick_code(f0, target_hz=500e3, residue_file=path) == model_code
    assert trim.pick_code(f0, target_hz=500e3, law="units") == units_code


@pytest.mark.parametrize("name", ["f0_residue_garbled.txt", "f0_residue_short.txt", "f0_residue_noheader.txt",
                                  "f0_residue_large.txt", "no_such_residue.txt"])
def test_garbled_or_missing_residue_fails(name):
    with pytest.raises(ValueError):
        trim.pick_code(500e3, residue_file=os.path.join(CASES, name))


def test_duplicate_code_or_nonzero_nominal_fails(tmp_path):
    with pytest.raises(ValueError):
        trim.read_residue(residue_file(tmp_path, [0] * 18 + [0.001] + [0] * 13))
    path = tmp_path / "twice.txt"
    path.write_text("# generated by tests/test_trim.py\n" + "".join(f"{c % 31} 0\n" for c in range(32)))
    with pytest.raises(ValueError):
        trim.read_residue(str(path))


def test_unknown_law_fails():
    with pytest.raises(ValueError):
        trim.pick_code(500e3, law="square")
