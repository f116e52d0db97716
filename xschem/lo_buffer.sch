v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -440 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -420 0 0 {name=p5 lab=lo_p}
C {opin.sym} -900 -400 0 0 {name=p6 lab=lo_n}
C {opin.sym} -900 -380 0 0 {name=p7 lab=clk_div}
T {INP TO LO_N} -800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 0 0 0 {name=CCp model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -700 30 0 0 {name=l2 lab=gp}
T {122 fF puts about 80% of the tank swing
on the stage 1 gate and loads the tank
with about 20 fF} -720 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 150 0 0 {name=CGp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -700 120 0 0 {name=l3 lab=gp}
C {lab_pin.sym} -700 180 0 0 {name=l4 lab=vss}
T {cap bottom plate and gate wire} -720 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RFp model=rppd w=0.5e-6 l=60e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l5 lab=s1p}
C {lab_pin.sym} -200 -170 0 0 {name=l6 lab=gp}
T {31 kOhm self bias, 60 times 1/wC of
the coupling cap, settles in a few ns} -220 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1pP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=s1p}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vdd}
T {stages 1 and 2 give s2p and s2n 1.04 Vpp
at ss_hot with 0.3 V in, enough for the latch} -20 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1pN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=s1p}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 150 0 0 {name=CW1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 120 0 0 {name=l15 lab=s1p}
C {lab_pin.sym} 150 180 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2pP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=s2p}
C {lab_pin.sym} 620 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=s1p}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {fan-out 2 from stage 1, drives stage 3,
the latch and the clock tap} 580 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2pN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=s2p}
C {lab_pin.sym} 620 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l23 lab=s1p}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 150 0 0 {name=CW2p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 120 0 0 {name=l25 lab=s2p}
C {lab_pin.sym} 750 180 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3pP l=0.13u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=lo_n}
C {lab_pin.sym} 1220 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=s2p}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=vdd}
T {drives the 150 fF mixer port, Wp/Wn 1.75
puts the output crossing at mid-supply} 1180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M3pN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l31 lab=lo_n}
C {lab_pin.sym} 1220 130 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l33 lab=s2p}
C {lab_pin.sym} 1220 100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 150 0 0 {name=CW3p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 120 0 0 {name=l35 lab=lo_n}
C {lab_pin.sym} 1350 180 0 0 {name=l36 lab=vss}
T {route to the mixer} 1330 210 0 0 0.2 0.2 {}
T {INN TO LO_P} -800 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 600 0 0 {name=CCn model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 570 0 0 {name=l37 lab=inn}
C {lab_pin.sym} -700 630 0 0 {name=l38 lab=gn}
C {sg13g2_pr/cap_cpara.sym} -700 750 0 0 {name=CGn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -700 720 0 0 {name=l39 lab=gn}
C {lab_pin.sym} -700 780 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} -200 400 0 0 {name=RFn model=rppd w=0.5e-6 l=60e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l41 lab=s1n}
C {lab_pin.sym} -200 430 0 0 {name=l42 lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M1nP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=s1n}
C {lab_pin.sym} 20 570 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=gn}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M1nN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l47 lab=s1n}
C {lab_pin.sym} 20 730 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l49 lab=gn}
C {lab_pin.sym} 20 700 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 750 0 0 {name=CW1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 720 0 0 {name=l51 lab=s1n}
C {lab_pin.sym} 150 780 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M2nP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=s2n}
C {lab_pin.sym} 620 570 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l55 lab=s1n}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M2nN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l57 lab=s2n}
C {lab_pin.sym} 620 730 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 580 700 0 0 {name=l59 lab=s1n}
C {lab_pin.sym} 620 700 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 750 0 0 {name=CW2n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 720 0 0 {name=l61 lab=s2n}
C {lab_pin.sym} 750 780 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M3nP l=0.13u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=lo_p}
C {lab_pin.sym} 1220 570 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=s2n}
C {lab_pin.sym} 1220 600 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M3nN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l67 lab=lo_p}
C {lab_pin.sym} 1220 730 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1180 700 0 0 {name=l69 lab=s2n}
C {lab_pin.sym} 1220 700 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 750 0 0 {name=CW3n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 720 0 0 {name=l71 lab=lo_p}
C {lab_pin.sym} 1350 780 0 0 {name=l72 lab=vss}
T {CROSS COUPLING} 1800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MXpP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l73 lab=s2n}
C {lab_pin.sym} 1820 -30 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l75 lab=s2p}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=vdd}
T {latch at 1/8 of stage 2 holds the
sides in antiphase, so duty stays at 50%} 1780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MXpN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l77 lab=s2n}
C {lab_pin.sym} 1820 130 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l79 lab=s2p}
C {lab_pin.sym} 1820 100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MXnP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l81 lab=s2p}
C {lab_pin.sym} 1820 570 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l83 lab=s2n}
C {lab_pin.sym} 1820 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MXnN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l85 lab=s2p}
C {lab_pin.sym} 1820 730 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1780 700 0 0 {name=l87 lab=s2n}
C {lab_pin.sym} 1820 700 0 0 {name=l88 lab=vss}
T {DIVIDER CLOCK} 2400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MKP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l89 lab=clk_div}
C {lab_pin.sym} 2420 -30 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l91 lab=s2p}
C {lab_pin.sym} 2420 0 0 0 {name=l92 lab=vdd}
T {drives the first div23 clock
(about 10 um of gate) and its wire} 2380 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l93 lab=clk_div}
C {lab_pin.sym} 2420 130 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l95 lab=s2p}
C {lab_pin.sym} 2420 100 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 150 0 0 {name=CWK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 120 0 0 {name=l97 lab=clk_div}
C {lab_pin.sym} 2550 180 0 0 {name=l98 lab=vss}
T {route to the divider} 2530 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l99 lab=dummy}
C {lab_pin.sym} 2420 570 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l101 lab=s2n}
C {lab_pin.sym} 2420 600 0 0 {name=l102 lab=vdd}
T {dummy gives s2n the same load as s2p} 2380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l103 lab=dummy}
C {lab_pin.sym} 2420 730 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2380 700 0 0 {name=l105 lab=s2n}
C {lab_pin.sym} 2420 700 0 0 {name=l106 lab=vss}
