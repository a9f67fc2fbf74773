"""The f0 trim law and the code calculator."""

import math

CODES = range(32)
NOMINAL_CODE = 18
RPPD_SHARE = 0.3
TARGET_HZ = 500e3


def ladder_ratio(code):
    """R_ref at a code relative to R_ref at the nominal code."""
    if code not in CODES:
        raise ValueError(f"trim code {code!r} is not 0 to 31")
    return 1.325 - 0.0181 * code


def f0_ratio(code, share=RPPD_SHARE):
    """f0 at a code relative to f0 at the nominal code.

    Every gm goes as 1/r, and R1eff = R1 + 1/gmC holds the rppd share s,
    so f0 goes as 1/sqrt(r (s + (1 - s) r)).
    """
    def law(r):
        return 1 / math.sqrt(r * (share + (1 - share) * r))
    return law(ladder_ratio(code)) / law(ladder_ratio(NOMINAL_CODE))


def pick_code(f0_nominal_hz, target_hz=TARGET_HZ, share=RPPD_SHARE):
    """The code whose predicted f0 lies nearest the target.

    f0_nominal_hz is one untrimmed measurement at the nominal code, 3.3 V and
    27 C. Ties go to the lower code.
    """
    for name, value in (("f0", f0_nominal_hz), ("target", target_hz), ("share", share)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if share >= 1:
        raise ValueError("the rppd share must be below 1")
    error = [abs(f0_nominal_hz * f0_ratio(code, share) - target_hz) for code in CODES]
    return min(CODES, key=lambda code: (error[code], code))


def bits(code):
    """The trim pins, bit 0 first."""
    ladder_ratio(code)
    return [(code >> index) & 1 for index in range(5)]
