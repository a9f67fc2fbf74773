import importlib.util
import math
import os

import numpy as np
import pytest

from dowsefilter import measure, model, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_parameters_typical.json")


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_module("model_bench", "benches/model.py")
records = load_module("model_records", "scripts/records.py")


def ideal_parameters(phase=1e-9, rz=1e-3, **changes):
    """Slices with no parasitics, R1 without capacitance, C2 straight to z."""
    unit = model.Slice(plus_gain=1, minus_gain=1, plus_phase=phase, minus_phase=phase, output_conductance=0,
                       input_plus=0, input_minus=0, output=0, second_gain=1, second_conductance=0,
                       second_on=0, second_off=0, idle=0)
    values = dict(slice=unit, r1={0.5: model.Line(11.9e3, 1e-30), 1: model.Line(23.9e3, 1e-30),
                                  5: model.Line(119e3, 1e-30)},
                  c1=4e-12, c2=10.3e-12, c3=(5.7e-12,) * 32, cb=0, rz=rz, ground={}, to_vcm={},
                  ladder_taps=tuple(6 * 67.5e3 * trim.ladder_ratio(code) for code in trim.CODES),
                  r_ref_anchor=(18, 67.5e3), residue={18: 0.0})
    values.update(changes)
    return model.Parameters(**values)


def closed_form(parameters, q, code=18):
    gm = 1 / (4 * model.ladder(parameters, code))
    gm_c = model.GMC_SLICES[q] * gm
    tau = (parameters.r1[q].resistance + 1 / gm_c) * parameters.c1
    w0 = math.sqrt(9 * gm * (5 * gm / gm_c) / (tau * parameters.c2))
    return w0 / (2 * math.pi), w0 * tau


@pytest.mark.parametrize("q", [0.5, 1, 5])
def test_network_matches_d_of_s_without_parasitics(q):
    parameters = ideal_parameters()
    f0, found_q = model.f0_q(parameters, q)
    expected_f0, expected_q = closed_form(parameters, q)
    assert f0 == pytest.approx(expected_f0, rel=1e-3)
    assert found_q == pytest.approx(expected_q, rel=3e-3)
    assert model.ideal(parameters, q) == pytest.approx((expected_f0, expected_q), rel=1e-9)


def test_bp_peak_gain_is_minus_q_over_beta():
    parameters = ideal_parameters()
    f0, q = model.f0_q(parameters, 1)
    bp = model.outputs(parameters, 1, 18, np.array([f0]))["bp"][0]
    # beta is 1 at Q=1
    assert abs(bp) == pytest.approx(q * q, rel=1e-3)
    assert bp.real < 0


def test_tuned_gm_and_ladder():
    parameters = ideal_parameters(residue={0: 0.02, 18: 0.0, 31: -0.01})
    assert model.ladder(parameters, 18) == pytest.approx(67.5e3)
    assert model.ladder(parameters, 0) / model.ladder(parameters, 18) == pytest.approx(1.41, rel=1e-9)
    assert model.ladder(parameters, 31) / model.ladder(parameters, 18) == pytest.approx(0.717, rel=1e-9)
    assert model.slice_gm(parameters, 0) * 4 * model.ladder(parameters, 0) == pytest.approx(1.02)
    assert model.slice_gm(parameters, 9) * 4 * model.ladder(parameters, 9) == pytest.approx(1.01)
    assert model.slice_gm(parameters, 31) * 4 * model.ladder(parameters, 31) == pytest.approx(0.99)


def test_ladder_anchors_on_another_code():
    parameters = ideal_parameters(r_ref_anchor=(31, 0.717 * 70e3))
    assert model.ladder(parameters, 18) == pytest.approx(70e3, rel=1e-9)
    assert model.ladder(parameters, 0) == pytest.approx(1.41 * 70e3, rel=1e-9)


@pytest.mark.parametrize("taps", [(1.0,) * 31, (1.0,) * 31 + (0.0,), (1.0,) * 31 + (-1.0,)])
def test_short_or_bad_tap_table_fails(taps):
    with pytest.raises(model.ModelError):
        model.ladder(ideal_parameters(ladder_taps=taps), 5)


