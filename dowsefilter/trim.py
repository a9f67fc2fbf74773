"""The f0 trim law and the code calculator."""

import math
import os

CODES = range(32)
NOMINAL_CODE = 18
LADDER_ENDS = (1.41, 0.717)   # r at codes 0 and 31
RPPD_SHARE = 0.3
# the fast corners land 0.5 to 0.8% above their prediction at 27 C and f0 at Q=0.5 sits about
# 4.4% above f0 at Q=1, so the target sits 2 kHz under 500 kHz
TARGET_HZ = 498e3
LAWS = ("model", "units")
RESIDUE_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "f0_residue.txt")


def ladder_ratio(code):
    """R_ref at a code relative to R_ref at the nominal code.

    The tap string is geometric on each side of the nominal code, with a
    finer step below it than above, so that both ends keep three sigma of
    the replicas' static error beyond the corners' own codes.
    """
    if code not in CODES:
        raise ValueError(f"trim code {code!r} is not 0 to 31")
    top, bottom = LADDER_ENDS
    if code <= NOMINAL_CODE:
        return top ** ((NOMINAL_CODE - code) / NOMINAL_CODE)
    return bottom ** ((code - NOMINAL_CODE) / (CODES[-1] - NOMINAL_CODE))


def read_residue(path=RESIDUE_FILE):
    """The model's f0 residue against the unit-count law, one value per code."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"no residue table: {error}") from None
    if not lines or not lines[0].startswith("# generated"):
        raise ValueError(f"{path} does not begin with its generator line")
    residue = {}
    for line in lines[1:]:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            code, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: cannot read the line {line!r}") from None
        if len(fields) != 2 or code not in CODES or code in residue or not math.isfinite(value) or abs(value) > 0.1:
            raise ValueError(f"{path}: the line {line!r} is not a new code with a residue below 10%")
        residue[code] = value
    if len(residue) != len(CODES):
        raise ValueError(f"{path} holds {len(residue)} codes, not {len(CODES)}")
    if residue[NOMINAL_CODE] != 0:
        raise ValueError(f"{path}: the nominal code's residue must be 0")
    return [residue[code] for code in CODES]


def f0_ratio(code, share=RPPD_SHARE, law="model", residue_file=RESIDUE_FILE):
    """f0 at a code relative to f0 at the nominal code.

    Every gm goes as 1/r, and R1eff = R1 + 1/gmC holds the rppd share s,
    so by unit counts f0 goes as 1/sqrt(r (s + (1 - s) r)). The model's law
    multiplies that by one plus the residue that the model finds.
    """
    if law not in LAWS:
        raise ValueError(f"no trim law named {law!r}")

    def units(r):
        return 1 / math.sqrt(r * (share + (1 - share) * r))
    ratio = units(ladder_ratio(code)) / units(ladder_ratio(NOMINAL_CODE))
    if law == "model":
        ratio *= 1 + read_residue(residue_file)[code]
    return ratio


def pick_code(f0_nominal_hz, target_hz=TARGET_HZ, share=RPPD_SHARE, law="model", residue_file=RESIDUE_FILE):
    """The code whose predicted f0 lies nearest the target.

    f0_nominal_hz is one untrimmed measurement at the nominal code, 3.3 V and
    27 C. Ties go to the lower code.
    """
    for name, value in (("f0", f0_nominal_hz), ("target", target_hz), ("share", share)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if share >= 1:
        raise ValueError("the rppd share must be below 1")
    ratios = [f0_ratio(code, share, law, residue_file) for code in CODES]
    error = [abs(f0_nominal_hz * ratios[code] - target_hz) for code in CODES]
    return min(CODES, key=lambda code: (error[code], code))


def bits(code):
    """The trim pins, bit 0 first."""
    ladder_ratio(code)
    return [(code >> index) & 1 for index in range(5)]
