from sheet import Sheet

RON_A = 192.0     # simulated on-resistance of the q=0.5 bypass
RON_B = 464.0     # simulated on-resistance of the q=1 bypass
HEAD = 140.0
PER_UM = 507.8
R05, R1, R5 = 11.9e3, 23.9e3, 119e3


def length(r):
    return f"{(r - HEAD) / PER_UM:.2f}e-6"


ra = R05 - RON_A
rb = R1 - RON_B - ra
rc = R5 - ra - rb

s = Sheet("r1_string")
for k, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "n"), ("iopin", "w"),
                                 ("ipin", "q05"), ("ipin", "q05_b"), ("ipin", "q1"), ("ipin", "q1_b")]):
    s.port(kind, net, -400, -300 + 20 * k)

s.text("rppd segments", 0, -380, 0.3)
s.rppd("RA", 0, -260, "0.5e-6", length(ra), p="n", m="a")
s.rppd("RB", 0, -120, "0.5e-6", length(rb), p="a", m="b")
s.rppd("RC", 0, 20, "0.5e-6", length(rc), p="b", m="w")
s.text("0.5 um keeps the string near 22 ff", 30, -320)
s.text("ra and rb less their switch resistance", 30, -300)
s.wire_load("CW1", 600, -260, "a", "1f")
s.wire_load("CW2", 600, -120, "b", "1f")

s.text("q=0.5 bypass", 200, -380, 0.3)
s.nmos("MA1", 200, -260, "18u", "0.45u", 2, d="a", g="q05", s="w")
s.pmos("MA2", 400, -260, "9u", "0.45u", 2, d="a", g="q05_b", s="w")
s.text("300 ohm at slow_cold, shared drain on the string side", 200, -330)

s.text("q=1 bypass", 200, -190, 0.3)
s.nmos("MB1", 200, -60, "7u", "0.45u", 2, d="b", g="q1", s="w")
s.pmos("MB2", 400, -60, "3.5u", "0.45u", 2, d="b", g="q1_b", s="w")
s.text("600 ohm at slow_cold", 200, -130)
s.text("near vdd/2 the nmos carries most of the conductance, so the pmos stays half width", 200, 40)
s.write()
