from sheet import Sheet

RZ = 110e3

PPD_HEAD, PPD_PER_UM = 140.0, 507.8     # rppd at 0.5 um width, typical


def ppd(r):
    return f"{(r - PPD_HEAD) / PPD_PER_UM:.2f}e-6"


s = Sheet("gm_tune")
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vcm")]
ports += [("iopin", "irp"), ("opin", "top"), ("iopin", "sa"), ("iopin", "sb"), ("ipin", "ia"), ("ipin", "sb_sense")]
ports += [("opin", "vg"), ("ipin", "bank")]
ports += [("opin", f"ib{k}") for k in range(24)] + [("opin", f"ibr{k}") for k in range(4)]
s.ports(ports, x=-700, y=-1500)

s.text("i_r copies", 0, -1480, 0.3)
s.pmos("MPR", 0, -1360, "2u", "10u", 1, d="irp", g="irp", s="vdd", note="half i_r from the core, copies are two to one")
s.pmos("MPT1", 200, -1360, "2u", "10u", 1, d="tm", g="irp", s="vdd", note="two mpr units in series, a sixth of mps into the tap string")
s.pmos("MPT2", 200, -1200, "2u", "10u", 1, d="top", g="irp", s="tm", note="mpr's geometry, so the ratio holds over temperature")
s.pmos("MPS", 400, -1360, "6u", "10u", 3, d="sb", g="irp", s="vdd", note="the 1.5 i_r that the replicas must match")
s.text("replicas on sa see +dv and on sb see -dv, so their output offset cancels in sa - sb", 0, -1180)

s.text("sb held at vcm", 800, -1480, 0.3)
s.pmos("MPC", 800, -1360, "4u", "10u", 1, d="ctail", g="irp", s="vdd", note="i_r tail, so mcd carries two thirds of the sink")
s.pmos("MC1", 800, -1200, "8u", "2u", 2, d="vss", g="sb_sense", s="ctail", b="ctail", note="16 um2 pair, low offset of sb")
s.pmos("MC2", 1000, -1200, "8u", "2u", 2, d="cg", g="vcm", s="ctail", b="ctail", note="matched to mc1")
s.nmos("MCD", 1000, -1040, "4u", "4u", 1, d="cg", g="cg", s="vss", note="two thirds of mcb, cg pole well above the sb loop crossover")
s.nmos("MCA", 1200, -1040, "6u", "4u", 1, d="sa", g="cg", s="vss", note="takes the sb current out of sa")
s.nmos("MCB", 1400, -1040, "6u", "4u", 1, d="sb", g="cg", s="vss", note="matched to mca")
s.mim("CSB", 1400, -1260, "14e-6", "14e-6", p="sb", m="vss", note="0.31 pf, sb loop crossover clear of the cg pole with the replicas' arrays on sb")

s.text("error integrator", 3500, -1480, 0.3)
s.pmos("MPA", 3500, -1360, "8u", "10u", 4, d="tail", g="irp", s="vdd", note="two i_r, slews the gate line at power-up")
s.pmos("MA1", 3500, -1200, "20u", "2u", 4, d="vg", g="ia", s="tail", b="tail", note="weak inversion for gm")
s.pmos("MA2", 3700, -1200, "20u", "2u", 4, d="dn", g="vcm", s="tail", b="tail", note="40 um2 pair, integrator offset")
s.nmos("MA3", 3500, -1040, "2u", "4u", 1, d="vg", g="dn", s="vss", note="mirror load, long for gain")
s.nmos("MA4", 3700, -1040, "2u", "4u", 1, d="dn", g="dn", s="vss", note="matched to ma3")
s.mim("CI", 3900, -1260, "81.3e-6", "81.3e-6", p="vg", m="zi", note="10 pf, margin at code 0 where the bank line and ref both carry the loop")
s.rppd("RZ", 3900, -1100, "0.5e-6", ppd(RZ), p="zi", m="ia", note="zero near 145 khz, traded against the settling tail ci (1/g + rz) at the slow corners")

s.text("current clamp", 4200, -1480, 0.3)
s.text("the comparison sits at mid-supply, where mcl is saturated, so the trip follows the mirror ratio", 4200, -1450)
s.pmos("MPL", 4200, -1360, "1.1u", "10u", 1, d="cl", g="irp", s="vdd", note="0.275 i_r")
s.nmos("MCL", 4200, -1040, "0.35u", "7u", 1, d="cl", g="bank", s="vss", note="quarter bank unit, trips at 1.1 i_r")
s.pmos("MLI", 4400, -1360, "1u", "2u", 1, d="clb", g="cl", s="vdd", note="on once cl falls")
s.nmos("MLD", 4400, -1040, "1u", "2u", 1, d="clb", g="clb", s="vss", note="clamp mirror diode")
s.nmos("MLM", 4600, -1040, "2u", "2u", 1, d="vg", g="clb", s="vss", note="pulls vg down")
s.pmos("MLA", 4500, -1360, "0.4u", "80u", 1, d="clb", g="irp", s="vdd",
       note="0.0125 i_r keeps mld a biased diode; with mli's leakage alone clb was near open at -40 c")

