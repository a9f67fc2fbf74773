from sheet import Sheet

RB = 100e3        # core resistor
HEAD = 140.0      # both contact heads of a 0.5 um rppd
PER_UM = 507.8    # body ohms per um at 0.5 um width, typical


def length(r):
    return f"{(r - HEAD) / PER_UM:.2f}e-6"


s = Sheet("bias_core")
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("opin", "ib_buf"), ("opin", "ib_servo"),
         ("opin", "ir_tune"), ("opin", "ir_ladder")])

s.text("constant-gm core", 0, -980, 0.3)
s.pmos("MP1", 0, -860, "4u", "10u", 2, d="vn", g="vp", s="vdd", note="long channel for supply rejection")
s.pmos("MP2", 200, -860, "4u", "10u", 2, d="vp", g="vp", s="vdd", note="matched to mp1")
s.nmos("MN1", 0, -700, "4u", "8u", 2, d="vn", g="vn", s="vss", note="unit of every output copy")
s.nmos("MN2", 200, -700, "16u", "8u", 8, d="vp", g="vn", s="rb", note="k = 4")
s.rppd("RB", 200, -540, "0.5e-6", length(RB), p="rb", m="vss", note="fixed rppd, sets i_r near 1 ua")
s.wire_load("CW1", 400, -860, "vp")
s.wire_load("CW2", 400, -700, "vn")

s.text("start-up", 700, -980, 0.3)
s.text("the pull-up never turns off, so the zero-current state is no dc solution", 700, -950)
s.pmos("MU1", 700, -860, "0.5u", "100u", 1, d="su", g="vss", s="vdd", note="always on, 0.1 to 0.3 ua")
s.nmos("MU2", 700, -700, "4u", "1u", 1, d="su", g="vn", s="vss", note="holds su near vss once vn is up")
s.nmos("MU3", 900, -780, "1u", "1u", 1, d="vp", g="su", s="vss", note="pulls the mirror on while vn is low")
s.wire_load("CW3", 1000, -700, "su")

s.text("outputs", 1300, -980, 0.3)
s.nmos("MOT", 1300, -540, "4u", "16u", 2, d="ir_tune", g="vn", s="vss", note="half i_r for the loop's pmos copies")
s.nmos("MOL", 1500, -540, "2u", "16u", 1, d="ir_ladder", g="vn", s="vss",
       note="one finger of mot, i_r/4 out of the tap string; a stack drifted 0.5% over temperature")
s.nmos("MOB", 1700, -540, "4u", "8u", 2, d="ib_buf", g="vn", s="vss", note="1 ua")
s.nmos("MOS", 1900, -540, "2u", "8u", 1, d="ib_servo", g="vn", s="vss", note="0.5 ua")
s.write()
