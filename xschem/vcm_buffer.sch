v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/vcm_buffer.py, edit that file and not this one} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {opin.sym} -700 -360 0 0 {name=p3 lab=vcm}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=fb}
C {iopin.sym} -700 -320 0 0 {name=p5 lab=ibias}
T {filtered divider} -700 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -700 -150 0 0 {name=RT1 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -700 -120 0 1 {name=l2 lab=dt1}
T {rhigh, rppd would be 6.4 mm a leg} -660 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -550 -150 0 0 {name=RB1 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -550 -180 0 1 {name=l3 lab=div}
C {lab_pin.sym} -550 -120 0 1 {name=l4 lab=db1}
C {sg13g2_pr/rhigh.sym} -400 -150 0 0 {name=RF1 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -180 0 1 {name=l5 lab=div}
C {lab_pin.sym} -400 -120 0 1 {name=l6 lab=df1}
C {sg13g2_pr/rhigh.sym} -250 -150 0 0 {name=RG1 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -180 0 1 {name=l7 lab=mid}
C {lab_pin.sym} -250 -120 0 1 {name=l8 lab=dg1}
C {sg13g2_pr/rhigh.sym} -700 -50 0 0 {name=RT2 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -80 0 1 {name=l9 lab=dt1}
C {lab_pin.sym} -700 -20 0 1 {name=l10 lab=dt2}
C {sg13g2_pr/rhigh.sym} -550 -50 0 0 {name=RB2 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -550 -80 0 1 {name=l11 lab=db1}
C {lab_pin.sym} -550 -20 0 1 {name=l12 lab=db2}
C {sg13g2_pr/rhigh.sym} -400 -50 0 0 {name=RF2 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -80 0 1 {name=l13 lab=df1}
C {lab_pin.sym} -400 -20 0 1 {name=l14 lab=df2}
C {sg13g2_pr/rhigh.sym} -250 -50 0 0 {name=RG2 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -80 0 1 {name=l15 lab=dg1}
C {lab_pin.sym} -250 -20 0 1 {name=l16 lab=dg2}
C {sg13g2_pr/rhigh.sym} -700 50 0 0 {name=RT3 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 20 0 1 {name=l17 lab=dt2}
C {lab_pin.sym} -700 80 0 1 {name=l18 lab=dt3}
C {sg13g2_pr/rhigh.sym} -550 50 0 0 {name=RB3 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -550 20 0 1 {name=l19 lab=db2}
C {lab_pin.sym} -550 80 0 1 {name=l20 lab=db3}
C {sg13g2_pr/rhigh.sym} -400 50 0 0 {name=RF3 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 20 0 1 {name=l21 lab=df2}
C {lab_pin.sym} -400 80 0 1 {name=l22 lab=df3}
C {sg13g2_pr/rhigh.sym} -250 50 0 0 {name=RG3 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 20 0 1 {name=l23 lab=dg2}
C {lab_pin.sym} -250 80 0 1 {name=l24 lab=dg3}
C {sg13g2_pr/rhigh.sym} -700 150 0 0 {name=RT4 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 120 0 1 {name=l25 lab=dt3}
C {lab_pin.sym} -700 180 0 1 {name=l26 lab=div}
C {sg13g2_pr/rhigh.sym} -550 150 0 0 {name=RB4 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -550 120 0 1 {name=l27 lab=db3}
C {lab_pin.sym} -550 180 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rhigh.sym} -400 150 0 0 {name=RF4 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 120 0 1 {name=l29 lab=df3}
C {lab_pin.sym} -400 180 0 1 {name=l30 lab=mid}
C {sg13g2_pr/rhigh.sym} -250 150 0 0 {name=RG4 w=0.5e-6 l=279e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 120 0 1 {name=l31 lab=dg3}
C {lab_pin.sym} -250 180 0 1 {name=l32 lab=ref}
C {sg13g2_pr/cap_cmim.sym} -700 300 0 0 {name=CA model=cap_cmim w=89e-6 l=89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 270 0 1 {name=l33 lab=div}
C {lab_pin.sym} -700 330 0 1 {name=l34 lab=vss}
T {first pole near 8 khz} -660 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -550 300 0 0 {name=CF model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -550 270 0 1 {name=l35 lab=mid}
C {lab_pin.sym} -550 330 0 1 {name=l36 lab=vss}
T {second pole near 8 khz} -510 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=CG model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 270 0 1 {name=l37 lab=ref}
C {lab_pin.sym} -400 330 0 1 {name=l38 lab=vss}
T {third pole near 16 khz, rhigh drops 17% at 105 c} -360 340 0 0 0.15 0.15 {}
T {bias mirror} 100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MB l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l39 lab=ibias}
C {lab_pin.sym} 80 -150 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 120 -180 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 120 -150 0 1 {name=l42 lab=vdd}
T {diode for 1 ua} 140 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 -50 0 0 {name=RN w=0.5e-6 l=169e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -80 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} 100 -20 0 1 {name=l44 lab=pbias}
T {bias noise filter, 500 kohm} 140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 -50 0 0 {name=CN model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -80 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 200 -20 0 1 {name=l46 lab=pbias}
T {pole near 100 khz} 240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MT l=4e-6 w=12e-6 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -120 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 280 -150 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 320 -180 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 320 -150 0 1 {name=l50 lab=vdd}
T {tail, 6 units} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=M7 l=4e-6 w=36e-6 ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -120 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 480 -150 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 520 -180 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 520 -150 0 1 {name=l54 lab=vdd}
T {second stage load, 18 units for 1/gm6 near 2 kohm at 2 mhz} 540 -110 0 0 0.15 0.15 {}
T {input stage} 100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=M1 l=1e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 80 100 0 0 {name=l56 lab=fb}
C {lab_pin.sym} 120 70 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l58 lab=tail}
T {weak inversion for noise} 140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M2 l=1e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l59 lab=out1}
C {lab_pin.sym} 280 100 0 0 {name=l60 lab=ref}
C {lab_pin.sym} 320 70 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 320 100 0 1 {name=l62 lab=tail}
T {matches m1} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=M3 l=4e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 80 250 0 0 {name=l64 lab=n1}
C {lab_pin.sym} 120 280 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 120 250 0 1 {name=l66 lab=vss}
T {low gm load} 140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M4 l=4e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l67 lab=out1}
C {lab_pin.sym} 280 250 0 0 {name=l68 lab=n1}
C {lab_pin.sym} 320 280 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l70 lab=vss}
T {matches m3} 340 290 0 0 0.15 0.15 {}
T {output stage} 500 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=M6 l=2e-6 w=80e-6 ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 480 250 0 0 {name=l72 lab=out1}
C {lab_pin.sym} 520 280 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l74 lab=vss}
T {gm well above the pair for p2, and vcm stiff against the outputs' loads} 540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RZ w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 1 {name=l75 lab=out1}
C {lab_pin.sym} 700 130 0 1 {name=l76 lab=zc}
T {10 kohm, zero above crossover} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=CC model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 220 0 1 {name=l77 lab=zc}
C {lab_pin.sym} 700 280 0 1 {name=l78 lab=vcm}
T {3 pf miller} 740 290 0 0 0.15 0.15 {}
T {wire load estimate} 100 400 0 0 0.2 0.2 {}
C {capa.sym} 100 500 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 100 470 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 100 530 0 1 {name=l80 lab=vss}
T {wire load estimate} 120 490 0 0 0.2 0.2 {}
C {capa.sym} 200 500 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 200 470 0 1 {name=l81 lab=n1}
C {lab_pin.sym} 200 530 0 1 {name=l82 lab=vss}
T {wire load estimate} 220 490 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 300 470 0 1 {name=l83 lab=out1}
C {lab_pin.sym} 300 530 0 1 {name=l84 lab=vss}
T {wire load estimate} 320 490 0 0 0.2 0.2 {}
C {capa.sym} 400 500 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 400 470 0 1 {name=l85 lab=zc}
C {lab_pin.sym} 400 530 0 1 {name=l86 lab=vss}
T {wire load estimate} 420 490 0 0 0.2 0.2 {}
C {capa.sym} 500 500 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 500 470 0 1 {name=l87 lab=ibias}
C {lab_pin.sym} 500 530 0 1 {name=l88 lab=vss}
T {wire load estimate} 520 490 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 600 470 0 1 {name=l89 lab=pbias}
C {lab_pin.sym} 600 530 0 1 {name=l90 lab=vss}
T {wire load estimate} 620 490 0 0 0.2 0.2 {}
N -700 -120 -700 -80 {lab=dt1}
N -700 -20 -700 20 {lab=dt2}
N -700 80 -700 120 {lab=dt3}
N -700 180 -700 270 {lab=div}
N -550 -120 -550 -80 {lab=db1}
N -550 -20 -550 20 {lab=db2}
N -550 80 -550 120 {lab=db3}
N -400 -120 -400 -80 {lab=df1}
N -400 -20 -400 20 {lab=df2}
N -400 80 -400 120 {lab=df3}
N -250 -120 -250 -80 {lab=dg1}
N -250 -20 -250 20 {lab=dg2}
N -250 80 -250 120 {lab=dg3}
N 120 130 120 220 {lab=n1}
N 320 -120 320 70 {lab=tail}
N 320 130 320 220 {lab=out1}
N 520 -120 520 220 {lab=vcm}
N 700 130 700 220 {lab=zc}
