"""Figures from the waveforms that a bench deck wrote into its run folder."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dowsefilter import measure  # noqa: E402


def path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def figure(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def ac():
    table = measure.read_table(path("ac.txt"), ["hp", "bp", "lp"], complex_values=True)
    freq = table["scale"].real
    f0, q = measure.bandpass_f0_q(freq, table["bp"])
    error, output, where = measure.response_error_db(
        freq, {kind: table[kind] for kind in ("hp", "bp", "lp")}, f0, q)
    print(f"worst output {output} at {where / 1e3:.1f} kHz")
    figure("f0_khz", f0 / 1e3)
    figure("q", q)
    for kind, at in (("hp", 10 * f0), ("bp", f0), ("lp", f0 / 10)):
        gain = abs(np.interp(np.log(at), np.log(freq), np.abs(table[kind])))
        figure(f"{kind}_gain_db", 20 * math.log10(gain))
    figure("response_error_db", error)


def tran():
    # the ideal is the specification's own biquad, 500 kHz and Q=1
    f0, q = 500e3, 1.0
    wave = measure.read_table(path("tran.txt"), ["in", "bp"])
    carrier = 500e3
    source = measure.tone(wave["scale"], wave["in"], carrier, cycles=10)[0]
    output = measure.tone(wave["scale"], wave["bp"], carrier, cycles=10)[0]
    expected = abs(measure.ideal("bp", [carrier], f0, q)[0])
    print(f"input {source * 1e3:.2f} mV, bp {output * 1e3:.2f} mV at 500 kHz")
    figure("bp_gain_error_db", abs(20 * math.log10(output / (source * expected))))


def q5ring():
    wave = measure.read_table(path("ring.txt"), ["bp"])
    start = 2.1e-6
    q, ring = measure.ringdown_q(wave["scale"], wave["bp"], start)
    print(f"ring at {ring / 1e3:.1f} kHz")
    figure("q", q)


def q5mc():
    table = measure.read_table(path("q5.txt"), ["bp"], complex_values=True)
    f0, q = measure.bandpass_f0_q(table["scale"].real, table["bp"])
    print(f"measured f0 {f0 / 1e3:.2f} kHz")
    figure("q", q)


BENCHES = {"ac": ac, "tran": tran, "q5ring": q5ring, "q5mc": q5mc}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except measure.MeasureError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")
