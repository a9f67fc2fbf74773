from sheet import Sheet

RB18 = 82.4e3     # rb at code 18
RON = 70.0        # simulated on-resistance of one shorting switch
HEAD = 140.0      # both contact heads of a 0.5 um rppd
PER_UM = 507.8    # body ohms per um at 0.5 um width, typical


def length(r):
    return f"{(r - HEAD) / PER_UM:.2f}e-6"


step = 0.0181 * RB18
segments = [step * 2 ** i + RON for i in range(5)]
fixed = 1.325 * RB18 - sum(segments)

s = Sheet("bias_core")
ports = [("iopin", "vdd"), ("iopin", "vss")]
for i in range(5):
    ports += [("ipin", f"t{i}"), ("ipin", f"t{i}_b")]
ports += [("opin", "ib_buf"), ("opin", "ib_servo")] + [("opin", f"ib{k}") for k in range(24)]
for k, (kind, net) in enumerate(ports):
    s.port(kind, net, -600, -900 + 20 * k)

s.text("constant-gm core", 0, -980, 0.3)
s.pmos("MP1", 0, -860, "4u", "10u", 2, d="vn", g="vp", s="vdd")
s.pmos("MP2", 200, -860, "4u", "10u", 2, d="vp", g="vp", s="vdd")
s.text("long channel for supply rejection", 60, -920)
s.nmos("MN1", 0, -700, "6u", "20u", 4, d="vn", g="vn", s="vss")
s.text("four output units, 2 ua sets the start-up tail", 60, -760)
s.nmos("MN2", 200, -700, "24u", "20u", 16, d="vp", g="vn", s="rtop")
s.text("k = 4 sets gm times rb near 0.8", 260, -760)
s.wire_load("CW1", 400, -860, "vp")
s.wire_load("CW2", 400, -700, "vn")

s.text("trimmed rb ladder", 0, -580, 0.3)
nodes = ["r5", "r4", "r3", "r2", "r1", "vss"]
s.rppd("RFIX", 0, -480, "0.5e-6", length(fixed), p="rtop", m="r5")
s.text("fixed part shortened by the five switch resistances", 30, -520)
for i in range(5):
    top, bottom = nodes[4 - i], nodes[5 - i]
    x = 150 + 200 * i
    s.rppd(f"RS{i}", x, -480, "0.5e-6", length(segments[i]), p=top, m=bottom)
    s.nmos(f"MS{i}", x + 60, -340, "20u", "0.45u", 4, d=top, g=f"t{i}", s=bottom)
s.text("segment i is 2^i trim steps plus the switch resistance", 150, -560)
s.text("switches near 70 ohm, under 0.1% of rb", 210, -400)
s.text("the ladder stays within 0.25 v of vss, so the switches are nmos only and t0_b to t4_b are left open", 150, -280)

s.text("start-up", 0, -220, 0.3)
s.pmos("MU1", 0, -120, "0.5u", "50u", 1, d="su", g="vn", s="vdd")
s.pmos("MU2", 0, 20, "0.5u", "50u", 1, d="sense", g="vn", s="su")
s.text("weak pull-up, about 0.2 ua while running", 60, -180)
s.nmos("MU3", 200, 20, "1u", "2u", 1, d="sense", g="vn", s="vss")
s.text("trips near vn = 0.7 v", 260, 60)
s.nmos("MU4", 400, -120, "1u", "1u", 1, d="vp", g="sense", s="vn")
s.text("kick from vp into vn until vn rises", 460, -180)
s.wire_load("CW3", 600, 20, "sense")
s.wire_load("CW4", 600, -120, "su", "1f")

s.text("output mirrors", 0, 140, 0.3)
s.text("30 um2 strong inversion for 1% matching, long for output resistance", 0, 170)
outs = [f"ib{k}" for k in range(24)] + ["ib_servo"]
for k, net in enumerate(outs):
    x = 0 + 160 * (k % 9)
    y = 260 + 120 * (k // 9)
    s.nmos(f"MO{k}" if k < 24 else "MOS", x, y, "1.5u", "20u", 1, d=net, g="vn", s="vss")
s.nmos("MOB", 160 * 7, 500, "3u", "20u", 2, d="ib_buf", g="vn", s="vss")
s.text("two units for 1 ua", 160 * 7 + 60, 440)
s.write()