def test_lp_gain_takes_c3_at_the_code():
    plain = ideal_parameters()
    doubled = ideal_parameters(c3=tuple(11.4e-12 if code == 27 else 5.7e-12 for code in trim.CODES))
    for code, ratio in ((27, 0.5), (5, 1.0)):
        f0, _ = model.f0_q(plain, 1, code)
        low = np.array([f0 / 10])
        lp_plain = model.outputs(plain, 1, code, low)["lp"][0]
        lp_doubled = model.outputs(doubled, 1, code, low)["lp"][0]
        assert abs(lp_doubled / lp_plain) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("table", [(5.7e-12,) * 31, (5.7e-12,) * 31 + (0.0,)])
def test_short_or_bad_c3_table_fails(table):
    with pytest.raises(model.ModelError):
        model.outputs(ideal_parameters(c3=table), 1, 5, np.array([50e3]))


def test_excess_phase_raises_q_and_rz_lowers_it():
    plain_f0, plain_q = model.f0_q(ideal_parameters(), 1)
    # gmA and gmB lag 0.03 each, and gmC's lag inside R1eff gives back part of it
    _, lagging_q = model.f0_q(ideal_parameters(phase=0.03), 1)
    assert 0.035 < lagging_q / plain_q - 1 < 0.06
    # a lead of w0 Rz C2 = 0.06 divides Q by about 1 + 0.06 Q
    rz = 0.06 / (2 * math.pi * plain_f0 * 10.3e-12)
    _, leading_q = model.f0_q(ideal_parameters(rz=rz), 1)
    assert leading_q == pytest.approx(plain_q / (1 + 0.06 * plain_q), rel=0.01)


@pytest.mark.parametrize("phase", [0.0, -0.01, math.pi / 2])
def test_bad_excess_phase_fails(phase):
    with pytest.raises(model.ModelError):
        model.f0_q(ideal_parameters(phase=phase), 1)


def test_unknown_q_setting_fails():
    with pytest.raises(model.ModelError):
        model.f0_q(ideal_parameters(), 2)


def test_gma_noise_has_its_known_integral():
    density = 1e-24
    unit = ideal_parameters().slice
    unit.noise_freq, unit.noise_density = (1.0, 1e9), (density, density)
    parameters = ideal_parameters(slice=unit)
    total, shares = model.bp_noise(parameters, 1)
    f0, q = closed_form(parameters, 1)
    w0 = 2 * math.pi * f0
    gm = 1 / (4 * 67.5e3)
    start, stop = model.NOISE_BAND
    c2 = parameters.c2
    # 9 S (1 + Q^2)/(4 C2^2 Q w0) over all frequencies, less the two ends of the band
    expected = 9 * density * ((1 + q * q) / (4 * c2 * c2 * q * w0) - 1 / (4 * math.pi ** 2 * c2 * c2 * stop)
                              - start / (9 * gm) ** 2)
    assert shares["gmA"] == pytest.approx(expected, rel=5e-3)
    assert shares["R1"] > 0 and shares["vcm"] == 0 and shares["source"] == 0


def test_white_vcm_noise_passes_above_f0():
    density = 1e-16
    parameters = ideal_parameters(vcm_freq=(1.0, 1e9), vcm_density=(density, density))
    parameters.r1 = {q: model.Line(line.resistance, 1e-30) for q, line in parameters.r1.items()}
    _, shares = model.bp_noise(parameters, 1)
    band = model.NOISE_BAND[1] - model.NOISE_BAND[0]
    assert 0.8 * density * band < shares["vcm"] < density * band


def test_lp_offset_is_the_servo_offset():
    assert model.lp_offset(ideal_parameters(servo_offset=1.5e-3)) == pytest.approx(1.5e-3)
    assert model.lp_offset(ideal_parameters(servo_offset=-0.7e-3)) == pytest.approx(-0.7e-3)


