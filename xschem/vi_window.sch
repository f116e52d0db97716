v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vi}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vlo}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vhi}
C {opin.sym} -400 -480 0 0 {name=p7 lab=low}
C {opin.sym} -400 -460 0 0 {name=p8 lab=high}
T {ENABLE} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {BIAS} -60 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=bias_top}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
T {opens the bias branch when en=0} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RB w=0.5u l=97u b=15 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=bias_top}
C {lab_pin.sym} 420 230 0 0 {name=l14 lab=nb}
T {800 kOhm sets about 1 uA from vdd less one Vgs} 380 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 820 200 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 860 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l18 lab=vss}
T {long unit, every tail and sink is a copy} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=ME2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1240 200 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1280 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=vss}
T {holds nb at vss when en=0, so every copy is off} 1310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
T {1 uA into the PMOS unit} 50 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MB3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 400 400 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 440 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 440 400 0 0 {name=l30 lab=vdd}
T {PMOS unit for the low comparator} 470 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=ME3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=en}
C {lab_pin.sym} 860 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l34 lab=vdd}
T {holds pb at vdd when en=0} 890 360 0 0 0.2 0.2 {}
T {HIGH COMPARATOR} -60 880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MH5 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l35 lab=tail_high}
C {lab_pin.sym} -20 1000 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 20 1030 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l38 lab=vss}
T {2 uA tail} 50 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MH1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l39 lab=x_high}
C {lab_pin.sym} 400 1000 0 0 {name=l40 lab=vi}
C {lab_pin.sym} 440 1030 0 0 {name=l41 lab=tail_high}
C {lab_pin.sym} 440 1000 0 0 {name=l42 lab=vss}
T {weak inversion for gain, 4 um2 keeps the offset to a few mV} 470 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MH2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l43 lab=o1_high}
C {lab_pin.sym} 820 1000 0 0 {name=l44 lab=vhi}
C {lab_pin.sym} 860 1030 0 0 {name=l45 lab=tail_high}
C {lab_pin.sym} 860 1000 0 0 {name=l46 lab=vss}
T {as MH1} 890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MH3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 0 {name=l47 lab=x_high}
C {lab_pin.sym} 1240 1000 0 0 {name=l48 lab=x_high}
C {lab_pin.sym} 1280 970 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l50 lab=vdd}
T {mirror load} 1310 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MH4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l51 lab=o1_high}
C {lab_pin.sym} -20 1200 0 0 {name=l52 lab=x_high}
C {lab_pin.sym} 20 1170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l54 lab=vdd}
T {as MH3} 50 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MH6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l55 lab=o2_high}
C {lab_pin.sym} 400 1200 0 0 {name=l56 lab=o1_high}
C {lab_pin.sym} 440 1170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 440 1200 0 0 {name=l58 lab=vdd}
T {twice MH4 for its 2 uA sink, so the second stage adds no offset} 470 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MH7 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l59 lab=o2_high}
C {lab_pin.sym} 820 1200 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 860 1230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l62 lab=vss}
T {2 uA sink} 890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MH8 l=4u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l63 lab=hyst_high}
C {lab_pin.sym} 1240 1200 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 1280 1230 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l66 lab=vss}
T {an eighth of a unit gives a few mV of hysteresis} 1310 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MH9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l67 lab=x_high}
C {lab_pin.sym} -20 1400 0 0 {name=l68 lab=high}
C {lab_pin.sym} 20 1430 0 0 {name=l69 lab=hyst_high}
C {lab_pin.sym} 20 1400 0 0 {name=l70 lab=vss}
T {adds the hysteresis current while high is set} 50 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MH10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l71 lab=o1_high}
C {lab_pin.sym} 400 1400 0 0 {name=l72 lab=en}
C {lab_pin.sym} 440 1370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 440 1400 0 0 {name=l74 lab=vdd}
T {holds the second stage off when en=0} 470 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MH11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l75 lab=o2_high}
C {lab_pin.sym} 820 1400 0 0 {name=l76 lab=en}
C {lab_pin.sym} 860 1370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 860 1400 0 0 {name=l78 lab=vdd}
T {defines o2_high when en=0} 890 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MH12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 0 {name=l79 lab=nor_high}
C {lab_pin.sym} 1240 1400 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 1280 1370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1280 1400 0 0 {name=l82 lab=vdd}
T {NOR with enb, high is 0 when en=0} 1310 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MH13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l83 lab=high}
C {lab_pin.sym} -20 1600 0 0 {name=l84 lab=o2_high}
C {lab_pin.sym} 20 1570 0 0 {name=l85 lab=nor_high}
C {lab_pin.sym} 20 1600 0 0 {name=l86 lab=vdd}
T {as MH12} 50 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MH14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l87 lab=high}
C {lab_pin.sym} 400 1600 0 0 {name=l88 lab=o2_high}
C {lab_pin.sym} 440 1630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 440 1600 0 0 {name=l90 lab=vss}
T {NMOS half of the NOR} 470 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MH15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l91 lab=high}
C {lab_pin.sym} 820 1600 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 860 1630 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l94 lab=vss}
T {as MH14} 890 1560 0 0 0.2 0.2 {}
T {LOW COMPARATOR} -60 2080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=ML5 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l95 lab=tail_low}
C {lab_pin.sym} -20 2200 0 0 {name=l96 lab=pb}
C {lab_pin.sym} 20 2170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l98 lab=vdd}
T {2 uA tail} 50 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=ML1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2230 0 0 {name=l99 lab=x_low}
C {lab_pin.sym} 400 2200 0 0 {name=l100 lab=vlo}
C {lab_pin.sym} 440 2170 0 0 {name=l101 lab=tail_low}
C {lab_pin.sym} 440 2200 0 0 {name=l102 lab=vdd}
T {PMOS pair for the 0.3 V input level, 8 um2 for offset} 470 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2200 0 0 {name=ML2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2230 0 0 {name=l103 lab=o1_low}
C {lab_pin.sym} 820 2200 0 0 {name=l104 lab=vi}
C {lab_pin.sym} 860 2170 0 0 {name=l105 lab=tail_low}
C {lab_pin.sym} 860 2200 0 0 {name=l106 lab=vdd}
T {as ML1} 890 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2200 0 0 {name=ML3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 0 {name=l107 lab=x_low}
C {lab_pin.sym} 1240 2200 0 0 {name=l108 lab=x_low}
C {lab_pin.sym} 1280 2230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1280 2200 0 0 {name=l110 lab=vss}
T {mirror load} 1310 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=ML4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l111 lab=o1_low}
C {lab_pin.sym} -20 2400 0 0 {name=l112 lab=x_low}
C {lab_pin.sym} 20 2430 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l114 lab=vss}
T {as ML3} 50 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=ML6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l115 lab=o2_low}
C {lab_pin.sym} 400 2400 0 0 {name=l116 lab=o1_low}
C {lab_pin.sym} 440 2430 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 440 2400 0 0 {name=l118 lab=vss}
T {twice ML4 for its 2 uA source, so the second stage adds no offset} 470 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=ML7 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2430 0 0 {name=l119 lab=o2_low}
C {lab_pin.sym} 820 2400 0 0 {name=l120 lab=pb}
C {lab_pin.sym} 860 2370 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 860 2400 0 0 {name=l122 lab=vdd}
T {2 uA source} 890 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2400 0 0 {name=ML8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2430 0 0 {name=l123 lab=hyst_low}
C {lab_pin.sym} 1240 2400 0 0 {name=l124 lab=pb}
C {lab_pin.sym} 1280 2370 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1280 2400 0 0 {name=l126 lab=vdd}
T {an eighth of a unit gives a few mV of hysteresis} 1310 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l127 lab=o1_low}
C {lab_pin.sym} -20 2600 0 0 {name=l128 lab=o2_low}
C {lab_pin.sym} 20 2570 0 0 {name=l129 lab=hyst_low}
C {lab_pin.sym} 20 2600 0 0 {name=l130 lab=vdd}
T {adds the hysteresis current while low is set} 50 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 0 {name=l131 lab=o1_low}
C {lab_pin.sym} 400 2600 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 440 2630 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 440 2600 0 0 {name=l134 lab=vss}
T {holds the second stage off when en=0} 470 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=ML11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2630 0 0 {name=l135 lab=o2_low}
C {lab_pin.sym} 820 2600 0 0 {name=l136 lab=en}
C {lab_pin.sym} 860 2570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 860 2600 0 0 {name=l138 lab=vdd}
T {defines o2_low when en=0} 890 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2600 0 0 {name=ML12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 0 {name=l139 lab=nor_low}
C {lab_pin.sym} 1240 2600 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 1280 2570 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1280 2600 0 0 {name=l142 lab=vdd}
T {NOR with enb, low is 0 when en=0} 1310 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=ML13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l143 lab=low}
C {lab_pin.sym} -20 2800 0 0 {name=l144 lab=o2_low}
C {lab_pin.sym} 20 2770 0 0 {name=l145 lab=nor_low}
C {lab_pin.sym} 20 2800 0 0 {name=l146 lab=vdd}
T {as ML12} 50 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2800 0 0 {name=ML14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2770 0 0 {name=l147 lab=low}
C {lab_pin.sym} 400 2800 0 0 {name=l148 lab=o2_low}
C {lab_pin.sym} 440 2830 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 440 2800 0 0 {name=l150 lab=vss}
T {NMOS half of the NOR} 470 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=ML15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 0 {name=l151 lab=low}
C {lab_pin.sym} 820 2800 0 0 {name=l152 lab=enb}
C {lab_pin.sym} 860 2830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 860 2800 0 0 {name=l154 lab=vss}
T {as ML14} 890 2760 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 3280 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 3400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l155 lab=vi}
C {lab_pin.sym} 0 3430 0 0 {name=l156 lab=vss}
T {vi runs from the loop filter} -40 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=l157 lab=vlo}
C {lab_pin.sym} 420 3430 0 0 {name=l158 lab=vss}
T {taps run from the bias cell} 380 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3400 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 3370 0 0 {name=l159 lab=vhi}
C {lab_pin.sym} 840 3430 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 3400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 3370 0 0 {name=l161 lab=nb}
C {lab_pin.sym} 1260 3430 0 0 {name=l162 lab=vss}
T {bias lines across both comparators} 1220 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l163 lab=pb}
C {lab_pin.sym} 0 3630 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3600 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 420 3630 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 3600 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 3570 0 0 {name=l167 lab=bias_top}
C {lab_pin.sym} 840 3630 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 3600 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 3570 0 0 {name=l169 lab=tail_high}
C {lab_pin.sym} 1260 3630 0 0 {name=l170 lab=vss}
T {short local nets} 1220 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3800 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3770 0 0 {name=l171 lab=x_high}
C {lab_pin.sym} 0 3830 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3800 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 3770 0 0 {name=l173 lab=o1_high}
C {lab_pin.sym} 420 3830 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 3800 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 3770 0 0 {name=l175 lab=o2_high}
C {lab_pin.sym} 840 3830 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 3800 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 3770 0 0 {name=l177 lab=tail_low}
C {lab_pin.sym} 1260 3830 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l179 lab=x_low}
C {lab_pin.sym} 0 4030 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4000 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 3970 0 0 {name=l181 lab=o1_low}
C {lab_pin.sym} 420 4030 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4000 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 3970 0 0 {name=l183 lab=o2_low}
C {lab_pin.sym} 840 4030 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 4000 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 3970 0 0 {name=l185 lab=low}
C {lab_pin.sym} 1260 4030 0 0 {name=l186 lab=vss}
T {outputs run to the controller} 1220 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l187 lab=high}
C {lab_pin.sym} 0 4230 0 0 {name=l188 lab=vss}
