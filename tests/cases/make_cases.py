"""Writes biquad_q5.txt, a wrdata-format ac sweep of the ideal band-pass at
480 kHz and Q = 5, so that the file reader and the f0 and Q measurement can
be tested on the same format ngspice writes."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    f0, q = 480e3, 5.0
    w0 = 2 * math.pi * f0
    lines = []
    for index in range(241):
        freq = 10 ** (5 + index / 80)
        s = 2j * math.pi * freq
        value = -w0 * s / (s * s + s * w0 / q + w0 * w0)
        lines.append(f" {freq:.8e}  {value.real:.8e}  {value.imag:.8e} ")
    with open(os.path.join(HERE, "biquad_q5.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