def test_law_residue_is_zero_for_the_unit_count_law():
    residue = model.law_residue(lambda code: ideal_parameters())
    assert residue[18] == 0
    assert max(abs(value) for value in residue) < 2e-3


def test_typical_blocks_give_the_extracted_f0():
    # the trim bench read 497.5 kHz and Q 1.001 at typical, code 18, on the extracted slice
    data = bench.read_parameters(TYPICAL)
    f0, q = model.f0_q(bench.parameters(data, 18), 1, 18)
    assert f0 == pytest.approx(497.5e3, rel=0.01)
    assert q == pytest.approx(1.001, rel=0.02)
    total, _ = model.bp_noise(bench.parameters(data, 18), 1, 18)
    assert total == pytest.approx(172.5e-6, rel=0.05)


def test_block_parameters_without_their_header_fail(tmp_path):
    path = tmp_path / "parameters.json"
    with open(TYPICAL) as handle:
        handle.readline()
        path.write_text(handle.read())
    with pytest.raises(bench.BenchError):
        bench.read_parameters(str(path))
    with pytest.raises(bench.BenchError):
        bench.read_parameters(os.path.join(CASES, "model_parameters_garbled.json"))
    with pytest.raises(bench.BenchError):
        bench.read_parameters(str(tmp_path / "missing.json"))


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("1.013n", 1.013e-9), ("100u", 1e-4),
                                         ("10k", 1e4), ("2meg", 2e6), ("15.7", 15.7)])
def test_netlist_values(text, value):
    assert bench.number(text) == pytest.approx(value)


def test_netlist_value_garbled():
    with pytest.raises(bench.BenchError):
        bench.number("ten")


def test_device_line_moves_onto_a_fixture():
    tokens = "xrz0 bp rz0 vss rppd w=0.5e-6 l=23.64e-6 b=0 m=1".split()
    assert bench.instance(tokens, "rz", {"bp": "rz_a"}) == "xrz0_rz rz_a rz_rz0 0 rppd w=0.5e-6 l=23.64e-6 b=0 m=1"
    assert bench.instance("cwn n vss 20f".split(), "t", {"n": "m"}) == "cwn_t m 0 20f"


def test_records_write_a_miss_and_a_failure(monkeypatch):
    data = bench.read_parameters(TYPICAL)

    def load(corner):
        if corner == "fast_hot":
            raise model.ModelError("no block parameters for fast_hot")
        return data
    monkeypatch.setattr(records, "load", load)
    monkeypatch.setattr(records.model, "f0_q", lambda parameters, q, code: (430e3 + 1e3 * code, 1.0))
    lines, misses = records.f0_table(bench, ("typical", "fast_hot"))
    assert any(line.startswith("typical") and "code 31" in line and line.endswith("miss") for line in lines)
    assert any(line.startswith("fast_hot") and "failed" in line for line in lines)
    assert misses == 2


def test_records_pass_inside_the_limit(monkeypatch):
    data = bench.read_parameters(TYPICAL)
    monkeypatch.setattr(records, "load", lambda corner: data)
    monkeypatch.setattr(records.model, "f0_q", lambda parameters, q, code: (480e3 + 1e3 * code, 1.0))
    lines, misses = records.f0_table(bench, ("typical",))
    assert misses == 0 and lines[-1].endswith("pass") and f"code {round(records.trim.TARGET_HZ / 1e3) - 480}" in lines[-1]


def test_residue_text_round_trips(tmp_path):
    residue = [0.001 * (18 - code) / 18 for code in trim.CODES]
    path = tmp_path / "residue.txt"
    path.write_text(records.residue_text(residue))
    assert trim.read_residue(str(path)) == pytest.approx(residue, abs=1e-6)
    residue[18] = 0.01
    with pytest.raises(model.ModelError):
        records.residue_text(residue)


def test_sweep_is_the_benches_sweep():
    freq = model.sweep(1)
    assert freq[0] == pytest.approx(100e3) and freq[-1] == pytest.approx(2.5e6)
    assert len(freq) == 71
    with pytest.raises(measure.MeasureError):
        measure.bandpass_f0_q(freq[:3], freq[:3])
