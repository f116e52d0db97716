v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=outp}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=outn}
C {opin.sym} -400 -500 0 0 {name=p6 lab=ok}
T {ENABLE} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {small inverter, it drives only switch gates} 50 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -400 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -430 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 400 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 -400 0 0 {name=l8 lab=vss}
T {as MI1} 470 -440 0 0 0.2 0.2 {}
T {BANDGAP} -60 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=va}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {wide for 0.2 V of headroom over Vbe at 1.14 V and -40 C} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 440 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l16 lab=vdd}
T {as MP1} 470 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 0 {name=l17 lab=va}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=va}
C {lab_pin.sym} 860 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l20 lab=vss}
T {one emitter} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 lab=vq}
C {lab_pin.sym} 1240 0 0 0 {name=l22 lab=vq}
C {lab_pin.sym} 1280 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=vss}
T {eight emitters, 54 mV of dVbe at 27 C} 1310 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1A w=0.5u l=40u model=rppd body=vss spiceprefix=X b=15 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=va}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=vss}
T {336 kOhm, Vbe/R1 of about 2 uA} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=R1B w=0.5u l=40u model=rppd body=vss spiceprefix=X b=15 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=vb}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=vss}
T {as R1A} 380 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=R2 w=0.5u l=83.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l29 lab=vb}
C {lab_pin.sym} 840 230 0 0 {name=l30 lab=vq}
T {43 kOhm, sets the PTAT share so the threshold stays flat over temperature} 800 245 0 0 0.2 0.2 {}
T {AMPLIFIER} -60 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=pg}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=va}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=tail_amp}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=vss}
T {pair on the two Vbe nodes, long for offset} 50 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l35 lab=da}
C {lab_pin.sym} 400 600 0 0 {name=l36 lab=vb}
C {lab_pin.sym} 440 630 0 0 {name=l37 lab=tail_amp}
C {lab_pin.sym} 440 600 0 0 {name=l38 lab=vss}
T {as MA1} 470 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MA3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 820 600 0 0 {name=l40 lab=da}
C {lab_pin.sym} 860 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l42 lab=vdd}
T {mirror load, output on the va side} 890 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MA4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l43 lab=da}
C {lab_pin.sym} 1240 600 0 0 {name=l44 lab=da}
C {lab_pin.sym} 1280 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l46 lab=vdd}
T {as MA3} 1310 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MA5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l47 lab=tail_amp}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=vss}
T {one bias unit} 50 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 420 830 0 0 {name=l52 lab=vdd}
T {150 fF on the mirror gates holds the loop stable} 380 845 0 0 0.2 0.2 {}
T {START-UP} -60 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l53 lab=su}
C {lab_pin.sym} -20 1200 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 20 1230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l56 lab=vss}
T {clears the start-up while en=0} 50 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l57 lab=su}
C {lab_pin.sym} 400 1200 0 0 {name=l58 lab=va}
C {lab_pin.sym} 440 1230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 440 1200 0 0 {name=l60 lab=vss}
T {releases the start-up once va carries a Vbe} 470 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MS3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l61 lab=su}
C {lab_pin.sym} 820 1200 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 860 1170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 860 1200 0 0 {name=l64 lab=vdd}
T {weak pull-up, about 0.2 uA} 890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MS4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 1240 1200 0 0 {name=l66 lab=su}
C {lab_pin.sym} 1280 1230 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1280 1200 0 0 {name=l68 lab=vss}
T {pulls pg into the nb diode, so the kick is bounded} 1310 1160 0 0 0.2 0.2 {}
T {BIAS} -60 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l69 lab=nb}
C {lab_pin.sym} -20 1600 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 20 1570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l72 lab=vdd}
T {as MP1, feeds the NMOS unit} 50 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 400 1600 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 440 1630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 440 1600 0 0 {name=l76 lab=vss}
T {long unit, every tail and sink is a copy} 470 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1630 0 0 {name=l77 lab=pg}
C {lab_pin.sym} 820 1600 0 0 {name=l78 lab=en}
C {lab_pin.sym} 860 1570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 860 1600 0 0 {name=l80 lab=vdd}
T {holds pg at vdd when en=0} 890 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=ME2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 1240 1600 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1280 1630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l84 lab=vss}
T {holds nb at vss when en=0} 1310 1560 0 0 0.2 0.2 {}
T {REFERENCE} -60 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l85 lab=gref}
C {lab_pin.sym} -20 2000 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 20 1970 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l88 lab=vdd}
T {as MP1, about 3.3 uA into the offset ladder} 50 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2000 0 0 {name=ROF w=0.5u l=21.8u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l89 lab=gref}
C {lab_pin.sym} 420 2030 0 0 {name=l90 lab=cms}
T {about 93 kOhm, the threshold offset above the tank common mode, set with the tank's 2f0 common-mode ripple in the bench} 380 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2000 0 0 {name=RS1 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 840 2030 0 0 {name=l92 lab=cms}
T {10 kOhm, short so its own capacitance stays off the tank} 800 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2000 0 0 {name=RS2 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1970 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1260 2030 0 0 {name=l94 lab=cms}
T {as RS1} 1220 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CG model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l95 lab=gref}
C {lab_pin.sym} 0 2230 0 0 {name=l96 lab=cms}
T {100 fF across ROF: filters the offset current's noise and lets the replica gate follow the tank's common mode at 2f0} -40 2245 0 0 0.2 0.2 {}
T {DETECTOR AND REPLICA} -60 2480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l97 lab=dd}
C {lab_pin.sym} -20 2600 0 0 {name=l98 lab=outp}
C {lab_pin.sym} 20 2630 0 0 {name=l99 lab=tail}
C {lab_pin.sym} 20 2600 0 0 {name=l100 lab=vss}
T {small for 6 fF on the tank, weak inversion near the threshold} 50 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 0 {name=l101 lab=dd}
C {lab_pin.sym} 400 2600 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 440 2630 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 440 2600 0 0 {name=l104 lab=vss}
T {as MD1} 470 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MR1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l105 lab=o1}
C {lab_pin.sym} 820 2600 0 0 {name=l106 lab=gref}
C {lab_pin.sym} 860 2630 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 860 2600 0 0 {name=l108 lab=vss}
T {a fifth of the pair, which nulls the rectifier's own temperature drift} 890 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=MT1 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 1240 2600 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 1280 2630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1280 2600 0 0 {name=l112 lab=vss}
T {two units of tail} 1310 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CT model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l113 lab=tail}
C {lab_pin.sym} 0 2830 0 0 {name=l114 lab=vss}
T {55 fF holds the tail between tank peaks} -40 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2800 0 0 {name=ML1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 0 {name=l115 lab=dd}
C {lab_pin.sym} 400 2800 0 0 {name=l116 lab=dd}
C {lab_pin.sym} 440 2770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 440 2800 0 0 {name=l118 lab=vdd}
T {wide for a low Vgs, so the pair keeps its drain headroom at a 0.6 V common mode} 470 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2800 0 0 {name=ML2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 0 {name=l119 lab=o1}
C {lab_pin.sym} 820 2800 0 0 {name=l120 lab=dd}
C {lab_pin.sym} 860 2770 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 860 2800 0 0 {name=l122 lab=vdd}
T {as ML1} 890 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2800 0 0 {name=CD model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2770 0 0 {name=l123 lab=dd}
C {lab_pin.sym} 1260 2830 0 0 {name=l124 lab=vdd}
T {filters the rectified current pulses} 1220 2845 0 0 0.2 0.2 {}
T {HYSTERESIS} -60 3080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MH1 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l125 lab=hyst}
C {lab_pin.sym} -20 3200 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 20 3230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l128 lab=vss}
T {a small fraction of a unit gives about 17 mV of hysteresis} 50 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3200 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3170 0 0 {name=l129 lab=dd}
C {lab_pin.sym} 400 3200 0 0 {name=l130 lab=ok}
C {lab_pin.sym} 440 3230 0 0 {name=l131 lab=hyst}
C {lab_pin.sym} 440 3200 0 0 {name=l132 lab=vss}
T {adds the hysteresis current while ok is set} 470 3160 0 0 0.2 0.2 {}
T {OUTPUT} -60 3480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MO1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l133 lab=o2}
C {lab_pin.sym} -20 3600 0 0 {name=l134 lab=o1}
C {lab_pin.sym} 20 3570 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l136 lab=vdd}
T {a quarter of ML2 against a quarter-unit sink, so the second stage adds no offset} 50 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3600 0 0 {name=MO2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3570 0 0 {name=l137 lab=o2}
C {lab_pin.sym} 400 3600 0 0 {name=l138 lab=nb}
C {lab_pin.sym} 440 3630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 440 3600 0 0 {name=l140 lab=vss}
T {quarter-unit sink} 470 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3600 0 0 {name=MO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3630 0 0 {name=l141 lab=o1}
C {lab_pin.sym} 820 3600 0 0 {name=l142 lab=en}
C {lab_pin.sym} 860 3570 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 860 3600 0 0 {name=l144 lab=vdd}
T {holds the second stage off when en=0} 890 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3600 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3630 0 0 {name=l145 lab=o2}
C {lab_pin.sym} 1240 3600 0 0 {name=l146 lab=en}
C {lab_pin.sym} 1280 3570 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1280 3600 0 0 {name=l148 lab=vdd}
T {defines o2 when en=0} 1310 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 0 {name=l149 lab=nor_ok}
C {lab_pin.sym} -20 3800 0 0 {name=l150 lab=enb}
C {lab_pin.sym} 20 3770 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 20 3800 0 0 {name=l152 lab=vdd}
T {NOR with enb and su, ok is 0 when en=0} 50 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3800 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3830 0 0 {name=l153 lab=nor_su}
C {lab_pin.sym} 400 3800 0 0 {name=l154 lab=su}
C {lab_pin.sym} 440 3770 0 0 {name=l155 lab=nor_ok}
C {lab_pin.sym} 440 3800 0 0 {name=l156 lab=vdd}
T {ok is 0 while the start-up is active, so a reference that has not started never passes a swing} 470 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3800 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3830 0 0 {name=l157 lab=ok}
C {lab_pin.sym} 820 3800 0 0 {name=l158 lab=o2}
C {lab_pin.sym} 860 3770 0 0 {name=l159 lab=nor_su}
C {lab_pin.sym} 860 3800 0 0 {name=l160 lab=vdd}
T {as MN1} 890 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3800 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3770 0 0 {name=l161 lab=ok}
C {lab_pin.sym} 1240 3800 0 0 {name=l162 lab=o2}
C {lab_pin.sym} 1280 3830 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1280 3800 0 0 {name=l164 lab=vss}
T {NMOS half of the NOR} 1310 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l165 lab=ok}
C {lab_pin.sym} -20 4000 0 0 {name=l166 lab=enb}
C {lab_pin.sym} 20 4030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l168 lab=vss}
T {as MN3} 50 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4000 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3970 0 0 {name=l169 lab=ok}
C {lab_pin.sym} 400 4000 0 0 {name=l170 lab=su}
C {lab_pin.sym} 440 4030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 440 4000 0 0 {name=l172 lab=vss}
T {as MN3} 470 3960 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 4280 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 4400 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 4370 0 0 {name=l173 lab=outp}
C {lab_pin.sym} 0 4430 0 0 {name=l174 lab=vss}
T {short runs from the tank} -40 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4400 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 420 4370 0 0 {name=l175 lab=outn}
C {lab_pin.sym} 420 4430 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4400 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 4370 0 0 {name=l177 lab=ok}
C {lab_pin.sym} 840 4430 0 0 {name=l178 lab=vss}
T {output runs to the controller} 800 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 4400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 4370 0 0 {name=l179 lab=pg}
C {lab_pin.sym} 1260 4430 0 0 {name=l180 lab=vss}
T {mirror gate line across the bandgap} 1220 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4600 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4570 0 0 {name=l181 lab=nb}
C {lab_pin.sym} 0 4630 0 0 {name=l182 lab=vss}
T {bias line to every tail} -40 4645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4600 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 4570 0 0 {name=l183 lab=gref}
C {lab_pin.sym} 420 4630 0 0 {name=l184 lab=vss}
T {short local nets} 380 4645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4600 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 4570 0 0 {name=l185 lab=cms}
C {lab_pin.sym} 840 4630 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 4600 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 4570 0 0 {name=l187 lab=tail}
C {lab_pin.sym} 1260 4630 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4800 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l189 lab=dd}
C {lab_pin.sym} 0 4830 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4800 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 4770 0 0 {name=l191 lab=o1}
C {lab_pin.sym} 420 4830 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4800 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 4770 0 0 {name=l193 lab=o2}
C {lab_pin.sym} 840 4830 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 4800 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 4770 0 0 {name=l195 lab=va}
C {lab_pin.sym} 1260 4830 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5000 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l197 lab=vb}
C {lab_pin.sym} 0 5030 0 0 {name=l198 lab=vss}
