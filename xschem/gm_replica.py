from sheet import Sheet

N, P = "n", "p"

# every device is the slice's own device, drawn k in parallel by k in series with one gate,
# so that the threshold's geometry terms stay those of the slice and the current stays too.
# a stack has about half the drain-induced shift of one device, which moves the gm law
# (+1.3% at k = 2 on the quad nmos alone), so k is set per device to balance those moves
# group title, then (name, type, drain, gate, source, bulk, w, l, k, reason)
groups = [
 ("bias input and copies", [
  ("Mpb", P, 'pb', 'pb', 'vdd', 'vdd', '8u', '16u', 1, 'unit, 128 um2 already; an array would pull the pb pole into the loop'),
  ("Mcsa", P, 'ga', 'pb', 'vdd', 'vdd', '3.6u', '16u', 1, 'unit, 58 um2 already'),
  ("Mcsb", P, 'gb', 'pb', 'vdd', 'vdd', '3.6u', '16u', 1, 'unit, 58 um2 already'),
  ("Mcsr", P, 'nb', 'pb', 'vdd', 'vdd', '2.4u', '16u', 1, 'unit, 38 um2 already'),
  ("Mnref", N, 'nb', 'nb', 'vss', 'vss', '2.4u', '16u', 1, 'unit, 38 um2 already'),
  ("Mcna", N, 'ha', 'nb', 'vss', 'vss', '3.6u', '16u', 1, 'unit, 58 um2 already'),
  ("Mcnb", N, 'hb', 'nb', 'vss', 'vss', '3.6u', '16u', 1, 'unit, 58 um2 already'),
 ]),
 ("level shifters", [
  ("Mlpa", P, 'vss', 'inp', 'ga', 'ga', '0.6u', '3u', 3, 'offset against delta v, every bulk on ga'),
  ("Mlpb", P, 'vss', 'inn', 'gb', 'gb', '0.6u', '3u', 3, 'offset against delta v, every bulk on gb'),
  ("Mlna", N, 'vdd', 'inn', 'ha', 'vss', '0.6u', '6u', 3, 'offset against delta v, law -0.5%'),
  ("Mlnb", N, 'vdd', 'inp', 'hb', 'vss', '0.6u', '6u', 3, 'offset against delta v, law -0.5%'),
 ]),
 ("cross-coupled quad", [
  ("Mq1a", N, 'vdd', 'ga', 'sa', 'vss', '1.44u', '2u', 1, 'unit, a stack here moved the law with temperature at the fast corners'),
  ("Mq3a", P, 'ea', 'ha', 'sa', 'sa', '0.96u', '2u', 3, 'every bulk on sa, law -0.6%'),
  ("Mq1b", N, 'vdd', 'gb', 'sb', 'vss', '1.44u', '2u', 1, 'unit, a stack here moved the law with temperature at the fast corners'),
  ("Mq3b", P, 'eb', 'hb', 'sb', 'sb', '0.96u', '2u', 3, 'every bulk on sb, law -0.6%'),
 ]),
 ("sensing mirrors and output", [
  ("Mna", N, 'ea', 'ea', 'vss', 'vss', '0.45u', '3.5u', 3, 'output offset, law -0.3% with mnb and mpf'),
  ("Mnax", N, 'fa', 'ea', 'vss', 'vss', '0.45u', '3.5u', 2, 'k = 2 only, law +0.5% here'),
  ("Mnb", N, 'eb', 'eb', 'vss', 'vss', '0.45u', '3.5u', 3, 'output offset'),
  ("Mpf", P, 'fa', 'fa', 'vdd', 'vdd', '0.45u', '1.8u', 3, 'output offset'),
  ("Mpo1", P, 'out', 'fa', 'vdd', 'vdd', '0.45u', '1.8u', 3, 'output offset, law -0.2%'),
  ("Mno1", N, 'out', 'eb', 'vss', 'vss', '0.45u', '3.5u', 2, 'k = 2 only, law +0.4% here'),
 ]),
]
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out'), ('iopin', 'ibias')]

WIDTH = 600
HEIGHT = 560

s = Sheet("gm_replica")
s.ports(ports, x=-400, y=-900)
s.text("each device is k in parallel by k in series of the slice's own device", 0, -960, 0.3)

s.text("bias input", -200, -780, 0.3)
s.pmos("Msbias", -200, -660, "1u", "0.5u", 1, d="pb", g="vss", s="ibias",
       note="the slice's switch, held on; it only sets the bank unit's drain")

for row, (title, devices) in enumerate(groups):
    top = -660 + HEIGHT * row
    s.text(title, 200, top - 120, 0.3)
    for column, (name, kind, drain, gate, source, bulk, w, l, k, why) in enumerate(devices):
        left = 200 + WIDTH * column
        stem = name[1:].lower()
        nodes = [drain] + [f"{stem}_{stage}" for stage in range(1, k)] + [source]
        s.text(f"k = {k}", left, top - 70)
        for branch in range(k):
            for stage in range(k):
                # the drain end is drawn on top for an nmos and at the bottom for a pmos
                level = stage if kind == N else k - 1 - stage
                s.mos(kind, f"{name}_{branch}_{stage}", left + 160 * branch, top + 100 * level, w, l, 1,
                      d=nodes[stage], g=gate, s=nodes[stage + 1], b=bulk,
                      note=why if branch == 0 and stage == 0 else None)

# wire load estimates, longer runs than in the slice
for index, net in enumerate(["pb", "nb", "ga", "gb", "ha", "hb", "sa", "sb", "ea", "eb", "fa"]):
    s.wire_load(f"CW{index + 1}", 200 + 120 * index, -660 + HEIGHT * len(groups), net, "4f")
s.write()
