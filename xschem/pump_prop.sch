v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=l2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=l3 lab=up}
C {ipin.sym} -600 -340 0 0 {name=l4 lab=upb}
C {ipin.sym} -600 -320 0 0 {name=l5 lab=dn}
C {ipin.sym} -600 -300 0 0 {name=l6 lab=dnb}
C {ipin.sym} -600 -280 0 0 {name=l7 lab=c0}
C {ipin.sym} -600 -260 0 0 {name=l8 lab=c1}
C {ipin.sym} -600 -240 0 0 {name=l9 lab=c2}
C {ipin.sym} -600 -220 0 0 {name=l10 lab=c3}
C {ipin.sym} -600 -200 0 0 {name=l11 lab=c4}
C {ipin.sym} -600 -180 0 0 {name=l12 lab=c5}
C {ipin.sym} -600 -160 0 0 {name=l13 lab=trim_up}
C {ipin.sym} -600 -140 0 0 {name=l14 lab=trim_dn}
C {ipin.sym} -600 -120 0 0 {name=l15 lab=en}
C {iopin.sym} -600 -100 0 0 {name=l16 lab=vref}
C {iopin.sym} -600 -80 0 0 {name=l17 lab=vp}
C {iopin.sym} -600 -60 0 0 {name=l18 lab=ibias}
T {BIAS AND ENABLE} -400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPD l=1u w=23.856u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdd}
T {20 uA diode, 12 fingers against 25 in a unit, finger width trimmed at vmid} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=IENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 200 300 0 0 {name=l24 lab=en}
C {lab_pin.sym} 240 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 240 300 0 0 {name=l26 lab=vss}
T {static logic, near minimum size} 200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=IENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 330 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=en}
C {lab_pin.sym} 460 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=TENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 640 300 0 0 {name=l32 lab=en}
C {lab_pin.sym} 680 330 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=vss}
T {static gate line} 640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=TENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 330 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 860 300 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 900 270 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 900 300 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l39 lab=pbias}
C {lab_pin.sym} 1080 300 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1120 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 300 0 0 {name=l42 lab=vdd}
T {sources off when en=0} 1080 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=MPC l=1u w=23.856u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 330 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 1300 300 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 1340 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1340 300 0 0 {name=l46 lab=vdd}
T {diode copy, 20 uA into NMOS diode} 1300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=MND l=2u w=4.8948u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 270 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 1560 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1560 300 0 0 {name=l50 lab=vss}
T {20 uA diode, finger width trimmed for match at vmid} 1520 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 270 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1740 300 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1780 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1980 300 0 0 {name=CPB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1980 330 0 0 {name=l56 lab=pbias}
T {1 pF holds the gate line against switch kick} 1960 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=CNB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 2200 330 0 0 {name=l58 lab=vss}
T {1 pF, same for NMOS gates} 2180 345 0 0 0.2 0.2 {}
T {CODE BIT 0} -400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=IC0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=cb0}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=c0}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=IC0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l63 lab=cb0}
C {lab_pin.sym} 200 600 0 0 {name=l64 lab=c0}
C {lab_pin.sym} 240 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=TP0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=c0}
C {lab_pin.sym} 460 630 0 0 {name=l69 lab=pg0}
C {lab_pin.sym} 460 600 0 0 {name=l70 lab=vss}
T {gate line select, carries no current} 420 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=TP0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 640 600 0 0 {name=l72 lab=cb0}
C {lab_pin.sym} 680 570 0 0 {name=l73 lab=pg0}
C {lab_pin.sym} 680 600 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=MPU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l75 lab=pg0}
C {lab_pin.sym} 860 600 0 0 {name=l76 lab=c0}
C {lab_pin.sym} 900 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 900 600 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=TN0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 1080 600 0 0 {name=l80 lab=c0}
C {lab_pin.sym} 1120 630 0 0 {name=l81 lab=ng0}
C {lab_pin.sym} 1120 600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 600 0 0 {name=TN0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 630 0 0 {name=l83 lab=nbias}
C {lab_pin.sym} 1300 600 0 0 {name=l84 lab=cb0}
C {lab_pin.sym} 1340 570 0 0 {name=l85 lab=ng0}
C {lab_pin.sym} 1340 600 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=MNU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l87 lab=ng0}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=cb0}
C {lab_pin.sym} 1560 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1560 600 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MSP0 l=1u w=50.0u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l91 lab=xp}
C {lab_pin.sym} 1740 600 0 0 {name=l92 lab=pg0}
C {lab_pin.sym} 1780 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 600 0 0 {name=MSN0 l=2u w=10.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l95 lab=xn}
C {lab_pin.sym} 1960 600 0 0 {name=l96 lab=ng0}
C {lab_pin.sym} 2000 630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2000 600 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MSK0 l=2u w=10.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l99 lab=dump}
C {lab_pin.sym} 2180 600 0 0 {name=l100 lab=ng0}
C {lab_pin.sym} 2220 630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l102 lab=vss}
T {CODE BIT 1} -400 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=IC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l103 lab=cb1}
C {lab_pin.sym} -20 900 0 0 {name=l104 lab=c1}
C {lab_pin.sym} 20 930 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 900 0 0 {name=IC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 930 0 0 {name=l107 lab=cb1}
C {lab_pin.sym} 200 900 0 0 {name=l108 lab=c1}
C {lab_pin.sym} 240 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 240 900 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 900 0 0 {name=TP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 0 {name=l111 lab=pbias}
C {lab_pin.sym} 420 900 0 0 {name=l112 lab=c1}
C {lab_pin.sym} 460 930 0 0 {name=l113 lab=pg1}
C {lab_pin.sym} 460 900 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 900 0 0 {name=TP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 930 0 0 {name=l115 lab=pbias}
C {lab_pin.sym} 640 900 0 0 {name=l116 lab=cb1}
C {lab_pin.sym} 680 870 0 0 {name=l117 lab=pg1}
C {lab_pin.sym} 680 900 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 900 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l119 lab=pg1}
C {lab_pin.sym} 860 900 0 0 {name=l120 lab=c1}
C {lab_pin.sym} 900 870 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 900 900 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=TN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l123 lab=nbias}
C {lab_pin.sym} 1080 900 0 0 {name=l124 lab=c1}
C {lab_pin.sym} 1120 930 0 0 {name=l125 lab=ng1}
C {lab_pin.sym} 1120 900 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 900 0 0 {name=TN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 930 0 0 {name=l127 lab=nbias}
C {lab_pin.sym} 1300 900 0 0 {name=l128 lab=cb1}
C {lab_pin.sym} 1340 870 0 0 {name=l129 lab=ng1}
C {lab_pin.sym} 1340 900 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 900 0 0 {name=MNU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 870 0 0 {name=l131 lab=ng1}
C {lab_pin.sym} 1520 900 0 0 {name=l132 lab=cb1}
C {lab_pin.sym} 1560 930 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1560 900 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 900 0 0 {name=MSP1 l=1u w=50.0u ng=25 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 930 0 0 {name=l135 lab=xp}
C {lab_pin.sym} 1740 900 0 0 {name=l136 lab=pg1}
C {lab_pin.sym} 1780 870 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 900 0 0 {name=MSN1 l=2u w=10.0u ng=25 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l139 lab=xn}
C {lab_pin.sym} 1960 900 0 0 {name=l140 lab=ng1}
C {lab_pin.sym} 2000 930 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2000 900 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MSK1 l=2u w=10.0u ng=25 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l143 lab=dump}
C {lab_pin.sym} 2180 900 0 0 {name=l144 lab=ng1}
C {lab_pin.sym} 2220 930 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2220 900 0 0 {name=l146 lab=vss}
T {CODE BIT 2} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=IC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l147 lab=cb2}
C {lab_pin.sym} -20 1200 0 0 {name=l148 lab=c2}
C {lab_pin.sym} 20 1230 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1200 0 0 {name=IC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1230 0 0 {name=l151 lab=cb2}
C {lab_pin.sym} 200 1200 0 0 {name=l152 lab=c2}
C {lab_pin.sym} 240 1170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 240 1200 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=TP2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l155 lab=pbias}
C {lab_pin.sym} 420 1200 0 0 {name=l156 lab=c2}
C {lab_pin.sym} 460 1230 0 0 {name=l157 lab=pg2}
C {lab_pin.sym} 460 1200 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1200 0 0 {name=TP2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1230 0 0 {name=l159 lab=pbias}
C {lab_pin.sym} 640 1200 0 0 {name=l160 lab=cb2}
C {lab_pin.sym} 680 1170 0 0 {name=l161 lab=pg2}
C {lab_pin.sym} 680 1200 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 0 {name=l163 lab=pg2}
C {lab_pin.sym} 860 1200 0 0 {name=l164 lab=c2}
C {lab_pin.sym} 900 1170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 900 1200 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=TN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l167 lab=nbias}
C {lab_pin.sym} 1080 1200 0 0 {name=l168 lab=c2}
C {lab_pin.sym} 1120 1230 0 0 {name=l169 lab=ng2}
C {lab_pin.sym} 1120 1200 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1200 0 0 {name=TN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1230 0 0 {name=l171 lab=nbias}
C {lab_pin.sym} 1300 1200 0 0 {name=l172 lab=cb2}
C {lab_pin.sym} 1340 1170 0 0 {name=l173 lab=ng2}
C {lab_pin.sym} 1340 1200 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1200 0 0 {name=MNU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l175 lab=ng2}
C {lab_pin.sym} 1520 1200 0 0 {name=l176 lab=cb2}
C {lab_pin.sym} 1560 1230 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1560 1200 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MSP2 l=1u w=50.0u ng=25 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1230 0 0 {name=l179 lab=xp}
C {lab_pin.sym} 1740 1200 0 0 {name=l180 lab=pg2}
C {lab_pin.sym} 1780 1170 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1200 0 0 {name=MSN2 l=2u w=10.0u ng=25 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l183 lab=xn}
C {lab_pin.sym} 1960 1200 0 0 {name=l184 lab=ng2}
C {lab_pin.sym} 2000 1230 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2000 1200 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MSK2 l=2u w=10.0u ng=25 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l187 lab=dump}
C {lab_pin.sym} 2180 1200 0 0 {name=l188 lab=ng2}
C {lab_pin.sym} 2220 1230 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l190 lab=vss}
T {CODE BIT 3} -400 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=IC3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l191 lab=cb3}
C {lab_pin.sym} -20 1500 0 0 {name=l192 lab=c3}
C {lab_pin.sym} 20 1530 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1500 0 0 {name=IC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1530 0 0 {name=l195 lab=cb3}
C {lab_pin.sym} 200 1500 0 0 {name=l196 lab=c3}
C {lab_pin.sym} 240 1470 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 240 1500 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1500 0 0 {name=TP3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1470 0 0 {name=l199 lab=pbias}
C {lab_pin.sym} 420 1500 0 0 {name=l200 lab=c3}
C {lab_pin.sym} 460 1530 0 0 {name=l201 lab=pg3}
C {lab_pin.sym} 460 1500 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1500 0 0 {name=TP3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1530 0 0 {name=l203 lab=pbias}
C {lab_pin.sym} 640 1500 0 0 {name=l204 lab=cb3}
C {lab_pin.sym} 680 1470 0 0 {name=l205 lab=pg3}
C {lab_pin.sym} 680 1500 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1500 0 0 {name=MPU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l207 lab=pg3}
C {lab_pin.sym} 860 1500 0 0 {name=l208 lab=c3}
C {lab_pin.sym} 900 1470 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 900 1500 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=TN3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 0 {name=l211 lab=nbias}
C {lab_pin.sym} 1080 1500 0 0 {name=l212 lab=c3}
C {lab_pin.sym} 1120 1530 0 0 {name=l213 lab=ng3}
C {lab_pin.sym} 1120 1500 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1500 0 0 {name=TN3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1530 0 0 {name=l215 lab=nbias}
C {lab_pin.sym} 1300 1500 0 0 {name=l216 lab=cb3}
C {lab_pin.sym} 1340 1470 0 0 {name=l217 lab=ng3}
C {lab_pin.sym} 1340 1500 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1500 0 0 {name=MNU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 0 {name=l219 lab=ng3}
C {lab_pin.sym} 1520 1500 0 0 {name=l220 lab=cb3}
C {lab_pin.sym} 1560 1530 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1560 1500 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1500 0 0 {name=MSP3 l=1u w=50.0u ng=25 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 0 {name=l223 lab=xp}
C {lab_pin.sym} 1740 1500 0 0 {name=l224 lab=pg3}
C {lab_pin.sym} 1780 1470 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1500 0 0 {name=MSN3 l=2u w=10.0u ng=25 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l227 lab=xn}
C {lab_pin.sym} 1960 1500 0 0 {name=l228 lab=ng3}
C {lab_pin.sym} 2000 1530 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 2000 1500 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MSK3 l=2u w=10.0u ng=25 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l231 lab=dump}
C {lab_pin.sym} 2180 1500 0 0 {name=l232 lab=ng3}
C {lab_pin.sym} 2220 1530 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=l234 lab=vss}
T {CODE BIT 4} -400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=IC4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l235 lab=cb4}
C {lab_pin.sym} -20 1800 0 0 {name=l236 lab=c4}
C {lab_pin.sym} 20 1830 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1800 0 0 {name=IC4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1830 0 0 {name=l239 lab=cb4}
C {lab_pin.sym} 200 1800 0 0 {name=l240 lab=c4}
C {lab_pin.sym} 240 1770 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 240 1800 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1800 0 0 {name=TP4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l243 lab=pbias}
C {lab_pin.sym} 420 1800 0 0 {name=l244 lab=c4}
C {lab_pin.sym} 460 1830 0 0 {name=l245 lab=pg4}
C {lab_pin.sym} 460 1800 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1800 0 0 {name=TP4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1830 0 0 {name=l247 lab=pbias}
C {lab_pin.sym} 640 1800 0 0 {name=l248 lab=cb4}
C {lab_pin.sym} 680 1770 0 0 {name=l249 lab=pg4}
C {lab_pin.sym} 680 1800 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1800 0 0 {name=MPU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1830 0 0 {name=l251 lab=pg4}
C {lab_pin.sym} 860 1800 0 0 {name=l252 lab=c4}
C {lab_pin.sym} 900 1770 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 900 1800 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=TN4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l255 lab=nbias}
C {lab_pin.sym} 1080 1800 0 0 {name=l256 lab=c4}
C {lab_pin.sym} 1120 1830 0 0 {name=l257 lab=ng4}
C {lab_pin.sym} 1120 1800 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1800 0 0 {name=TN4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1830 0 0 {name=l259 lab=nbias}
C {lab_pin.sym} 1300 1800 0 0 {name=l260 lab=cb4}
C {lab_pin.sym} 1340 1770 0 0 {name=l261 lab=ng4}
C {lab_pin.sym} 1340 1800 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1800 0 0 {name=MNU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l263 lab=ng4}
C {lab_pin.sym} 1520 1800 0 0 {name=l264 lab=cb4}
C {lab_pin.sym} 1560 1830 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1560 1800 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1800 0 0 {name=MSP4 l=1u w=50.0u ng=25 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1830 0 0 {name=l267 lab=xp}
C {lab_pin.sym} 1740 1800 0 0 {name=l268 lab=pg4}
C {lab_pin.sym} 1780 1770 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1800 0 0 {name=MSN4 l=2u w=10.0u ng=25 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l271 lab=xn}
C {lab_pin.sym} 1960 1800 0 0 {name=l272 lab=ng4}
C {lab_pin.sym} 2000 1830 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 2000 1800 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=MSK4 l=2u w=10.0u ng=25 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l275 lab=dump}
C {lab_pin.sym} 2180 1800 0 0 {name=l276 lab=ng4}
C {lab_pin.sym} 2220 1830 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 2220 1800 0 0 {name=l278 lab=vss}
T {CODE BIT 5} -400 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=IC5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l279 lab=cb5}
C {lab_pin.sym} -20 2100 0 0 {name=l280 lab=c5}
C {lab_pin.sym} 20 2130 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2100 0 0 {name=IC5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2130 0 0 {name=l283 lab=cb5}
C {lab_pin.sym} 200 2100 0 0 {name=l284 lab=c5}
C {lab_pin.sym} 240 2070 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 240 2100 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2100 0 0 {name=TP5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2070 0 0 {name=l287 lab=pbias}
C {lab_pin.sym} 420 2100 0 0 {name=l288 lab=c5}
C {lab_pin.sym} 460 2130 0 0 {name=l289 lab=pg5}
C {lab_pin.sym} 460 2100 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2100 0 0 {name=TP5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2130 0 0 {name=l291 lab=pbias}
C {lab_pin.sym} 640 2100 0 0 {name=l292 lab=cb5}
C {lab_pin.sym} 680 2070 0 0 {name=l293 lab=pg5}
C {lab_pin.sym} 680 2100 0 0 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2100 0 0 {name=MPU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2130 0 0 {name=l295 lab=pg5}
C {lab_pin.sym} 860 2100 0 0 {name=l296 lab=c5}
C {lab_pin.sym} 900 2070 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 900 2100 0 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2100 0 0 {name=TN5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 0 {name=l299 lab=nbias}
C {lab_pin.sym} 1080 2100 0 0 {name=l300 lab=c5}
C {lab_pin.sym} 1120 2130 0 0 {name=l301 lab=ng5}
C {lab_pin.sym} 1120 2100 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2100 0 0 {name=TN5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2130 0 0 {name=l303 lab=nbias}
C {lab_pin.sym} 1300 2100 0 0 {name=l304 lab=cb5}
C {lab_pin.sym} 1340 2070 0 0 {name=l305 lab=ng5}
C {lab_pin.sym} 1340 2100 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2100 0 0 {name=MNU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2070 0 0 {name=l307 lab=ng5}
C {lab_pin.sym} 1520 2100 0 0 {name=l308 lab=cb5}
C {lab_pin.sym} 1560 2130 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1560 2100 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2100 0 0 {name=MSP5 l=1u w=50.0u ng=25 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2130 0 0 {name=l311 lab=xp}
C {lab_pin.sym} 1740 2100 0 0 {name=l312 lab=pg5}
C {lab_pin.sym} 1780 2070 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1780 2100 0 0 {name=l314 lab=vdd}
T {32 units of 41.7 uA, Vsg about 0.48 V for compliance} 1740 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2100 0 0 {name=MSN5 l=2u w=10.0u ng=25 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l315 lab=xn}
C {lab_pin.sym} 1960 2100 0 0 {name=l316 lab=ng5}
C {lab_pin.sym} 2000 2130 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 2000 2100 0 0 {name=l318 lab=vss}
T {32 units, L of 2 um for output resistance} 1960 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2100 0 0 {name=MSK5 l=2u w=10.0u ng=25 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2070 0 0 {name=l319 lab=dump}
C {lab_pin.sym} 2180 2100 0 0 {name=l320 lab=ng5}
C {lab_pin.sym} 2220 2130 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 2220 2100 0 0 {name=l322 lab=vss}
T {buffer sink follows the code} 2180 2145 0 0 0.2 0.2 {}
T {TRIM UNITS} -400 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MTP l=1u w=50.0u ng=25 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l323 lab=xtp}
C {lab_pin.sym} -20 2400 0 0 {name=l324 lab=pbias}
C {lab_pin.sym} 20 2370 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l326 lab=vdd}
T {two units, 83 uA} -20 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2400 0 0 {name=MTN l=2u w=10.0u ng=25 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l327 lab=xtn}
C {lab_pin.sym} 200 2400 0 0 {name=l328 lab=nbias}
C {lab_pin.sym} 240 2430 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 240 2400 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2400 0 0 {name=ITUN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l331 lab=trim_upb}
C {lab_pin.sym} 420 2400 0 0 {name=l332 lab=trim_up}
C {lab_pin.sym} 460 2430 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 460 2400 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2400 0 0 {name=ITUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2430 0 0 {name=l335 lab=trim_upb}
C {lab_pin.sym} 640 2400 0 0 {name=l336 lab=trim_up}
C {lab_pin.sym} 680 2370 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 680 2400 0 0 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2400 0 0 {name=ITDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l339 lab=trim_dnb}
C {lab_pin.sym} 860 2400 0 0 {name=l340 lab=trim_dn}
C {lab_pin.sym} 900 2430 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 900 2400 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=ITDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2430 0 0 {name=l343 lab=trim_dnb}
C {lab_pin.sym} 1080 2400 0 0 {name=l344 lab=trim_dn}
C {lab_pin.sym} 1120 2370 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1120 2400 0 0 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2400 0 0 {name=TTUON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2370 0 0 {name=l347 lab=xtp}
C {lab_pin.sym} 1300 2400 0 0 {name=l348 lab=trim_up}
C {lab_pin.sym} 1340 2430 0 0 {name=l349 lab=vp}
C {lab_pin.sym} 1340 2400 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2400 0 0 {name=TTUOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2430 0 0 {name=l351 lab=xtp}
C {lab_pin.sym} 1520 2400 0 0 {name=l352 lab=trim_upb}
C {lab_pin.sym} 1560 2370 0 0 {name=l353 lab=vp}
C {lab_pin.sym} 1560 2400 0 0 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2400 0 0 {name=TTUDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2370 0 0 {name=l355 lab=xtp}
C {lab_pin.sym} 1740 2400 0 0 {name=l356 lab=trim_upb}
C {lab_pin.sym} 1780 2430 0 0 {name=l357 lab=dump}
C {lab_pin.sym} 1780 2400 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2400 0 0 {name=TTUDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 2430 0 0 {name=l359 lab=xtp}
C {lab_pin.sym} 1960 2400 0 0 {name=l360 lab=trim_up}
C {lab_pin.sym} 2000 2370 0 0 {name=l361 lab=dump}
C {lab_pin.sym} 2000 2400 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2400 0 0 {name=TTDON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=l363 lab=xtn}
C {lab_pin.sym} 2180 2400 0 0 {name=l364 lab=trim_dn}
C {lab_pin.sym} 2220 2430 0 0 {name=l365 lab=vp}
C {lab_pin.sym} 2220 2400 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 2400 0 0 {name=TTDOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 2430 0 0 {name=l367 lab=xtn}
C {lab_pin.sym} 2400 2400 0 0 {name=l368 lab=trim_dnb}
C {lab_pin.sym} 2440 2370 0 0 {name=l369 lab=vp}
C {lab_pin.sym} 2440 2400 0 0 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 2400 0 0 {name=TTDDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 2370 0 0 {name=l371 lab=xtn}
C {lab_pin.sym} 2620 2400 0 0 {name=l372 lab=trim_dnb}
C {lab_pin.sym} 2660 2430 0 0 {name=l373 lab=dump}
C {lab_pin.sym} 2660 2400 0 0 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 2400 0 0 {name=TTDDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 2430 0 0 {name=l375 lab=xtn}
C {lab_pin.sym} 2840 2400 0 0 {name=l376 lab=trim_dn}
C {lab_pin.sym} 2880 2370 0 0 {name=l377 lab=dump}
C {lab_pin.sym} 2880 2400 0 0 {name=l378 lab=vdd}
T {STEERING} -400 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=TUON l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l379 lab=xp}
C {lab_pin.sym} -20 2700 0 0 {name=l380 lab=up}
C {lab_pin.sym} 20 2730 0 0 {name=l381 lab=vp}
C {lab_pin.sym} 20 2700 0 0 {name=l382 lab=vss}
T {about 160 ohm at vmid, leaves 0.44 V across the sources at code 24} -20 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2700 0 0 {name=TUOP l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2730 0 0 {name=l383 lab=xp}
C {lab_pin.sym} 200 2700 0 0 {name=l384 lab=upb}
C {lab_pin.sym} 240 2670 0 0 {name=l385 lab=vp}
C {lab_pin.sym} 240 2700 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2700 0 0 {name=TUDN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2670 0 0 {name=l387 lab=xp}
C {lab_pin.sym} 420 2700 0 0 {name=l388 lab=upb}
C {lab_pin.sym} 460 2730 0 0 {name=l389 lab=dump}
C {lab_pin.sym} 460 2700 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2700 0 0 {name=TUDP l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2730 0 0 {name=l391 lab=xp}
C {lab_pin.sym} 640 2700 0 0 {name=l392 lab=up}
C {lab_pin.sym} 680 2670 0 0 {name=l393 lab=dump}
C {lab_pin.sym} 680 2700 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2700 0 0 {name=TDON l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2670 0 0 {name=l395 lab=xn}
C {lab_pin.sym} 860 2700 0 0 {name=l396 lab=dn}
C {lab_pin.sym} 900 2730 0 0 {name=l397 lab=vp}
C {lab_pin.sym} 900 2700 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2700 0 0 {name=TDOP l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2730 0 0 {name=l399 lab=xn}
C {lab_pin.sym} 1080 2700 0 0 {name=l400 lab=dnb}
C {lab_pin.sym} 1120 2670 0 0 {name=l401 lab=vp}
C {lab_pin.sym} 1120 2700 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2700 0 0 {name=TDDN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2670 0 0 {name=l403 lab=xn}
C {lab_pin.sym} 1300 2700 0 0 {name=l404 lab=dnb}
C {lab_pin.sym} 1340 2730 0 0 {name=l405 lab=dump}
C {lab_pin.sym} 1340 2700 0 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2700 0 0 {name=TDDP l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2730 0 0 {name=l407 lab=xn}
C {lab_pin.sym} 1520 2700 0 0 {name=l408 lab=dn}
C {lab_pin.sym} 1560 2670 0 0 {name=l409 lab=dump}
C {lab_pin.sym} 1560 2700 0 0 {name=l410 lab=vdd}
T {DUMP BUFFER} -400 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MBT l=2u w=4.8948u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l411 lab=tail}
C {lab_pin.sym} -20 3000 0 0 {name=l412 lab=nbias}
C {lab_pin.sym} 20 3030 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l414 lab=vss}
T {20 uA tail} -20 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3000 0 0 {name=MB1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2970 0 0 {name=l415 lab=o1m}
C {lab_pin.sym} 200 3000 0 0 {name=l416 lab=dump}
C {lab_pin.sym} 240 3030 0 0 {name=l417 lab=tail}
C {lab_pin.sym} 240 3000 0 0 {name=l418 lab=vss}
T {weak inversion, follows vp down to 0.3 V} 200 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3000 0 0 {name=MB2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2970 0 0 {name=l419 lab=o1}
C {lab_pin.sym} 420 3000 0 0 {name=l420 lab=vp}
C {lab_pin.sym} 460 3030 0 0 {name=l421 lab=tail}
C {lab_pin.sym} 460 3000 0 0 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3000 0 0 {name=MB3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3030 0 0 {name=l423 lab=o1m}
C {lab_pin.sym} 640 3000 0 0 {name=l424 lab=o1m}
C {lab_pin.sym} 680 2970 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 680 3000 0 0 {name=l426 lab=vdd}
T {wide load keeps the pair alive at high vp} 640 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3000 0 0 {name=MB4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3030 0 0 {name=l427 lab=o1}
C {lab_pin.sym} 860 3000 0 0 {name=l428 lab=o1m}
C {lab_pin.sym} 900 2970 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 900 3000 0 0 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3000 0 0 {name=MBO l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3030 0 0 {name=l431 lab=dump}
C {lab_pin.sym} 1080 3000 0 0 {name=l432 lab=o1}
C {lab_pin.sym} 1120 2970 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 1120 3000 0 0 {name=l434 lab=vdd}
T {sources up to twice the code current} 1080 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3000 0 0 {name=MBX l=2u w=10.0u ng=25 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2970 0 0 {name=l435 lab=dump}
C {lab_pin.sym} 1300 3000 0 0 {name=l436 lab=nbias}
C {lab_pin.sym} 1340 3030 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 1340 3000 0 0 {name=l438 lab=vss}
T {four units above the code, margin for the trim units} 1300 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 3000 0 0 {name=MBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 3030 0 0 {name=l439 lab=o1}
C {lab_pin.sym} 1520 3000 0 0 {name=l440 lab=en}
C {lab_pin.sym} 1560 2970 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 1560 3000 0 0 {name=l442 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1760 3000 0 0 {name=CC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 2970 0 0 {name=l443 lab=o1}
C {lab_pin.sym} 1760 3030 0 0 {name=l444 lab=dump}
T {Miller 0.3 pF} 1740 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 3000 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 2970 0 0 {name=l445 lab=dump}
C {lab_pin.sym} 1980 3030 0 0 {name=l446 lab=vss}
T {1 pF takes the step until the loop responds} 1960 3045 0 0 0.2 0.2 {}
T {LOOP FILTER} -400 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RP w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 0 {name=l447 lab=vref}
C {lab_pin.sym} 0 3330 0 0 {name=l448 lab=vp}
T {2.5 kOhm} -20 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 3300 0 0 {name=CP model=cap_cmim w=40u l=40u m=2 spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l449 lab=vp}
C {lab_pin.sym} 220 3330 0 0 {name=l450 lab=vss}
T {4.8 pF, varactor pair adds 0.2 pF} 200 3345 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l451 lab=xp}
C {lab_pin.sym} 0 3630 0 0 {name=l452 lab=vss}
T {long drain bus} -20 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 3600 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 220 3570 0 0 {name=l453 lab=xn}
C {lab_pin.sym} 220 3630 0 0 {name=l454 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 3600 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 440 3570 0 0 {name=l455 lab=dump}
C {lab_pin.sym} 440 3630 0 0 {name=l456 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 3600 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 660 3570 0 0 {name=l457 lab=vp}
C {lab_pin.sym} 660 3630 0 0 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 3600 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 3570 0 0 {name=l459 lab=o1}
C {lab_pin.sym} 880 3630 0 0 {name=l460 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3600 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 3570 0 0 {name=l461 lab=pbias}
C {lab_pin.sym} 1100 3630 0 0 {name=l462 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 3600 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 3570 0 0 {name=l463 lab=nbias}
C {lab_pin.sym} 1320 3630 0 0 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 3600 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 3570 0 0 {name=l465 lab=xtp}
C {lab_pin.sym} 1540 3630 0 0 {name=l466 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3600 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 3570 0 0 {name=l467 lab=xtn}
C {lab_pin.sym} 1760 3630 0 0 {name=l468 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 3600 0 0 {name=CWP0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 3570 0 0 {name=l469 lab=pg0}
C {lab_pin.sym} 1980 3630 0 0 {name=l470 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 3600 0 0 {name=CWN0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 3570 0 0 {name=l471 lab=ng0}
C {lab_pin.sym} 2200 3630 0 0 {name=l472 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2420 3600 0 0 {name=CWP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=l473 lab=pg1}
C {lab_pin.sym} 2420 3630 0 0 {name=l474 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 3600 0 0 {name=CWN1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 3570 0 0 {name=l475 lab=ng1}
C {lab_pin.sym} 2640 3630 0 0 {name=l476 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 3600 0 0 {name=CWP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2860 3570 0 0 {name=l477 lab=pg2}
C {lab_pin.sym} 2860 3630 0 0 {name=l478 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 3600 0 0 {name=CWN2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3080 3570 0 0 {name=l479 lab=ng2}
C {lab_pin.sym} 3080 3630 0 0 {name=l480 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 3600 0 0 {name=CWP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 3570 0 0 {name=l481 lab=pg3}
C {lab_pin.sym} 3300 3630 0 0 {name=l482 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3520 3600 0 0 {name=CWN3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3520 3570 0 0 {name=l483 lab=ng3}
C {lab_pin.sym} 3520 3630 0 0 {name=l484 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3740 3600 0 0 {name=CWP4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3740 3570 0 0 {name=l485 lab=pg4}
C {lab_pin.sym} 3740 3630 0 0 {name=l486 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3960 3600 0 0 {name=CWN4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3960 3570 0 0 {name=l487 lab=ng4}
C {lab_pin.sym} 3960 3630 0 0 {name=l488 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4180 3600 0 0 {name=CWP5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4180 3570 0 0 {name=l489 lab=pg5}
C {lab_pin.sym} 4180 3630 0 0 {name=l490 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4400 3600 0 0 {name=CWN5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4400 3570 0 0 {name=l491 lab=ng5}
C {lab_pin.sym} 4400 3630 0 0 {name=l492 lab=vss}
