v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gm_slice.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -820 0 0 {name=p5 lab=out}
C {opin.sym} -600 -800 0 0 {name=p6 lab=out2}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=ibias}
C {ipin.sym} -600 -760 0 0 {name=p8 lab=en}
C {ipin.sym} -600 -740 0 0 {name=p9 lab=en2}
T {enable inverters} -100 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mien l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {minimum size, static gate} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=Mienn l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {minimum size, static gate} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=Mie2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=en2b}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=en2}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {minimum size, static gate} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=Mie2n l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=en2b}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=en2}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {minimum size, static gate} 820 40 0 0 0.15 0.15 {}
T {bias input and copies} -100 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=Msbias l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=pb}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=ibias}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {opens ibias when off} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=Mpb l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 240 220 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 280 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 220 0 1 {name=l24 lab=vdd}
T {long l for matching} 300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=Mcsa l=16u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l25 lab=ga}
C {lab_pin.sym} 500 220 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 540 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 540 220 0 1 {name=l28 lab=vdd}
T {wide for headroom at slow_hot, 0.24 ua} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=Mcsb l=16u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l29 lab=gb}
C {lab_pin.sym} 760 220 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 800 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 800 220 0 1 {name=l32 lab=vdd}
T {wide for headroom at slow_hot, 0.24 ua} 820 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=Mcsr l=16u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1020 220 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1060 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 220 0 1 {name=l36 lab=vdd}
T {nmos reference feed, 0.16 ua} 1080 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=Mnref l=16u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 1280 220 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1320 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l40 lab=vss}
T {long l for matching} 1340 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 220 0 0 {name=Mcna l=16u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l41 lab=ha}
C {lab_pin.sym} 1540 220 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1580 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l44 lab=vss}
T {wide for headroom at slow_hot, 0.24 ua} 1600 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 220 0 0 {name=Mcnb l=16u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l45 lab=hb}
C {lab_pin.sym} 1800 220 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1840 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1840 220 0 1 {name=l48 lab=vss}
T {wide for headroom at slow_hot, 0.24 ua} 1860 260 0 0 0.15 0.15 {}
T {level shifters} -100 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=Mlpa l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=ga}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=ga}
T {bulk at source, low overdrive for headroom} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=Mlpb l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 280 410 0 1 {name=l55 lab=gb}
C {lab_pin.sym} 280 440 0 1 {name=l56 lab=gb}
T {bulk at source, low overdrive for headroom} 300 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=Mlna l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 540 470 0 1 {name=l59 lab=ha}
C {lab_pin.sym} 540 440 0 1 {name=l60 lab=vss}
T {strong inversion, tracks mq1 overdrive} 560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=Mlnb l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 800 470 0 1 {name=l63 lab=hb}
C {lab_pin.sym} 800 440 0 1 {name=l64 lab=vss}
T {strong inversion, tracks mq1 overdrive} 820 480 0 0 0.15 0.15 {}
T {cross-coupled quad} -100 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=Mq1a l=2u w=1.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=ga}
C {lab_pin.sym} 20 690 0 1 {name=l67 lab=sa}
C {lab_pin.sym} 20 660 0 1 {name=l68 lab=vss}
T {wide so that slow_hot reaches its gm} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=Mq3a l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l69 lab=ea}
C {lab_pin.sym} 240 660 0 0 {name=l70 lab=ha}
C {lab_pin.sym} 280 630 0 1 {name=l71 lab=sa}
C {lab_pin.sym} 280 660 0 1 {name=l72 lab=sa}
T {strong inversion for linearity} 300 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=Mq1b l=2u w=1.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 500 660 0 0 {name=l74 lab=gb}
C {lab_pin.sym} 540 690 0 1 {name=l75 lab=sb}
C {lab_pin.sym} 540 660 0 1 {name=l76 lab=vss}
T {wide so that slow_hot reaches its gm} 560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=Mq3b l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l77 lab=eb}
C {lab_pin.sym} 760 660 0 0 {name=l78 lab=hb}
C {lab_pin.sym} 800 630 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 800 660 0 1 {name=l80 lab=sb}
T {strong inversion for linearity} 820 700 0 0 0.15 0.15 {}
T {sensing mirrors} -100 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=Mna l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l81 lab=ea}
C {lab_pin.sym} -20 880 0 0 {name=l82 lab=ea}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l84 lab=vss}
T {area for 3 % gm sigma, 40 mhz pole} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=Mnax l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l85 lab=fa}
C {lab_pin.sym} 240 880 0 0 {name=l86 lab=ea}
C {lab_pin.sym} 280 910 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l88 lab=vss}
T {area for 3 % gm sigma, 40 mhz pole} 300 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=Mnb l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l89 lab=eb}
C {lab_pin.sym} 500 880 0 0 {name=l90 lab=eb}
C {lab_pin.sym} 540 910 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=l92 lab=vss}
T {area for 3 % gm sigma, 30 mhz pole} 560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=Mpf l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 910 0 1 {name=l93 lab=fa}
C {lab_pin.sym} 760 880 0 0 {name=l94 lab=fa}
C {lab_pin.sym} 800 850 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 800 880 0 1 {name=l96 lab=vdd}
T {pmos copy of branch a, 40 mhz pole} 820 920 0 0 0.15 0.15 {}
T {outputs} -100 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=Mpo1 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l97 lab=out}
C {lab_pin.sym} -20 1100 0 0 {name=l98 lab=fa}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l100 lab=vdd}
T {l for 50 mohm with mno1} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=Mno1 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l101 lab=out}
C {lab_pin.sym} 240 1100 0 0 {name=l102 lab=eb}
C {lab_pin.sym} 280 1130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 1100 0 1 {name=l104 lab=vss}
T {l for 50 mohm with mpo1} 300 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=Mpo2 l=1.8u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l105 lab=p2}
C {lab_pin.sym} 500 1100 0 0 {name=l106 lab=fa}
C {lab_pin.sym} 540 1070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 540 1100 0 1 {name=l108 lab=vdd}
T {same as mpo1} 560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=Mno2 l=3.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l109 lab=n2}
C {lab_pin.sym} 760 1100 0 0 {name=l110 lab=eb}
C {lab_pin.sym} 800 1130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l112 lab=vss}
T {same as mno1} 820 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=Ms2p l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l113 lab=out2}
C {lab_pin.sym} 1020 1100 0 0 {name=l114 lab=en2b}
C {lab_pin.sym} 1060 1070 0 1 {name=l115 lab=p2}
C {lab_pin.sym} 1060 1100 0 1 {name=l116 lab=vdd}
T {out2 switch, 25 mv drop} 1080 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=Ms2n l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l117 lab=out2}
C {lab_pin.sym} 1280 1100 0 0 {name=l118 lab=en2}
C {lab_pin.sym} 1320 1130 0 1 {name=l119 lab=n2}
C {lab_pin.sym} 1320 1100 0 1 {name=l120 lab=vss}
T {out2 switch, 10 mv drop} 1340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1100 0 0 {name=Mc2p l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 1 {name=l121 lab=p2}
C {lab_pin.sym} 1540 1100 0 0 {name=l122 lab=en2}
C {lab_pin.sym} 1580 1070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1580 1100 0 1 {name=l124 lab=vdd}
T {holds p2 at vdd while out2 is off} 1600 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1100 0 0 {name=Mc2n l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l125 lab=n2}
C {lab_pin.sym} 1800 1100 0 0 {name=l126 lab=en2b}
C {lab_pin.sym} 1840 1130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 1100 0 1 {name=l128 lab=vss}
T {holds n2 at vss while out2 is off} 1860 1140 0 0 0.15 0.15 {}
T {off-state clamps} -100 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=Mspb l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l129 lab=pb}
C {lab_pin.sym} -20 1320 0 0 {name=l130 lab=en}
C {lab_pin.sym} 20 1290 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l132 lab=vdd}
T {minimum size, small junction} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 0 {name=Msnb l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l133 lab=nb}
C {lab_pin.sym} 240 1320 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 280 1350 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 280 1320 0 1 {name=l136 lab=vss}
T {minimum size, static gate} 300 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=Msga l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l137 lab=ga}
C {lab_pin.sym} 500 1320 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 540 1350 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l140 lab=vss}
T {minimum size, static gate} 560 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1320 0 0 {name=Msgb l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l141 lab=gb}
C {lab_pin.sym} 760 1320 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 800 1350 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l144 lab=vss}
T {minimum size, static gate} 820 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1320 0 0 {name=Msha l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l145 lab=ha}
C {lab_pin.sym} 1020 1320 0 0 {name=l146 lab=en}
C {lab_pin.sym} 1060 1290 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1060 1320 0 1 {name=l148 lab=vdd}
T {minimum size, static gate} 1080 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1320 0 0 {name=Mshb l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 1 {name=l149 lab=hb}
C {lab_pin.sym} 1280 1320 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1320 1290 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1320 1320 0 1 {name=l152 lab=vdd}
T {minimum size, static gate} 1340 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1320 0 0 {name=Msea l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=l153 lab=ea}
C {lab_pin.sym} 1540 1320 0 0 {name=l154 lab=enb}
C {lab_pin.sym} 1580 1350 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 1320 0 1 {name=l156 lab=vss}
T {minimum size, static gate} 1600 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1320 0 0 {name=Mseb l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 1 {name=l157 lab=eb}
C {lab_pin.sym} 1800 1320 0 0 {name=l158 lab=enb}
C {lab_pin.sym} 1840 1350 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1840 1320 0 1 {name=l160 lab=vss}
T {minimum size, static gate} 1860 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1320 0 0 {name=Msfa l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1350 0 1 {name=l161 lab=fa}
C {lab_pin.sym} 2060 1320 0 0 {name=l162 lab=en}
C {lab_pin.sym} 2100 1290 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2100 1320 0 1 {name=l164 lab=vdd}
T {minimum size, static gate} 2120 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1320 0 0 {name=Mssa l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1290 0 1 {name=l165 lab=sa}
C {lab_pin.sym} 2320 1320 0 0 {name=l166 lab=enb}
C {lab_pin.sym} 2360 1350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2360 1320 0 1 {name=l168 lab=vss}
T {holds sa, else open between two off devices at -40 c} 2380 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1320 0 0 {name=Mssb l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1290 0 1 {name=l169 lab=sb}
C {lab_pin.sym} 2580 1320 0 0 {name=l170 lab=enb}
C {lab_pin.sym} 2620 1350 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2620 1320 0 1 {name=l172 lab=vss}
T {holds sb, else open between two off devices at -40 c} 2640 1360 0 0 0.15 0.15 {}
