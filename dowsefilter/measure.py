"""Measurements of the filter's responses: f0, Q, THD, gains and settling."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, columns, complex_values=False):
    """Read an ngspice wrdata file whose vectors are named in order.

    wrdata writes a scale column before every vector, and an ac vector as a
    real and an imaginary column.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    group = 3 if complex_values else 2
    width = group * len(columns)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path} does not have {width} columns on every line")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    scale = data[:, 0]
    table = {"scale": scale}
    for index, name in enumerate(columns):
        block = data[:, index * group:(index + 1) * group]
        if not np.array_equal(block[:, 0], scale):
            raise MeasureError(f"{path}: the scale of {name} differs from the first one")
        table[name] = block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1]
    return table


def _check_sweep(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 5:
        raise MeasureError("a sweep needs matching frequency and response arrays of 5 points or more")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(response)):
        raise MeasureError("the response holds a value that is not finite")
    return freq, response


def bandpass_f0_q(freq, response, minimum_points=5):
    """f0 and Q of a band-pass magnitude, from a biquad fitted to the points of its -3 dB band.

    A band-pass biquad of peak gain A obeys 1/|H|^2 = a + b*f^2 + c/f^2 with
    b = Q^2/(A^2*f0^2), c = Q^2*f0^2/A^2 and a = (1 - 2*Q^2)/A^2, so a linear fit
    over the band gives f0 and Q exactly, whatever the spacing of the points.
    """
    freq, response = _check_sweep(freq, response)
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError("the band-pass peak lies at the end of the sweep")

    # the -3 dB band as sampled, which must lie wholly inside the sweep
    inside = magnitude >= magnitude[peak] / math.sqrt(2)
    first, last = peak, peak
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(freq) - 1 and inside[last + 1]:
        last += 1
    if first == 0 or last == len(freq) - 1:
        raise MeasureError("the sweep does not reach both -3 dB points")
    if last - first + 1 < minimum_points:
        raise MeasureError(f"the sweep is too coarse for this Q: {last - first + 1} points inside "
                           f"the -3 dB band, {minimum_points} needed")

    band = slice(first, last + 1)
    square = freq[band] ** 2
    scale = freq[peak] ** 2
    basis = np.column_stack([np.ones_like(square), square / scale, scale / square])
    target = magnitude[peak] ** 2 / magnitude[band] ** 2
    (a, b, c), *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = np.sqrt(np.mean((basis @ (a, b, c) - target) ** 2)) / np.mean(target)
    if residual > 5e-3 or b <= 0 or c <= 0 or a + 2 * math.sqrt(b * c) <= 0:
        raise MeasureError("the band-pass magnitude does not fit a biquad")
    f0 = freq[peak] * (c / b) ** 0.25
    q = math.sqrt(math.sqrt(b * c) / (a + 2 * math.sqrt(b * c)))
    return f0, q


def ideal(kind, freq, f0, q):
    """The ideal outputs: HP = s^2/D, BP = -w0 s/D (peak gain Q), LP = -w0^2/D."""
    if f0 <= 0 or q <= 0:
        raise MeasureError("f0 and Q must be positive")
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    w0 = 2 * math.pi * f0
    denominator = s * s + s * w0 / q + w0 * w0
    numerators = {"hp": s * s, "bp": -w0 * s, "lp": -w0 * w0 * np.ones_like(s)}
    if kind not in numerators:
        raise MeasureError(f"no ideal output named {kind}")
    return numerators[kind] / denominator


def response_error_db(freq, outputs, f0, q, span=4.0):
    """Largest magnitude error of any output against the ideal, f0/span to span*f0.

    Returns the error in dB, the output and the frequency where it was found.
    """
    worst = (-1.0, None, None)
    for kind in sorted(outputs):
        f, response = _check_sweep(freq, outputs[kind])
        band = (f >= f0 / span) & (f <= f0 * span)
        if np.count_nonzero(band) < 5:
            raise MeasureError("fewer than 5 points lie within the judged band")
        error = np.abs(20 * np.log10(np.abs(response[band]) / np.abs(ideal(kind, f[band], f0, q))))
        index = int(np.argmax(error))
        if error[index] > worst[0]:
            worst = (float(error[index]), kind, float(f[band][index]))
    return worst


def _uniform(time, value, start):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise MeasureError("a waveform needs matching time and value arrays")
    if not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(value)):
        raise MeasureError("a waveform needs rising time and finite values")
    if start < time[0] or start >= time[-1]:
        raise MeasureError("the window starts outside the waveform")
    return time, value


