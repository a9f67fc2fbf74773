v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gm_tune.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -700 -1500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -1480 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -1460 0 0 {name=p3 lab=vcm}
C {iopin.sym} -700 -1440 0 0 {name=p4 lab=irp}
C {opin.sym} -700 -1420 0 0 {name=p5 lab=top}
C {iopin.sym} -700 -1400 0 0 {name=p6 lab=sa}
C {iopin.sym} -700 -1380 0 0 {name=p7 lab=sb}
C {ipin.sym} -700 -1360 0 0 {name=p8 lab=ia}
C {ipin.sym} -700 -1340 0 0 {name=p9 lab=sb_sense}
C {opin.sym} -700 -1320 0 0 {name=p10 lab=vg}
C {ipin.sym} -700 -1300 0 0 {name=p11 lab=bank}
C {opin.sym} -700 -1280 0 0 {name=p12 lab=ib0}
C {opin.sym} -700 -1260 0 0 {name=p13 lab=ib1}
C {opin.sym} -700 -1240 0 0 {name=p14 lab=ib2}
C {opin.sym} -700 -1220 0 0 {name=p15 lab=ib3}
C {opin.sym} -700 -1200 0 0 {name=p16 lab=ib4}
C {opin.sym} -700 -1180 0 0 {name=p17 lab=ib5}
C {opin.sym} -700 -1160 0 0 {name=p18 lab=ib6}
C {opin.sym} -700 -1140 0 0 {name=p19 lab=ib7}
C {opin.sym} -700 -1120 0 0 {name=p20 lab=ib8}
C {opin.sym} -700 -1100 0 0 {name=p21 lab=ib9}
C {opin.sym} -700 -1080 0 0 {name=p22 lab=ib10}
C {opin.sym} -700 -1060 0 0 {name=p23 lab=ib11}
C {opin.sym} -700 -1040 0 0 {name=p24 lab=ib12}
C {opin.sym} -700 -1020 0 0 {name=p25 lab=ib13}
C {opin.sym} -700 -1000 0 0 {name=p26 lab=ib14}
C {opin.sym} -700 -980 0 0 {name=p27 lab=ib15}
C {opin.sym} -700 -960 0 0 {name=p28 lab=ib16}
C {opin.sym} -700 -940 0 0 {name=p29 lab=ib17}
C {opin.sym} -700 -920 0 0 {name=p30 lab=ib18}
C {opin.sym} -700 -900 0 0 {name=p31 lab=ib19}
C {opin.sym} -700 -880 0 0 {name=p32 lab=ib20}
C {opin.sym} -700 -860 0 0 {name=p33 lab=ib21}
C {opin.sym} -700 -840 0 0 {name=p34 lab=ib22}
C {opin.sym} -700 -820 0 0 {name=p35 lab=ib23}
C {opin.sym} -700 -800 0 0 {name=p36 lab=ibr0}
C {opin.sym} -700 -780 0 0 {name=p37 lab=ibr1}
C {opin.sym} -700 -760 0 0 {name=p38 lab=ibr2}
C {opin.sym} -700 -740 0 0 {name=p39 lab=ibr3}
T {i_r copies} 0 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1360 0 0 {name=MPR l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 1 {name=l1 lab=irp}
C {lab_pin.sym} -20 -1360 0 0 {name=l2 lab=irp}
C {lab_pin.sym} 20 -1390 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -1360 0 1 {name=l4 lab=vdd}
T {half i_r from the core, copies are two to one} 40 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1360 0 0 {name=MPT1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1330 0 1 {name=l5 lab=tm}
C {lab_pin.sym} 180 -1360 0 0 {name=l6 lab=irp}
C {lab_pin.sym} 220 -1390 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -1360 0 1 {name=l8 lab=vdd}
T {two mpr units in series, a sixth of mps into the tap string} 240 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1200 0 0 {name=MPT2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1170 0 1 {name=l9 lab=top}
C {lab_pin.sym} 180 -1200 0 0 {name=l10 lab=irp}
C {lab_pin.sym} 220 -1230 0 1 {name=l11 lab=tm}
C {lab_pin.sym} 220 -1200 0 1 {name=l12 lab=vdd}
T {mpr's geometry, so the ratio holds over temperature} 240 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1360 0 0 {name=MPS l=10u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1330 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 380 -1360 0 0 {name=l14 lab=irp}
C {lab_pin.sym} 420 -1390 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -1360 0 1 {name=l16 lab=vdd}
T {the 1.5 i_r that the replicas must match} 440 -1320 0 0 0.15 0.15 {}
T {replicas on sa see +dv and on sb see -dv, so their output offset cancels in sa - sb} 0 -1180 0 0 0.2 0.2 {}
T {sb held at vcm} 800 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1360 0 0 {name=MPC l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1330 0 1 {name=l17 lab=ctail}
C {lab_pin.sym} 780 -1360 0 0 {name=l18 lab=irp}
C {lab_pin.sym} 820 -1390 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -1360 0 1 {name=l20 lab=vdd}
T {i_r tail, so mcd carries two thirds of the sink} 840 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1200 0 0 {name=MC1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1170 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 780 -1200 0 0 {name=l22 lab=sb_sense}
C {lab_pin.sym} 820 -1230 0 1 {name=l23 lab=ctail}
C {lab_pin.sym} 820 -1200 0 1 {name=l24 lab=ctail}
T {16 um2 pair, low offset of sb} 840 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1200 0 0 {name=MC2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1170 0 1 {name=l25 lab=cg}
C {lab_pin.sym} 980 -1200 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 1020 -1230 0 1 {name=l27 lab=ctail}
C {lab_pin.sym} 1020 -1200 0 1 {name=l28 lab=ctail}
T {matched to mc1} 1040 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1040 0 0 {name=MCD l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1070 0 1 {name=l29 lab=cg}
C {lab_pin.sym} 980 -1040 0 0 {name=l30 lab=cg}
C {lab_pin.sym} 1020 -1010 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 -1040 0 1 {name=l32 lab=vss}
T {two thirds of mcb, cg pole well above the sb loop crossover} 1040 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -1040 0 0 {name=MCA l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1070 0 1 {name=l33 lab=sa}
C {lab_pin.sym} 1180 -1040 0 0 {name=l34 lab=cg}
C {lab_pin.sym} 1220 -1010 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -1040 0 1 {name=l36 lab=vss}
T {takes the sb current out of sa} 1240 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1040 0 0 {name=MCB l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1070 0 1 {name=l37 lab=sb}
C {lab_pin.sym} 1380 -1040 0 0 {name=l38 lab=cg}
C {lab_pin.sym} 1420 -1010 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -1040 0 1 {name=l40 lab=vss}
T {matched to mca} 1440 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -1260 0 0 {name=CSB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -1290 0 1 {name=l41 lab=sb}
C {lab_pin.sym} 1400 -1230 0 1 {name=l42 lab=vss}
T {0.31 pf, sb loop crossover clear of the cg pole with the replicas' arrays on sb} 1440 -1220 0 0 0.15 0.15 {}
T {error integrator} 3500 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1360 0 0 {name=MPA l=10u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -1330 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 3480 -1360 0 0 {name=l44 lab=irp}
C {lab_pin.sym} 3520 -1390 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 3520 -1360 0 1 {name=l46 lab=vdd}
T {two i_r, slews the gate line at power-up} 3540 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1200 0 0 {name=MA1 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -1170 0 1 {name=l47 lab=vg}
C {lab_pin.sym} 3480 -1200 0 0 {name=l48 lab=ia}
C {lab_pin.sym} 3520 -1230 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 3520 -1200 0 1 {name=l50 lab=tail}
T {weak inversion for gm} 3540 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -1200 0 0 {name=MA2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -1170 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 3680 -1200 0 0 {name=l52 lab=vcm}
C {lab_pin.sym} 3720 -1230 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 3720 -1200 0 1 {name=l54 lab=tail}
T {40 um2 pair, integrator offset} 3740 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -1040 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -1070 0 1 {name=l55 lab=vg}
C {lab_pin.sym} 3480 -1040 0 0 {name=l56 lab=dn}
C {lab_pin.sym} 3520 -1010 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3520 -1040 0 1 {name=l58 lab=vss}
T {mirror load, long for gain} 3540 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -1040 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -1070 0 1 {name=l59 lab=dn}
C {lab_pin.sym} 3680 -1040 0 0 {name=l60 lab=dn}
C {lab_pin.sym} 3720 -1010 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 3720 -1040 0 1 {name=l62 lab=vss}
T {matched to ma3} 3740 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3900 -1260 0 0 {name=CI model=cap_cmim w=81.3e-6 l=81.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -1290 0 1 {name=l63 lab=vg}
C {lab_pin.sym} 3900 -1230 0 1 {name=l64 lab=zi}
T {10 pf, margin at code 0 where the bank line and ref both carry the loop} 3940 -1220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3900 -1100 0 0 {name=RZ w=0.5e-6 l=216.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -1130 0 1 {name=l65 lab=zi}
C {lab_pin.sym} 3900 -1070 0 1 {name=l66 lab=ia}
T {zero near 145 khz, traded against the settling tail ci (1/g + rz) at the slow corners} 3940 -1060 0 0 0.15 0.15 {}
T {current clamp} 4200 -1480 0 0 0.3 0.3 {}
T {the comparison sits at mid-supply, where mcl is saturated, so the trip follows the mirror ratio} 4200 -1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -1360 0 0 {name=MPL l=10u w=1.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -1330 0 1 {name=l67 lab=cl}
C {lab_pin.sym} 4180 -1360 0 0 {name=l68 lab=irp}
C {lab_pin.sym} 4220 -1390 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 4220 -1360 0 1 {name=l70 lab=vdd}
T {0.275 i_r} 4240 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -1040 0 0 {name=MCL l=7u w=0.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -1070 0 1 {name=l71 lab=cl}
C {lab_pin.sym} 4180 -1040 0 0 {name=l72 lab=bank}
C {lab_pin.sym} 4220 -1010 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 4220 -1040 0 1 {name=l74 lab=vss}
T {quarter bank unit, trips at 1.1 i_r} 4240 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -1360 0 0 {name=MLI l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -1330 0 1 {name=l75 lab=clb}
C {lab_pin.sym} 4380 -1360 0 0 {name=l76 lab=cl}
C {lab_pin.sym} 4420 -1390 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 4420 -1360 0 1 {name=l78 lab=vdd}
T {on once cl falls} 4440 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -1040 0 0 {name=MLD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -1070 0 1 {name=l79 lab=clb}
C {lab_pin.sym} 4380 -1040 0 0 {name=l80 lab=clb}
C {lab_pin.sym} 4420 -1010 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 4420 -1040 0 1 {name=l82 lab=vss}
T {clamp mirror diode} 4440 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -1040 0 0 {name=MLM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -1070 0 1 {name=l83 lab=vg}
C {lab_pin.sym} 4580 -1040 0 0 {name=l84 lab=clb}
C {lab_pin.sym} 4620 -1010 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 4620 -1040 0 1 {name=l86 lab=vss}
T {pulls vg down} 4640 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -1360 0 0 {name=MLA l=80u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -1330 0 1 {name=l87 lab=clb}
C {lab_pin.sym} 4480 -1360 0 0 {name=l88 lab=irp}
C {lab_pin.sym} 4520 -1390 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4520 -1360 0 1 {name=l90 lab=vdd}
T {0.0125 i_r keeps mld a biased diode; with mli's leakage alone clb was near open at -40 c} 4540 -1320 0 0 0.15 0.15 {}
T {headroom clamp} 4900 -1480 0 0 0.3 0.3 {}
T {a quarter-scale copy of the slice's bias input and level shifter source, so the clamp follows the slice's own headroom} 4900 -1450 0 0 0.2 0.2 {}
T {once mh1 leaves saturation the excess of mh2 flows into mkc and mlk takes two hundred times it from vg} 4900 -1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -1040 0 0 {name=MBH l=7u w=0.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -1070 0 1 {name=l91 lab=ph}
C {lab_pin.sym} 4880 -1040 0 0 {name=l92 lab=bank}
C {lab_pin.sym} 4920 -1010 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 4920 -1040 0 1 {name=l94 lab=vss}
T {quarter bank unit} 4940 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -1360 0 0 {name=MPH l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -1330 0 1 {name=l95 lab=ph}
C {lab_pin.sym} 4880 -1360 0 0 {name=l96 lab=ph}
C {lab_pin.sym} 4920 -1390 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 4920 -1360 0 1 {name=l98 lab=vdd}
T {quarter of the slice's bias diode} 4940 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -1360 0 0 {name=MH1 l=16u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -1330 0 1 {name=l99 lab=gh}
C {lab_pin.sym} 5080 -1360 0 0 {name=l100 lab=ph}
C {lab_pin.sym} 5120 -1390 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 5120 -1360 0 1 {name=l102 lab=vdd}
T {quarter of the slice's shifter source} 5140 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -1200 0 0 {name=MLH l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -1170 0 1 {name=l103 lab=dh}
C {lab_pin.sym} 5080 -1200 0 0 {name=l104 lab=vcm}
C {lab_pin.sym} 5120 -1230 0 1 {name=l105 lab=gh}
C {lab_pin.sym} 5120 -1200 0 1 {name=l106 lab=gh}
T {quarter of the slice's shifter by w/l} 5140 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -1040 0 0 {name=MDH l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -1070 0 1 {name=l107 lab=dh}
C {lab_pin.sym} 5080 -1040 0 0 {name=l108 lab=dh}
C {lab_pin.sym} 5120 -1010 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 5120 -1040 0 1 {name=l110 lab=vss}
T {headroom sense diode} 5140 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -1040 0 0 {name=MNH l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -1070 0 1 {name=l111 lab=ch}
C {lab_pin.sym} 5280 -1040 0 0 {name=l112 lab=dh}
C {lab_pin.sym} 5320 -1010 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 5320 -1040 0 1 {name=l114 lab=vss}
T {copies the headroom sense into ch} 5340 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -1360 0 0 {name=MH2 l=16u w=0.875u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -1330 0 1 {name=l115 lab=ch}
C {lab_pin.sym} 5280 -1360 0 0 {name=l116 lab=ph}
C {lab_pin.sym} 5320 -1390 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 5320 -1360 0 1 {name=l118 lab=vdd}
T {trips at 3% loss in mh1} 5340 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -1360 0 0 {name=MPK l=40u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -1330 0 1 {name=l119 lab=kd}
C {lab_pin.sym} 5480 -1360 0 0 {name=l120 lab=irp}
C {lab_pin.sym} 5520 -1390 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 5520 -1360 0 1 {name=l122 lab=vdd}
T {small pull-down, no clamp at zero bias} 5540 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -1040 0 0 {name=MKD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -1070 0 1 {name=l123 lab=kd}
C {lab_pin.sym} 5480 -1040 0 0 {name=l124 lab=kd}
C {lab_pin.sym} 5520 -1010 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 5520 -1040 0 1 {name=l126 lab=vss}
T {small reference for the ch pull-down} 5540 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -1040 0 0 {name=MKN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -1070 0 1 {name=l127 lab=ch}
C {lab_pin.sym} 5680 -1040 0 0 {name=l128 lab=kd}
C {lab_pin.sym} 5720 -1010 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 5720 -1040 0 1 {name=l130 lab=vss}
T {current-mode pull-down on ch} 5740 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 -1040 0 0 {name=MKC l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -1070 0 1 {name=l131 lab=ch}
C {lab_pin.sym} 5880 -1040 0 0 {name=l132 lab=ch}
C {lab_pin.sym} 5920 -1010 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 5920 -1040 0 1 {name=l134 lab=vss}
T {diode, keeps ch a low-impedance node} 5940 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 -1040 0 0 {name=MLK l=2u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -1070 0 1 {name=l135 lab=vg}
C {lab_pin.sym} 6080 -1040 0 0 {name=l136 lab=ch}
C {lab_pin.sym} 6120 -1010 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 6120 -1040 0 1 {name=l138 lab=vss}
T {two hundred times mkc, a sharp clamp} 6140 -1000 0 0 0.15 0.15 {}
T {anti-windup} 6400 -1480 0 0 0.3 0.3 {}
T {a clamp that holds vg also feeds ia, so that ci keeps its charge and the loop leaves the clamp from lock} 6400 -1450 0 0 0.2 0.2 {}
T {mkt takes the first 0.05 i_r, so mks stays off at rest and cannot make the integrator lossy} 6400 -1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 -1040 0 0 {name=MLX l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 -1070 0 1 {name=l139 lab=kp}
C {lab_pin.sym} 6380 -1040 0 0 {name=l140 lab=clb}
C {lab_pin.sym} 6420 -1010 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 6420 -1040 0 1 {name=l142 lab=vss}
T {copies mld, 0.0125 i_r at rest} 6440 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -1040 0 0 {name=MLJ l=2u w=3.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -1070 0 1 {name=l143 lab=kp}
C {lab_pin.sym} 6580 -1040 0 0 {name=l144 lab=ch}
C {lab_pin.sym} 6620 -1010 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 6620 -1040 0 1 {name=l146 lab=vss}
T {a quarter of mlk} 6640 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -1360 0 0 {name=MKT l=20u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -1330 0 1 {name=l147 lab=kp}
C {lab_pin.sym} 6380 -1360 0 0 {name=l148 lab=irp}
C {lab_pin.sym} 6420 -1390 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 6420 -1360 0 1 {name=l150 lab=vdd}
T {0.05 i_r threshold, four times mlx at rest} 6440 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 -1360 0 0 {name=MKP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -1330 0 1 {name=l151 lab=kp}
C {lab_pin.sym} 6580 -1360 0 0 {name=l152 lab=kp}
C {lab_pin.sym} 6620 -1390 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 6620 -1360 0 1 {name=l154 lab=vdd}
T {takes the excess over the threshold} 6640 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -1360 0 0 {name=MKS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 -1330 0 1 {name=l155 lab=ia}
C {lab_pin.sym} 6780 -1360 0 0 {name=l156 lab=kp}
C {lab_pin.sym} 6820 -1390 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 6820 -1360 0 1 {name=l158 lab=vdd}
T {twice mkp, into the integrator input} 6840 -1320 0 0 0.15 0.15 {}
T {bias bank, one unit per slice and replica} 0 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -660 0 0 {name=MB0 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l159 lab=ib0}
C {lab_pin.sym} -20 -660 0 0 {name=l160 lab=bank}
C {lab_pin.sym} 20 -630 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 20 -660 0 1 {name=l162 lab=vss}
T {10 um2, 0.9% of gm, half the gate line load} 40 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -660 0 0 {name=MB1 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -690 0 1 {name=l163 lab=ib1}
C {lab_pin.sym} 140 -660 0 0 {name=l164 lab=bank}
C {lab_pin.sym} 180 -630 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 180 -660 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -660 0 0 {name=MB2 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -690 0 1 {name=l167 lab=ib2}
C {lab_pin.sym} 300 -660 0 0 {name=l168 lab=bank}
C {lab_pin.sym} 340 -630 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 340 -660 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -660 0 0 {name=MB3 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -690 0 1 {name=l171 lab=ib3}
C {lab_pin.sym} 460 -660 0 0 {name=l172 lab=bank}
C {lab_pin.sym} 500 -630 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 500 -660 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -660 0 0 {name=MB4 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -690 0 1 {name=l175 lab=ib4}
C {lab_pin.sym} 620 -660 0 0 {name=l176 lab=bank}
C {lab_pin.sym} 660 -630 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 660 -660 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -660 0 0 {name=MB5 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -690 0 1 {name=l179 lab=ib5}
C {lab_pin.sym} 780 -660 0 0 {name=l180 lab=bank}
C {lab_pin.sym} 820 -630 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 820 -660 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -660 0 0 {name=MB6 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -690 0 1 {name=l183 lab=ib6}
C {lab_pin.sym} 940 -660 0 0 {name=l184 lab=bank}
C {lab_pin.sym} 980 -630 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 980 -660 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -660 0 0 {name=MB7 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -690 0 1 {name=l187 lab=ib7}
C {lab_pin.sym} 1100 -660 0 0 {name=l188 lab=bank}
C {lab_pin.sym} 1140 -630 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1140 -660 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -660 0 0 {name=MB8 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -690 0 1 {name=l191 lab=ib8}
C {lab_pin.sym} 1260 -660 0 0 {name=l192 lab=bank}
C {lab_pin.sym} 1300 -630 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1300 -660 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -660 0 0 {name=MB9 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -690 0 1 {name=l195 lab=ib9}
C {lab_pin.sym} 1420 -660 0 0 {name=l196 lab=bank}
C {lab_pin.sym} 1460 -630 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1460 -660 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -660 0 0 {name=MB10 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -690 0 1 {name=l199 lab=ib10}
C {lab_pin.sym} 1580 -660 0 0 {name=l200 lab=bank}
C {lab_pin.sym} 1620 -630 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1620 -660 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -660 0 0 {name=MB11 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -690 0 1 {name=l203 lab=ib11}
C {lab_pin.sym} 1740 -660 0 0 {name=l204 lab=bank}
C {lab_pin.sym} 1780 -630 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1780 -660 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -660 0 0 {name=MB12 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -690 0 1 {name=l207 lab=ib12}
C {lab_pin.sym} 1900 -660 0 0 {name=l208 lab=bank}
C {lab_pin.sym} 1940 -630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1940 -660 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -660 0 0 {name=MB13 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -690 0 1 {name=l211 lab=ib13}
C {lab_pin.sym} 2060 -660 0 0 {name=l212 lab=bank}
C {lab_pin.sym} 2100 -630 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2100 -660 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -460 0 0 {name=MB14 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l215 lab=ib14}
C {lab_pin.sym} -20 -460 0 0 {name=l216 lab=bank}
C {lab_pin.sym} 20 -430 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 -460 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -460 0 0 {name=MB15 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -490 0 1 {name=l219 lab=ib15}
C {lab_pin.sym} 140 -460 0 0 {name=l220 lab=bank}
C {lab_pin.sym} 180 -430 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 180 -460 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -460 0 0 {name=MB16 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -490 0 1 {name=l223 lab=ib16}
C {lab_pin.sym} 300 -460 0 0 {name=l224 lab=bank}
C {lab_pin.sym} 340 -430 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 340 -460 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -460 0 0 {name=MB17 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -490 0 1 {name=l227 lab=ib17}
C {lab_pin.sym} 460 -460 0 0 {name=l228 lab=bank}
C {lab_pin.sym} 500 -430 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 500 -460 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -460 0 0 {name=MB18 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -490 0 1 {name=l231 lab=ib18}
C {lab_pin.sym} 620 -460 0 0 {name=l232 lab=bank}
C {lab_pin.sym} 660 -430 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 660 -460 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -460 0 0 {name=MB19 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -490 0 1 {name=l235 lab=ib19}
C {lab_pin.sym} 780 -460 0 0 {name=l236 lab=bank}
C {lab_pin.sym} 820 -430 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 820 -460 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -460 0 0 {name=MB20 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -490 0 1 {name=l239 lab=ib20}
C {lab_pin.sym} 940 -460 0 0 {name=l240 lab=bank}
C {lab_pin.sym} 980 -430 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 980 -460 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -460 0 0 {name=MB21 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -490 0 1 {name=l243 lab=ib21}
C {lab_pin.sym} 1100 -460 0 0 {name=l244 lab=bank}
C {lab_pin.sym} 1140 -430 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 1140 -460 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -460 0 0 {name=MB22 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -490 0 1 {name=l247 lab=ib22}
C {lab_pin.sym} 1260 -460 0 0 {name=l248 lab=bank}
C {lab_pin.sym} 1300 -430 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1300 -460 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -460 0 0 {name=MB23 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -490 0 1 {name=l251 lab=ib23}
C {lab_pin.sym} 1420 -460 0 0 {name=l252 lab=bank}
C {lab_pin.sym} 1460 -430 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1460 -460 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -460 0 0 {name=MBR0 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 1 {name=l255 lab=ibr0}
C {lab_pin.sym} 1580 -460 0 0 {name=l256 lab=bank}
C {lab_pin.sym} 1620 -430 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1620 -460 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -460 0 0 {name=MBR1 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -490 0 1 {name=l259 lab=ibr1}
C {lab_pin.sym} 1740 -460 0 0 {name=l260 lab=bank}
C {lab_pin.sym} 1780 -430 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1780 -460 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -460 0 0 {name=MBR2 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -490 0 1 {name=l263 lab=ibr2}
C {lab_pin.sym} 1900 -460 0 0 {name=l264 lab=bank}
C {lab_pin.sym} 1940 -430 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1940 -460 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -460 0 0 {name=MBR3 l=7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -490 0 1 {name=l267 lab=ibr3}
C {lab_pin.sym} 2060 -460 0 0 {name=l268 lab=bank}
C {lab_pin.sym} 2100 -430 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2100 -460 0 1 {name=l270 lab=vss}
C {capa.sym} 2500 -600 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 2500 -630 0 1 {name=l271 lab=tail}
C {lab_pin.sym} 2500 -570 0 1 {name=l272 lab=vss}
T {wire load estimate} 2520 -610 0 0 0.2 0.2 {}
C {capa.sym} 2620 -600 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 2620 -630 0 1 {name=l273 lab=dn}
C {lab_pin.sym} 2620 -570 0 1 {name=l274 lab=vss}
T {wire load estimate} 2640 -610 0 0 0.2 0.2 {}
C {capa.sym} 2740 -600 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 2740 -630 0 1 {name=l275 lab=cl}
C {lab_pin.sym} 2740 -570 0 1 {name=l276 lab=vss}
T {wire load estimate} 2760 -610 0 0 0.2 0.2 {}
C {capa.sym} 2860 -600 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 2860 -630 0 1 {name=l277 lab=clb}
C {lab_pin.sym} 2860 -570 0 1 {name=l278 lab=vss}
T {wire load estimate} 2880 -610 0 0 0.2 0.2 {}
C {capa.sym} 2980 -600 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 2980 -630 0 1 {name=l279 lab=irp}
C {lab_pin.sym} 2980 -570 0 1 {name=l280 lab=vss}
T {wire load estimate} 3000 -610 0 0 0.2 0.2 {}
C {capa.sym} 3100 -600 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 3100 -630 0 1 {name=l281 lab=ctail}
C {lab_pin.sym} 3100 -570 0 1 {name=l282 lab=vss}
T {wire load estimate} 3120 -610 0 0 0.2 0.2 {}
C {capa.sym} 3220 -600 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 3220 -630 0 1 {name=l283 lab=cg}
C {lab_pin.sym} 3220 -570 0 1 {name=l284 lab=vss}
T {wire load estimate} 3240 -610 0 0 0.2 0.2 {}
C {capa.sym} 3340 -600 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 3340 -630 0 1 {name=l285 lab=vg}
C {lab_pin.sym} 3340 -570 0 1 {name=l286 lab=vss}
T {wire load estimate} 3360 -610 0 0 0.2 0.2 {}
C {capa.sym} 3460 -600 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 3460 -630 0 1 {name=l287 lab=zi}
C {lab_pin.sym} 3460 -570 0 1 {name=l288 lab=vss}
T {wire load estimate} 3480 -610 0 0 0.2 0.2 {}
C {capa.sym} 3580 -600 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 3580 -630 0 1 {name=l289 lab=ph}
C {lab_pin.sym} 3580 -570 0 1 {name=l290 lab=vss}
T {wire load estimate} 3600 -610 0 0 0.2 0.2 {}
C {capa.sym} 3700 -600 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 3700 -630 0 1 {name=l291 lab=gh}
C {lab_pin.sym} 3700 -570 0 1 {name=l292 lab=vss}
T {wire load estimate} 3720 -610 0 0 0.2 0.2 {}
C {capa.sym} 3820 -600 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 3820 -630 0 1 {name=l293 lab=dh}
C {lab_pin.sym} 3820 -570 0 1 {name=l294 lab=vss}
T {wire load estimate} 3840 -610 0 0 0.2 0.2 {}
C {capa.sym} 3940 -600 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 3940 -630 0 1 {name=l295 lab=ch}
C {lab_pin.sym} 3940 -570 0 1 {name=l296 lab=vss}
T {wire load estimate} 3960 -610 0 0 0.2 0.2 {}
C {capa.sym} 4060 -600 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 4060 -630 0 1 {name=l297 lab=kd}
C {lab_pin.sym} 4060 -570 0 1 {name=l298 lab=vss}
T {wire load estimate} 4080 -610 0 0 0.2 0.2 {}
C {capa.sym} 4180 -600 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 4180 -630 0 1 {name=l299 lab=tm}
C {lab_pin.sym} 4180 -570 0 1 {name=l300 lab=vss}
T {wire load estimate} 4200 -610 0 0 0.2 0.2 {}
C {capa.sym} 4300 -600 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 4300 -630 0 1 {name=l301 lab=kp}
C {lab_pin.sym} 4300 -570 0 1 {name=l302 lab=vss}
T {wire load estimate} 4320 -610 0 0 0.2 0.2 {}
N -20 -660 -20 -460 {lab=bank}
N 140 -660 140 -460 {lab=bank}
N 180 -1360 180 -1200 {lab=irp}
N 220 -1330 220 -1230 {lab=tm}
N 300 -660 300 -460 {lab=bank}
N 460 -660 460 -460 {lab=bank}
N 620 -660 620 -460 {lab=bank}
N 780 -660 780 -460 {lab=bank}
N 820 -1330 820 -1230 {lab=ctail}
N 940 -660 940 -460 {lab=bank}
N 1020 -1170 1020 -1070 {lab=cg}
N 1100 -660 1100 -460 {lab=bank}
N 1260 -660 1260 -460 {lab=bank}
N 1420 -660 1420 -460 {lab=bank}
N 1580 -660 1580 -460 {lab=bank}
N 1740 -660 1740 -460 {lab=bank}
N 1900 -660 1900 -460 {lab=bank}
N 2060 -660 2060 -460 {lab=bank}
N 3520 -1330 3520 -1230 {lab=tail}
N 3520 -1170 3520 -1070 {lab=vg}
N 3720 -1170 3720 -1070 {lab=dn}
N 3900 -1230 3900 -1130 {lab=zi}
N 4220 -1330 4220 -1070 {lab=cl}
N 4420 -1330 4420 -1070 {lab=clb}
N 4920 -1330 4920 -1070 {lab=ph}
N 5120 -1330 5120 -1230 {lab=gh}
N 5120 -1170 5120 -1070 {lab=dh}
N 5320 -1330 5320 -1070 {lab=ch}
N 5520 -1330 5520 -1070 {lab=kd}
N 6420 -1330 6420 -1070 {lab=kp}
N 6620 -1330 6620 -1070 {lab=kp}
