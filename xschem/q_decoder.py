from sheet import Sheet

WN, WP, L = "0.5u", "1u", "0.45u"
s = Sheet("q_decoder")

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "qsel0"), ("ipin", "qsel1")]
ports += [("ipin", f"trim{i}") for i in range(5)]
ports += [("opin", n) for n in ("q05", "q05_b", "q1", "q1_b", "gmc_en5", "gmc_en10")]
for i in range(5):
    ports += [("opin", f"t{i}"), ("opin", f"t{i}_b")]
for k, (kind, net) in enumerate(ports):
    s.port(kind, net, -400, -300 + 20 * k)

count = {"inv": 0, "nand": 0}


def inverter(x, y, a, out):
    count["inv"] += 1
    n = count["inv"]
    s.pmos(f"MI{n}P", x, y, WP, L, 1, d=out, g=a, s="vdd")
    s.nmos(f"MI{n}N", x, y + 100, WN, L, 1, d=out, g=a, s="vss")


def nand(x, y, a, b, out):
    count["nand"] += 1
    n = count["nand"]
    s.pmos(f"MD{n}PA", x, y, WP, L, 1, d=out, g=a, s="vdd")
    s.pmos(f"MD{n}PB", x + 120, y, WP, L, 1, d=out, g=b, s="vdd")
    s.nmos(f"MD{n}NA", x, y + 100, "1u", L, 1, d=out, g=a, s=f"stack{n}")
    s.nmos(f"MD{n}NB", x, y + 200, "1u", L, 1, d=f"stack{n}", g=b, s="vss")
    # with b low both nmos are off and the stack node is held only by leakage, near open
    # at -40 c; this pull-up holds it at vdd then, where the output already is
    s.pmos(f"MD{n}PS", x + 120, y + 100, WP, L, 1, d=f"stack{n}", g=b, s="vdd",
           note="holds the stack node while b is low" if n == 1 else None)


s.text("q select decode", 0, -380, 0.3)
s.text("minimum hv sizes, static inputs", 0, -350)
inverter(0, -260, "qsel0", "sel0_b")
inverter(160, -260, "qsel1", "sel1_b")
nand(320, -260, "qsel0", "sel1_b", "q05_b")
inverter(600, -260, "q05_b", "q05")
inverter(760, -260, "q05_b", "gmc_en10")
nand(0, 100, "qsel1", "sel0_b", "gmc_en5")
nand(320, 100, "q05_b", "gmc_en5", "q1_b")
inverter(600, 100, "q1_b", "q1")
s.text("code 11 falls through to q=1", 320, 360)

s.text("trim drivers", 0, 420, 0.3)
for i in range(5):
    inverter(320 * i, 520, f"trim{i}", f"t{i}_b")
    inverter(320 * i + 160, 520, f"t{i}_b", f"t{i}")
s.write()