def tone(time, value, freq, cycles, harmonics=1):
    """Amplitudes of freq and its harmonics over the last whole cycles of a waveform."""
    period = 1.0 / freq
    stop = float(np.asarray(time)[-1])
    start = stop - cycles * period
    time, value = _uniform(time, value, start)
    points = 64 * cycles * max(harmonics, 1) * 2
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * freq * (grid - start)
    amplitudes = []
    for order in range(1, harmonics + 1):
        component = np.mean(samples * np.exp(-1j * order * phase)) * 2
        amplitudes.append(abs(component))
    return amplitudes


def phasor(time, value, freq, start, stop):
    """Complex amplitude of freq between start and stop, which must hold whole cycles."""
    time, value = _uniform(time, value, start)
    if stop > time[-1] or stop <= start:
        raise MeasureError("the window ends outside the waveform")
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasureError("the window does not hold whole cycles")
    points = max(256, int(round(cycles)) * 128)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    samples = np.interp(grid, time, value)
    return complex(np.mean(samples * np.exp(-2j * math.pi * freq * (grid - start))) * 2)


def two_tone_bandpass(time, source, output, tones, start, stop):
    """f0, Q and peak gain of the band-pass biquad that passes two tones as measured.

    For H = -K (s w0/Q) / (s^2 + s w0/Q + w0^2), 1/H has the real part -1/K at
    every frequency and the imaginary part Q (w0^2 - w^2) / (K w w0), so two
    tones fix w0, Q and K.
    """
    low, high = sorted(tones)
    if low <= 0 or low == high:
        raise MeasureError("two different positive tones are needed")
    inverse = []
    for freq in (low, high):
        drive = phasor(time, source, freq, start, stop)
        response = phasor(time, output, freq, start, stop)
        if abs(drive) == 0 or abs(response) == 0:
            raise MeasureError(f"no signal at {freq:g} Hz")
        inverse.append(drive / response)
    w1, w2 = 2 * math.pi * low, 2 * math.pi * high
    y1, y2 = inverse[0].imag * w1, inverse[1].imag * w2
    slope = (y1 - y2) / (w2 * w2 - w1 * w1)
    if slope <= 0:
        raise MeasureError("the tones do not straddle a band-pass peak")
    w0_squared = y1 / slope + w1 * w1
    if w0_squared <= 0:
        raise MeasureError("the tones give no real f0")
    w0 = math.sqrt(w0_squared)
    gain = -1 / np.mean([value.real for value in inverse])
    return w0 / (2 * math.pi), abs(slope * gain * w0), abs(gain)


def thd_db(time, value, freq, cycles=5, harmonics=9):
    """Total harmonic distortion, harmonics 2 to N against the fundamental, in dB."""
    amplitudes = tone(time, value, freq, cycles, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("the waveform has no fundamental")
    rest = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if rest == 0:
        return -300.0
    return 20 * math.log10(rest / amplitudes[0])


def ringdown_q(time, value, start, minimum_peaks=4):
    """Q and ring frequency of a decaying ring, from its peaks after start.

    The envelope's decay rate sigma and the ring frequency wd give
    Q = sqrt(wd^2 + sigma^2) / (2 sigma). A growing ring gives a negative Q.
    """
    time, value = _uniform(time, value, start)
    keep = time >= start
    time, value = time[keep], value[keep] - np.median(value[keep])
    swing = np.abs(value)
    peaks = [i for i in range(1, len(swing) - 1)
             if swing[i] >= swing[i - 1] and swing[i] > swing[i + 1] and swing[i] > 0]
    # keep one extreme per half cycle: each sign change ends a half cycle
    extremes = []
    for i in peaks:
        if extremes and np.sign(value[i]) == np.sign(value[extremes[-1]]):
            if swing[i] > swing[extremes[-1]]:
                extremes[-1] = i
        else:
            extremes.append(i)
    floor = 0.01 * max(swing[extremes]) if extremes else 0
    extremes = [i for i in extremes if swing[i] > floor]
    if len(extremes) < minimum_peaks:
        raise MeasureError("too few ring peaks to judge a decay")
    times = time[extremes]
    slope, _ = np.polyfit(times, np.log(swing[extremes]), 1)
    half_period = float(np.mean(np.diff(times)))
    ring = math.pi / half_period
    sigma = -slope
    frequency = ring / (2 * math.pi)
    if sigma == 0:
        return math.inf, frequency
    q = math.sqrt(ring * ring + sigma * sigma) / (2 * abs(sigma))
    return math.copysign(q, sigma), frequency


def settle_time(time, value, final, tolerance, start):
    """Time after start from which value stays within tolerance (a share) of final."""
    time, value = _uniform(time, value, start)
    if final == 0:
        raise MeasureError("a settling target of zero has no relative band")
    outside = np.abs(value - final) > abs(final) * tolerance
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last == len(time) - 1:
        return math.inf
    return float(time[last + 1] - start)
