from sheet import Sheet

RATIO = 6            # comparison current over string current
# the current copies give 0.3% less than six to one, so the taps sit that much
# low and the loop still holds gm at 1/(4 x 67.6 kohm) at code 18
R_REF18 = 67.4e3
R_TOP, R_BOTTOM = 1.41, 0.717   # r at codes 0 and 31
NOMINAL = 18

PPD_HEAD, PPD_PER_UM = 140.0, 507.8     # rppd at 0.5 um width, typical
HIGH_RSH, HIGH_DW, HIGH_RZ = 1360.0, 0.08e-6, 80e-6
HIGH_L = 0.96e-6                        # the kit's shortest rhigh

# slope of each material from -40 to 105 c (tc1 + 11 tc2), and that of r_ref(18)
# in the switched ladder that this string replaces; every piece gets that slope
PPD_BODY_TC, PPD_HEAD_TC, HIGH_TC = 174.4e-6, -950e-6, -2276.9e-6
TARGET_TC = -11.0e-6


def ratio(code):
    if code <= NOMINAL:
        return R_TOP ** ((NOMINAL - code) / NOMINAL)
    return R_BOTTOM ** ((code - NOMINAL) / (31 - NOMINAL))


def grid(value):
    return round(value / 5e-9) * 5e-9


def high_value(w, l):
    return HIGH_RSH * l / (w - HIGH_DW) + 2 * HIGH_RZ / w


def high_width(r):
    # r = rsh l/(w - dw) + 2 rz/w at the shortest length, solved for w
    a, b, c = r, -(r * HIGH_DW + HIGH_RSH * HIGH_L + 2 * HIGH_RZ), 2 * HIGH_RZ * HIGH_DW
    return grid((-b + (b * b - 4 * a * c) ** 0.5) / (2 * a))


def piece(r, long_high):
    """rhigh (w, l) and rppd length of a piece of value r with the target slope."""
    high = (PPD_BODY_TC * (r - PPD_HEAD) + PPD_HEAD_TC * PPD_HEAD - TARGET_TC * r) / (PPD_BODY_TC - HIGH_TC)
    if long_high:
        w = 1e-6
        l = grid((high - 2 * HIGH_RZ / w) * (w - HIGH_DW) / HIGH_RSH)
    else:
        w, l = high_width(high), HIGH_L
    return w, l, grid((r - PPD_HEAD - high_value(w, l)) / PPD_PER_UM * 1e-6)


def um(value):
    return f"{value * 1e6:.3f}e-6"


# half the tap resistance on each side of the midpoint; code 31 is innermost
half = [RATIO * R_REF18 * ratio(code) / 2 for code in range(32)]
pieces = [half[31]] + [half[code] - half[code + 1] for code in range(30, -1, -1)]

s = Sheet("ref_taps")
ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vcm"), ("iopin", "top"), ("iopin", "bottom")]
for i in range(5):
    ports += [("ipin", f"t{i}"), ("ipin", f"t{i}_b")]
ports += [("opin", "ra"), ("opin", "rb")]
s.ports(ports, x=-400, y=-1900)

s.text("tap string", 0, -1900, 0.3)
s.text("a sixth of the comparison current flows from top to bottom, with the midpoint on vcm", 0, -1870)
s.text("tap pair c sits at 3 r_ref18 r(c) either side of vcm, r = 1.41^((18 - c)/18) up to code 18 "
       "and 0.717^((c - 18)/13) above", 0, -1850)
s.text("each piece is rppd with a short wide rhigh that gives it r_ref's slope over temperature", 0, -1830)
rows = {"u": (-1700, "top"), "d": (-1400, "bottom")}
for side, (y, end) in rows.items():
    s.text("upper half, vcm to top" if side == "u" else "lower half, vcm to bottom", 0, y - 80, 0.25)
    inner = "vcm"
    for k, r in enumerate(pieces):
        code = 31 - k
        outer = end if code == 0 else f"{side}{code}"
        w, l, length = piece(r, long_high=(k == 0))
        middle = f"{side}h{code}"
        note = None
        if k == 0:
            note = "inner piece, r(31) half"
        elif k == 1:
            note = "rhigh at its shortest length"
        s.rhigh(f"RH{side.upper()}{code}", 120 * k, y + 140, um(w), um(l), p=middle, m=inner, note=note)
        s.rppd(f"RP{side.upper()}{code}", 120 * k, y, "0.5e-6", um(length), p=outer, m=middle)
        inner = outer

# binary tree of transmission gates: level i picks by bit i between node pairs
s.text("tap select", 0, -1100, 0.3)
s.text("the replicas' inputs draw no current, so the gates only pass the tap voltage; minimum size", 0, -1070)
y = -950
for side, out in (("u", "ra"), ("d", "rb")):
    nodes = [("top" if side == "u" else "bottom") if c == 0 else f"{side}{c}" for c in range(32)]
    for level in range(5):
        parents = [out] if level == 4 else [f"{side}s{level + 1}_{j}" for j in range(len(nodes) // 2)]
        for j, child in enumerate(nodes):
            parent = parents[j // 2]
            bit = j % 2
            on, off = (f"t{level}", f"t{level}_b") if bit else (f"t{level}_b", f"t{level}")
            x = 120 * j + 60 * (2 ** level - 1)
            name = f"{side.upper()}{level}_{j}"
            s.nmos(f"MN{name}", x, y, "0.5u", "0.45u", 1, d=child, g=on, s=parent,
                   note="leakage only, 0.5 um" if level == 0 and j == 0 and side == "u" else None)
            s.pmos(f"MP{name}", x, y + 140, "0.5u", "0.45u", 1, d=child, g=off, s=parent)
        nodes = parents
        y += 340

s.wire_load("CW1", 4200, -950, "ra", "10f")
s.wire_load("CW2", 4200, -750, "rb", "10f")
s.write()
