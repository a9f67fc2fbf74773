v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/c3_bank.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=lp}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=t4}
T {c3 that follows the code} 0 -380 0 0 0.3 0.3 {}
T {lsb 39.3 ff, 0.678% of c3 a code, straight within 1.6% of (1 + 0.442 g)/(1 + 0.442)} 0 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=CF model=cap_cmim w=58.10u l=58.10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -290 0 1 {name=l1 lab=lp}
C {lab_pin.sym} 0 -230 0 1 {name=l2 lab=vss}
T {5.07 pf held at every code} 40 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 -260 0 0 {name=C0 model=cap_cmim w=5.07u l=5.07u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -290 0 1 {name=l3 lab=lp}
C {lab_pin.sym} 200 -230 0 1 {name=l4 lab=b0}
T {39 ff} 240 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=MS0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=b0}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=t0}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=vss}
T {ron c near 0.33 ns, the lsb at the least width} 240 -80 0 0 0.15 0.15 {}
C {capa.sym} 200 20 0 0 {name=CW0 m=1 value=2f}
C {lab_pin.sym} 200 -10 0 1 {name=l9 lab=b0}
C {lab_pin.sym} 200 50 0 1 {name=l10 lab=vss}
T {wire load estimate} 220 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -260 0 0 {name=C1 model=cap_cmim w=7.19u l=7.19u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -290 0 1 {name=l11 lab=lp}
C {lab_pin.sym} 400 -230 0 1 {name=l12 lab=b1}
T {79 ff} 440 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MS1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l13 lab=b1}
C {lab_pin.sym} 380 -120 0 0 {name=l14 lab=t1}
C {lab_pin.sym} 420 -90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l16 lab=vss}
C {capa.sym} 400 20 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 400 -10 0 1 {name=l17 lab=b1}
C {lab_pin.sym} 400 50 0 1 {name=l18 lab=vss}
T {wire load estimate} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -260 0 0 {name=C2 model=cap_cmim w=10.19u l=10.19u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -290 0 1 {name=l19 lab=lp}
C {lab_pin.sym} 600 -230 0 1 {name=l20 lab=b2}
T {157 ff} 640 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l21 lab=b2}
C {lab_pin.sym} 580 -120 0 0 {name=l22 lab=t2}
C {lab_pin.sym} 620 -90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l24 lab=vss}
C {capa.sym} 600 20 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 600 -10 0 1 {name=l25 lab=b2}
C {lab_pin.sym} 600 50 0 1 {name=l26 lab=vss}
T {wire load estimate} 620 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -260 0 0 {name=C3 model=cap_cmim w=14.43u l=14.43u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -290 0 1 {name=l27 lab=lp}
C {lab_pin.sym} 800 -230 0 1 {name=l28 lab=b3}
T {314 ff} 840 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l29 lab=b3}
C {lab_pin.sym} 780 -120 0 0 {name=l30 lab=t3}
C {lab_pin.sym} 820 -90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=l32 lab=vss}
C {capa.sym} 800 20 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 800 -10 0 1 {name=l33 lab=b3}
C {lab_pin.sym} 800 50 0 1 {name=l34 lab=vss}
T {wire load estimate} 820 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -260 0 0 {name=C4 model=cap_cmim w=20.42u l=20.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -290 0 1 {name=l35 lab=lp}
C {lab_pin.sym} 1000 -230 0 1 {name=l36 lab=b4}
T {629 ff} 1040 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -120 0 0 {name=MS4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l37 lab=b4}
C {lab_pin.sym} 980 -120 0 0 {name=l38 lab=t4}
C {lab_pin.sym} 1020 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -120 0 1 {name=l40 lab=vss}
T {ron c near 0.33 ns, the lsb at the least width} 1040 -80 0 0 0.15 0.15 {}
C {capa.sym} 1000 20 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1000 -10 0 1 {name=l41 lab=b4}
C {lab_pin.sym} 1000 50 0 1 {name=l42 lab=vss}
T {wire load estimate} 1020 10 0 0 0.2 0.2 {}
N 200 -230 200 -10 {lab=b0}
N 400 -230 400 -10 {lab=b1}
N 600 -230 600 -10 {lab=b2}
N 800 -230 800 -10 {lab=b3}
N 1000 -230 1000 -10 {lab=b4}