s.text("headroom clamp", 4900, -1480, 0.3)
s.text("a quarter-scale copy of the slice's bias input and level shifter source, so the clamp follows the slice's own headroom", 4900, -1450)
s.text("once mh1 leaves saturation the excess of mh2 flows into mkc and mlk takes two hundred times it from vg", 4900, -1430)
s.nmos("MBH", 4900, -1040, "0.35u", "7u", 1, d="ph", g="bank", s="vss", note="quarter bank unit")
s.pmos("MPH", 4900, -1360, "2u", "16u", 1, d="ph", g="ph", s="vdd", note="quarter of the slice's bias diode")
s.pmos("MH1", 5100, -1360, "0.9u", "16u", 1, d="gh", g="ph", s="vdd", note="quarter of the slice's shifter source")
s.pmos("MLH", 5100, -1200, "0.3u", "6u", 1, d="dh", g="vcm", s="gh", b="gh", note="quarter of the slice's shifter by w/l")
s.nmos("MDH", 5100, -1040, "1u", "4u", 1, d="dh", g="dh", s="vss", note="headroom sense diode")
s.nmos("MNH", 5300, -1040, "1u", "4u", 1, d="ch", g="dh", s="vss", note="copies the headroom sense into ch")
s.pmos("MH2", 5300, -1360, "0.875u", "16u", 1, d="ch", g="ph", s="vdd", note="trips at 3% loss in mh1")
s.pmos("MPK", 5500, -1360, "0.4u", "40u", 1, d="kd", g="irp", s="vdd", note="small pull-down, no clamp at zero bias")
s.nmos("MKD", 5500, -1040, "0.5u", "4u", 1, d="kd", g="kd", s="vss", note="small reference for the ch pull-down")
s.nmos("MKN", 5700, -1040, "0.5u", "4u", 1, d="ch", g="kd", s="vss", note="current-mode pull-down on ch")
s.nmos("MKC", 5900, -1040, "0.3u", "8u", 1, d="ch", g="ch", s="vss", note="diode, keeps ch a low-impedance node")
s.nmos("MLK", 6100, -1040, "15u", "2u", 3, d="vg", g="ch", s="vss", note="two hundred times mkc, a sharp clamp")

s.text("anti-windup", 6400, -1480, 0.3)
s.text("a clamp that holds vg also feeds ia, so that ci keeps its charge and the loop leaves the clamp from lock", 6400, -1450)
s.text("mkt takes the first 0.05 i_r, so mks stays off at rest and cannot make the integrator lossy", 6400, -1430)
s.nmos("MLX", 6400, -1040, "1u", "2u", 1, d="kp", g="clb", s="vss", note="copies mld, 0.0125 i_r at rest")
s.nmos("MLJ", 6600, -1040, "3.75u", "2u", 1, d="kp", g="ch", s="vss", note="a quarter of mlk")
s.pmos("MKT", 6400, -1360, "0.4u", "20u", 1, d="kp", g="irp", s="vdd", note="0.05 i_r threshold, four times mlx at rest")
s.pmos("MKP", 6600, -1360, "2u", "2u", 1, d="kp", g="kp", s="vdd", note="takes the excess over the threshold")
s.pmos("MKS", 6800, -1360, "4u", "2u", 1, d="ia", g="kp", s="vdd", note="twice mkp, into the integrator input")

s.text("bias bank, one unit per slice and replica", 0, -800, 0.3)
outs = [f"ib{k}" for k in range(24)] + [f"ibr{k}" for k in range(4)]
for k, net in enumerate(outs):
    name = f"MB{k}" if k < 24 else f"MBR{k - 24}"
    s.nmos(name, 160 * (k % 14), -660 + 200 * (k // 14), "1.4u", "7u", 1, d=net, g="bank", s="vss",
           note="10 um2, 0.9% of gm, half the gate line load" if k == 0 else None)

for k, net in enumerate(["tail", "dn", "cl", "clb", "irp", "ctail", "cg", "vg", "zi", "ph", "gh", "dh", "ch", "kd", "tm", "kp"]):
    s.wire_load(f"CW{k + 1}", 2500 + 120 * k, -600, net)
s.write()
