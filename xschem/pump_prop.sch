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
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdd}
T {20 uA diode, 12 fingers against 25 in a unit, finger width trimmed at vmid} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 200 300 0 0 {name=l24 lab=en}
C {lab_pin.sym} 240 330 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 240 300 0 0 {name=l26 lab=vdd}
T {sources off when en=0} 200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MPC l=1u w=23.856u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 460 330 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 460 300 0 0 {name=l30 lab=vdd}
T {copy, 20 uA into the NMOS diode} 420 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MND l=2u w=4.8948u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 640 300 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 680 330 0 0 {name=l33 lab=nsd}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=vss}
T {20 uA diode, finger width trimmed for match at vmid} 640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MNSD l=0.13u w=1.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l35 lab=nsd}
C {lab_pin.sym} 860 300 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 900 300 0 0 {name=l38 lab=vss}
T {copies the code switch drop, same current density} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=CPB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 330 0 0 {name=l40 lab=ibias}
T {1 pF holds the gate line against switch kick} 1080 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=CNB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 1320 330 0 0 {name=l42 lab=vss}
T {1 pF, same for the NMOS gates} 1300 345 0 0 0.2 0.2 {}
T {CODE BIT 0} -400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=TP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=c0}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=pg0}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
T {gate line select, carries no current} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MPU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 200 600 0 0 {name=l48 lab=c0}
C {lab_pin.sym} 240 630 0 0 {name=l49 lab=pg0}
C {lab_pin.sym} 240 600 0 0 {name=l50 lab=vdd}
T {holds an unused gate at vdd} 200 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 600 0 0 {name=MSP0 l=1u w=50.0u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=pg0}
C {lab_pin.sym} 460 630 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 460 600 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=MSN0 l=2u w=10.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l55 lab=xn}
C {lab_pin.sym} 640 600 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 680 630 0 0 {name=l57 lab=ns0}
C {lab_pin.sym} 680 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=MSK0 l=2u w=10.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l59 lab=dump}
C {lab_pin.sym} 860 600 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 900 630 0 0 {name=l61 lab=ns0}
C {lab_pin.sym} 900 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MCS0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l63 lab=ns0}
C {lab_pin.sym} 1080 600 0 0 {name=l64 lab=c0}
C {lab_pin.sym} 1120 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1120 600 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l306 lab=c0}
C {lab_pin.sym} 20 780 0 0 {name=l307 lab=c0b}
C {lab_pin.sym} 20 750 0 0 {name=l308 lab=vdd}
T {small inverter for the PMOS select} -20 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 750 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 720 0 0 {name=l309 lab=c0b}
C {lab_pin.sym} 200 750 0 0 {name=l310 lab=c0}
C {lab_pin.sym} 240 780 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 240 750 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 750 0 0 {name=TPP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 720 0 0 {name=l313 lab=ibias}
C {lab_pin.sym} 420 750 0 0 {name=l314 lab=c0b}
C {lab_pin.sym} 460 780 0 0 {name=l315 lab=pg0}
C {lab_pin.sym} 460 750 0 0 {name=l316 lab=vdd}
T {PMOS half of the select, the NMOS alone is nearly off at the gate level and took over 1 us to settle a new code} 420 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 750 0 0 {name=CWB0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 720 0 0 {name=l317 lab=c0b}
C {lab_pin.sym} 660 780 0 0 {name=l318 lab=vss}
T {CODE BIT 1} -400 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=TP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=c1}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=pg1}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 900 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 200 900 0 0 {name=l72 lab=c1}
C {lab_pin.sym} 240 930 0 0 {name=l73 lab=pg1}
C {lab_pin.sym} 240 900 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 900 0 0 {name=MSP1 l=1u w=50.0u ng=25 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l76 lab=pg1}
C {lab_pin.sym} 460 930 0 0 {name=l77 lab=xp}
C {lab_pin.sym} 460 900 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 900 0 0 {name=MSN1 l=2u w=10.0u ng=25 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 870 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 640 900 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 680 930 0 0 {name=l81 lab=ns1}
C {lab_pin.sym} 680 900 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 900 0 0 {name=MSK1 l=2u w=10.0u ng=25 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l83 lab=dump}
C {lab_pin.sym} 860 900 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 900 930 0 0 {name=l85 lab=ns1}
C {lab_pin.sym} 900 900 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MCS1 l=0.13u w=8u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l87 lab=ns1}
C {lab_pin.sym} 1080 900 0 0 {name=l88 lab=c1}
C {lab_pin.sym} 1120 930 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} -20 1050 0 0 {name=l320 lab=c1}
C {lab_pin.sym} 20 1080 0 0 {name=l321 lab=c1b}
C {lab_pin.sym} 20 1050 0 0 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1050 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1020 0 0 {name=l323 lab=c1b}
C {lab_pin.sym} 200 1050 0 0 {name=l324 lab=c1}
C {lab_pin.sym} 240 1080 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 240 1050 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1050 0 0 {name=TPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1020 0 0 {name=l327 lab=ibias}
C {lab_pin.sym} 420 1050 0 0 {name=l328 lab=c1b}
C {lab_pin.sym} 460 1080 0 0 {name=l329 lab=pg1}
C {lab_pin.sym} 460 1050 0 0 {name=l330 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 1050 0 0 {name=CWB1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1020 0 0 {name=l331 lab=c1b}
C {lab_pin.sym} 660 1080 0 0 {name=l332 lab=vss}
T {CODE BIT 2} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=TP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=c2}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=pg2}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1200 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 200 1200 0 0 {name=l96 lab=c2}
C {lab_pin.sym} 240 1230 0 0 {name=l97 lab=pg2}
C {lab_pin.sym} 240 1200 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1200 0 0 {name=MSP2 l=1u w=50.0u ng=25 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l100 lab=pg2}
C {lab_pin.sym} 460 1230 0 0 {name=l101 lab=xp}
C {lab_pin.sym} 460 1200 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=MSN2 l=2u w=10.0u ng=25 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l103 lab=xn}
C {lab_pin.sym} 640 1200 0 0 {name=l104 lab=nbias}
C {lab_pin.sym} 680 1230 0 0 {name=l105 lab=ns2}
C {lab_pin.sym} 680 1200 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=MSK2 l=2u w=10.0u ng=25 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l107 lab=dump}
C {lab_pin.sym} 860 1200 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 900 1230 0 0 {name=l109 lab=ns2}
C {lab_pin.sym} 900 1200 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MCS2 l=0.13u w=8u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l111 lab=ns2}
C {lab_pin.sym} 1080 1200 0 0 {name=l112 lab=c2}
C {lab_pin.sym} 1120 1230 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1120 1200 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} -20 1350 0 0 {name=l334 lab=c2}
C {lab_pin.sym} 20 1380 0 0 {name=l335 lab=c2b}
C {lab_pin.sym} 20 1350 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1350 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1320 0 0 {name=l337 lab=c2b}
C {lab_pin.sym} 200 1350 0 0 {name=l338 lab=c2}
C {lab_pin.sym} 240 1380 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 240 1350 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1350 0 0 {name=TPP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1320 0 0 {name=l341 lab=ibias}
C {lab_pin.sym} 420 1350 0 0 {name=l342 lab=c2b}
C {lab_pin.sym} 460 1380 0 0 {name=l343 lab=pg2}
C {lab_pin.sym} 460 1350 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 1350 0 0 {name=CWB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1320 0 0 {name=l345 lab=c2b}
C {lab_pin.sym} 660 1380 0 0 {name=l346 lab=vss}
T {CODE BIT 3} -400 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=TP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=ibias}
C {lab_pin.sym} -20 1500 0 0 {name=l116 lab=c3}
C {lab_pin.sym} 20 1530 0 0 {name=l117 lab=pg3}
C {lab_pin.sym} 20 1500 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1500 0 0 {name=MPU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1470 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 200 1500 0 0 {name=l120 lab=c3}
C {lab_pin.sym} 240 1530 0 0 {name=l121 lab=pg3}
C {lab_pin.sym} 240 1500 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1500 0 0 {name=MSP3 l=1u w=50.0u ng=25 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1470 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 420 1500 0 0 {name=l124 lab=pg3}
C {lab_pin.sym} 460 1530 0 0 {name=l125 lab=xp}
C {lab_pin.sym} 460 1500 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1500 0 0 {name=MSN3 l=2u w=10.0u ng=25 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1470 0 0 {name=l127 lab=xn}
C {lab_pin.sym} 640 1500 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} 680 1530 0 0 {name=l129 lab=ns3}
C {lab_pin.sym} 680 1500 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1500 0 0 {name=MSK3 l=2u w=10.0u ng=25 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l131 lab=dump}
C {lab_pin.sym} 860 1500 0 0 {name=l132 lab=nbias}
C {lab_pin.sym} 900 1530 0 0 {name=l133 lab=ns3}
C {lab_pin.sym} 900 1500 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=MCS3 l=0.13u w=8u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 0 {name=l135 lab=ns3}
C {lab_pin.sym} 1080 1500 0 0 {name=l136 lab=c3}
C {lab_pin.sym} 1120 1530 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1120 1500 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} -20 1650 0 0 {name=l348 lab=c3}
C {lab_pin.sym} 20 1680 0 0 {name=l349 lab=c3b}
C {lab_pin.sym} 20 1650 0 0 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1650 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1620 0 0 {name=l351 lab=c3b}
C {lab_pin.sym} 200 1650 0 0 {name=l352 lab=c3}
C {lab_pin.sym} 240 1680 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 240 1650 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1650 0 0 {name=TPP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1620 0 0 {name=l355 lab=ibias}
C {lab_pin.sym} 420 1650 0 0 {name=l356 lab=c3b}
C {lab_pin.sym} 460 1680 0 0 {name=l357 lab=pg3}
C {lab_pin.sym} 460 1650 0 0 {name=l358 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 1650 0 0 {name=CWB3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1620 0 0 {name=l359 lab=c3b}
C {lab_pin.sym} 660 1680 0 0 {name=l360 lab=vss}
T {CODE BIT 4} -400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=TP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l139 lab=ibias}
C {lab_pin.sym} -20 1800 0 0 {name=l140 lab=c4}
C {lab_pin.sym} 20 1830 0 0 {name=l141 lab=pg4}
C {lab_pin.sym} 20 1800 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1800 0 0 {name=MPU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 200 1800 0 0 {name=l144 lab=c4}
C {lab_pin.sym} 240 1830 0 0 {name=l145 lab=pg4}
C {lab_pin.sym} 240 1800 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1800 0 0 {name=MSP4 l=1u w=50.0u ng=25 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 420 1800 0 0 {name=l148 lab=pg4}
C {lab_pin.sym} 460 1830 0 0 {name=l149 lab=xp}
C {lab_pin.sym} 460 1800 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1800 0 0 {name=MSN4 l=2u w=10.0u ng=25 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1770 0 0 {name=l151 lab=xn}
C {lab_pin.sym} 640 1800 0 0 {name=l152 lab=nbias}
C {lab_pin.sym} 680 1830 0 0 {name=l153 lab=ns4}
C {lab_pin.sym} 680 1800 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=MSK4 l=2u w=10.0u ng=25 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l155 lab=dump}
C {lab_pin.sym} 860 1800 0 0 {name=l156 lab=nbias}
C {lab_pin.sym} 900 1830 0 0 {name=l157 lab=ns4}
C {lab_pin.sym} 900 1800 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=MCS4 l=0.13u w=8u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l159 lab=ns4}
C {lab_pin.sym} 1080 1800 0 0 {name=l160 lab=c4}
C {lab_pin.sym} 1120 1830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1120 1800 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1920 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} -20 1950 0 0 {name=l362 lab=c4}
C {lab_pin.sym} 20 1980 0 0 {name=l363 lab=c4b}
C {lab_pin.sym} 20 1950 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1950 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1920 0 0 {name=l365 lab=c4b}
C {lab_pin.sym} 200 1950 0 0 {name=l366 lab=c4}
C {lab_pin.sym} 240 1980 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 240 1950 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1950 0 0 {name=TPP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1920 0 0 {name=l369 lab=ibias}
C {lab_pin.sym} 420 1950 0 0 {name=l370 lab=c4b}
C {lab_pin.sym} 460 1980 0 0 {name=l371 lab=pg4}
C {lab_pin.sym} 460 1950 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 1950 0 0 {name=CWB4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1920 0 0 {name=l373 lab=c4b}
C {lab_pin.sym} 660 1980 0 0 {name=l374 lab=vss}
T {CODE BIT 5} -400 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=TP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l163 lab=ibias}
C {lab_pin.sym} -20 2100 0 0 {name=l164 lab=c5}
C {lab_pin.sym} 20 2130 0 0 {name=l165 lab=pg5}
C {lab_pin.sym} 20 2100 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2100 0 0 {name=MPU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2070 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 200 2100 0 0 {name=l168 lab=c5}
C {lab_pin.sym} 240 2130 0 0 {name=l169 lab=pg5}
C {lab_pin.sym} 240 2100 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2100 0 0 {name=MSP5 l=1u w=50.0u ng=25 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2070 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 420 2100 0 0 {name=l172 lab=pg5}
C {lab_pin.sym} 460 2130 0 0 {name=l173 lab=xp}
C {lab_pin.sym} 460 2100 0 0 {name=l174 lab=vdd}
T {32 units of 41.7 uA, Vsg about 0.48 V for compliance} 420 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2100 0 0 {name=MSN5 l=2u w=10.0u ng=25 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2070 0 0 {name=l175 lab=xn}
C {lab_pin.sym} 640 2100 0 0 {name=l176 lab=nbias}
C {lab_pin.sym} 680 2130 0 0 {name=l177 lab=ns5}
C {lab_pin.sym} 680 2100 0 0 {name=l178 lab=vss}
T {32 units, L of 2 um for output resistance} 640 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2100 0 0 {name=MSK5 l=2u w=10.0u ng=25 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l179 lab=dump}
C {lab_pin.sym} 860 2100 0 0 {name=l180 lab=nbias}
C {lab_pin.sym} 900 2130 0 0 {name=l181 lab=ns5}
C {lab_pin.sym} 900 2100 0 0 {name=l182 lab=vss}
T {buffer sink follows the code} 860 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2100 0 0 {name=MCS5 l=0.13u w=8u ng=4 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 0 {name=l183 lab=ns5}
C {lab_pin.sym} 1080 2100 0 0 {name=l184 lab=c5}
C {lab_pin.sym} 1120 2130 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1120 2100 0 0 {name=l186 lab=vss}
T {one switch for source and sink, 8 um a unit pair} 1080 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} -20 2250 0 0 {name=l376 lab=c5}
C {lab_pin.sym} 20 2280 0 0 {name=l377 lab=c5b}
C {lab_pin.sym} 20 2250 0 0 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2250 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2220 0 0 {name=l379 lab=c5b}
C {lab_pin.sym} 200 2250 0 0 {name=l380 lab=c5}
C {lab_pin.sym} 240 2280 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 240 2250 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2250 0 0 {name=TPP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2220 0 0 {name=l383 lab=ibias}
C {lab_pin.sym} 420 2250 0 0 {name=l384 lab=c5b}
C {lab_pin.sym} 460 2280 0 0 {name=l385 lab=pg5}
C {lab_pin.sym} 460 2250 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 2250 0 0 {name=CWB5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 2220 0 0 {name=l387 lab=c5b}
C {lab_pin.sym} 660 2280 0 0 {name=l388 lab=vss}
T {TRIM UNITS} -400 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MTP l=1u w=50.0u ng=25 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l188 lab=pgt}
C {lab_pin.sym} 20 2430 0 0 {name=l189 lab=vp}
C {lab_pin.sym} 20 2400 0 0 {name=l190 lab=vdd}
T {two units, 83 uA} -20 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2400 0 0 {name=TTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l191 lab=ibias}
C {lab_pin.sym} 200 2400 0 0 {name=l192 lab=trim_up}
C {lab_pin.sym} 240 2430 0 0 {name=l193 lab=pgt}
C {lab_pin.sym} 240 2400 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2400 0 0 {name=MTPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l196 lab=trim_up}
C {lab_pin.sym} 460 2430 0 0 {name=l197 lab=pgt}
C {lab_pin.sym} 460 2400 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2400 0 0 {name=MTN l=2u w=10.0u ng=25 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=l199 lab=vp}
C {lab_pin.sym} 640 2400 0 0 {name=l200 lab=nbias}
C {lab_pin.sym} 680 2430 0 0 {name=l201 lab=nst}
C {lab_pin.sym} 680 2400 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2400 0 0 {name=MTS l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l203 lab=nst}
C {lab_pin.sym} 860 2400 0 0 {name=l204 lab=trim_dn}
C {lab_pin.sym} 900 2430 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 900 2400 0 0 {name=l206 lab=vss}
T {same density as a code switch} 860 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=MTI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} -20 2560 0 0 {name=l292 lab=trim_up}
C {lab_pin.sym} 20 2590 0 0 {name=l293 lab=trim_upb}
C {lab_pin.sym} 20 2560 0 0 {name=l294 lab=vdd}
T {small inverter for the PMOS select} -20 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2560 0 0 {name=MTI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2530 0 0 {name=l295 lab=trim_upb}
C {lab_pin.sym} 200 2560 0 0 {name=l296 lab=trim_up}
C {lab_pin.sym} 240 2590 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 240 2560 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2560 0 0 {name=TTPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2530 0 0 {name=l299 lab=ibias}
C {lab_pin.sym} 420 2560 0 0 {name=l300 lab=trim_upb}
C {lab_pin.sym} 460 2590 0 0 {name=l301 lab=pgt}
C {lab_pin.sym} 460 2560 0 0 {name=l302 lab=vdd}
T {PMOS half of the select, the NMOS alone is nearly off at the gate level and took about 1 us to settle pgt} 420 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 2560 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 2530 0 0 {name=l303 lab=trim_upb}
C {lab_pin.sym} 660 2590 0 0 {name=l304 lab=vss}
T {STEERING} -400 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=SUO l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l207 lab=vp}
C {lab_pin.sym} -20 2700 0 0 {name=l208 lab=upb}
C {lab_pin.sym} 20 2730 0 0 {name=l209 lab=xp}
C {lab_pin.sym} 20 2700 0 0 {name=l210 lab=vdd}
T {single devices of the old gate widths, both paths alike} -20 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2700 0 0 {name=SUD l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2670 0 0 {name=l211 lab=dump}
C {lab_pin.sym} 200 2700 0 0 {name=l212 lab=up}
C {lab_pin.sym} 240 2730 0 0 {name=l213 lab=xp}
C {lab_pin.sym} 240 2700 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2700 0 0 {name=SDO l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2670 0 0 {name=l215 lab=xn}
C {lab_pin.sym} 420 2700 0 0 {name=l216 lab=dn}
C {lab_pin.sym} 460 2730 0 0 {name=l217 lab=vp}
C {lab_pin.sym} 460 2700 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2700 0 0 {name=SDD l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2670 0 0 {name=l219 lab=xn}
C {lab_pin.sym} 640 2700 0 0 {name=l220 lab=dnb}
C {lab_pin.sym} 680 2730 0 0 {name=l221 lab=dump}
C {lab_pin.sym} 680 2700 0 0 {name=l222 lab=vss}
T {DUMP BUFFER} -400 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MBT l=2u w=4.8948u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l223 lab=tail}
C {lab_pin.sym} -20 3000 0 0 {name=l224 lab=nbias}
C {lab_pin.sym} 20 3030 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l226 lab=vss}
T {20 uA tail} -20 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3000 0 0 {name=MB1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2970 0 0 {name=l227 lab=o1m}
C {lab_pin.sym} 200 3000 0 0 {name=l228 lab=dump}
C {lab_pin.sym} 240 3030 0 0 {name=l229 lab=tail}
C {lab_pin.sym} 240 3000 0 0 {name=l230 lab=vss}
T {weak inversion, follows vp down to 0.3 V} 200 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3000 0 0 {name=MB2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2970 0 0 {name=l231 lab=o1}
C {lab_pin.sym} 420 3000 0 0 {name=l232 lab=vp}
C {lab_pin.sym} 460 3030 0 0 {name=l233 lab=tail}
C {lab_pin.sym} 460 3000 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3000 0 0 {name=MB3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2970 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 640 3000 0 0 {name=l236 lab=o1m}
C {lab_pin.sym} 680 3030 0 0 {name=l237 lab=o1m}
C {lab_pin.sym} 680 3000 0 0 {name=l238 lab=vdd}
T {wide load keeps the pair alive at high vp} 640 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3000 0 0 {name=MB4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 860 3000 0 0 {name=l240 lab=o1m}
C {lab_pin.sym} 900 3030 0 0 {name=l241 lab=o1}
C {lab_pin.sym} 900 3000 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3000 0 0 {name=MBO l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1080 3000 0 0 {name=l244 lab=o1}
C {lab_pin.sym} 1120 3030 0 0 {name=l245 lab=dump}
C {lab_pin.sym} 1120 3000 0 0 {name=l246 lab=vdd}
T {sources up to twice the code current} 1080 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3000 0 0 {name=MBX l=2u w=10.0u ng=25 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2970 0 0 {name=l247 lab=dump}
C {lab_pin.sym} 1300 3000 0 0 {name=l248 lab=nbias}
C {lab_pin.sym} 1340 3030 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1340 3000 0 0 {name=l250 lab=vss}
T {four units above the code, margin for the trim units} 1300 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 3000 0 0 {name=MBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2970 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1520 3000 0 0 {name=l252 lab=en}
C {lab_pin.sym} 1560 3030 0 0 {name=l253 lab=o1}
C {lab_pin.sym} 1560 3000 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1760 3000 0 0 {name=CC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 2970 0 0 {name=l255 lab=o1}
C {lab_pin.sym} 1760 3030 0 0 {name=l256 lab=dump}
T {Miller 0.3 pF} 1740 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 3000 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 2970 0 0 {name=l257 lab=dump}
C {lab_pin.sym} 1980 3030 0 0 {name=l258 lab=vss}
T {1 pF takes the step until the loop responds} 1960 3045 0 0 0.2 0.2 {}
T {LOOP FILTER} -400 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RP w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 0 {name=l259 lab=vref}
C {lab_pin.sym} 0 3330 0 0 {name=l260 lab=vp}
T {2.5 kOhm} -20 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 3300 0 0 {name=CP model=cap_cmim w=40u l=40u m=2 spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l261 lab=vp}
C {lab_pin.sym} 220 3330 0 0 {name=l262 lab=vss}
T {4.8 pF, varactor pair adds 0.2 pF} 200 3345 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l263 lab=xp}
C {lab_pin.sym} 0 3630 0 0 {name=l264 lab=vss}
T {long drain bus} -20 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 3600 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 220 3570 0 0 {name=l265 lab=xn}
C {lab_pin.sym} 220 3630 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 3600 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 440 3570 0 0 {name=l267 lab=dump}
C {lab_pin.sym} 440 3630 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 3600 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 660 3570 0 0 {name=l269 lab=vp}
C {lab_pin.sym} 660 3630 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 3600 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 3570 0 0 {name=l271 lab=o1}
C {lab_pin.sym} 880 3630 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3600 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 3570 0 0 {name=l273 lab=ibias}
C {lab_pin.sym} 1100 3630 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 3600 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 3570 0 0 {name=l275 lab=nbias}
C {lab_pin.sym} 1320 3630 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 3600 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 3570 0 0 {name=l277 lab=pgt}
C {lab_pin.sym} 1540 3630 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3600 0 0 {name=CWP0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 3570 0 0 {name=l279 lab=pg0}
C {lab_pin.sym} 1760 3630 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 3600 0 0 {name=CWP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 3570 0 0 {name=l281 lab=pg1}
C {lab_pin.sym} 1980 3630 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 3600 0 0 {name=CWP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 3570 0 0 {name=l283 lab=pg2}
C {lab_pin.sym} 2200 3630 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2420 3600 0 0 {name=CWP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=l285 lab=pg3}
C {lab_pin.sym} 2420 3630 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 3600 0 0 {name=CWP4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 3570 0 0 {name=l287 lab=pg4}
C {lab_pin.sym} 2640 3630 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 3600 0 0 {name=CWP5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2860 3570 0 0 {name=l289 lab=pg5}
C {lab_pin.sym} 2860 3630 0 0 {name=l290 lab=vss}
