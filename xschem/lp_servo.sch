v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/lp_servo.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=sense}
C {opin.sym} -400 -340 0 0 {name=p4 lab=inject}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ibias}
T {bias mirror} -400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -150 0 0 {name=MB l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -120 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -420 -150 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -380 -180 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -150 0 1 {name=l4 lab=vdd}
T {diode for 0.5 ua} -360 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -150 0 0 {name=MT l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l5 lab=t1}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -180 -180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -180 -150 0 1 {name=l8 lab=vdd}
T {input tail, 1 ua} -160 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 0 0 0 {name=MS l=20e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l9 lab=ns}
C {lab_pin.sym} -420 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} -380 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -380 0 0 1 {name=l12 lab=vdd}
T {about 28 na} -360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 150 0 0 {name=MN1 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l13 lab=ns}
C {lab_pin.sym} -420 150 0 0 {name=l14 lab=ns}
C {lab_pin.sym} -380 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 150 0 1 {name=l16 lab=vss}
T {weak inversion reference} -360 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 150 0 0 {name=MN2 l=50e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l17 lab=t2}
C {lab_pin.sym} -220 150 0 0 {name=l18 lab=ns}
C {lab_pin.sym} -180 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -180 150 0 1 {name=l20 lab=vss}
T {integrator tail near 90 pa} -160 190 0 0 0.15 0.15 {}
T {input stage} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M1 l=4e-6 w=15e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l21 lab=d1}
C {lab_pin.sym} -20 -150 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 20 -180 0 1 {name=l23 lab=t1}
C {lab_pin.sym} 20 -150 0 1 {name=l24 lab=t1}
T {60 um2 for offset} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=M2 l=4e-6 w=15e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 180 -150 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 220 -180 0 1 {name=l27 lab=t1}
C {lab_pin.sym} 220 -150 0 1 {name=l28 lab=t1}
T {matches m1} 240 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3 l=40e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=vss}
T {long diode sets gain near 5} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M4 l=40e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l33 lab=d2}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 220 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l36 lab=vss}
T {matches m3} 240 40 0 0 0.15 0.15 {}
T {integrator} 400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=M7 l=32e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l37 lab=m6d}
C {lab_pin.sym} 380 -150 0 0 {name=l38 lab=m6d}
C {lab_pin.sym} 420 -180 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=l40 lab=vdd}
T {narrow drains for low leakage at 105 c} 440 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=M8 l=32e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 1 {name=l41 lab=y}
C {lab_pin.sym} 580 -150 0 0 {name=l42 lab=m6d}
C {lab_pin.sym} 620 -180 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -150 0 1 {name=l44 lab=vdd}
T {matches m7} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M6 l=16e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l45 lab=m6d}
C {lab_pin.sym} 380 0 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 420 30 0 1 {name=l47 lab=t2}
C {lab_pin.sym} 420 0 0 1 {name=l48 lab=vss}
T {weak inversion, 64 um2} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5 l=16e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l49 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 620 30 0 1 {name=l51 lab=t2}
C {lab_pin.sym} 620 0 0 1 {name=l52 lab=vss}
T {matches m6} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CI model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l53 lab=y}
C {lab_pin.sym} 800 30 0 1 {name=l54 lab=vss}
T {10 pf integrator} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CFF model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l55 lab=d2}
C {lab_pin.sym} 800 -120 0 1 {name=l56 lab=y}
T {proportional path, 0.17 pf} 840 -110 0 0 0.15 0.15 {}
T {output} 1000 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MQ l=4e-6 w=6e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l57 lab=inject}
C {lab_pin.sym} 980 -150 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1020 -180 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 -150 0 1 {name=l60 lab=vdd}
T {standing 1.5 ua covers -0.5 ua at half bias} 1040 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MO l=40e-6 w=1.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l61 lab=inject}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=y}
C {lab_pin.sym} 1020 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l64 lab=vss}
T {long channel keeps g2 near 3 us} 1040 40 0 0 0.15 0.15 {}
T {wire load estimate} 0 150 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 220 0 1 {name=l65 lab=t1}
C {lab_pin.sym} 0 280 0 1 {name=l66 lab=vss}
T {wire load estimate} 20 240 0 0 0.2 0.2 {}
C {capa.sym} 100 250 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 100 220 0 1 {name=l67 lab=d1}
C {lab_pin.sym} 100 280 0 1 {name=l68 lab=vss}
T {wire load estimate} 120 240 0 0 0.2 0.2 {}
C {capa.sym} 200 250 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 200 220 0 1 {name=l69 lab=d2}
C {lab_pin.sym} 200 280 0 1 {name=l70 lab=vss}
T {wire load estimate} 220 240 0 0 0.2 0.2 {}
C {capa.sym} 300 250 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 300 220 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 300 280 0 1 {name=l72 lab=vss}
T {wire load estimate} 320 240 0 0 0.2 0.2 {}
C {capa.sym} 400 250 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 400 220 0 1 {name=l73 lab=m6d}
C {lab_pin.sym} 400 280 0 1 {name=l74 lab=vss}
T {wire load estimate} 420 240 0 0 0.2 0.2 {}
C {capa.sym} 500 250 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 500 220 0 1 {name=l75 lab=ns}
C {lab_pin.sym} 500 280 0 1 {name=l76 lab=vss}
T {wire load estimate} 520 240 0 0 0.2 0.2 {}
C {capa.sym} 600 250 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 600 220 0 1 {name=l77 lab=ibias}
C {lab_pin.sym} 600 280 0 1 {name=l78 lab=vss}
T {wire load estimate} 620 240 0 0 0.2 0.2 {}
