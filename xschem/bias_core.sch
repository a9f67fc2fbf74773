v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/bias_core.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=t0}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=t0_b}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=t1}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=t1_b}
C {ipin.sym} -600 -780 0 0 {name=p7 lab=t2}
C {ipin.sym} -600 -760 0 0 {name=p8 lab=t2_b}
C {ipin.sym} -600 -740 0 0 {name=p9 lab=t3}
C {ipin.sym} -600 -720 0 0 {name=p10 lab=t3_b}
C {ipin.sym} -600 -700 0 0 {name=p11 lab=t4}
C {ipin.sym} -600 -680 0 0 {name=p12 lab=t4_b}
C {opin.sym} -600 -660 0 0 {name=p13 lab=ib_buf}
C {opin.sym} -600 -640 0 0 {name=p14 lab=ib_servo}
C {opin.sym} -600 -620 0 0 {name=p15 lab=ib0}
C {opin.sym} -600 -600 0 0 {name=p16 lab=ib1}
C {opin.sym} -600 -580 0 0 {name=p17 lab=ib2}
C {opin.sym} -600 -560 0 0 {name=p18 lab=ib3}
C {opin.sym} -600 -540 0 0 {name=p19 lab=ib4}
C {opin.sym} -600 -520 0 0 {name=p20 lab=ib5}
C {opin.sym} -600 -500 0 0 {name=p21 lab=ib6}
C {opin.sym} -600 -480 0 0 {name=p22 lab=ib7}
C {opin.sym} -600 -460 0 0 {name=p23 lab=ib8}
C {opin.sym} -600 -440 0 0 {name=p24 lab=ib9}
C {opin.sym} -600 -420 0 0 {name=p25 lab=ib10}
C {opin.sym} -600 -400 0 0 {name=p26 lab=ib11}
C {opin.sym} -600 -380 0 0 {name=p27 lab=ib12}
C {opin.sym} -600 -360 0 0 {name=p28 lab=ib13}
C {opin.sym} -600 -340 0 0 {name=p29 lab=ib14}
C {opin.sym} -600 -320 0 0 {name=p30 lab=ib15}
C {opin.sym} -600 -300 0 0 {name=p31 lab=ib16}
C {opin.sym} -600 -280 0 0 {name=p32 lab=ib17}
C {opin.sym} -600 -260 0 0 {name=p33 lab=ib18}
C {opin.sym} -600 -240 0 0 {name=p34 lab=ib19}
C {opin.sym} -600 -220 0 0 {name=p35 lab=ib20}
C {opin.sym} -600 -200 0 0 {name=p36 lab=ib21}
C {opin.sym} -600 -180 0 0 {name=p37 lab=ib22}
C {opin.sym} -600 -160 0 0 {name=p38 lab=ib23}
T {constant-gm core} 0 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -860 0 0 {name=MP1 l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=vn}
C {lab_pin.sym} -20 -860 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -890 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -860 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -860 0 0 {name=MP2 l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 180 -860 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 220 -890 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -860 0 1 {name=l8 lab=vdd}
T {long channel for supply rejection} 60 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MN1 l=20u w=6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l9 lab=vn}
C {lab_pin.sym} -20 -700 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 20 -670 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l12 lab=vss}
T {four output units, 2 ua sets the start-up tail} 60 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -700 0 0 {name=MN2 l=20u w=24u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 180 -700 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 220 -670 0 1 {name=l15 lab=rtop}
C {lab_pin.sym} 220 -700 0 1 {name=l16 lab=vss}
T {k = 4 sets gm times rb near 0.8} 260 -760 0 0 0.2 0.2 {}
C {capa.sym} 400 -860 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 400 -890 0 1 {name=l17 lab=vp}
C {lab_pin.sym} 400 -830 0 1 {name=l18 lab=vss}
T {wire load estimate} 420 -870 0 0 0.2 0.2 {}
C {capa.sym} 400 -700 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 400 -730 0 1 {name=l19 lab=vn}
C {lab_pin.sym} 400 -670 0 1 {name=l20 lab=vss}
T {wire load estimate} 420 -710 0 0 0.2 0.2 {}
T {trimmed rb ladder} 0 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RFIX w=0.5e-6 l=122.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 1 {name=l21 lab=rtop}
C {lab_pin.sym} 0 -450 0 1 {name=l22 lab=r5}
T {fixed part shortened by the five switch resistances} 30 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -480 0 0 {name=RS0 w=0.5e-6 l=2.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -510 0 1 {name=l23 lab=r1}
C {lab_pin.sym} 150 -450 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -340 0 0 {name=MS0 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -370 0 1 {name=l25 lab=r1}
C {lab_pin.sym} 190 -340 0 0 {name=l26 lab=t0}
C {lab_pin.sym} 230 -310 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 230 -340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 350 -480 0 0 {name=RS1 w=0.5e-6 l=5.74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -510 0 1 {name=l29 lab=r2}
C {lab_pin.sym} 350 -450 0 1 {name=l30 lab=r1}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 -340 0 0 {name=MS1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -370 0 1 {name=l31 lab=r2}
C {lab_pin.sym} 390 -340 0 0 {name=l32 lab=t1}
C {lab_pin.sym} 430 -310 0 1 {name=l33 lab=r1}
C {lab_pin.sym} 430 -340 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 550 -480 0 0 {name=RS2 w=0.5e-6 l=11.61e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -510 0 1 {name=l35 lab=r3}
C {lab_pin.sym} 550 -450 0 1 {name=l36 lab=r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 -340 0 0 {name=MS2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -370 0 1 {name=l37 lab=r3}
C {lab_pin.sym} 590 -340 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 630 -310 0 1 {name=l39 lab=r2}
C {lab_pin.sym} 630 -340 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 750 -480 0 0 {name=RS3 w=0.5e-6 l=23.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -510 0 1 {name=l41 lab=r4}
C {lab_pin.sym} 750 -450 0 1 {name=l42 lab=r3}
C {sg13g2_pr/sg13_hv_nmos.sym} 810 -340 0 0 {name=MS3 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -370 0 1 {name=l43 lab=r4}
C {lab_pin.sym} 790 -340 0 0 {name=l44 lab=t3}
C {lab_pin.sym} 830 -310 0 1 {name=l45 lab=r3}
C {lab_pin.sym} 830 -340 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 950 -480 0 0 {name=RS4 w=0.5e-6 l=46.86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -510 0 1 {name=l47 lab=r5}
C {lab_pin.sym} 950 -450 0 1 {name=l48 lab=r4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1010 -340 0 0 {name=MS4 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 -370 0 1 {name=l49 lab=r5}
C {lab_pin.sym} 990 -340 0 0 {name=l50 lab=t4}
C {lab_pin.sym} 1030 -310 0 1 {name=l51 lab=r4}
C {lab_pin.sym} 1030 -340 0 1 {name=l52 lab=vss}
T {segment i is 2^i trim steps plus the switch resistance} 150 -560 0 0 0.2 0.2 {}
T {switches near 70 ohm, under 0.1% of rb} 210 -400 0 0 0.2 0.2 {}
T {the ladder stays within 0.25 v of vss, so the switches are nmos only and t0_b to t4_b are left open} 150 -280 0 0 0.2 0.2 {}
T {start-up} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MU1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l53 lab=su}
C {lab_pin.sym} -20 -120 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 20 -150 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 20 0 0 {name=MU2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l57 lab=sense}
C {lab_pin.sym} -20 20 0 0 {name=l58 lab=vn}
C {lab_pin.sym} 20 -10 0 1 {name=l59 lab=su}
C {lab_pin.sym} 20 20 0 1 {name=l60 lab=vdd}
T {weak pull-up, about 0.2 ua while running} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 20 0 0 {name=MU3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l61 lab=sense}
C {lab_pin.sym} 180 20 0 0 {name=l62 lab=vn}
C {lab_pin.sym} 220 50 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 220 20 0 1 {name=l64 lab=vss}
T {trips near vn = 0.7 v} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MU4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l65 lab=vp}
C {lab_pin.sym} 380 -120 0 0 {name=l66 lab=sense}
C {lab_pin.sym} 420 -90 0 1 {name=l67 lab=vn}
C {lab_pin.sym} 420 -120 0 1 {name=l68 lab=vss}
T {kick from vp into vn until vn rises} 460 -180 0 0 0.2 0.2 {}
C {capa.sym} 600 20 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 600 -10 0 1 {name=l69 lab=sense}
C {lab_pin.sym} 600 50 0 1 {name=l70 lab=vss}
T {wire load estimate} 620 10 0 0 0.2 0.2 {}
C {capa.sym} 600 -120 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 600 -150 0 1 {name=l71 lab=su}
C {lab_pin.sym} 600 -90 0 1 {name=l72 lab=vss}
T {wire load estimate} 620 -130 0 0 0.2 0.2 {}
T {output mirrors} 0 140 0 0 0.3 0.3 {}
T {30 um2 strong inversion for 1% matching, long for output resistance} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MO0 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l73 lab=ib0}
C {lab_pin.sym} -20 260 0 0 {name=l74 lab=vn}
C {lab_pin.sym} 20 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 260 0 0 {name=MO1 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l77 lab=ib1}
C {lab_pin.sym} 140 260 0 0 {name=l78 lab=vn}
C {lab_pin.sym} 180 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 180 260 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=MO2 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l81 lab=ib2}
C {lab_pin.sym} 300 260 0 0 {name=l82 lab=vn}
C {lab_pin.sym} 340 290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 260 0 0 {name=MO3 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l85 lab=ib3}
C {lab_pin.sym} 460 260 0 0 {name=l86 lab=vn}
C {lab_pin.sym} 500 290 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MO4 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l89 lab=ib4}
C {lab_pin.sym} 620 260 0 0 {name=l90 lab=vn}
C {lab_pin.sym} 660 290 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MO5 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l93 lab=ib5}
C {lab_pin.sym} 780 260 0 0 {name=l94 lab=vn}
C {lab_pin.sym} 820 290 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MO6 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l97 lab=ib6}
C {lab_pin.sym} 940 260 0 0 {name=l98 lab=vn}
C {lab_pin.sym} 980 290 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 260 0 0 {name=MO7 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l101 lab=ib7}
C {lab_pin.sym} 1100 260 0 0 {name=l102 lab=vn}
C {lab_pin.sym} 1140 290 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=MO8 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l105 lab=ib8}
C {lab_pin.sym} 1260 260 0 0 {name=l106 lab=vn}
C {lab_pin.sym} 1300 290 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MO9 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l109 lab=ib9}
C {lab_pin.sym} -20 380 0 0 {name=l110 lab=vn}
C {lab_pin.sym} 20 410 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 380 0 0 {name=MO10 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 1 {name=l113 lab=ib10}
C {lab_pin.sym} 140 380 0 0 {name=l114 lab=vn}
C {lab_pin.sym} 180 410 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 180 380 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 380 0 0 {name=MO11 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l117 lab=ib11}
C {lab_pin.sym} 300 380 0 0 {name=l118 lab=vn}
C {lab_pin.sym} 340 410 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 340 380 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 380 0 0 {name=MO12 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 350 0 1 {name=l121 lab=ib12}
C {lab_pin.sym} 460 380 0 0 {name=l122 lab=vn}
C {lab_pin.sym} 500 410 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 500 380 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 380 0 0 {name=MO13 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 350 0 1 {name=l125 lab=ib13}
C {lab_pin.sym} 620 380 0 0 {name=l126 lab=vn}
C {lab_pin.sym} 660 410 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 660 380 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 380 0 0 {name=MO14 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l129 lab=ib14}
C {lab_pin.sym} 780 380 0 0 {name=l130 lab=vn}
C {lab_pin.sym} 820 410 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 380 0 0 {name=MO15 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 350 0 1 {name=l133 lab=ib15}
C {lab_pin.sym} 940 380 0 0 {name=l134 lab=vn}
C {lab_pin.sym} 980 410 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 980 380 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 380 0 0 {name=MO16 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 350 0 1 {name=l137 lab=ib16}
C {lab_pin.sym} 1100 380 0 0 {name=l138 lab=vn}
C {lab_pin.sym} 1140 410 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1140 380 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 380 0 0 {name=MO17 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 350 0 1 {name=l141 lab=ib17}
C {lab_pin.sym} 1260 380 0 0 {name=l142 lab=vn}
C {lab_pin.sym} 1300 410 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1300 380 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MO18 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l145 lab=ib18}
C {lab_pin.sym} -20 500 0 0 {name=l146 lab=vn}
C {lab_pin.sym} 20 530 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 500 0 0 {name=MO19 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 1 {name=l149 lab=ib19}
C {lab_pin.sym} 140 500 0 0 {name=l150 lab=vn}
C {lab_pin.sym} 180 530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 180 500 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 500 0 0 {name=MO20 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l153 lab=ib20}
C {lab_pin.sym} 300 500 0 0 {name=l154 lab=vn}
C {lab_pin.sym} 340 530 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 340 500 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 500 0 0 {name=MO21 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l157 lab=ib21}
C {lab_pin.sym} 460 500 0 0 {name=l158 lab=vn}
C {lab_pin.sym} 500 530 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 500 500 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 500 0 0 {name=MO22 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l161 lab=ib22}
C {lab_pin.sym} 620 500 0 0 {name=l162 lab=vn}
C {lab_pin.sym} 660 530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 660 500 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MO23 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l165 lab=ib23}
C {lab_pin.sym} 780 500 0 0 {name=l166 lab=vn}
C {lab_pin.sym} 820 530 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 500 0 0 {name=MOS l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l169 lab=ib_servo}
C {lab_pin.sym} 940 500 0 0 {name=l170 lab=vn}
C {lab_pin.sym} 980 530 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 980 500 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 500 0 0 {name=MOB l=20u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l173 lab=ib_buf}
C {lab_pin.sym} 1100 500 0 0 {name=l174 lab=vn}
C {lab_pin.sym} 1140 530 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1140 500 0 1 {name=l176 lab=vss}
T {two units for 1 ua} 1180 440 0 0 0.2 0.2 {}
