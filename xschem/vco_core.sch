v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=tail_top}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=tail_bot}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vbias_tail}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail_top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbias_tail}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {30 bias units, 1.5 mA nominal. More current only pushes the swing past the rails} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CX model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=tail_top}
T {5 pF shunts tail noise near 2f0} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=gp1}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=tail_bot}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=tail_bot}
T {Vsg near 0.6 V at 0.7 mA leaves 0.26 V on the tail, well on tail_bot} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=gp2}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=tail_bot}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=tail_bot}
T {as MP1} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=gn1}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=vss}
T {Vgs at 0.7 mA puts the drains near 0.5 V} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=outn}
C {lab_pin.sym} -20 160 0 0 {name=l20 lab=gn2}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l22 lab=vss}
T {as MN1} -40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 160 0 0 {name=CP1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 260 190 0 0 {name=l24 lab=gp1}
T {490 fF, about 5x the gate, keeps most of the swing on it} 220 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=CP2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 520 190 0 0 {name=l26 lab=gp2}
T {as CP1} 480 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 160 0 0 {name=CN1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 780 130 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 780 190 0 0 {name=l28 lab=gn1}
T {as CP1} 740 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 160 0 0 {name=CN2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1040 190 0 0 {name=l30 lab=gn2}
T {as CP1} 1000 205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RP1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 0 350 0 0 {name=l32 lab=gp1}
T {41 kOhm loads the tank by under 1%} -40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 320 0 0 {name=RP2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 290 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 260 350 0 0 {name=l34 lab=gp2}
T {as RP1} 220 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=RN1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 290 0 0 {name=l35 lab=cm}
C {lab_pin.sym} 520 350 0 0 {name=l36 lab=gn1}
T {41 kOhm from the sensed common mode} 480 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 320 0 0 {name=RN2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 290 0 0 {name=l37 lab=cm}
C {lab_pin.sym} 780 350 0 0 {name=l38 lab=gn2}
T {as RN1} 740 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 320 0 0 {name=RS1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 290 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1040 350 0 0 {name=l40 lab=cm}
T {common-mode sense, 82 kOhm across the tank} 1000 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RS2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 0 510 0 0 {name=l42 lab=cm}
T {as RS1} -40 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 480 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 260 510 0 0 {name=l44 lab=vss}
T {estimated wire load} 220 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 520 510 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 480 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l47 lab=tail_top}
C {lab_pin.sym} 780 510 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 480 0 0 {name=CW4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l49 lab=tail_bot}
C {lab_pin.sym} 1040 510 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l51 lab=gp1}
C {lab_pin.sym} 0 670 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 640 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l53 lab=gp2}
C {lab_pin.sym} 260 670 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l55 lab=gn1}
C {lab_pin.sym} 520 670 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 640 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 610 0 0 {name=l57 lab=gn2}
C {lab_pin.sym} 780 670 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 640 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 610 0 0 {name=l59 lab=cm}
C {lab_pin.sym} 1040 670 0 0 {name=l60 lab=vss}
