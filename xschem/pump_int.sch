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
C {ipin.sym} -600 -200 0 0 {name=l11 lab=f0}
C {ipin.sym} -600 -180 0 0 {name=l12 lab=f1}
C {ipin.sym} -600 -160 0 0 {name=l13 lab=en}
C {iopin.sym} -600 -140 0 0 {name=l14 lab=vlo}
C {iopin.sym} -600 -120 0 0 {name=l15 lab=vmid}
C {iopin.sym} -600 -100 0 0 {name=l16 lab=vhi}
C {iopin.sym} -600 -80 0 0 {name=l17 lab=vi}
C {iopin.sym} -600 -60 0 0 {name=l18 lab=ibias}
T {BIAS AND ENABLE} -400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPD l=2u w=32.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdd}
T {20 uA diode, 8 fingers against 5 in a unit} -20 345 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=MPC l=2u w=16.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 330 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 1300 300 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 1340 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1340 300 0 0 {name=l46 lab=vdd}
T {10 uA into the NMOS reference} 1300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=MNDC l=1u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 270 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 1560 330 0 0 {name=l49 lab=nref}
C {lab_pin.sym} 1560 300 0 0 {name=l50 lab=vss}
T {reference cascode, output cascode density at code 8} 1520 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=MND l=1u w=2.432u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 270 0 0 {name=l51 lab=nref}
C {lab_pin.sym} 1740 300 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 1780 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=vss}
T {10 uA, finger width trimmed for match at vmid} 1740 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 300 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 1960 300 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 2000 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2000 300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MPCB l=2u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=l59 lab=vcas}
C {lab_pin.sym} 2180 300 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 2220 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l62 lab=vdd}
T {5 uA cascode bias} 2180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 300 0 0 {name=MNCB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 270 0 0 {name=l63 lab=vcas}
C {lab_pin.sym} 2400 300 0 0 {name=l64 lab=vcas}
C {lab_pin.sym} 2440 330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2440 300 0 0 {name=l66 lab=vss}
T {narrow diode leaves about 0.2 V under the cascode} 2400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 300 0 0 {name=MNCOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 270 0 0 {name=l67 lab=vcas}
C {lab_pin.sym} 2620 300 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 2660 330 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2660 300 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2860 300 0 0 {name=CPB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2860 270 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2860 330 0 0 {name=l72 lab=pbias}
T {0.6 pF holds the gate line against switch kick} 2840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3080 300 0 0 {name=CNB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3080 270 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 3080 330 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 300 0 0 {name=CCB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 0 {name=l75 lab=vcas}
C {lab_pin.sym} 3300 330 0 0 {name=l76 lab=vss}
T {CODE BIT 0} -400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=IC0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l77 lab=cb0}
C {lab_pin.sym} -20 600 0 0 {name=l78 lab=c0}
C {lab_pin.sym} 20 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=IC0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l81 lab=cb0}
C {lab_pin.sym} 200 600 0 0 {name=l82 lab=c0}
C {lab_pin.sym} 240 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=TP0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 420 600 0 0 {name=l86 lab=c0}
C {lab_pin.sym} 460 630 0 0 {name=l87 lab=pg0}
C {lab_pin.sym} 460 600 0 0 {name=l88 lab=vss}
T {gate line select, carries no current} 420 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=TP0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l89 lab=pbias}
C {lab_pin.sym} 640 600 0 0 {name=l90 lab=cb0}
C {lab_pin.sym} 680 570 0 0 {name=l91 lab=pg0}
C {lab_pin.sym} 680 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=MPU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l93 lab=pg0}
C {lab_pin.sym} 860 600 0 0 {name=l94 lab=c0}
C {lab_pin.sym} 900 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 900 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=TN0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 1080 600 0 0 {name=l98 lab=c0}
C {lab_pin.sym} 1120 630 0 0 {name=l99 lab=ng0}
C {lab_pin.sym} 1120 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 600 0 0 {name=TN0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 630 0 0 {name=l101 lab=nbias}
C {lab_pin.sym} 1300 600 0 0 {name=l102 lab=cb0}
C {lab_pin.sym} 1340 570 0 0 {name=l103 lab=ng0}
C {lab_pin.sym} 1340 600 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=MNU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l105 lab=ng0}
C {lab_pin.sym} 1520 600 0 0 {name=l106 lab=cb0}
C {lab_pin.sym} 1560 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1560 600 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MSP0 l=2u w=20.0u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l109 lab=xp}
C {lab_pin.sym} 1740 600 0 0 {name=l110 lab=pg0}
C {lab_pin.sym} 1780 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 600 0 0 {name=MSN0 l=1u w=3.0u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l113 lab=xc}
C {lab_pin.sym} 1960 600 0 0 {name=l114 lab=ng0}
C {lab_pin.sym} 2000 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2000 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MSK0 l=1u w=3.0u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l117 lab=dump}
C {lab_pin.sym} 2180 600 0 0 {name=l118 lab=ng0}
C {lab_pin.sym} 2220 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l120 lab=vss}
T {CODE BIT 1} -400 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=IC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l121 lab=cb1}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=c1}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 900 0 0 {name=IC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 930 0 0 {name=l125 lab=cb1}
C {lab_pin.sym} 200 900 0 0 {name=l126 lab=c1}
C {lab_pin.sym} 240 870 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 240 900 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 900 0 0 {name=TP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 0 {name=l129 lab=pbias}
C {lab_pin.sym} 420 900 0 0 {name=l130 lab=c1}
C {lab_pin.sym} 460 930 0 0 {name=l131 lab=pg1}
C {lab_pin.sym} 460 900 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 900 0 0 {name=TP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 930 0 0 {name=l133 lab=pbias}
C {lab_pin.sym} 640 900 0 0 {name=l134 lab=cb1}
C {lab_pin.sym} 680 870 0 0 {name=l135 lab=pg1}
C {lab_pin.sym} 680 900 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 900 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l137 lab=pg1}
C {lab_pin.sym} 860 900 0 0 {name=l138 lab=c1}
C {lab_pin.sym} 900 870 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 900 900 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=TN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l141 lab=nbias}
C {lab_pin.sym} 1080 900 0 0 {name=l142 lab=c1}
C {lab_pin.sym} 1120 930 0 0 {name=l143 lab=ng1}
C {lab_pin.sym} 1120 900 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 900 0 0 {name=TN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 930 0 0 {name=l145 lab=nbias}
C {lab_pin.sym} 1300 900 0 0 {name=l146 lab=cb1}
C {lab_pin.sym} 1340 870 0 0 {name=l147 lab=ng1}
C {lab_pin.sym} 1340 900 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 900 0 0 {name=MNU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 870 0 0 {name=l149 lab=ng1}
C {lab_pin.sym} 1520 900 0 0 {name=l150 lab=cb1}
C {lab_pin.sym} 1560 930 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1560 900 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 900 0 0 {name=MSP1 l=2u w=20.0u ng=5 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 930 0 0 {name=l153 lab=xp}
C {lab_pin.sym} 1740 900 0 0 {name=l154 lab=pg1}
C {lab_pin.sym} 1780 870 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 900 0 0 {name=MSN1 l=1u w=3.0u ng=5 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l157 lab=xc}
C {lab_pin.sym} 1960 900 0 0 {name=l158 lab=ng1}
C {lab_pin.sym} 2000 930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2000 900 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MSK1 l=1u w=3.0u ng=5 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l161 lab=dump}
C {lab_pin.sym} 2180 900 0 0 {name=l162 lab=ng1}
C {lab_pin.sym} 2220 930 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2220 900 0 0 {name=l164 lab=vss}
T {CODE BIT 2} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=IC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l165 lab=cb2}
C {lab_pin.sym} -20 1200 0 0 {name=l166 lab=c2}
C {lab_pin.sym} 20 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1200 0 0 {name=IC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1230 0 0 {name=l169 lab=cb2}
C {lab_pin.sym} 200 1200 0 0 {name=l170 lab=c2}
C {lab_pin.sym} 240 1170 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 240 1200 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=TP2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l173 lab=pbias}
C {lab_pin.sym} 420 1200 0 0 {name=l174 lab=c2}
C {lab_pin.sym} 460 1230 0 0 {name=l175 lab=pg2}
C {lab_pin.sym} 460 1200 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1200 0 0 {name=TP2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1230 0 0 {name=l177 lab=pbias}
C {lab_pin.sym} 640 1200 0 0 {name=l178 lab=cb2}
C {lab_pin.sym} 680 1170 0 0 {name=l179 lab=pg2}
C {lab_pin.sym} 680 1200 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 0 {name=l181 lab=pg2}
C {lab_pin.sym} 860 1200 0 0 {name=l182 lab=c2}
C {lab_pin.sym} 900 1170 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 900 1200 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=TN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l185 lab=nbias}
C {lab_pin.sym} 1080 1200 0 0 {name=l186 lab=c2}
C {lab_pin.sym} 1120 1230 0 0 {name=l187 lab=ng2}
C {lab_pin.sym} 1120 1200 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1200 0 0 {name=TN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1230 0 0 {name=l189 lab=nbias}
C {lab_pin.sym} 1300 1200 0 0 {name=l190 lab=cb2}
C {lab_pin.sym} 1340 1170 0 0 {name=l191 lab=ng2}
C {lab_pin.sym} 1340 1200 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1200 0 0 {name=MNU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l193 lab=ng2}
C {lab_pin.sym} 1520 1200 0 0 {name=l194 lab=cb2}
C {lab_pin.sym} 1560 1230 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1560 1200 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MSP2 l=2u w=20.0u ng=5 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1230 0 0 {name=l197 lab=xp}
C {lab_pin.sym} 1740 1200 0 0 {name=l198 lab=pg2}
C {lab_pin.sym} 1780 1170 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1200 0 0 {name=MSN2 l=1u w=3.0u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l201 lab=xc}
C {lab_pin.sym} 1960 1200 0 0 {name=l202 lab=ng2}
C {lab_pin.sym} 2000 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2000 1200 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MSK2 l=1u w=3.0u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l205 lab=dump}
C {lab_pin.sym} 2180 1200 0 0 {name=l206 lab=ng2}
C {lab_pin.sym} 2220 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l208 lab=vss}
T {CODE BIT 3} -400 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=IC3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l209 lab=cb3}
C {lab_pin.sym} -20 1500 0 0 {name=l210 lab=c3}
C {lab_pin.sym} 20 1530 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1500 0 0 {name=IC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1530 0 0 {name=l213 lab=cb3}
C {lab_pin.sym} 200 1500 0 0 {name=l214 lab=c3}
C {lab_pin.sym} 240 1470 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 240 1500 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1500 0 0 {name=TP3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1470 0 0 {name=l217 lab=pbias}
C {lab_pin.sym} 420 1500 0 0 {name=l218 lab=c3}
C {lab_pin.sym} 460 1530 0 0 {name=l219 lab=pg3}
C {lab_pin.sym} 460 1500 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1500 0 0 {name=TP3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1530 0 0 {name=l221 lab=pbias}
C {lab_pin.sym} 640 1500 0 0 {name=l222 lab=cb3}
C {lab_pin.sym} 680 1470 0 0 {name=l223 lab=pg3}
C {lab_pin.sym} 680 1500 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1500 0 0 {name=MPU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l225 lab=pg3}
C {lab_pin.sym} 860 1500 0 0 {name=l226 lab=c3}
C {lab_pin.sym} 900 1470 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 900 1500 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=TN3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 0 {name=l229 lab=nbias}
C {lab_pin.sym} 1080 1500 0 0 {name=l230 lab=c3}
C {lab_pin.sym} 1120 1530 0 0 {name=l231 lab=ng3}
C {lab_pin.sym} 1120 1500 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1500 0 0 {name=TN3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1530 0 0 {name=l233 lab=nbias}
C {lab_pin.sym} 1300 1500 0 0 {name=l234 lab=cb3}
C {lab_pin.sym} 1340 1470 0 0 {name=l235 lab=ng3}
C {lab_pin.sym} 1340 1500 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1500 0 0 {name=MNU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 0 {name=l237 lab=ng3}
C {lab_pin.sym} 1520 1500 0 0 {name=l238 lab=cb3}
C {lab_pin.sym} 1560 1530 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1560 1500 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1500 0 0 {name=MSP3 l=2u w=20.0u ng=5 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 0 {name=l241 lab=xp}
C {lab_pin.sym} 1740 1500 0 0 {name=l242 lab=pg3}
C {lab_pin.sym} 1780 1470 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l244 lab=vdd}
T {8 units of 12.5 uA, low density for vi up to 0.9 V} 1740 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1500 0 0 {name=MSN3 l=1u w=3.0u ng=5 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l245 lab=xc}
C {lab_pin.sym} 1960 1500 0 0 {name=l246 lab=ng3}
C {lab_pin.sym} 2000 1530 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2000 1500 0 0 {name=l248 lab=vss}
T {8 units of 12.5 uA, fingers as in the reference} 1960 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MSK3 l=1u w=3.0u ng=5 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l249 lab=dump}
C {lab_pin.sym} 2180 1500 0 0 {name=l250 lab=ng3}
C {lab_pin.sym} 2220 1530 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=l252 lab=vss}
T {buffer sink follows the code} 2180 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1500 0 0 {name=MCAS l=1u w=40.0u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1470 0 0 {name=l253 lab=xn}
C {lab_pin.sym} 2400 1500 0 0 {name=l254 lab=vcas}
C {lab_pin.sym} 2440 1530 0 0 {name=l255 lab=xc}
C {lab_pin.sym} 2440 1500 0 0 {name=l256 lab=vss}
T {cascode holds the down current from vi = 0.3 to 0.9 V} 2400 1545 0 0 0.2 0.2 {}
T {FORCE DECODE} -400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=IF0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l257 lab=f0b}
C {lab_pin.sym} -20 1800 0 0 {name=l258 lab=f0}
C {lab_pin.sym} 20 1830 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l260 lab=vss}
T {static decode, near minimum size} -20 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1800 0 0 {name=IF0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1830 0 0 {name=l261 lab=f0b}
C {lab_pin.sym} 200 1800 0 0 {name=l262 lab=f0}
C {lab_pin.sym} 240 1770 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 240 1800 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1800 0 0 {name=IF1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l265 lab=f1b}
C {lab_pin.sym} 420 1800 0 0 {name=l266 lab=f1}
C {lab_pin.sym} 460 1830 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 460 1800 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1800 0 0 {name=IF1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1830 0 0 {name=l269 lab=f1b}
C {lab_pin.sym} 640 1800 0 0 {name=l270 lab=f1}
C {lab_pin.sym} 680 1770 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 680 1800 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=NFONA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l273 lab=forceb}
C {lab_pin.sym} 860 1800 0 0 {name=l274 lab=f0}
C {lab_pin.sym} 900 1830 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 900 1800 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=NFONB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l277 lab=forceb}
C {lab_pin.sym} 1080 1800 0 0 {name=l278 lab=f1}
C {lab_pin.sym} 1120 1830 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1120 1800 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1800 0 0 {name=NFOPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1830 0 0 {name=l281 lab=nfo_mid}
C {lab_pin.sym} 1300 1800 0 0 {name=l282 lab=f0}
C {lab_pin.sym} 1340 1770 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1340 1800 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1800 0 0 {name=NFOPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1830 0 0 {name=l285 lab=forceb}
C {lab_pin.sym} 1520 1800 0 0 {name=l286 lab=f1}
C {lab_pin.sym} 1560 1770 0 0 {name=l287 lab=nfo_mid}
C {lab_pin.sym} 1560 1800 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1800 0 0 {name=IFON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 0 {name=l289 lab=force}
C {lab_pin.sym} 1740 1800 0 0 {name=l290 lab=forceb}
C {lab_pin.sym} 1780 1830 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1780 1800 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1800 0 0 {name=IFOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1830 0 0 {name=l293 lab=force}
C {lab_pin.sym} 1960 1800 0 0 {name=l294 lab=forceb}
C {lab_pin.sym} 2000 1770 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 2000 1800 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=NLONA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l297 lab=sello}
C {lab_pin.sym} 2180 1800 0 0 {name=l298 lab=f0b}
C {lab_pin.sym} 2220 1830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 2220 1800 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1800 0 0 {name=NLONB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1770 0 0 {name=l301 lab=sello}
C {lab_pin.sym} 2400 1800 0 0 {name=l302 lab=f1}
C {lab_pin.sym} 2440 1830 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2440 1800 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1800 0 0 {name=NLOPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1830 0 0 {name=l305 lab=nlo_mid}
C {lab_pin.sym} 2620 1800 0 0 {name=l306 lab=f0b}
C {lab_pin.sym} 2660 1770 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 2660 1800 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1800 0 0 {name=NLOPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1830 0 0 {name=l309 lab=sello}
C {lab_pin.sym} 2840 1800 0 0 {name=l310 lab=f1}
C {lab_pin.sym} 2880 1770 0 0 {name=l311 lab=nlo_mid}
C {lab_pin.sym} 2880 1800 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1800 0 0 {name=NMINA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1770 0 0 {name=l313 lab=selmid}
C {lab_pin.sym} 3060 1800 0 0 {name=l314 lab=f0}
C {lab_pin.sym} 3100 1830 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 3100 1800 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1800 0 0 {name=NMINB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1770 0 0 {name=l317 lab=selmid}
C {lab_pin.sym} 3280 1800 0 0 {name=l318 lab=f1b}
C {lab_pin.sym} 3320 1830 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 3320 1800 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 1800 0 0 {name=NMIPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 1830 0 0 {name=l321 lab=nmi_mid}
C {lab_pin.sym} 3500 1800 0 0 {name=l322 lab=f0}
C {lab_pin.sym} 3540 1770 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 3540 1800 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1800 0 0 {name=NMIPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 1830 0 0 {name=l325 lab=selmid}
C {lab_pin.sym} 3720 1800 0 0 {name=l326 lab=f1b}
C {lab_pin.sym} 3760 1770 0 0 {name=l327 lab=nmi_mid}
C {lab_pin.sym} 3760 1800 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1800 0 0 {name=NHINA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1770 0 0 {name=l329 lab=selhi}
C {lab_pin.sym} 3940 1800 0 0 {name=l330 lab=f0b}
C {lab_pin.sym} 3980 1830 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 3980 1800 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1800 0 0 {name=NHINB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 1770 0 0 {name=l333 lab=selhi}
C {lab_pin.sym} 4160 1800 0 0 {name=l334 lab=f1b}
C {lab_pin.sym} 4200 1830 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 4200 1800 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1800 0 0 {name=NHIPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1830 0 0 {name=l337 lab=nhi_mid}
C {lab_pin.sym} 4380 1800 0 0 {name=l338 lab=f0b}
C {lab_pin.sym} 4420 1770 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 4420 1800 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 1800 0 0 {name=NHIPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 1830 0 0 {name=l341 lab=selhi}
C {lab_pin.sym} 4600 1800 0 0 {name=l342 lab=f1b}
C {lab_pin.sym} 4640 1770 0 0 {name=l343 lab=nhi_mid}
C {lab_pin.sym} 4640 1800 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 1800 0 0 {name=ILON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 1770 0 0 {name=l345 lab=sellob}
C {lab_pin.sym} 4820 1800 0 0 {name=l346 lab=sello}
C {lab_pin.sym} 4860 1830 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 4860 1800 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 1800 0 0 {name=ILOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 1830 0 0 {name=l349 lab=sellob}
C {lab_pin.sym} 5040 1800 0 0 {name=l350 lab=sello}
C {lab_pin.sym} 5080 1770 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 5080 1800 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 1800 0 0 {name=IMIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 1770 0 0 {name=l353 lab=selmidb}
C {lab_pin.sym} 5260 1800 0 0 {name=l354 lab=selmid}
C {lab_pin.sym} 5300 1830 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 5300 1800 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 1800 0 0 {name=IMIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 1830 0 0 {name=l357 lab=selmidb}
C {lab_pin.sym} 5480 1800 0 0 {name=l358 lab=selmid}
C {lab_pin.sym} 5520 1770 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 5520 1800 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 1800 0 0 {name=IHIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 1770 0 0 {name=l361 lab=selhib}
C {lab_pin.sym} 5700 1800 0 0 {name=l362 lab=selhi}
C {lab_pin.sym} 5740 1830 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 5740 1800 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5940 1800 0 0 {name=IHIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5960 1830 0 0 {name=l365 lab=selhib}
C {lab_pin.sym} 5920 1800 0 0 {name=l366 lab=selhi}
C {lab_pin.sym} 5960 1770 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 5960 1800 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 1800 0 0 {name=TFLON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 1770 0 0 {name=l369 lab=vlo}
C {lab_pin.sym} 6140 1800 0 0 {name=l370 lab=sello}
C {lab_pin.sym} 6180 1830 0 0 {name=l371 lab=vi}
C {lab_pin.sym} 6180 1800 0 0 {name=l372 lab=vss}
T {under 2 kOhm, vi settles within 0.2 us} 6140 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 1800 0 0 {name=TFLOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6400 1830 0 0 {name=l373 lab=vlo}
C {lab_pin.sym} 6360 1800 0 0 {name=l374 lab=sellob}
C {lab_pin.sym} 6400 1770 0 0 {name=l375 lab=vi}
C {lab_pin.sym} 6400 1800 0 0 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 1800 0 0 {name=TFMIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 1770 0 0 {name=l377 lab=vmid}
C {lab_pin.sym} 6580 1800 0 0 {name=l378 lab=selmid}
C {lab_pin.sym} 6620 1830 0 0 {name=l379 lab=vi}
C {lab_pin.sym} 6620 1800 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6820 1800 0 0 {name=TFMIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6840 1830 0 0 {name=l381 lab=vmid}
C {lab_pin.sym} 6800 1800 0 0 {name=l382 lab=selmidb}
C {lab_pin.sym} 6840 1770 0 0 {name=l383 lab=vi}
C {lab_pin.sym} 6840 1800 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7040 1800 0 0 {name=TFHIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7060 1770 0 0 {name=l385 lab=vhi}
C {lab_pin.sym} 7020 1800 0 0 {name=l386 lab=selhi}
C {lab_pin.sym} 7060 1830 0 0 {name=l387 lab=vi}
C {lab_pin.sym} 7060 1800 0 0 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7260 1800 0 0 {name=TFHIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7280 1830 0 0 {name=l389 lab=vhi}
C {lab_pin.sym} 7240 1800 0 0 {name=l390 lab=selhib}
C {lab_pin.sym} 7280 1770 0 0 {name=l391 lab=vi}
C {lab_pin.sym} 7280 1800 0 0 {name=l392 lab=vdd}
T {STEERING} -400 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=TUON l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l393 lab=xp}
C {lab_pin.sym} -20 2100 0 0 {name=l394 lab=up}
C {lab_pin.sym} 20 2130 0 0 {name=l395 lab=out}
C {lab_pin.sym} 20 2100 0 0 {name=l396 lab=vss}
T {about 0.9 kOhm at vmid, drop equal on both paths} -20 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2100 0 0 {name=TUOP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2130 0 0 {name=l397 lab=xp}
C {lab_pin.sym} 200 2100 0 0 {name=l398 lab=upb}
C {lab_pin.sym} 240 2070 0 0 {name=l399 lab=out}
C {lab_pin.sym} 240 2100 0 0 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2100 0 0 {name=TUDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2070 0 0 {name=l401 lab=xp}
C {lab_pin.sym} 420 2100 0 0 {name=l402 lab=upb}
C {lab_pin.sym} 460 2130 0 0 {name=l403 lab=dump}
C {lab_pin.sym} 460 2100 0 0 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2100 0 0 {name=TUDP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2130 0 0 {name=l405 lab=xp}
C {lab_pin.sym} 640 2100 0 0 {name=l406 lab=up}
C {lab_pin.sym} 680 2070 0 0 {name=l407 lab=dump}
C {lab_pin.sym} 680 2100 0 0 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2100 0 0 {name=TDON l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l409 lab=xn}
C {lab_pin.sym} 860 2100 0 0 {name=l410 lab=dn}
C {lab_pin.sym} 900 2130 0 0 {name=l411 lab=out}
C {lab_pin.sym} 900 2100 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2100 0 0 {name=TDOP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2130 0 0 {name=l413 lab=xn}
C {lab_pin.sym} 1080 2100 0 0 {name=l414 lab=dnb}
C {lab_pin.sym} 1120 2070 0 0 {name=l415 lab=out}
C {lab_pin.sym} 1120 2100 0 0 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2100 0 0 {name=TDDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2070 0 0 {name=l417 lab=xn}
C {lab_pin.sym} 1300 2100 0 0 {name=l418 lab=dnb}
C {lab_pin.sym} 1340 2130 0 0 {name=l419 lab=dump}
C {lab_pin.sym} 1340 2100 0 0 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2100 0 0 {name=TDDP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2130 0 0 {name=l421 lab=xn}
C {lab_pin.sym} 1520 2100 0 0 {name=l422 lab=dn}
C {lab_pin.sym} 1560 2070 0 0 {name=l423 lab=dump}
C {lab_pin.sym} 1560 2100 0 0 {name=l424 lab=vdd}
T {FORCE STEERING} -400 2400 0 0 0.2 0.2 {}
T {Force acts on static switches only, because gating up and dn skews their pulse edges} -400 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=TRELN l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l425 lab=out}
C {lab_pin.sym} -20 2400 0 0 {name=l426 lab=forceb}
C {lab_pin.sym} 20 2430 0 0 {name=l427 lab=vi}
C {lab_pin.sym} 20 2400 0 0 {name=l428 lab=vss}
T {about 70 ohm, its drop sets the up edge charge} -20 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2400 0 0 {name=TRELP l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2430 0 0 {name=l429 lab=out}
C {lab_pin.sym} 200 2400 0 0 {name=l430 lab=force}
C {lab_pin.sym} 240 2370 0 0 {name=l431 lab=vi}
C {lab_pin.sym} 240 2400 0 0 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2400 0 0 {name=TUFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l433 lab=xp}
C {lab_pin.sym} 420 2400 0 0 {name=l434 lab=force}
C {lab_pin.sym} 460 2430 0 0 {name=l435 lab=dump}
C {lab_pin.sym} 460 2400 0 0 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2400 0 0 {name=TUFP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2430 0 0 {name=l437 lab=xp}
C {lab_pin.sym} 640 2400 0 0 {name=l438 lab=forceb}
C {lab_pin.sym} 680 2370 0 0 {name=l439 lab=dump}
C {lab_pin.sym} 680 2400 0 0 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2400 0 0 {name=TDFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l441 lab=xn}
C {lab_pin.sym} 860 2400 0 0 {name=l442 lab=force}
C {lab_pin.sym} 900 2430 0 0 {name=l443 lab=dump}
C {lab_pin.sym} 900 2400 0 0 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=TDFP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2430 0 0 {name=l445 lab=xn}
C {lab_pin.sym} 1080 2400 0 0 {name=l446 lab=forceb}
C {lab_pin.sym} 1120 2370 0 0 {name=l447 lab=dump}
C {lab_pin.sym} 1120 2400 0 0 {name=l448 lab=vdd}
T {DUMP BUFFER} -400 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MBT l=1u w=4.864u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l449 lab=tail}
C {lab_pin.sym} -20 2700 0 0 {name=l450 lab=nbias}
C {lab_pin.sym} 20 2730 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l452 lab=vss}
T {20 uA tail} -20 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2700 0 0 {name=MB1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2670 0 0 {name=l453 lab=o1m}
C {lab_pin.sym} 200 2700 0 0 {name=l454 lab=dump}
C {lab_pin.sym} 240 2730 0 0 {name=l455 lab=tail}
C {lab_pin.sym} 240 2700 0 0 {name=l456 lab=vss}
T {weak inversion for vi down to 0.3 V} 200 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2700 0 0 {name=MB2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2670 0 0 {name=l457 lab=o1}
C {lab_pin.sym} 420 2700 0 0 {name=l458 lab=vi}
C {lab_pin.sym} 460 2730 0 0 {name=l459 lab=tail}
C {lab_pin.sym} 460 2700 0 0 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2700 0 0 {name=MB3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2730 0 0 {name=l461 lab=o1m}
C {lab_pin.sym} 640 2700 0 0 {name=l462 lab=o1m}
C {lab_pin.sym} 680 2670 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 680 2700 0 0 {name=l464 lab=vdd}
T {wide load keeps the pair alive at vi = 0.9 V} 640 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2700 0 0 {name=MB4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2730 0 0 {name=l465 lab=o1}
C {lab_pin.sym} 860 2700 0 0 {name=l466 lab=o1m}
C {lab_pin.sym} 900 2670 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 900 2700 0 0 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2700 0 0 {name=MBO l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2730 0 0 {name=l469 lab=dump}
C {lab_pin.sym} 1080 2700 0 0 {name=l470 lab=o1}
C {lab_pin.sym} 1120 2670 0 0 {name=l471 lab=vdd}
C {lab_pin.sym} 1120 2700 0 0 {name=l472 lab=vdd}
T {sources up to twice the code current} 1080 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2700 0 0 {name=MBX l=1u w=3.0u ng=5 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2670 0 0 {name=l473 lab=dump}
C {lab_pin.sym} 1300 2700 0 0 {name=l474 lab=nbias}
C {lab_pin.sym} 1340 2730 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 1340 2700 0 0 {name=l476 lab=vss}
T {two units above the code} 1300 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2700 0 0 {name=MBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2730 0 0 {name=l477 lab=o1}
C {lab_pin.sym} 1520 2700 0 0 {name=l478 lab=en}
C {lab_pin.sym} 1560 2670 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 1560 2700 0 0 {name=l480 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1760 2700 0 0 {name=CC model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 2670 0 0 {name=l481 lab=o1}
C {lab_pin.sym} 1760 2730 0 0 {name=l482 lab=dump}
T {Miller 0.08 pF} 1740 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 2700 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 2670 0 0 {name=l483 lab=dump}
C {lab_pin.sym} 1980 2730 0 0 {name=l484 lab=vss}
T {0.6 pF holds dump while the loop turns round} 1960 2745 0 0 0.2 0.2 {}
T {INTEGRATING CAPACITOR} -400 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CI model=cap_cmim w=45.6u l=45.6u m=4 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l485 lab=vi}
C {lab_pin.sym} 0 3030 0 0 {name=l486 lab=vss}
T {12.5 pF} -20 3045 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l487 lab=xp}
C {lab_pin.sym} 0 3330 0 0 {name=l488 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 3300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l489 lab=xn}
C {lab_pin.sym} 220 3330 0 0 {name=l490 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 3300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 3270 0 0 {name=l491 lab=xc}
C {lab_pin.sym} 440 3330 0 0 {name=l492 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 3300 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 660 3270 0 0 {name=l493 lab=dump}
C {lab_pin.sym} 660 3330 0 0 {name=l494 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 3300 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 3270 0 0 {name=l495 lab=vi}
C {lab_pin.sym} 880 3330 0 0 {name=l496 lab=vss}
T {long net to the varactor pair} 860 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 3300 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 3270 0 0 {name=l497 lab=o1}
C {lab_pin.sym} 1100 3330 0 0 {name=l498 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 3300 0 0 {name=CW7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1320 3270 0 0 {name=l499 lab=pbias}
C {lab_pin.sym} 1320 3330 0 0 {name=l500 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 3300 0 0 {name=CW8 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1540 3270 0 0 {name=l501 lab=nbias}
C {lab_pin.sym} 1540 3330 0 0 {name=l502 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3300 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 3270 0 0 {name=l503 lab=out}
C {lab_pin.sym} 1760 3330 0 0 {name=l504 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 3300 0 0 {name=CWP0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 3270 0 0 {name=l505 lab=pg0}
C {lab_pin.sym} 1980 3330 0 0 {name=l506 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 3300 0 0 {name=CWN0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 3270 0 0 {name=l507 lab=ng0}
C {lab_pin.sym} 2200 3330 0 0 {name=l508 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2420 3300 0 0 {name=CWP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2420 3270 0 0 {name=l509 lab=pg1}
C {lab_pin.sym} 2420 3330 0 0 {name=l510 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 3300 0 0 {name=CWN1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 3270 0 0 {name=l511 lab=ng1}
C {lab_pin.sym} 2640 3330 0 0 {name=l512 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 3300 0 0 {name=CWP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2860 3270 0 0 {name=l513 lab=pg2}
C {lab_pin.sym} 2860 3330 0 0 {name=l514 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 3300 0 0 {name=CWN2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3080 3270 0 0 {name=l515 lab=ng2}
C {lab_pin.sym} 3080 3330 0 0 {name=l516 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 3300 0 0 {name=CWP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 3270 0 0 {name=l517 lab=pg3}
C {lab_pin.sym} 3300 3330 0 0 {name=l518 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3520 3300 0 0 {name=CWN3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3520 3270 0 0 {name=l519 lab=ng3}
C {lab_pin.sym} 3520 3330 0 0 {name=l520 lab=vss}
