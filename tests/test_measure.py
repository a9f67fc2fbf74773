import math
import os

import numpy as np
import pytest

from dowsefilter import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def sweep(f0, q, kind="bp", points=400):
    freq = np.logspace(4, 7.5, points)
    return freq, measure.ideal(kind, freq, f0, q)


@pytest.mark.parametrize("f0, q", [(500e3, 1.0), (430e3, 0.5), (560e3, 5.0)])
def test_bandpass_recovers_f0_and_q(f0, q):
    freq, response = sweep(f0, q)
    found_f0, found_q = measure.bandpass_f0_q(freq, response)
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)


def test_bandpass_catches_factor_of_two():
    freq, response = sweep(500e3, 2.5)
    found_f0, found_q = measure.bandpass_f0_q(freq, response)
    assert abs(found_q - 2.5) < 0.05 and abs(found_q - 5.0) > 1
    assert abs(found_f0 - 500e3) < 1e3 and abs(found_f0 - 250e3) > 1e5


def test_bandpass_ignores_sign():
    freq, response = sweep(500e3, 5.0)
    assert measure.bandpass_f0_q(freq, -response) == pytest.approx(measure.bandpass_f0_q(freq, response))


def test_bandpass_needs_both_edges():
    freq, response = sweep(500e3, 0.5)
    band = freq < 600e3
    with pytest.raises(measure.MeasureError):
        measure.bandpass_f0_q(freq[band], response[band])


@pytest.mark.parametrize("q, per_decade", [(5.0, 80), (5.0, 60), (20.0, 300), (1.0, 20), (0.5, 12)])
def test_bandpass_is_exact_on_any_grid_with_five_points_in_band(q, per_decade):
    # start off the grid so that no sample sits on the peak
    freq = np.logspace(4.013, 7.013, int(3 * per_decade) + 1)
    response = measure.ideal("bp", freq, 517e3, q)
    found_f0, found_q = measure.bandpass_f0_q(freq, response)
    assert found_f0 == pytest.approx(517e3, rel=1e-6)
    assert found_q == pytest.approx(q, rel=1e-6)


@pytest.mark.parametrize("q, per_decade", [(5.0, 20), (20.0, 50)])
def test_bandpass_refuses_a_sweep_too_coarse_for_its_q(q, per_decade):
    freq = np.logspace(4.013, 7.013, int(3 * per_decade) + 1)
    with pytest.raises(measure.MeasureError, match="too coarse"):
        measure.bandpass_f0_q(freq, measure.ideal("bp", freq, 517e3, q))


def test_bandpass_scales_with_gain_and_refuses_a_low_pass():
    freq, response = sweep(500e3, 5.0)
    assert measure.bandpass_f0_q(freq, 7.3 * response) == pytest.approx(measure.bandpass_f0_q(freq, response))
    with pytest.raises(measure.MeasureError):
        measure.bandpass_f0_q(freq, measure.ideal("lp", freq, 500e3, 5.0))


def test_wrdata_file_of_known_biquad():
    table = measure.read_table(os.path.join(CASES, "biquad_q5.txt"), ["bp"], complex_values=True)
    f0, q = measure.bandpass_f0_q(table["scale"].real, table["bp"])
    assert f0 == pytest.approx(480e3, rel=2e-3)
    assert q == pytest.approx(5.0, rel=5e-3)


@pytest.mark.parametrize("name", ["garbled_ac.txt", "ragged_ac.txt", "empty.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name), ["bp"], complex_values=True)


def test_wrong_vector_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "biquad_q5.txt"), ["hp", "bp"], complex_values=True)


def test_ideal_outputs_have_their_gains():
    for kind, low, high in (("hp", 0, 1), ("lp", 1, 0)):
        freq = np.array([1e3, 500e6])
        magnitude = np.abs(measure.ideal(kind, freq, 500e3, 1.0))
        assert magnitude == pytest.approx([low, high], abs=1e-4)
    peak = measure.ideal("bp", [500e3], 500e3, 5.0)[0]
    assert peak == pytest.approx(-5.0)
    assert measure.ideal("lp", [1.0], 500e3, 1.0)[0].real == pytest.approx(-1.0, rel=1e-6)


def test_response_error_of_ideal_is_zero():
    freq = np.logspace(5, 6.5, 200)
    outputs = {kind: measure.ideal(kind, freq, 500e3, 1.0) for kind in ("hp", "bp", "lp")}
    error, _, _ = measure.response_error_db(freq, outputs, 500e3, 1.0)
    assert error < 1e-9


@pytest.mark.parametrize("scales", [(1.06, 1.12), (1.12, 1.06)])
def test_response_error_picks_the_worst_output(scales):
    freq = np.logspace(5, 6.5, 200)
    outputs = {kind: measure.ideal(kind, freq, 500e3, 1.0) for kind in ("hp", "bp", "lp")}
    outputs["hp"] = outputs["hp"] * scales[0]
    outputs["lp"] = outputs["lp"] * scales[1]
    error, kind, _ = measure.response_error_db(freq, outputs, 500e3, 1.0)
    assert error == pytest.approx(20 * math.log10(max(scales)), rel=1e-9)
    assert kind == ("lp" if scales[1] > scales[0] else "hp")


