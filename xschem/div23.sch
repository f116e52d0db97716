v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOGGLE FLIP-FLOP} -100 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tog_pu}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {toggle path, charges tog_x in half a 3 GHz period} 110 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 660 30 0 0 {name=l7 lab=tog_ps}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=vdd}
T {swallow path is three high, so wider than MP1} 750 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 lab=tog_ps}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=modb}
C {lab_pin.sym} 1300 30 0 0 {name=l11 lab=tog_pu}
C {lab_pin.sym} 1300 0 0 0 {name=l12 lab=vdd}
T {as MP2} 1390 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l13 lab=tog_pu}
C {lab_pin.sym} 1900 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1940 30 0 0 {name=l15 lab=tog_x}
C {lab_pin.sym} 1940 0 0 0 {name=l16 lab=vdd}
T {carries both pull-up paths} 2030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=tog_x}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=tog_pd}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
T {two high, has a whole period to discharge} 110 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l21 lab=tog_pd}
C {lab_pin.sym} 620 220 0 0 {name=l22 lab=modb}
C {lab_pin.sym} 660 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 660 220 0 0 {name=l24 lab=vss}
T {as MN1} 750 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l25 lab=tog_pd}
C {lab_pin.sym} 1260 220 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1300 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l28 lab=vss}
T {as MN1} 1390 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 220 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1900 220 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1940 250 0 0 {name=l31 lab=tog_y}
C {lab_pin.sym} 1940 220 0 0 {name=l32 lab=vdd}
T {precharge, half a period is ample} 2030 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=tog_y}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=tog_x}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=tog_ys}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
T {pulls tog_y low before tog_x starts to fall} 110 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=MN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 0 {name=l37 lab=tog_ys}
C {lab_pin.sym} 620 440 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 660 470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 440 0 0 {name=l40 lab=vss}
T {as MN4} 750 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 440 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 440 0 0 {name=l42 lab=tog_y}
C {lab_pin.sym} 1300 470 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 1300 440 0 0 {name=l44 lab=vdd}
T {qb drives stage 1 and the q inverter} 1390 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 440 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 410 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1900 440 0 0 {name=l46 lab=tog_y}
C {lab_pin.sym} 1940 470 0 0 {name=l47 lab=tog_qs}
C {lab_pin.sym} 1940 440 0 0 {name=l48 lab=vss}
T {two high, matched to MP6} 2030 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=tog_qs}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vss}
T {as MN6} 110 650 0 0 0.15 0.15 {}
T {OUTPUT INVERTERS} -100 1020 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MP7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1140 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 20 1170 0 0 {name=l55 lab=q}
C {lab_pin.sym} 20 1140 0 0 {name=l56 lab=vdd}
T {q loads the modulus stage 1 and the out inverter} 110 1130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1140 0 0 {name=MN8 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1110 0 0 {name=l57 lab=q}
C {lab_pin.sym} 620 1140 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 660 1170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 660 1140 0 0 {name=l60 lab=vss}
T {half of MP7} 750 1130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1140 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1110 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1260 1140 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1300 1170 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1300 1140 0 0 {name=l64 lab=vdd}
T {out clocks the next cell, about 15 fF with wiring} 1390 1130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1140 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1110 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1900 1140 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1940 1170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1940 1140 0 0 {name=l68 lab=vss}
T {half of MP8} 2030 1130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l70 lab=modb}
C {lab_pin.sym} 20 1390 0 0 {name=l71 lab=mod_out}
C {lab_pin.sym} 20 1360 0 0 {name=l72 lab=vdd}
T {mod_out of cell 0 is the divider output, 80 ps rise} 110 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1360 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1330 0 0 {name=l73 lab=mod_out}
C {lab_pin.sym} 620 1360 0 0 {name=l74 lab=modb}
C {lab_pin.sym} 660 1390 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 660 1360 0 0 {name=l76 lab=vss}
T {half of MP9} 750 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1360 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1260 1360 0 0 {name=l78 lab=p}
C {lab_pin.sym} 1300 1390 0 0 {name=l79 lab=pb}
C {lab_pin.sym} 1300 1360 0 0 {name=l80 lab=vdd}
T {static, minimum} 1390 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1360 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 0 {name=l81 lab=pb}
C {lab_pin.sym} 1900 1360 0 0 {name=l82 lab=p}
C {lab_pin.sym} 1940 1390 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1940 1360 0 0 {name=l84 lab=vss}
T {static, minimum} 2030 1350 0 0 0.15 0.15 {}
T {MODULUS FLIP-FLOP} -100 1720 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1840 0 0 {name=l86 lab=mod_in}
C {lab_pin.sym} 20 1870 0 0 {name=l87 lab=mod_pu}
C {lab_pin.sym} 20 1840 0 0 {name=l88 lab=vdd}
T {mod_in settles two input periods ahead, so 1u will do} 110 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1840 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1810 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 620 1840 0 0 {name=l90 lab=q}
C {lab_pin.sym} 660 1870 0 0 {name=l91 lab=mod_pu}
C {lab_pin.sym} 660 1840 0 0 {name=l92 lab=vdd}
T {as MP11} 750 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1840 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1810 0 0 {name=l93 lab=mod_pu}
C {lab_pin.sym} 1260 1840 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1300 1870 0 0 {name=l95 lab=mod_x}
C {lab_pin.sym} 1300 1840 0 0 {name=l96 lab=vdd}
T {as MP11} 1390 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1840 0 0 {name=MN12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1810 0 0 {name=l97 lab=mod_x}
C {lab_pin.sym} 1900 1840 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1940 1870 0 0 {name=l99 lab=mod_pd}
C {lab_pin.sym} 1940 1840 0 0 {name=l100 lab=vss}
T {q arrives last, so it sits next to mod_x} 2030 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=MN13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l101 lab=mod_pd}
C {lab_pin.sym} -20 2060 0 0 {name=l102 lab=mod_in}
C {lab_pin.sym} 20 2090 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 2060 0 0 {name=l104 lab=vss}
T {as MN12} 110 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2060 0 0 {name=MP14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2030 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 620 2060 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 660 2090 0 0 {name=l107 lab=mod_y}
C {lab_pin.sym} 660 2060 0 0 {name=l108 lab=vdd}
T {precharge, light load} 750 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2060 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2030 0 0 {name=l109 lab=mod_y}
C {lab_pin.sym} 1260 2060 0 0 {name=l110 lab=mod_x}
C {lab_pin.sym} 1300 2090 0 0 {name=l111 lab=mod_ys}
C {lab_pin.sym} 1300 2060 0 0 {name=l112 lab=vss}
T {pulls mod_y low before q rises} 1390 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2060 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2030 0 0 {name=l113 lab=mod_ys}
C {lab_pin.sym} 1900 2060 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1940 2090 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1940 2060 0 0 {name=l116 lab=vss}
T {as MN14} 2030 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=MP15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -20 2280 0 0 {name=l118 lab=mod_y}
C {lab_pin.sym} 20 2310 0 0 {name=l119 lab=modb}
C {lab_pin.sym} 20 2280 0 0 {name=l120 lab=vdd}
T {modb drives the toggle stage 1 and MP9} 110 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2280 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2250 0 0 {name=l121 lab=modb}
C {lab_pin.sym} 620 2280 0 0 {name=l122 lab=mod_y}
C {lab_pin.sym} 660 2310 0 0 {name=l123 lab=mod_qs}
C {lab_pin.sym} 660 2280 0 0 {name=l124 lab=vss}
T {two high, edge sets the output pulse} 750 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2280 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2250 0 0 {name=l125 lab=mod_qs}
C {lab_pin.sym} 1260 2280 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 1300 2310 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1300 2280 0 0 {name=l128 lab=vss}
T {as MN16} 1390 2270 0 0 0.15 0.15 {}
T {WIRE LOADS} -100 2640 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 0 2760 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2730 0 0 {name=l129 lab=tog_x}
C {lab_pin.sym} 0 2790 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2760 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 2730 0 0 {name=l131 lab=tog_y}
C {lab_pin.sym} 160 2790 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2760 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 2730 0 0 {name=l133 lab=qb}
C {lab_pin.sym} 320 2790 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2760 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 2730 0 0 {name=l135 lab=q}
C {lab_pin.sym} 480 2790 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2760 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 2730 0 0 {name=l137 lab=out}
C {lab_pin.sym} 640 2790 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2760 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 2730 0 0 {name=l139 lab=mod_x}
C {lab_pin.sym} 800 2790 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2760 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 2730 0 0 {name=l141 lab=mod_y}
C {lab_pin.sym} 960 2790 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 2760 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 2730 0 0 {name=l143 lab=modb}
C {lab_pin.sym} 1120 2790 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2760 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 2730 0 0 {name=l145 lab=mod_out}
C {lab_pin.sym} 1280 2790 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2760 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 2730 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 1440 2790 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2760 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2730 0 0 {name=l149 lab=pb}
C {lab_pin.sym} 1600 2790 0 0 {name=l150 lab=vss}
T {1 fF on dynamic nodes, 2 fF on nets that reach both flip-flops, 3 fF on clk and on nets that leave the cell} 0 2830 0 0 0.15 0.15 {}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -40 0 0 {name=p3 lab=clk}
C {ipin.sym} -500 -10 0 0 {name=p4 lab=p}
C {ipin.sym} -500 20 0 0 {name=p5 lab=mod_in}
C {opin.sym} -500 50 0 0 {name=p6 lab=mod_out}
C {opin.sym} -500 80 0 0 {name=p7 lab=out}
