v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gm_replica.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -860 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -840 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -820 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=ibias}
T {each device is k in parallel by k in series of the slice's own device} 0 -960 0 0 0.3 0.3 {}
T {bias input} -200 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -660 0 0 {name=Msbias l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -220 -660 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -180 -690 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -180 -660 0 1 {name=l4 lab=vdd}
T {the slice's switch, held on; it only sets the bank unit's drain} -160 -620 0 0 0.15 0.15 {}
T {bias input and copies} 200 -780 0 0 0.3 0.3 {}
T {k = 1} 200 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -660 0 0 {name=Mpb_0_0 l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 180 -660 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 220 -690 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -660 0 1 {name=l8 lab=vdd}
T {unit, 128 um2 already; an array would pull the pb pole into the loop} 240 -620 0 0 0.15 0.15 {}
T {k = 1} 800 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -660 0 0 {name=Mcsa_0_0 l=16u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l9 lab=ga}
C {lab_pin.sym} 780 -660 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 820 -690 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -660 0 1 {name=l12 lab=vdd}
T {unit, 58 um2 already} 840 -620 0 0 0.15 0.15 {}
T {k = 1} 1400 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -660 0 0 {name=Mcsb_0_0 l=16u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l13 lab=gb}
C {lab_pin.sym} 1380 -660 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1420 -690 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 -660 0 1 {name=l16 lab=vdd}
T {unit, 58 um2 already} 1440 -620 0 0 0.15 0.15 {}
T {k = 1} 2000 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -660 0 0 {name=Mcsr_0_0 l=16u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 1980 -660 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 2020 -690 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 -660 0 1 {name=l20 lab=vdd}
T {unit, 38 um2 already} 2040 -620 0 0 0.15 0.15 {}
T {k = 1} 2600 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -660 0 0 {name=Mnref_0_0 l=16u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -690 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 2580 -660 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 2620 -630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 -660 0 1 {name=l24 lab=vss}
T {unit, 38 um2 already} 2640 -620 0 0 0.15 0.15 {}
T {k = 1} 3200 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -660 0 0 {name=Mcna_0_0 l=16u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -690 0 1 {name=l25 lab=ha}
C {lab_pin.sym} 3180 -660 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 3220 -630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 3220 -660 0 1 {name=l28 lab=vss}
T {unit, 58 um2 already} 3240 -620 0 0 0.15 0.15 {}
T {k = 1} 3800 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -660 0 0 {name=Mcnb_0_0 l=16u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -690 0 1 {name=l29 lab=hb}
C {lab_pin.sym} 3780 -660 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 3820 -630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3820 -660 0 1 {name=l32 lab=vss}
T {unit, 58 um2 already} 3840 -620 0 0 0.15 0.15 {}
T {level shifters} 200 -220 0 0 0.3 0.3 {}
T {k = 3} 200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=Mlpa_0_0 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 220 70 0 1 {name=l35 lab=lpa_1}
C {lab_pin.sym} 220 100 0 1 {name=l36 lab=ga}
T {offset against delta v, every bulk on ga} 240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mlpa_0_1 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l37 lab=lpa_1}
C {lab_pin.sym} 180 0 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 220 -30 0 1 {name=l39 lab=lpa_2}
C {lab_pin.sym} 220 0 0 1 {name=l40 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=Mlpa_0_2 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l41 lab=lpa_2}
C {lab_pin.sym} 180 -100 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 220 -130 0 1 {name=l43 lab=ga}
C {lab_pin.sym} 220 -100 0 1 {name=l44 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 100 0 0 {name=Mlpa_1_0 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 340 100 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 380 70 0 1 {name=l47 lab=lpa_1}
C {lab_pin.sym} 380 100 0 1 {name=l48 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=Mlpa_1_1 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l49 lab=lpa_1}
C {lab_pin.sym} 340 0 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 380 -30 0 1 {name=l51 lab=lpa_2}
C {lab_pin.sym} 380 0 0 1 {name=l52 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -100 0 0 {name=Mlpa_1_2 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -70 0 1 {name=l53 lab=lpa_2}
C {lab_pin.sym} 340 -100 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 380 -130 0 1 {name=l55 lab=ga}
C {lab_pin.sym} 380 -100 0 1 {name=l56 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=Mlpa_2_0 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 500 100 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 540 70 0 1 {name=l59 lab=lpa_1}
C {lab_pin.sym} 540 100 0 1 {name=l60 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=Mlpa_2_1 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l61 lab=lpa_1}
C {lab_pin.sym} 500 0 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 540 -30 0 1 {name=l63 lab=lpa_2}
C {lab_pin.sym} 540 0 0 1 {name=l64 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=Mlpa_2_2 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -70 0 1 {name=l65 lab=lpa_2}
C {lab_pin.sym} 500 -100 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 540 -130 0 1 {name=l67 lab=ga}
C {lab_pin.sym} 540 -100 0 1 {name=l68 lab=ga}
T {k = 3} 800 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=Mlpb_0_0 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 820 70 0 1 {name=l71 lab=lpb_1}
C {lab_pin.sym} 820 100 0 1 {name=l72 lab=gb}
T {offset against delta v, every bulk on gb} 840 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mlpb_0_1 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l73 lab=lpb_1}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 820 -30 0 1 {name=l75 lab=lpb_2}
C {lab_pin.sym} 820 0 0 1 {name=l76 lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=Mlpb_0_2 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l77 lab=lpb_2}
C {lab_pin.sym} 780 -100 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 820 -130 0 1 {name=l79 lab=gb}
C {lab_pin.sym} 820 -100 0 1 {name=l80 lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 100 0 0 {name=Mlpb_1_0 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 980 70 0 1 {name=l83 lab=lpb_1}
C {lab_pin.sym} 980 100 0 1 {name=l84 lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Mlpb_1_1 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l85 lab=lpb_1}
C {lab_pin.sym} 940 0 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 980 -30 0 1 {name=l87 lab=lpb_2}
C {lab_pin.sym} 980 0 0 1 {name=l88 lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -100 0 0 {name=Mlpb_1_2 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -70 0 1 {name=l89 lab=lpb_2}
C {lab_pin.sym} 940 -100 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 980 -130 0 1 {name=l91 lab=gb}
C {lab_pin.sym} 980 -100 0 1 {name=l92 lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 100 0 0 {name=Mlpb_2_0 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1100 100 0 0 {name=l94 lab=inn}
C {lab_pin.sym} 1140 70 0 1 {name=l95 lab=lpb_1}
C {lab_pin.sym} 1140 100 0 1 {name=l96 lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=Mlpb_2_1 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l97 lab=lpb_1}
C {lab_pin.sym} 1100 0 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 1140 -30 0 1 {name=l99 lab=lpb_2}
C {lab_pin.sym} 1140 0 0 1 {name=l100 lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -100 0 0 {name=Mlpb_2_2 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -70 0 1 {name=l101 lab=lpb_2}
C {lab_pin.sym} 1100 -100 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 1140 -130 0 1 {name=l103 lab=gb}
C {lab_pin.sym} 1140 -100 0 1 {name=l104 lab=gb}
T {k = 3} 1400 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=Mlna_0_0 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 1420 -70 0 1 {name=l107 lab=lna_1}
C {lab_pin.sym} 1420 -100 0 1 {name=l108 lab=vss}
T {offset against delta v, law -0.5%} 1440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=Mlna_0_1 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l109 lab=lna_1}
C {lab_pin.sym} 1380 0 0 0 {name=l110 lab=inn}
C {lab_pin.sym} 1420 30 0 1 {name=l111 lab=lna_2}
C {lab_pin.sym} 1420 0 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=Mlna_0_2 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l113 lab=lna_2}
C {lab_pin.sym} 1380 100 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 1420 130 0 1 {name=l115 lab=ha}
C {lab_pin.sym} 1420 100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -100 0 0 {name=Mlna_1_0 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1540 -100 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 1580 -70 0 1 {name=l119 lab=lna_1}
C {lab_pin.sym} 1580 -100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=Mlna_1_1 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l121 lab=lna_1}
C {lab_pin.sym} 1540 0 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 1580 30 0 1 {name=l123 lab=lna_2}
C {lab_pin.sym} 1580 0 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 100 0 0 {name=Mlna_1_2 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l125 lab=lna_2}
C {lab_pin.sym} 1540 100 0 0 {name=l126 lab=inn}
C {lab_pin.sym} 1580 130 0 1 {name=l127 lab=ha}
C {lab_pin.sym} 1580 100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -100 0 0 {name=Mlna_2_0 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -130 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1700 -100 0 0 {name=l130 lab=inn}
C {lab_pin.sym} 1740 -70 0 1 {name=l131 lab=lna_1}
C {lab_pin.sym} 1740 -100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 0 0 0 {name=Mlna_2_1 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l133 lab=lna_1}
C {lab_pin.sym} 1700 0 0 0 {name=l134 lab=inn}
C {lab_pin.sym} 1740 30 0 1 {name=l135 lab=lna_2}
C {lab_pin.sym} 1740 0 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 100 0 0 {name=Mlna_2_2 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 70 0 1 {name=l137 lab=lna_2}
C {lab_pin.sym} 1700 100 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 1740 130 0 1 {name=l139 lab=ha}
C {lab_pin.sym} 1740 100 0 1 {name=l140 lab=vss}
T {k = 3} 2000 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=Mlnb_0_0 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l142 lab=inp}
C {lab_pin.sym} 2020 -70 0 1 {name=l143 lab=lnb_1}
C {lab_pin.sym} 2020 -100 0 1 {name=l144 lab=vss}
T {offset against delta v, law -0.5%} 2040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=Mlnb_0_1 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l145 lab=lnb_1}
C {lab_pin.sym} 1980 0 0 0 {name=l146 lab=inp}
C {lab_pin.sym} 2020 30 0 1 {name=l147 lab=lnb_2}
C {lab_pin.sym} 2020 0 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=Mlnb_0_2 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l149 lab=lnb_2}
C {lab_pin.sym} 1980 100 0 0 {name=l150 lab=inp}
C {lab_pin.sym} 2020 130 0 1 {name=l151 lab=hb}
C {lab_pin.sym} 2020 100 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -100 0 0 {name=Mlnb_1_0 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -130 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2140 -100 0 0 {name=l154 lab=inp}
C {lab_pin.sym} 2180 -70 0 1 {name=l155 lab=lnb_1}
C {lab_pin.sym} 2180 -100 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=Mlnb_1_1 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l157 lab=lnb_1}
C {lab_pin.sym} 2140 0 0 0 {name=l158 lab=inp}
C {lab_pin.sym} 2180 30 0 1 {name=l159 lab=lnb_2}
C {lab_pin.sym} 2180 0 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 100 0 0 {name=Mlnb_1_2 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 70 0 1 {name=l161 lab=lnb_2}
C {lab_pin.sym} 2140 100 0 0 {name=l162 lab=inp}
C {lab_pin.sym} 2180 130 0 1 {name=l163 lab=hb}
C {lab_pin.sym} 2180 100 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -100 0 0 {name=Mlnb_2_0 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -130 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2300 -100 0 0 {name=l166 lab=inp}
C {lab_pin.sym} 2340 -70 0 1 {name=l167 lab=lnb_1}
C {lab_pin.sym} 2340 -100 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 0 0 0 {name=Mlnb_2_1 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 1 {name=l169 lab=lnb_1}
C {lab_pin.sym} 2300 0 0 0 {name=l170 lab=inp}
C {lab_pin.sym} 2340 30 0 1 {name=l171 lab=lnb_2}
C {lab_pin.sym} 2340 0 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 100 0 0 {name=Mlnb_2_2 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 70 0 1 {name=l173 lab=lnb_2}
C {lab_pin.sym} 2300 100 0 0 {name=l174 lab=inp}
C {lab_pin.sym} 2340 130 0 1 {name=l175 lab=hb}
C {lab_pin.sym} 2340 100 0 1 {name=l176 lab=vss}
T {cross-coupled quad} 200 340 0 0 0.3 0.3 {}
T {k = 1} 200 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=Mq1a_0_0 l=2u w=1.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l178 lab=ga}
C {lab_pin.sym} 220 490 0 1 {name=l179 lab=sa}
C {lab_pin.sym} 220 460 0 1 {name=l180 lab=vss}
T {unit, a stack here moved the law with temperature at the fast corners} 240 500 0 0 0.15 0.15 {}
T {k = 3} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 660 0 0 {name=Mq3a_0_0 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l181 lab=ea}
C {lab_pin.sym} 780 660 0 0 {name=l182 lab=ha}
C {lab_pin.sym} 820 630 0 1 {name=l183 lab=q3a_1}
C {lab_pin.sym} 820 660 0 1 {name=l184 lab=sa}
T {every bulk on sa, law -0.6%} 840 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 560 0 0 {name=Mq3a_0_1 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l185 lab=q3a_1}
C {lab_pin.sym} 780 560 0 0 {name=l186 lab=ha}
C {lab_pin.sym} 820 530 0 1 {name=l187 lab=q3a_2}
C {lab_pin.sym} 820 560 0 1 {name=l188 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 460 0 0 {name=Mq3a_0_2 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l189 lab=q3a_2}
C {lab_pin.sym} 780 460 0 0 {name=l190 lab=ha}
C {lab_pin.sym} 820 430 0 1 {name=l191 lab=sa}
C {lab_pin.sym} 820 460 0 1 {name=l192 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=Mq3a_1_0 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l193 lab=ea}
C {lab_pin.sym} 940 660 0 0 {name=l194 lab=ha}
C {lab_pin.sym} 980 630 0 1 {name=l195 lab=q3a_1}
C {lab_pin.sym} 980 660 0 1 {name=l196 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 560 0 0 {name=Mq3a_1_1 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 590 0 1 {name=l197 lab=q3a_1}
C {lab_pin.sym} 940 560 0 0 {name=l198 lab=ha}
C {lab_pin.sym} 980 530 0 1 {name=l199 lab=q3a_2}
C {lab_pin.sym} 980 560 0 1 {name=l200 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 460 0 0 {name=Mq3a_1_2 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l201 lab=q3a_2}
C {lab_pin.sym} 940 460 0 0 {name=l202 lab=ha}
C {lab_pin.sym} 980 430 0 1 {name=l203 lab=sa}
C {lab_pin.sym} 980 460 0 1 {name=l204 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 660 0 0 {name=Mq3a_2_0 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l205 lab=ea}
C {lab_pin.sym} 1100 660 0 0 {name=l206 lab=ha}
C {lab_pin.sym} 1140 630 0 1 {name=l207 lab=q3a_1}
C {lab_pin.sym} 1140 660 0 1 {name=l208 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 560 0 0 {name=Mq3a_2_1 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 590 0 1 {name=l209 lab=q3a_1}
C {lab_pin.sym} 1100 560 0 0 {name=l210 lab=ha}
C {lab_pin.sym} 1140 530 0 1 {name=l211 lab=q3a_2}
C {lab_pin.sym} 1140 560 0 1 {name=l212 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 460 0 0 {name=Mq3a_2_2 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 490 0 1 {name=l213 lab=q3a_2}
C {lab_pin.sym} 1100 460 0 0 {name=l214 lab=ha}
C {lab_pin.sym} 1140 430 0 1 {name=l215 lab=sa}
C {lab_pin.sym} 1140 460 0 1 {name=l216 lab=sa}
T {k = 1} 1400 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 460 0 0 {name=Mq1b_0_0 l=2u w=1.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1380 460 0 0 {name=l218 lab=gb}
C {lab_pin.sym} 1420 490 0 1 {name=l219 lab=sb}
C {lab_pin.sym} 1420 460 0 1 {name=l220 lab=vss}
T {unit, a stack here moved the law with temperature at the fast corners} 1440 500 0 0 0.15 0.15 {}
T {k = 3} 2000 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 660 0 0 {name=Mq3b_0_0 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l221 lab=eb}
C {lab_pin.sym} 1980 660 0 0 {name=l222 lab=hb}
C {lab_pin.sym} 2020 630 0 1 {name=l223 lab=q3b_1}
C {lab_pin.sym} 2020 660 0 1 {name=l224 lab=sb}
T {every bulk on sb, law -0.6%} 2040 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 560 0 0 {name=Mq3b_0_1 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l225 lab=q3b_1}
C {lab_pin.sym} 1980 560 0 0 {name=l226 lab=hb}
C {lab_pin.sym} 2020 530 0 1 {name=l227 lab=q3b_2}
C {lab_pin.sym} 2020 560 0 1 {name=l228 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 460 0 0 {name=Mq3b_0_2 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l229 lab=q3b_2}
C {lab_pin.sym} 1980 460 0 0 {name=l230 lab=hb}
C {lab_pin.sym} 2020 430 0 1 {name=l231 lab=sb}
C {lab_pin.sym} 2020 460 0 1 {name=l232 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 660 0 0 {name=Mq3b_1_0 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 690 0 1 {name=l233 lab=eb}
C {lab_pin.sym} 2140 660 0 0 {name=l234 lab=hb}
C {lab_pin.sym} 2180 630 0 1 {name=l235 lab=q3b_1}
C {lab_pin.sym} 2180 660 0 1 {name=l236 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 560 0 0 {name=Mq3b_1_1 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 590 0 1 {name=l237 lab=q3b_1}
C {lab_pin.sym} 2140 560 0 0 {name=l238 lab=hb}
C {lab_pin.sym} 2180 530 0 1 {name=l239 lab=q3b_2}
C {lab_pin.sym} 2180 560 0 1 {name=l240 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 460 0 0 {name=Mq3b_1_2 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=l241 lab=q3b_2}
C {lab_pin.sym} 2140 460 0 0 {name=l242 lab=hb}
C {lab_pin.sym} 2180 430 0 1 {name=l243 lab=sb}
C {lab_pin.sym} 2180 460 0 1 {name=l244 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 660 0 0 {name=Mq3b_2_0 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 690 0 1 {name=l245 lab=eb}
C {lab_pin.sym} 2300 660 0 0 {name=l246 lab=hb}
C {lab_pin.sym} 2340 630 0 1 {name=l247 lab=q3b_1}
C {lab_pin.sym} 2340 660 0 1 {name=l248 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 560 0 0 {name=Mq3b_2_1 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 590 0 1 {name=l249 lab=q3b_1}
C {lab_pin.sym} 2300 560 0 0 {name=l250 lab=hb}
C {lab_pin.sym} 2340 530 0 1 {name=l251 lab=q3b_2}
C {lab_pin.sym} 2340 560 0 1 {name=l252 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 460 0 0 {name=Mq3b_2_2 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 490 0 1 {name=l253 lab=q3b_2}
C {lab_pin.sym} 2300 460 0 0 {name=l254 lab=hb}
C {lab_pin.sym} 2340 430 0 1 {name=l255 lab=sb}
C {lab_pin.sym} 2340 460 0 1 {name=l256 lab=sb}
T {sensing mirrors and output} 200 900 0 0 0.3 0.3 {}
T {k = 3} 200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1020 0 0 {name=Mna_0_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l257 lab=ea}
C {lab_pin.sym} 180 1020 0 0 {name=l258 lab=ea}
C {lab_pin.sym} 220 1050 0 1 {name=l259 lab=na_1}
C {lab_pin.sym} 220 1020 0 1 {name=l260 lab=vss}
T {output offset, law -0.3% with mnb and mpf} 240 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1120 0 0 {name=Mna_0_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l261 lab=na_1}
C {lab_pin.sym} 180 1120 0 0 {name=l262 lab=ea}
C {lab_pin.sym} 220 1150 0 1 {name=l263 lab=na_2}
C {lab_pin.sym} 220 1120 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1220 0 0 {name=Mna_0_2 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1190 0 1 {name=l265 lab=na_2}
C {lab_pin.sym} 180 1220 0 0 {name=l266 lab=ea}
C {lab_pin.sym} 220 1250 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 220 1220 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1020 0 0 {name=Mna_1_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l269 lab=ea}
C {lab_pin.sym} 340 1020 0 0 {name=l270 lab=ea}
C {lab_pin.sym} 380 1050 0 1 {name=l271 lab=na_1}
C {lab_pin.sym} 380 1020 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1120 0 0 {name=Mna_1_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1090 0 1 {name=l273 lab=na_1}
C {lab_pin.sym} 340 1120 0 0 {name=l274 lab=ea}
C {lab_pin.sym} 380 1150 0 1 {name=l275 lab=na_2}
C {lab_pin.sym} 380 1120 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1220 0 0 {name=Mna_1_2 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1190 0 1 {name=l277 lab=na_2}
C {lab_pin.sym} 340 1220 0 0 {name=l278 lab=ea}
C {lab_pin.sym} 380 1250 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 380 1220 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1020 0 0 {name=Mna_2_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 990 0 1 {name=l281 lab=ea}
C {lab_pin.sym} 500 1020 0 0 {name=l282 lab=ea}
C {lab_pin.sym} 540 1050 0 1 {name=l283 lab=na_1}
C {lab_pin.sym} 540 1020 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1120 0 0 {name=Mna_2_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l285 lab=na_1}
C {lab_pin.sym} 500 1120 0 0 {name=l286 lab=ea}
C {lab_pin.sym} 540 1150 0 1 {name=l287 lab=na_2}
C {lab_pin.sym} 540 1120 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1220 0 0 {name=Mna_2_2 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1190 0 1 {name=l289 lab=na_2}
C {lab_pin.sym} 500 1220 0 0 {name=l290 lab=ea}
C {lab_pin.sym} 540 1250 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 540 1220 0 1 {name=l292 lab=vss}
T {k = 2} 800 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1020 0 0 {name=Mnax_0_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l293 lab=fa}
C {lab_pin.sym} 780 1020 0 0 {name=l294 lab=ea}
C {lab_pin.sym} 820 1050 0 1 {name=l295 lab=nax_1}
C {lab_pin.sym} 820 1020 0 1 {name=l296 lab=vss}
T {k = 2 only, law +0.5% here} 840 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1120 0 0 {name=Mnax_0_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l297 lab=nax_1}
C {lab_pin.sym} 780 1120 0 0 {name=l298 lab=ea}
C {lab_pin.sym} 820 1150 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 820 1120 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1020 0 0 {name=Mnax_1_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=l301 lab=fa}
C {lab_pin.sym} 940 1020 0 0 {name=l302 lab=ea}
C {lab_pin.sym} 980 1050 0 1 {name=l303 lab=nax_1}
C {lab_pin.sym} 980 1020 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1120 0 0 {name=Mnax_1_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1090 0 1 {name=l305 lab=nax_1}
C {lab_pin.sym} 940 1120 0 0 {name=l306 lab=ea}
C {lab_pin.sym} 980 1150 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 980 1120 0 1 {name=l308 lab=vss}
T {k = 3} 1400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1020 0 0 {name=Mnb_0_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 990 0 1 {name=l309 lab=eb}
C {lab_pin.sym} 1380 1020 0 0 {name=l310 lab=eb}
C {lab_pin.sym} 1420 1050 0 1 {name=l311 lab=nb_1}
C {lab_pin.sym} 1420 1020 0 1 {name=l312 lab=vss}
T {output offset} 1440 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1120 0 0 {name=Mnb_0_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l313 lab=nb_1}
C {lab_pin.sym} 1380 1120 0 0 {name=l314 lab=eb}
C {lab_pin.sym} 1420 1150 0 1 {name=l315 lab=nb_2}
C {lab_pin.sym} 1420 1120 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1220 0 0 {name=Mnb_0_2 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1190 0 1 {name=l317 lab=nb_2}
C {lab_pin.sym} 1380 1220 0 0 {name=l318 lab=eb}
C {lab_pin.sym} 1420 1250 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1420 1220 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1020 0 0 {name=Mnb_1_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 990 0 1 {name=l321 lab=eb}
C {lab_pin.sym} 1540 1020 0 0 {name=l322 lab=eb}
C {lab_pin.sym} 1580 1050 0 1 {name=l323 lab=nb_1}
C {lab_pin.sym} 1580 1020 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=Mnb_1_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l325 lab=nb_1}
C {lab_pin.sym} 1540 1120 0 0 {name=l326 lab=eb}
C {lab_pin.sym} 1580 1150 0 1 {name=l327 lab=nb_2}
C {lab_pin.sym} 1580 1120 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1220 0 0 {name=Mnb_1_2 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1190 0 1 {name=l329 lab=nb_2}
C {lab_pin.sym} 1540 1220 0 0 {name=l330 lab=eb}
C {lab_pin.sym} 1580 1250 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1580 1220 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1020 0 0 {name=Mnb_2_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 990 0 1 {name=l333 lab=eb}
C {lab_pin.sym} 1700 1020 0 0 {name=l334 lab=eb}
C {lab_pin.sym} 1740 1050 0 1 {name=l335 lab=nb_1}
C {lab_pin.sym} 1740 1020 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1120 0 0 {name=Mnb_2_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1090 0 1 {name=l337 lab=nb_1}
C {lab_pin.sym} 1700 1120 0 0 {name=l338 lab=eb}
C {lab_pin.sym} 1740 1150 0 1 {name=l339 lab=nb_2}
C {lab_pin.sym} 1740 1120 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1220 0 0 {name=Mnb_2_2 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1190 0 1 {name=l341 lab=nb_2}
C {lab_pin.sym} 1700 1220 0 0 {name=l342 lab=eb}
C {lab_pin.sym} 1740 1250 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1740 1220 0 1 {name=l344 lab=vss}
T {k = 3} 2000 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1220 0 0 {name=Mpf_0_0 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 1 {name=l345 lab=fa}
C {lab_pin.sym} 1980 1220 0 0 {name=l346 lab=fa}
C {lab_pin.sym} 2020 1190 0 1 {name=l347 lab=pf_1}
C {lab_pin.sym} 2020 1220 0 1 {name=l348 lab=vdd}
T {output offset} 2040 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1120 0 0 {name=Mpf_0_1 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1150 0 1 {name=l349 lab=pf_1}
C {lab_pin.sym} 1980 1120 0 0 {name=l350 lab=fa}
C {lab_pin.sym} 2020 1090 0 1 {name=l351 lab=pf_2}
C {lab_pin.sym} 2020 1120 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1020 0 0 {name=Mpf_0_2 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1050 0 1 {name=l353 lab=pf_2}
C {lab_pin.sym} 1980 1020 0 0 {name=l354 lab=fa}
C {lab_pin.sym} 2020 990 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 2020 1020 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1220 0 0 {name=Mpf_1_0 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1250 0 1 {name=l357 lab=fa}
C {lab_pin.sym} 2140 1220 0 0 {name=l358 lab=fa}
C {lab_pin.sym} 2180 1190 0 1 {name=l359 lab=pf_1}
C {lab_pin.sym} 2180 1220 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1120 0 0 {name=Mpf_1_1 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1150 0 1 {name=l361 lab=pf_1}
C {lab_pin.sym} 2140 1120 0 0 {name=l362 lab=fa}
C {lab_pin.sym} 2180 1090 0 1 {name=l363 lab=pf_2}
C {lab_pin.sym} 2180 1120 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1020 0 0 {name=Mpf_1_2 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1050 0 1 {name=l365 lab=pf_2}
C {lab_pin.sym} 2140 1020 0 0 {name=l366 lab=fa}
C {lab_pin.sym} 2180 990 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 2180 1020 0 1 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 1220 0 0 {name=Mpf_2_0 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 1250 0 1 {name=l369 lab=fa}
C {lab_pin.sym} 2300 1220 0 0 {name=l370 lab=fa}
C {lab_pin.sym} 2340 1190 0 1 {name=l371 lab=pf_1}
C {lab_pin.sym} 2340 1220 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 1120 0 0 {name=Mpf_2_1 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 1150 0 1 {name=l373 lab=pf_1}
C {lab_pin.sym} 2300 1120 0 0 {name=l374 lab=fa}
C {lab_pin.sym} 2340 1090 0 1 {name=l375 lab=pf_2}
C {lab_pin.sym} 2340 1120 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 1020 0 0 {name=Mpf_2_2 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 1050 0 1 {name=l377 lab=pf_2}
C {lab_pin.sym} 2300 1020 0 0 {name=l378 lab=fa}
C {lab_pin.sym} 2340 990 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 2340 1020 0 1 {name=l380 lab=vdd}
T {k = 3} 2600 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1220 0 0 {name=Mpo1_0_0 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1250 0 1 {name=l381 lab=out}
C {lab_pin.sym} 2580 1220 0 0 {name=l382 lab=fa}
C {lab_pin.sym} 2620 1190 0 1 {name=l383 lab=po1_1}
C {lab_pin.sym} 2620 1220 0 1 {name=l384 lab=vdd}
T {output offset, law -0.2%} 2640 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1120 0 0 {name=Mpo1_0_1 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1150 0 1 {name=l385 lab=po1_1}
C {lab_pin.sym} 2580 1120 0 0 {name=l386 lab=fa}
C {lab_pin.sym} 2620 1090 0 1 {name=l387 lab=po1_2}
C {lab_pin.sym} 2620 1120 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1020 0 0 {name=Mpo1_0_2 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1050 0 1 {name=l389 lab=po1_2}
C {lab_pin.sym} 2580 1020 0 0 {name=l390 lab=fa}
C {lab_pin.sym} 2620 990 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 2620 1020 0 1 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 1220 0 0 {name=Mpo1_1_0 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1250 0 1 {name=l393 lab=out}
C {lab_pin.sym} 2740 1220 0 0 {name=l394 lab=fa}
C {lab_pin.sym} 2780 1190 0 1 {name=l395 lab=po1_1}
C {lab_pin.sym} 2780 1220 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 1120 0 0 {name=Mpo1_1_1 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1150 0 1 {name=l397 lab=po1_1}
C {lab_pin.sym} 2740 1120 0 0 {name=l398 lab=fa}
C {lab_pin.sym} 2780 1090 0 1 {name=l399 lab=po1_2}
C {lab_pin.sym} 2780 1120 0 1 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 1020 0 0 {name=Mpo1_1_2 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1050 0 1 {name=l401 lab=po1_2}
C {lab_pin.sym} 2740 1020 0 0 {name=l402 lab=fa}
C {lab_pin.sym} 2780 990 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 2780 1020 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 1220 0 0 {name=Mpo1_2_0 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 1250 0 1 {name=l405 lab=out}
C {lab_pin.sym} 2900 1220 0 0 {name=l406 lab=fa}
C {lab_pin.sym} 2940 1190 0 1 {name=l407 lab=po1_1}
C {lab_pin.sym} 2940 1220 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 1120 0 0 {name=Mpo1_2_1 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 1150 0 1 {name=l409 lab=po1_1}
C {lab_pin.sym} 2900 1120 0 0 {name=l410 lab=fa}
C {lab_pin.sym} 2940 1090 0 1 {name=l411 lab=po1_2}
C {lab_pin.sym} 2940 1120 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 1020 0 0 {name=Mpo1_2_2 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 1050 0 1 {name=l413 lab=po1_2}
C {lab_pin.sym} 2900 1020 0 0 {name=l414 lab=fa}
C {lab_pin.sym} 2940 990 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 2940 1020 0 1 {name=l416 lab=vdd}
T {k = 2} 3200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1020 0 0 {name=Mno1_0_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 990 0 1 {name=l417 lab=out}
C {lab_pin.sym} 3180 1020 0 0 {name=l418 lab=eb}
C {lab_pin.sym} 3220 1050 0 1 {name=l419 lab=no1_1}
C {lab_pin.sym} 3220 1020 0 1 {name=l420 lab=vss}
T {k = 2 only, law +0.4% here} 3240 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1120 0 0 {name=Mno1_0_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1090 0 1 {name=l421 lab=no1_1}
C {lab_pin.sym} 3180 1120 0 0 {name=l422 lab=eb}
C {lab_pin.sym} 3220 1150 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 3220 1120 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1020 0 0 {name=Mno1_1_0 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 990 0 1 {name=l425 lab=out}
C {lab_pin.sym} 3340 1020 0 0 {name=l426 lab=eb}
C {lab_pin.sym} 3380 1050 0 1 {name=l427 lab=no1_1}
C {lab_pin.sym} 3380 1020 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1120 0 0 {name=Mno1_1_1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1090 0 1 {name=l429 lab=no1_1}
C {lab_pin.sym} 3340 1120 0 0 {name=l430 lab=eb}
C {lab_pin.sym} 3380 1150 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 3380 1120 0 1 {name=l432 lab=vss}
C {capa.sym} 200 1580 0 0 {name=CW1 m=1 value=4f}
C {lab_pin.sym} 200 1550 0 1 {name=l433 lab=pb}
C {lab_pin.sym} 200 1610 0 1 {name=l434 lab=vss}
T {wire load estimate} 220 1570 0 0 0.2 0.2 {}
C {capa.sym} 320 1580 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 320 1550 0 1 {name=l435 lab=nb}
C {lab_pin.sym} 320 1610 0 1 {name=l436 lab=vss}
T {wire load estimate} 340 1570 0 0 0.2 0.2 {}
C {capa.sym} 440 1580 0 0 {name=CW3 m=1 value=4f}
C {lab_pin.sym} 440 1550 0 1 {name=l437 lab=ga}
C {lab_pin.sym} 440 1610 0 1 {name=l438 lab=vss}
T {wire load estimate} 460 1570 0 0 0.2 0.2 {}
C {capa.sym} 560 1580 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} 560 1550 0 1 {name=l439 lab=gb}
C {lab_pin.sym} 560 1610 0 1 {name=l440 lab=vss}
T {wire load estimate} 580 1570 0 0 0.2 0.2 {}
C {capa.sym} 680 1580 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 680 1550 0 1 {name=l441 lab=ha}
C {lab_pin.sym} 680 1610 0 1 {name=l442 lab=vss}
T {wire load estimate} 700 1570 0 0 0.2 0.2 {}
C {capa.sym} 800 1580 0 0 {name=CW6 m=1 value=4f}
C {lab_pin.sym} 800 1550 0 1 {name=l443 lab=hb}
C {lab_pin.sym} 800 1610 0 1 {name=l444 lab=vss}
T {wire load estimate} 820 1570 0 0 0.2 0.2 {}
C {capa.sym} 920 1580 0 0 {name=CW7 m=1 value=4f}
C {lab_pin.sym} 920 1550 0 1 {name=l445 lab=sa}
C {lab_pin.sym} 920 1610 0 1 {name=l446 lab=vss}
T {wire load estimate} 940 1570 0 0 0.2 0.2 {}
C {capa.sym} 1040 1580 0 0 {name=CW8 m=1 value=4f}
C {lab_pin.sym} 1040 1550 0 1 {name=l447 lab=sb}
C {lab_pin.sym} 1040 1610 0 1 {name=l448 lab=vss}
T {wire load estimate} 1060 1570 0 0 0.2 0.2 {}
C {capa.sym} 1160 1580 0 0 {name=CW9 m=1 value=4f}
C {lab_pin.sym} 1160 1550 0 1 {name=l449 lab=ea}
C {lab_pin.sym} 1160 1610 0 1 {name=l450 lab=vss}
T {wire load estimate} 1180 1570 0 0 0.2 0.2 {}
C {capa.sym} 1280 1580 0 0 {name=CW10 m=1 value=4f}
C {lab_pin.sym} 1280 1550 0 1 {name=l451 lab=eb}
C {lab_pin.sym} 1280 1610 0 1 {name=l452 lab=vss}
T {wire load estimate} 1300 1570 0 0 0.2 0.2 {}
C {capa.sym} 1400 1580 0 0 {name=CW11 m=1 value=4f}
C {lab_pin.sym} 1400 1550 0 1 {name=l453 lab=fa}
C {lab_pin.sym} 1400 1610 0 1 {name=l454 lab=vss}
T {wire load estimate} 1420 1570 0 0 0.2 0.2 {}
N 180 -100 180 0 {lab=inp}
N 180 0 180 100 {lab=inp}
N 180 1020 180 1120 {lab=ea}
N 180 1120 180 1220 {lab=ea}
N 220 -70 220 -30 {lab=lpa_2}
N 220 30 220 70 {lab=lpa_1}
N 220 1050 220 1090 {lab=na_1}
N 220 1150 220 1190 {lab=na_2}
N 340 -100 340 0 {lab=inp}
N 340 0 340 100 {lab=inp}
N 340 1020 340 1120 {lab=ea}
N 340 1120 340 1220 {lab=ea}
N 380 -70 380 -30 {lab=lpa_2}
N 380 30 380 70 {lab=lpa_1}
N 380 1050 380 1090 {lab=na_1}
N 380 1150 380 1190 {lab=na_2}
N 500 -100 500 0 {lab=inp}
N 500 0 500 100 {lab=inp}
N 500 1020 500 1120 {lab=ea}
N 500 1120 500 1220 {lab=ea}
N 540 -70 540 -30 {lab=lpa_2}
N 540 30 540 70 {lab=lpa_1}
N 540 1050 540 1090 {lab=na_1}
N 540 1150 540 1190 {lab=na_2}
N 780 -100 780 0 {lab=inn}
N 780 0 780 100 {lab=inn}
N 780 460 780 560 {lab=ha}
N 780 560 780 660 {lab=ha}
N 780 1020 780 1120 {lab=ea}
N 820 -70 820 -30 {lab=lpb_2}
N 820 30 820 70 {lab=lpb_1}
N 820 490 820 530 {lab=q3a_2}
N 820 590 820 630 {lab=q3a_1}
N 820 1050 820 1090 {lab=nax_1}
N 940 -100 940 0 {lab=inn}
N 940 0 940 100 {lab=inn}
N 940 460 940 560 {lab=ha}
N 940 560 940 660 {lab=ha}
N 940 1020 940 1120 {lab=ea}
N 980 -70 980 -30 {lab=lpb_2}
N 980 30 980 70 {lab=lpb_1}
N 980 490 980 530 {lab=q3a_2}
N 980 590 980 630 {lab=q3a_1}
N 980 1050 980 1090 {lab=nax_1}
N 1100 -100 1100 0 {lab=inn}
N 1100 0 1100 100 {lab=inn}
N 1100 460 1100 560 {lab=ha}
N 1100 560 1100 660 {lab=ha}
N 1140 -70 1140 -30 {lab=lpb_2}
N 1140 30 1140 70 {lab=lpb_1}
N 1140 490 1140 530 {lab=q3a_2}
N 1140 590 1140 630 {lab=q3a_1}
N 1380 -100 1380 0 {lab=inn}
N 1380 0 1380 100 {lab=inn}
N 1380 1020 1380 1120 {lab=eb}
N 1380 1120 1380 1220 {lab=eb}
N 1420 -70 1420 -30 {lab=lna_1}
N 1420 30 1420 70 {lab=lna_2}
N 1420 1050 1420 1090 {lab=nb_1}
N 1420 1150 1420 1190 {lab=nb_2}
N 1540 -100 1540 0 {lab=inn}
N 1540 0 1540 100 {lab=inn}
N 1540 1020 1540 1120 {lab=eb}
N 1540 1120 1540 1220 {lab=eb}
N 1580 -70 1580 -30 {lab=lna_1}
N 1580 30 1580 70 {lab=lna_2}
N 1580 1050 1580 1090 {lab=nb_1}
N 1580 1150 1580 1190 {lab=nb_2}
N 1700 -100 1700 0 {lab=inn}
N 1700 0 1700 100 {lab=inn}
N 1700 1020 1700 1120 {lab=eb}
N 1700 1120 1700 1220 {lab=eb}
N 1740 -70 1740 -30 {lab=lna_1}
N 1740 30 1740 70 {lab=lna_2}
N 1740 1050 1740 1090 {lab=nb_1}
N 1740 1150 1740 1190 {lab=nb_2}
N 1980 -100 1980 0 {lab=inp}
N 1980 0 1980 100 {lab=inp}
N 1980 460 1980 560 {lab=hb}
N 1980 560 1980 660 {lab=hb}
N 1980 1020 1980 1120 {lab=fa}
N 1980 1120 1980 1220 {lab=fa}
N 2020 -70 2020 -30 {lab=lnb_1}
N 2020 30 2020 70 {lab=lnb_2}
N 2020 490 2020 530 {lab=q3b_2}
N 2020 590 2020 630 {lab=q3b_1}
N 2020 1050 2020 1090 {lab=pf_2}
N 2020 1150 2020 1190 {lab=pf_1}
N 2140 -100 2140 0 {lab=inp}
N 2140 0 2140 100 {lab=inp}
N 2140 460 2140 560 {lab=hb}
N 2140 560 2140 660 {lab=hb}
N 2140 1020 2140 1120 {lab=fa}
N 2140 1120 2140 1220 {lab=fa}
N 2180 -70 2180 -30 {lab=lnb_1}
N 2180 30 2180 70 {lab=lnb_2}
N 2180 490 2180 530 {lab=q3b_2}
N 2180 590 2180 630 {lab=q3b_1}
N 2180 1050 2180 1090 {lab=pf_2}
N 2180 1150 2180 1190 {lab=pf_1}
N 2300 -100 2300 0 {lab=inp}
N 2300 0 2300 100 {lab=inp}
N 2300 460 2300 560 {lab=hb}
N 2300 560 2300 660 {lab=hb}
N 2300 1020 2300 1120 {lab=fa}
N 2300 1120 2300 1220 {lab=fa}
N 2340 -70 2340 -30 {lab=lnb_1}
N 2340 30 2340 70 {lab=lnb_2}
N 2340 490 2340 530 {lab=q3b_2}
N 2340 590 2340 630 {lab=q3b_1}
N 2340 1050 2340 1090 {lab=pf_2}
N 2340 1150 2340 1190 {lab=pf_1}
N 2580 1020 2580 1120 {lab=fa}
N 2580 1120 2580 1220 {lab=fa}
N 2620 1050 2620 1090 {lab=po1_2}
N 2620 1150 2620 1190 {lab=po1_1}
N 2740 1020 2740 1120 {lab=fa}
N 2740 1120 2740 1220 {lab=fa}
N 2780 1050 2780 1090 {lab=po1_2}
N 2780 1150 2780 1190 {lab=po1_1}
N 2900 1020 2900 1120 {lab=fa}
N 2900 1120 2900 1220 {lab=fa}
N 2940 1050 2940 1090 {lab=po1_2}
N 2940 1150 2940 1190 {lab=po1_1}
N 3180 1020 3180 1120 {lab=eb}
N 3220 1050 3220 1090 {lab=no1_1}
N 3340 1020 3340 1120 {lab=eb}
N 3380 1050 3380 1090 {lab=no1_1}
