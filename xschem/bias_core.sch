v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/bias_core.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {opin.sym} -600 -860 0 0 {name=p3 lab=ib_buf}
C {opin.sym} -600 -840 0 0 {name=p4 lab=ib_servo}
C {opin.sym} -600 -820 0 0 {name=p5 lab=ir_tune}
C {opin.sym} -600 -800 0 0 {name=p6 lab=ir_ladder}
T {constant-gm core} 0 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -860 0 0 {name=MP1 l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=vn}
C {lab_pin.sym} -20 -860 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -890 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -860 0 1 {name=l4 lab=vdd}
T {long channel for supply rejection} 40 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -860 0 0 {name=MP2 l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 180 -860 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 220 -890 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -860 0 1 {name=l8 lab=vdd}
T {matched to mp1} 240 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MN1 l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l9 lab=vn}
C {lab_pin.sym} -20 -700 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 20 -670 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l12 lab=vss}
T {unit of every output copy} 40 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -700 0 0 {name=MN2 l=8u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 180 -700 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 220 -670 0 1 {name=l15 lab=rb}
C {lab_pin.sym} 220 -700 0 1 {name=l16 lab=vss}
T {k = 4} 240 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -540 0 0 {name=RB w=0.5e-6 l=196.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -570 0 1 {name=l17 lab=rb}
C {lab_pin.sym} 200 -510 0 1 {name=l18 lab=vss}
T {fixed rppd, sets i_r near 1 ua} 240 -500 0 0 0.15 0.15 {}
C {capa.sym} 400 -860 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 400 -890 0 1 {name=l19 lab=vp}
C {lab_pin.sym} 400 -830 0 1 {name=l20 lab=vss}
T {wire load estimate} 420 -870 0 0 0.2 0.2 {}
C {capa.sym} 400 -700 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 400 -730 0 1 {name=l21 lab=vn}
C {lab_pin.sym} 400 -670 0 1 {name=l22 lab=vss}
T {wire load estimate} 420 -710 0 0 0.2 0.2 {}
T {start-up} 700 -980 0 0 0.3 0.3 {}
T {the pull-up never turns off, so the zero-current state is no dc solution} 700 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -860 0 0 {name=MU1 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l23 lab=su}
C {lab_pin.sym} 680 -860 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 720 -890 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 720 -860 0 1 {name=l26 lab=vdd}
T {always on, 0.1 to 0.3 ua} 740 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -700 0 0 {name=MU2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l27 lab=su}
C {lab_pin.sym} 680 -700 0 0 {name=l28 lab=vn}
C {lab_pin.sym} 720 -670 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 720 -700 0 1 {name=l30 lab=vss}
T {holds su near vss once vn is up} 740 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -780 0 0 {name=MU3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -810 0 1 {name=l31 lab=vp}
C {lab_pin.sym} 880 -780 0 0 {name=l32 lab=su}
C {lab_pin.sym} 920 -750 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 920 -780 0 1 {name=l34 lab=vss}
T {pulls the mirror on while vn is low} 940 -740 0 0 0.15 0.15 {}
C {capa.sym} 1000 -700 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1000 -730 0 1 {name=l35 lab=su}
C {lab_pin.sym} 1000 -670 0 1 {name=l36 lab=vss}
T {wire load estimate} 1020 -710 0 0 0.2 0.2 {}
T {outputs} 1300 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -540 0 0 {name=MOT l=16u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 1 {name=l37 lab=ir_tune}
C {lab_pin.sym} 1280 -540 0 0 {name=l38 lab=vn}
C {lab_pin.sym} 1320 -510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 -540 0 1 {name=l40 lab=vss}
T {half i_r for the loop's pmos copies} 1340 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -540 0 0 {name=MOL l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l41 lab=ir_ladder}
C {lab_pin.sym} 1480 -540 0 0 {name=l42 lab=vn}
C {lab_pin.sym} 1520 -510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 -540 0 1 {name=l44 lab=vss}
T {one finger of mot, i_r/4 out of the tap string; a stack drifted 0.5% over temperature} 1540 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -540 0 0 {name=MOB l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -570 0 1 {name=l45 lab=ib_buf}
C {lab_pin.sym} 1680 -540 0 0 {name=l46 lab=vn}
C {lab_pin.sym} 1720 -510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -540 0 1 {name=l48 lab=vss}
T {1 ua} 1740 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -540 0 0 {name=MOS l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -570 0 1 {name=l49 lab=ib_servo}
C {lab_pin.sym} 1880 -540 0 0 {name=l50 lab=vn}
C {lab_pin.sym} 1920 -510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1920 -540 0 1 {name=l52 lab=vss}
T {0.5 ua} 1940 -500 0 0 0.15 0.15 {}
N 20 -830 20 -730 {lab=vn}
N 220 -830 220 -730 {lab=vp}
N 720 -830 720 -730 {lab=su}
