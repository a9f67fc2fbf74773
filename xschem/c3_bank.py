from sheet import Sheet

# lp's gain goes as (1 + gmC R1) C1/C3, and gmC follows the code while R1 does
# not, so c3 follows (1 + A g), with g the slices' gm against code 18's
A = 0.442                      # gmC R1 at code 18, the same at every q
LADDER_ENDS = (1.41, 0.717)    # r_ref against code 18's at codes 0 and 31
NOMINAL = 18
TOTAL18 = 5.80e-12             # c3 at code 18 with the loads and wiring on lp
OTHER = 0.10e-12               # those loads and wiring
OFF = 3e-15                    # an off bit's plate and drain capacitance, in series
AREA, PERIMETER = 1.5e-3, 40e-12   # cap_cmim, f/m2 and f/m


def gm(code):
    top, bottom = LADDER_ENDS
    if code <= NOMINAL:
        return top ** ((code - NOMINAL) / NOMINAL)
    return bottom ** ((NOMINAL - code) / (31 - NOMINAL))


def law(code):
    return (1 + A * gm(code)) / (1 + A)


# a straight line in the code through both ends, shifted to halve the largest error
slope = (law(31) - law(0)) / 31
errors = [law(code) - (law(0) + slope * code) for code in range(32)]
offset = law(0) + (max(errors) + min(errors)) / 2

lsb = slope * TOTAL18
fixed = offset * TOTAL18 - OTHER - 5 * OFF


def side(value):
    # square plate: AREA w^2 + 4 PERIMETER w = value
    b = 4 * PERIMETER
    return (-b + (b * b + 4 * AREA * value) ** 0.5) / (2 * AREA)


def um(value):
    return f"{round(value * 1e8) / 100:.2f}u"


s = Sheet("c3_bank")
ports = [("iopin", "vss"), ("iopin", "lp")] + [("ipin", f"t{i}") for i in range(5)]
s.ports(ports, x=-400, y=-300)

s.text("c3 that follows the code", 0, -380, 0.3)
s.text(f"lsb {lsb * 1e15:.1f} ff, {slope * 100:.3f}% of c3 a code, straight within "
       f"{(max(errors) - min(errors)) * 50:.1f}% of (1 + {A} g)/(1 + {A})", 0, -350)
s.mim("CF", 0, -260, um(side(fixed)), um(side(fixed)), p="lp", m="vss",
      note=f"{fixed * 1e12:.2f} pf held at every code")

for bit in range(5):
    x = 200 + 200 * bit
    plate = f"b{bit}"
    value = lsb * 2 ** bit
    s.mim(f"C{bit}", x, -260, um(side(value)), um(side(value)), p="lp", m=plate,
          note=f"{value * 1e15:.0f} ff")
    # bottom plate on the switch, so that its substrate capacitance is shorted while on
    width = ("0.5u", "0.5u", "1u", "2u", "4u")[bit]
    # width doubles with the bit from bit 1, so ron c stays near 0.33 ns (ss, 105 c)
    s.nmos(f"MS{bit}", x, -120, width, "0.45u", 1, d=plate, g=f"t{bit}", s="vss",
           note="ron c near 0.33 ns, the lsb at the least width" if bit in (0, 4) else None)
    s.wire_load(f"CW{bit}", x, 20, plate, "2f")
s.write()
