v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1160 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -1140 0 0 {name=p4 lab=div}
C {opin.sym} -400 -1120 0 0 {name=p5 lab=up}
C {opin.sym} -400 -1100 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -1080 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -1060 0 0 {name=p8 lab=dnb}
C {opin.sym} -400 -1040 0 0 {name=p9 lab=late}
T {UP FLOP} 0 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -820 0 0 {name=mp_up_pre l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 0 {name=l10 lab=up_pre}
C {lab_pin.sym} -20 -820 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 20 -850 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 20 -820 0 0 {name=l13 lab=vdd}
T {precharge of X while the clock is low, off during reset, not timing critical} 40 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=mp_up_clk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l14 lab=up_x}
C {lab_pin.sym} -20 -700 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 20 -730 0 0 {name=l16 lab=up_pre}
C {lab_pin.sym} 20 -700 0 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -580 0 0 {name=mn_up_clr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -610 0 0 {name=l18 lab=up_x}
C {lab_pin.sym} -20 -580 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 20 -550 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 -580 0 0 {name=l21 lab=vss}
T {clears X well inside the reset pulse so Y is back high before rst falls} 40 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -820 0 0 {name=mp_up_set l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -790 0 0 {name=l22 lab=up_y}
C {lab_pin.sym} 130 -820 0 0 {name=l23 lab=up_x}
C {lab_pin.sym} 170 -850 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 170 -820 0 0 {name=l25 lab=vdd}
T {Y back high about 90 ps after rst, X floats high while the clock is high and Y floats while it is low, both hold for half a reference period} 190 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -700 0 0 {name=mn_up_clk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -730 0 0 {name=l26 lab=up_y}
C {lab_pin.sym} 130 -700 0 0 {name=l27 lab=ref}
C {lab_pin.sym} 170 -670 0 0 {name=l28 lab=up_eval}
C {lab_pin.sym} 170 -700 0 0 {name=l29 lab=vss}
T {2u pair, clock edge to Y fall about 30 ps, the clock pin loads the input buffer with 2.5 um} 190 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -580 0 0 {name=mn_up_eval l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -610 0 0 {name=l30 lab=up_eval}
C {lab_pin.sym} 130 -580 0 0 {name=l31 lab=up_x}
C {lab_pin.sym} 170 -550 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 170 -580 0 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -860 0 0 {name=mp_up_q l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l34 lab=up_q_s}
C {lab_pin.sym} 280 -860 0 0 {name=l35 lab=up_y}
C {lab_pin.sym} 320 -890 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 320 -860 0 0 {name=l37 lab=vdd}
T {Q is NOR of Y and rst, so reset drops Q one gate after rst, 3u series pair gives Q rise about 75 ps into the drivers and the reset NAND} 340 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -760 0 0 {name=mp_up_q_rst l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l38 lab=qup}
C {lab_pin.sym} 280 -760 0 0 {name=l39 lab=rst}
C {lab_pin.sym} 320 -790 0 0 {name=l40 lab=up_q_s}
C {lab_pin.sym} 320 -760 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -640 0 0 {name=mn_up_q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -670 0 0 {name=l42 lab=qup}
C {lab_pin.sym} 280 -640 0 0 {name=l43 lab=up_y}
C {lab_pin.sym} 320 -610 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 320 -640 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -540 0 0 {name=mn_up_q_rst l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=l46 lab=qup}
C {lab_pin.sym} 280 -540 0 0 {name=l47 lab=rst}
C {lab_pin.sym} 320 -510 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 320 -540 0 0 {name=l49 lab=vss}
T {1.5u pulls Q down about 60 ps after rst} 340 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -700 0 0 {name=c_up_flop0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l50 lab=up_x}
C {lab_pin.sym} 420 -670 0 0 {name=l51 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 -700 0 0 {name=c_up_flop1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 -730 0 0 {name=l52 lab=up_y}
C {lab_pin.sym} 480 -670 0 0 {name=l53 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 -700 0 0 {name=c_up_flop2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 -730 0 0 {name=l54 lab=qup}
C {lab_pin.sym} 540 -670 0 0 {name=l55 lab=vss}
T {DN FLOP} 0 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=mp_dn_pre l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -240 0 0 {name=l56 lab=dn_pre}
C {lab_pin.sym} -20 -270 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 20 -300 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l59 lab=vdd}
T {precharge of X while the clock is low, off during reset, not timing critical} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=mp_dn_clk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l60 lab=dn_x}
C {lab_pin.sym} -20 -150 0 0 {name=l61 lab=div}
C {lab_pin.sym} 20 -180 0 0 {name=l62 lab=dn_pre}
C {lab_pin.sym} 20 -150 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=mn_dn_clr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l64 lab=dn_x}
C {lab_pin.sym} -20 -30 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 20 0 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l67 lab=vss}
T {clears X well inside the reset pulse so Y is back high before rst falls} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -270 0 0 {name=mp_dn_set l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -240 0 0 {name=l68 lab=dn_y}
C {lab_pin.sym} 130 -270 0 0 {name=l69 lab=dn_x}
C {lab_pin.sym} 170 -300 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 170 -270 0 0 {name=l71 lab=vdd}
T {Y back high about 90 ps after rst, X floats high while the clock is high and Y floats while it is low, both hold for half a reference period} 190 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -150 0 0 {name=mn_dn_clk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -180 0 0 {name=l72 lab=dn_y}
C {lab_pin.sym} 130 -150 0 0 {name=l73 lab=div}
C {lab_pin.sym} 170 -120 0 0 {name=l74 lab=dn_eval}
C {lab_pin.sym} 170 -150 0 0 {name=l75 lab=vss}
T {2u pair, clock edge to Y fall about 30 ps, the clock pin loads the input buffer with 2.5 um} 190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -30 0 0 {name=mn_dn_eval l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -60 0 0 {name=l76 lab=dn_eval}
C {lab_pin.sym} 130 -30 0 0 {name=l77 lab=dn_x}
C {lab_pin.sym} 170 0 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 170 -30 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -310 0 0 {name=mp_dn_q l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l80 lab=dn_q_s}
C {lab_pin.sym} 280 -310 0 0 {name=l81 lab=dn_y}
C {lab_pin.sym} 320 -340 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 320 -310 0 0 {name=l83 lab=vdd}
T {Q is NOR of Y and rst, so reset drops Q one gate after rst, 3u series pair gives Q rise about 75 ps into the drivers and the reset NAND} 340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -210 0 0 {name=mp_dn_q_rst l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l84 lab=qdn}
C {lab_pin.sym} 280 -210 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 320 -240 0 0 {name=l86 lab=dn_q_s}
C {lab_pin.sym} 320 -210 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -90 0 0 {name=mn_dn_q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -120 0 0 {name=l88 lab=qdn}
C {lab_pin.sym} 280 -90 0 0 {name=l89 lab=dn_y}
C {lab_pin.sym} 320 -60 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 320 -90 0 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 10 0 0 {name=mn_dn_q_rst l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -20 0 0 {name=l92 lab=qdn}
C {lab_pin.sym} 280 10 0 0 {name=l93 lab=rst}
C {lab_pin.sym} 320 40 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 320 10 0 0 {name=l95 lab=vss}
T {1.5u pulls Q down about 60 ps after rst} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -150 0 0 {name=c_dn_flop0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l96 lab=dn_x}
C {lab_pin.sym} 420 -120 0 0 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 -150 0 0 {name=c_dn_flop1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 -180 0 0 {name=l98 lab=dn_y}
C {lab_pin.sym} 480 -120 0 0 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 -150 0 0 {name=c_dn_flop2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l100 lab=qdn}
C {lab_pin.sym} 540 -120 0 0 {name=l101 lab=vss}
T {RESET PATH} 700 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=mp_both_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -470 0 0 {name=l102 lab=both_b}
C {lab_pin.sym} 680 -500 0 0 {name=l103 lab=qup}
C {lab_pin.sym} 720 -530 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 720 -500 0 0 {name=l105 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -500 0 0 {name=mp_both_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -470 0 0 {name=l106 lab=both_b}
C {lab_pin.sym} 830 -500 0 0 {name=l107 lab=qdn}
C {lab_pin.sym} 870 -530 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 870 -500 0 0 {name=l109 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=mn_both_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l110 lab=both_b}
C {lab_pin.sym} 680 -400 0 0 {name=l111 lab=qup}
C {lab_pin.sym} 720 -370 0 0 {name=l112 lab=both_s}
C {lab_pin.sym} 720 -400 0 0 {name=l113 lab=vss}
T {two 1u series stacks drive the reset resistor hard, so the resistor and not this gate sets the delay} 740 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=mn_both_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l114 lab=both_s}
C {lab_pin.sym} 680 -300 0 0 {name=l115 lab=qdn}
C {lab_pin.sym} 720 -270 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 720 -300 0 0 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -400 0 0 {name=mn_both_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -430 0 0 {name=l118 lab=both_b}
C {lab_pin.sym} 830 -400 0 0 {name=l119 lab=qdn}
C {lab_pin.sym} 870 -370 0 0 {name=l120 lab=both_t}
C {lab_pin.sym} 870 -400 0 0 {name=l121 lab=vss}
T {second stack with the inputs swapped, so reset takes the same time whichever edge comes last} 890 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=mn_both_d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 0 {name=l122 lab=both_t}
C {lab_pin.sym} 830 -300 0 0 {name=l123 lab=qup}
C {lab_pin.sym} 870 -270 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 870 -300 0 0 {name=l125 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -450 0 0 {name=r_reset w=0.5u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -480 0 0 {name=l126 lab=both_b}
C {lab_pin.sym} 1000 -420 0 0 {name=l127 lab=both_rc}
T {about 3.7 kohm into the 9 um gate of the rst inverter. The gate is the capacitor because it moves less over corners than cap_cmim. Shortened from 9.5u when the drivers were made fast, since up and dn then keep the whole flop pulse, which put the reset delay at 305 ps at ss_hot} 1040 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -500 0 0 {name=mp_rst l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -470 0 0 {name=l128 lab=rst}
C {lab_pin.sym} 1230 -500 0 0 {name=l129 lab=both_rc}
C {lab_pin.sym} 1270 -530 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1270 -500 0 0 {name=l131 lab=vdd}
T {6u/3u, drives rst into 12 um of flop gates, also the reset capacitor} 1290 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -400 0 0 {name=mn_rst l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l132 lab=rst}
C {lab_pin.sym} 1230 -400 0 0 {name=l133 lab=both_rc}
C {lab_pin.sym} 1270 -370 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1270 -400 0 0 {name=l135 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -250 0 0 {name=c_reset0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l136 lab=both_b}
C {lab_pin.sym} 1000 -220 0 0 {name=l137 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -250 0 0 {name=c_reset1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1060 -280 0 0 {name=l138 lab=both_rc}
C {lab_pin.sym} 1060 -220 0 0 {name=l139 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 -250 0 0 {name=c_reset2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l140 lab=rst}
C {lab_pin.sym} 1120 -220 0 0 {name=l141 lab=vss}
T {UP DRIVER} 1600 -860 0 0 0.2 0.2 {}
T {up is two inverters from qup and upb is three, each stage at a fanout of 4 or less so that every output swings fully within the shortest pulse} 1600 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -700 0 0 {name=mn_up_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l1001 lab=up_mid}
C {lab_pin.sym} 1580 -700 0 0 {name=l1002 lab=qup}
C {lab_pin.sym} 1620 -670 0 0 {name=l1003 lab=vss}
C {lab_pin.sym} 1620 -700 0 0 {name=l1004 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -780 0 0 {name=mp_up_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -750 0 0 {name=l1005 lab=up_mid}
C {lab_pin.sym} 1580 -780 0 0 {name=l1006 lab=qup}
C {lab_pin.sym} 1620 -810 0 0 {name=l1007 lab=vdd}
C {lab_pin.sym} 1620 -780 0 0 {name=l1008 lab=vdd}
T {4u/2u, fanout 4 into the output stage. At fanout 15 up_mid had not swung fully inside a pulse of about 300 ps, so the width of up grew 1.5 ps for each ps of phase error near zero at ss_hot} 1640 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -700 0 0 {name=mn_up_b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -730 0 0 {name=l1009 lab=up}
C {lab_pin.sym} 1730 -700 0 0 {name=l1010 lab=up_mid}
C {lab_pin.sym} 1770 -670 0 0 {name=l1011 lab=vss}
C {lab_pin.sym} 1770 -700 0 0 {name=l1012 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -780 0 0 {name=mp_up_b l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -750 0 0 {name=l1013 lab=up}
C {lab_pin.sym} 1730 -780 0 0 {name=l1014 lab=up_mid}
C {lab_pin.sym} 1770 -810 0 0 {name=l1015 lab=vdd}
C {lab_pin.sym} 1770 -780 0 0 {name=l1016 lab=vdd}
T {16u/8u drives 56 um of pump switch gate (about 110 fF) with edges of about 50 ps} 1790 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -700 0 0 {name=mn_up_c l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 0 {name=l1017 lab=up_inv}
C {lab_pin.sym} 1880 -700 0 0 {name=l1018 lab=qup}
C {lab_pin.sym} 1920 -670 0 0 {name=l1019 lab=vss}
C {lab_pin.sym} 1920 -700 0 0 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -780 0 0 {name=mp_up_c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -750 0 0 {name=l1021 lab=up_inv}
C {lab_pin.sym} 1880 -780 0 0 {name=l1022 lab=qup}
C {lab_pin.sym} 1920 -810 0 0 {name=l1023 lab=vdd}
C {lab_pin.sym} 1920 -780 0 0 {name=l1024 lab=vdd}
T {1.5u/0.75u, first gate of the upb path, light on qup} 1940 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -700 0 0 {name=mn_up_d l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -730 0 0 {name=l1025 lab=up_inv2}
C {lab_pin.sym} 2030 -700 0 0 {name=l1026 lab=up_inv}
C {lab_pin.sym} 2070 -670 0 0 {name=l1027 lab=vss}
C {lab_pin.sym} 2070 -700 0 0 {name=l1028 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -780 0 0 {name=mp_up_d l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -750 0 0 {name=l1029 lab=up_inv2}
C {lab_pin.sym} 2030 -780 0 0 {name=l1030 lab=up_inv}
C {lab_pin.sym} 2070 -810 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} 2070 -780 0 0 {name=l1032 lab=vdd}
T {5u/2.5u, fanout 3 into the upb driver} 2090 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -700 0 0 {name=mn_up_e l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -730 0 0 {name=l1033 lab=upb}
C {lab_pin.sym} 2180 -700 0 0 {name=l1034 lab=up_inv2}
C {lab_pin.sym} 2220 -670 0 0 {name=l1035 lab=vss}
C {lab_pin.sym} 2220 -700 0 0 {name=l1036 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -780 0 0 {name=mp_up_e l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -750 0 0 {name=l1037 lab=upb}
C {lab_pin.sym} 2180 -780 0 0 {name=l1038 lab=up_inv2}
C {lab_pin.sym} 2220 -810 0 0 {name=l1039 lab=vdd}
C {lab_pin.sym} 2220 -780 0 0 {name=l1040 lab=vdd}
T {16u/8u, upb turns on the pump up switches and must reach 0 V inside the 220 ps reset pulse} 2240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -700 0 0 {name=c_up_out0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -730 0 0 {name=l1041 lab=qup}
C {lab_pin.sym} 2400 -670 0 0 {name=l1042 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 -700 0 0 {name=c_up_out1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2460 -730 0 0 {name=l1043 lab=up_mid}
C {lab_pin.sym} 2460 -670 0 0 {name=l1044 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 -700 0 0 {name=c_up_out2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 -730 0 0 {name=l1045 lab=up_inv}
C {lab_pin.sym} 2520 -670 0 0 {name=l1046 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2580 -700 0 0 {name=c_up_out3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2580 -730 0 0 {name=l1047 lab=up_inv2}
C {lab_pin.sym} 2580 -670 0 0 {name=l1048 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 -700 0 0 {name=c_up_out4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2640 -730 0 0 {name=l1049 lab=up}
C {lab_pin.sym} 2640 -670 0 0 {name=l1050 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -700 0 0 {name=c_up_out5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -730 0 0 {name=l1051 lab=upb}
C {lab_pin.sym} 2700 -670 0 0 {name=l1052 lab=vss}
T {DN DRIVER} 1600 -410 0 0 0.2 0.2 {}
T {dn is two inverters from qdn and dnb is three, each stage at a fanout of 4 or less so that every output swings fully within the shortest pulse} 1600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=mn_dn_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l1053 lab=dn_mid}
C {lab_pin.sym} 1580 -250 0 0 {name=l1054 lab=qdn}
C {lab_pin.sym} 1620 -220 0 0 {name=l1055 lab=vss}
C {lab_pin.sym} 1620 -250 0 0 {name=l1056 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -330 0 0 {name=mp_dn_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -300 0 0 {name=l1057 lab=dn_mid}
C {lab_pin.sym} 1580 -330 0 0 {name=l1058 lab=qdn}
C {lab_pin.sym} 1620 -360 0 0 {name=l1059 lab=vdd}
C {lab_pin.sym} 1620 -330 0 0 {name=l1060 lab=vdd}
T {2u/1u, fanout 4 into the output stage, for the same reason as mp_up_a} 1640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -250 0 0 {name=mn_dn_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -280 0 0 {name=l1061 lab=dn}
C {lab_pin.sym} 1730 -250 0 0 {name=l1062 lab=dn_mid}
C {lab_pin.sym} 1770 -220 0 0 {name=l1063 lab=vss}
C {lab_pin.sym} 1770 -250 0 0 {name=l1064 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -330 0 0 {name=mp_dn_b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -300 0 0 {name=l1065 lab=dn}
C {lab_pin.sym} 1730 -330 0 0 {name=l1066 lab=dn_mid}
C {lab_pin.sym} 1770 -360 0 0 {name=l1067 lab=vdd}
C {lab_pin.sym} 1770 -330 0 0 {name=l1068 lab=vdd}
T {8u/4u drives 28 um of NMOS switch gate with edges of about 50 ps} 1790 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -250 0 0 {name=mn_dn_c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l1069 lab=dn_inv}
C {lab_pin.sym} 1880 -250 0 0 {name=l1070 lab=qdn}
C {lab_pin.sym} 1920 -220 0 0 {name=l1071 lab=vss}
C {lab_pin.sym} 1920 -250 0 0 {name=l1072 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -330 0 0 {name=mp_dn_c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -300 0 0 {name=l1073 lab=dn_inv}
C {lab_pin.sym} 1880 -330 0 0 {name=l1074 lab=qdn}
C {lab_pin.sym} 1920 -360 0 0 {name=l1075 lab=vdd}
C {lab_pin.sym} 1920 -330 0 0 {name=l1076 lab=vdd}
T {1.2u/0.6u, first gate of the dnb path} 1940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -250 0 0 {name=mn_dn_d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -280 0 0 {name=l1077 lab=dn_inv2}
C {lab_pin.sym} 2030 -250 0 0 {name=l1078 lab=dn_inv}
C {lab_pin.sym} 2070 -220 0 0 {name=l1079 lab=vss}
C {lab_pin.sym} 2070 -250 0 0 {name=l1080 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -330 0 0 {name=mp_dn_d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -300 0 0 {name=l1081 lab=dn_inv2}
C {lab_pin.sym} 2030 -330 0 0 {name=l1082 lab=dn_inv}
C {lab_pin.sym} 2070 -360 0 0 {name=l1083 lab=vdd}
C {lab_pin.sym} 2070 -330 0 0 {name=l1084 lab=vdd}
T {3u/1.5u, fanout 4 into the dnb driver} 2090 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -250 0 0 {name=mn_dn_e l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=l1085 lab=dnb}
C {lab_pin.sym} 2180 -250 0 0 {name=l1086 lab=dn_inv2}
C {lab_pin.sym} 2220 -220 0 0 {name=l1087 lab=vss}
C {lab_pin.sym} 2220 -250 0 0 {name=l1088 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -330 0 0 {name=mp_dn_e l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -300 0 0 {name=l1089 lab=dnb}
C {lab_pin.sym} 2180 -330 0 0 {name=l1090 lab=dn_inv2}
C {lab_pin.sym} 2220 -360 0 0 {name=l1091 lab=vdd}
C {lab_pin.sym} 2220 -330 0 0 {name=l1092 lab=vdd}
T {8u/4u, dnb drives the dump switches} 2240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -250 0 0 {name=c_dn_out0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -280 0 0 {name=l1093 lab=qdn}
C {lab_pin.sym} 2400 -220 0 0 {name=l1094 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 -250 0 0 {name=c_dn_out1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2460 -280 0 0 {name=l1095 lab=dn_mid}
C {lab_pin.sym} 2460 -220 0 0 {name=l1096 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 -250 0 0 {name=c_dn_out2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 -280 0 0 {name=l1097 lab=dn_inv}
C {lab_pin.sym} 2520 -220 0 0 {name=l1098 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2580 -250 0 0 {name=c_dn_out3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2580 -280 0 0 {name=l1099 lab=dn_inv2}
C {lab_pin.sym} 2580 -220 0 0 {name=l1100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 -250 0 0 {name=c_dn_out4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2640 -280 0 0 {name=l1101 lab=dn}
C {lab_pin.sym} 2640 -220 0 0 {name=l1102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -250 0 0 {name=c_dn_out5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -280 0 0 {name=l1103 lab=dnb}
C {lab_pin.sym} 2700 -220 0 0 {name=l1104 lab=vss}
T {PULSE WIDTH DETECTOR} 0 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 200 0 0 {name=xeither VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l230 lab=qup}
C {lab_pin.sym} -60 220 0 0 {name=l231 lab=qdn}
C {lab_pin.sym} 60 200 0 0 {name=l232 lab=either}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 200 0 0 {name=xeither_inv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 200 0 0 {name=l233 lab=either}
C {lab_pin.sym} 240 200 0 0 {name=l234 lab=either_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=mp_ramp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l235 lab=ramp_top}
C {lab_pin.sym} 380 150 0 0 {name=l236 lab=either_b}
C {lab_pin.sym} 420 120 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 420 150 0 0 {name=l238 lab=vdd}
T {4u so its on resistance is small next to r_ramp, the resistor sits on the drain side because on the source side it starves this device} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 220 0 0 {name=r_ramp w=0.5u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 190 0 0 {name=l239 lab=ramp_top}
C {lab_pin.sym} 500 250 0 0 {name=l240 lab=ramp}
T {about 10 kohm with c_ramp 100 fF, at tt an up or dn pulse of 1.01 ns sets late and one of 0.96 ns does not} 540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 330 0 0 {name=mn_ramp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 300 0 0 {name=l241 lab=ramp}
C {lab_pin.sym} 380 330 0 0 {name=l242 lab=either_b}
C {lab_pin.sym} 420 360 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l244 lab=vss}
T {empties the ramp within 100 ps after up and dn fall, so each pulse is timed from its own rising edge} 440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 300 0 0 {name=c_ramp model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 650 270 0 0 {name=l245 lab=ramp}
C {lab_pin.sym} 650 330 0 0 {name=l246 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 200 0 0 {name=xlong_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 200 0 0 {name=l247 lab=ramp}
C {lab_pin.sym} 840 200 0 0 {name=l248 lab=long_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 200 0 0 {name=xlong VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 200 0 0 {name=l249 lab=long_b}
C {lab_pin.sym} 1040 200 0 0 {name=l250 lab=long}
C {sg13g2_pr/cap_cpara.sym} 100 950 0 0 {name=c_lock0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 920 0 0 {name=l277 lab=either}
C {lab_pin.sym} 100 980 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 950 0 0 {name=c_lock1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 180 920 0 0 {name=l279 lab=ramp}
C {lab_pin.sym} 180 980 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 950 0 0 {name=c_lock2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 920 0 0 {name=l281 lab=long}
C {lab_pin.sym} 260 980 0 0 {name=l282 lab=vss}
T {REF AND DIV INPUT LOAD} 0 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=mp_ref_in l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l302 lab=ref}
C {lab_pin.sym} 20 -970 0 0 {name=l303 lab=ref_b}
C {lab_pin.sym} 20 -1000 0 0 {name=l304 lab=vdd}
T {0.55u/0.84u, the only lock flag load on ref} 40 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=mn_ref_in l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l305 lab=ref_b}
C {lab_pin.sym} -20 -900 0 0 {name=l306 lab=ref}
C {lab_pin.sym} 20 -870 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 20 -900 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=mp_div_dummy l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=l310 lab=div}
C {lab_pin.sym} 320 -970 0 0 {name=l311 lab=div_dummy}
C {lab_pin.sym} 320 -1000 0 0 {name=l312 lab=vdd}
T {copy of the ref inverter with the same output load, so div sees the same input capacitance as ref} 340 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=mn_div_dummy l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l313 lab=div_dummy}
C {lab_pin.sym} 280 -900 0 0 {name=l314 lab=div}
C {lab_pin.sym} 320 -870 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 320 -900 0 0 {name=l316 lab=vss}
T {LOCK FLAG CLOCK} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=mp_ref_d l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l318 lab=ref_b}
C {lab_pin.sym} 20 530 0 0 {name=l319 lab=ref_d}
C {lab_pin.sym} 20 500 0 0 {name=l320 lab=vdd}
T {clock of the flag flops, one gate after ref_b} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=mn_ref_d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l321 lab=ref_d}
C {lab_pin.sym} -20 600 0 0 {name=l322 lab=ref_b}
C {lab_pin.sym} 20 630 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1100 0 0 {name=c_flag0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l457 lab=ref_b}
C {lab_pin.sym} 500 1130 0 0 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1100 0 0 {name=c_flag1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 580 1070 0 0 {name=l459 lab=div_dummy}
C {lab_pin.sym} 580 1130 0 0 {name=l460 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1100 0 0 {name=c_flag2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l461 lab=ref_d}
C {lab_pin.sym} 660 1130 0 0 {name=l462 lab=vss}
T {LATE FLAG} 900 250 0 0 0.2 0.2 {}
T {count toggles once for each long pulse and is sampled on ref, so a long edge at any time in the cycle is seen at the next ref edge and none falls between a capture and a clear} 900 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 400 0 0 {name=xcount VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 380 0 0 {name=l500 lab=long}
C {lab_pin.sym} 910 400 0 0 {name=l501 lab=count_b}
C {lab_pin.sym} 910 420 0 0 {name=l502 lab=vdd}
C {lab_pin.sym} 1090 380 0 0 {name=l503 lab=count}
C {lab_pin.sym} 1090 400 0 0 {name=l504 lab=count_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 400 0 0 {name=xcount_ref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 380 0 0 {name=l505 lab=ref_d}
C {lab_pin.sym} 1210 400 0 0 {name=l506 lab=count}
C {lab_pin.sym} 1210 420 0 0 {name=l507 lab=vdd}
C {lab_pin.sym} 1390 380 0 0 {name=l508 lab=count_ref}
C {lab_pin.sym} 1390 400 0 0 {name=l509 lab=count_ref_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 400 0 0 {name=xcount_last VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 380 0 0 {name=l510 lab=ref_d}
C {lab_pin.sym} 1510 400 0 0 {name=l511 lab=count_ref}
C {lab_pin.sym} 1510 420 0 0 {name=l512 lab=vdd}
C {lab_pin.sym} 1690 380 0 0 {name=l513 lab=count_last}
C {lab_pin.sym} 1690 400 0 0 {name=l514 lab=count_last_b}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1900 400 0 0 {name=xchanged VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 380 0 0 {name=l515 lab=count_ref}
C {lab_pin.sym} 1840 420 0 0 {name=l516 lab=count_last}
C {lab_pin.sym} 1960 400 0 0 {name=l517 lab=changed}
T {long still high at a ref edge keeps late set while up or dn stays high over several cycles and gives no toggle} 900 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 600 0 0 {name=xlong_ref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 580 0 0 {name=l518 lab=ref_d}
C {lab_pin.sym} 910 600 0 0 {name=l519 lab=long}
C {lab_pin.sym} 910 620 0 0 {name=l520 lab=vdd}
C {lab_pin.sym} 1090 580 0 0 {name=l521 lab=long_ref}
C {lab_pin.sym} 1090 600 0 0 {name=l522 lab=long_ref_b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 400 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 380 0 0 {name=l523 lab=changed}
C {lab_pin.sym} 2140 420 0 0 {name=l524 lab=long_ref}
C {lab_pin.sym} 2260 400 0 0 {name=l525 lab=late}
C {sg13g2_pr/cap_cpara.sym} 740 1100 0 0 {name=c_flag3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l463 lab=count}
C {lab_pin.sym} 740 1130 0 0 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 1100 0 0 {name=c_flag4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l465 lab=count_ref}
C {lab_pin.sym} 820 1130 0 0 {name=l466 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=c_flag5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l467 lab=count_last}
C {lab_pin.sym} 900 1130 0 0 {name=l468 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1100 0 0 {name=c_flag6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l469 lab=changed}
C {lab_pin.sym} 980 1130 0 0 {name=l470 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 1100 0 0 {name=c_flag7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l471 lab=long_ref}
C {lab_pin.sym} 1060 1130 0 0 {name=l472 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 1100 0 0 {name=c_flag8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 0 {name=l473 lab=late}
C {lab_pin.sym} 1140 1130 0 0 {name=l474 lab=vss}