def test_response_error_sees_a_wrong_q():
    freq = np.logspace(5, 6.5, 200)
    outputs = {"bp": measure.ideal("bp", freq, 500e3, 2.0)}
    error, _, where = measure.response_error_db(freq, outputs, 500e3, 1.0)
    assert error == pytest.approx(20 * math.log10(2), rel=1e-3)
    assert where == pytest.approx(500e3, rel=0.02)


def wave(f0, harmonics, cycles=40, points_per_cycle=200):
    time = np.arange(cycles * points_per_cycle) / (points_per_cycle * f0)
    value = sum(a * np.sin(2 * math.pi * (k + 1) * f0 * time) for k, a in enumerate(harmonics))
    return time, value + 1.65


def test_thd_of_known_harmonics():
    time, value = wave(500e3, [0.1, 0.001, 0.0005])
    expected = 20 * math.log10(math.hypot(0.001, 0.0005) / 0.1)
    assert measure.thd_db(time, value, 500e3) == pytest.approx(expected, abs=0.05)


def test_thd_catches_factor_of_two():
    time, value = wave(500e3, [0.1, 0.002])
    assert measure.thd_db(time, value, 500e3) == pytest.approx(-33.98, abs=0.05)


def test_tone_amplitude_and_window():
    time, value = wave(500e3, [0.1])
    assert measure.tone(time, value, 500e3, cycles=5)[0] == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 500e3, cycles=100)


def ring(q, f0=500e3, span=40e-6, step=5e-9):
    time = np.arange(0, span, step)
    w0 = 2 * math.pi * f0
    sigma = w0 / (2 * q)
    wd = math.sqrt(w0 * w0 - sigma * sigma)
    return time, 0.02 * np.exp(-sigma * time) * np.sin(wd * time)


@pytest.mark.parametrize("q", [4.0, 5.0, 8.0])
def test_ringdown_recovers_q(q):
    time, value = ring(q)
    found, frequency = measure.ringdown_q(time, value, 0.0)
    assert found == pytest.approx(q, rel=0.02)
    assert frequency == pytest.approx(500e3 * math.sqrt(1 - 1 / (4 * q * q)), rel=0.01)


def test_growing_ring_reads_negative():
    time, value = ring(5.0, span=10e-6)
    found, _ = measure.ringdown_q(time, value[::-1], 0.0)
    assert found < 0


def test_ringdown_needs_a_ring():
    time = np.linspace(0, 1e-5, 1000)
    with pytest.raises(measure.MeasureError):
        measure.ringdown_q(time, np.exp(-time / 1e-6), 0.0)


@pytest.mark.parametrize("late", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_settle_time_takes_the_last_exit(late):
    time = np.linspace(0, 10e-6, 10001)
    value = np.ones_like(time)
    for moment in late:
        value[np.argmin(abs(time - moment))] = 1.5
    assert measure.settle_time(time, value, 1.0, 0.01, 1e-6) == pytest.approx(max(late) - 1e-6, abs=2e-9)


def test_settle_time_never_settled():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.settle_time(time, 0.5 * np.ones_like(time), 1.0, 0.01, 0.0) == math.inf


def biquad_wave(f0, q, tones, amplitude=0.05, span=20.01e-6, step=2e-9):
    time = np.arange(0, span, step)
    source = sum(amplitude * np.cos(2 * math.pi * f * time) for f in tones)
    output = sum(amplitude * abs(h) * np.cos(2 * math.pi * f * time + np.angle(h))
                 for f, h in zip(tones, measure.ideal("bp", tones, f0, q)))
    return time, source + 1.0, output + 1.65


@pytest.mark.parametrize("f0, q", [(480e3, 1.0), (520e3, 0.5), (505e3, 5.0)])
def test_two_tones_recover_the_biquad(f0, q):
    time, source, output = biquad_wave(f0, q, [400e3, 600e3])
    found_f0, found_q, gain = measure.two_tone_bandpass(time, source, output, [400e3, 600e3], 10e-6, 20e-6)
    assert found_f0 == pytest.approx(f0, rel=1e-3)
    assert found_q == pytest.approx(q, rel=2e-3)
    assert gain == pytest.approx(q, rel=2e-3)


@pytest.mark.parametrize("tones", [[400e3, 600e3], [600e3, 400e3]])
def test_two_tones_in_either_order(tones):
    time, source, output = biquad_wave(500e3, 2.0, [400e3, 600e3])
    found_f0, found_q, _ = measure.two_tone_bandpass(time, source, output, tones, 10e-6, 20e-6)
    assert found_f0 == pytest.approx(500e3, rel=1e-3) and found_q == pytest.approx(2.0, rel=2e-3)


def test_two_tones_catch_a_swapped_sign_and_factor_of_two():
    time, source, output = biquad_wave(500e3, 1.0, [400e3, 600e3])
    with pytest.raises(measure.MeasureError):
        measure.two_tone_bandpass(time, source, 2 * 1.65 - output, [400e3, 600e3], 10e-6, 20e-6)
    _, doubled_q, doubled_gain = measure.two_tone_bandpass(time, source, 2 * (output - 1.65), [400e3, 600e3],
                                                           10e-6, 20e-6)
    assert doubled_gain == pytest.approx(2.0, rel=2e-3) and doubled_q == pytest.approx(1.0, rel=2e-3)


def test_window_must_hold_whole_cycles():
    time, source, output = biquad_wave(500e3, 1.0, [400e3, 600e3])
    with pytest.raises(measure.MeasureError):
        measure.two_tone_bandpass(time, source, output, [400e3, 600e3], 10e-6, 19.3e-6)
