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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPD l=2u w=64.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdd}
T {20 uA diode, 16 fingers against 10 in a unit} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 200 300 0 0 {name=l24 lab=en}
C {lab_pin.sym} 240 330 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 240 300 0 0 {name=l26 lab=vdd}
T {sources off when en=0} 200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MPC l=2u w=32.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 460 330 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 460 300 0 0 {name=l30 lab=vdd}
T {10 uA into the NMOS reference} 420 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MNDC l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 640 300 0 0 {name=l32 lab=vcas}
C {lab_pin.sym} 680 330 0 0 {name=l33 lab=nref}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=vss}
T {reference cascode, output cascode density at code 8} 640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MND l=2u w=4.864u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l35 lab=nref}
C {lab_pin.sym} 860 300 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 900 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 900 300 0 0 {name=l38 lab=vss}
T {10 uA; the W/L trimmed for match at vmid at L 1 um, now at L 2 um as the units, keeps the down current within 0.9% of the up current at vi = 0.6 V at every corner; 9.7 um2 for 1.3 mV of Vt mismatch (one sigma)} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MPCB l=2u w=16.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1120 330 0 0 {name=l41 lab=vcas}
C {lab_pin.sym} 1120 300 0 0 {name=l42 lab=vdd}
T {5 uA cascode bias} 1080 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=MNCB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=l43 lab=vcas}
C {lab_pin.sym} 1300 300 0 0 {name=l44 lab=vcas}
C {lab_pin.sym} 1340 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1340 300 0 0 {name=l46 lab=vss}
T {narrow diode leaves about 0.2 V under the cascode} 1300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 300 0 0 {name=CPB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1540 330 0 0 {name=l48 lab=ibias}
T {0.6 pF holds the gate line against switch kick} 1520 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 300 0 0 {name=CNB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 270 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 1760 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1980 300 0 0 {name=CCB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 270 0 0 {name=l51 lab=vcas}
C {lab_pin.sym} 1980 330 0 0 {name=l52 lab=vss}
T {CODE BIT 0} -400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=TP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=c0}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=pg0}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=vss}
T {gate line select, carries no current} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MPU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 200 600 0 0 {name=l58 lab=c0}
C {lab_pin.sym} 240 630 0 0 {name=l59 lab=pg0}
C {lab_pin.sym} 240 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 600 0 0 {name=MSP0 l=2u w=40.0u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l62 lab=pg0}
C {lab_pin.sym} 460 630 0 0 {name=l63 lab=xu}
C {lab_pin.sym} 460 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=MSN0 l=2u w=6.0u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l65 lab=nd0}
C {lab_pin.sym} 640 600 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 680 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=MCS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l69 lab=xd}
C {lab_pin.sym} 860 600 0 0 {name=l70 lab=c0}
C {lab_pin.sym} 900 630 0 0 {name=l71 lab=nd0}
C {lab_pin.sym} 900 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l276 lab=c0}
C {lab_pin.sym} 20 780 0 0 {name=l277 lab=c0b}
C {lab_pin.sym} 20 750 0 0 {name=l278 lab=vdd}
T {small inverter for the PMOS select} -20 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 750 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 720 0 0 {name=l279 lab=c0b}
C {lab_pin.sym} 200 750 0 0 {name=l280 lab=c0}
C {lab_pin.sym} 240 780 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 240 750 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 750 0 0 {name=TPP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 720 0 0 {name=l283 lab=ibias}
C {lab_pin.sym} 420 750 0 0 {name=l284 lab=c0b}
C {lab_pin.sym} 460 780 0 0 {name=l285 lab=pg0}
C {lab_pin.sym} 460 750 0 0 {name=l286 lab=vdd}
T {PMOS half of the select, the NMOS alone is nearly off at the gate level and took over 1 us to settle a new code} 420 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 750 0 0 {name=CWB0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 720 0 0 {name=l287 lab=c0b}
C {lab_pin.sym} 660 780 0 0 {name=l288 lab=vss}
T {CODE BIT 1} -400 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=TP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=c1}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=pg1}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 900 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 200 900 0 0 {name=l78 lab=c1}
C {lab_pin.sym} 240 930 0 0 {name=l79 lab=pg1}
C {lab_pin.sym} 240 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 900 0 0 {name=MSP1 l=2u w=40.0u ng=10 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l82 lab=pg1}
C {lab_pin.sym} 460 930 0 0 {name=l83 lab=xu}
C {lab_pin.sym} 460 900 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 900 0 0 {name=MSN1 l=2u w=6.0u ng=10 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 870 0 0 {name=l85 lab=nd1}
C {lab_pin.sym} 640 900 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 680 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 680 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 900 0 0 {name=MCS1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l89 lab=xd}
C {lab_pin.sym} 860 900 0 0 {name=l90 lab=c1}
C {lab_pin.sym} 900 930 0 0 {name=l91 lab=nd1}
C {lab_pin.sym} 900 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -20 1050 0 0 {name=l290 lab=c1}
C {lab_pin.sym} 20 1080 0 0 {name=l291 lab=c1b}
C {lab_pin.sym} 20 1050 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1050 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1020 0 0 {name=l293 lab=c1b}
C {lab_pin.sym} 200 1050 0 0 {name=l294 lab=c1}
C {lab_pin.sym} 240 1080 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 240 1050 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1050 0 0 {name=TPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1020 0 0 {name=l297 lab=ibias}
C {lab_pin.sym} 420 1050 0 0 {name=l298 lab=c1b}
C {lab_pin.sym} 460 1080 0 0 {name=l299 lab=pg1}
C {lab_pin.sym} 460 1050 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 1050 0 0 {name=CWB1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1020 0 0 {name=l301 lab=c1b}
C {lab_pin.sym} 660 1080 0 0 {name=l302 lab=vss}
T {CODE BIT 2} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=TP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=c2}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=pg2}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1200 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 200 1200 0 0 {name=l98 lab=c2}
C {lab_pin.sym} 240 1230 0 0 {name=l99 lab=pg2}
C {lab_pin.sym} 240 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1200 0 0 {name=MSP2 l=2u w=40.0u ng=10 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l102 lab=pg2}
C {lab_pin.sym} 460 1230 0 0 {name=l103 lab=xu}
C {lab_pin.sym} 460 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=MSN2 l=2u w=6.0u ng=10 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l105 lab=nd2}
C {lab_pin.sym} 640 1200 0 0 {name=l106 lab=nbias}
C {lab_pin.sym} 680 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 680 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=MCS2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l109 lab=xd}
C {lab_pin.sym} 860 1200 0 0 {name=l110 lab=c2}
C {lab_pin.sym} 900 1230 0 0 {name=l111 lab=nd2}
C {lab_pin.sym} 900 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} -20 1350 0 0 {name=l304 lab=c2}
C {lab_pin.sym} 20 1380 0 0 {name=l305 lab=c2b}
C {lab_pin.sym} 20 1350 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1350 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1320 0 0 {name=l307 lab=c2b}
C {lab_pin.sym} 200 1350 0 0 {name=l308 lab=c2}
C {lab_pin.sym} 240 1380 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 240 1350 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1350 0 0 {name=TPP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1320 0 0 {name=l311 lab=ibias}
C {lab_pin.sym} 420 1350 0 0 {name=l312 lab=c2b}
C {lab_pin.sym} 460 1380 0 0 {name=l313 lab=pg2}
C {lab_pin.sym} 460 1350 0 0 {name=l314 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 1350 0 0 {name=CWB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1320 0 0 {name=l315 lab=c2b}
C {lab_pin.sym} 660 1380 0 0 {name=l316 lab=vss}
T {CODE BIT 3} -400 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=TP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=ibias}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=c3}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=pg3}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1500 0 0 {name=MPU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1470 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 200 1500 0 0 {name=l118 lab=c3}
C {lab_pin.sym} 240 1530 0 0 {name=l119 lab=pg3}
C {lab_pin.sym} 240 1500 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1500 0 0 {name=MSP3 l=2u w=40.0u ng=10 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 420 1500 0 0 {name=l122 lab=pg3}
C {lab_pin.sym} 460 1530 0 0 {name=l123 lab=xu}
C {lab_pin.sym} 460 1500 0 0 {name=l124 lab=vdd}
T {8 units of 12.5 uA, wide for headroom with vi at vhi} 420 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1500 0 0 {name=MSN3 l=2u w=6.0u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1470 0 0 {name=l125 lab=nd3}
C {lab_pin.sym} 640 1500 0 0 {name=l126 lab=nbias}
C {lab_pin.sym} 680 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 680 1500 0 0 {name=l128 lab=vss}
T {8 units of 12.5 uA, fingers and L as in the reference} 640 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1500 0 0 {name=MCS3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l129 lab=xd}
C {lab_pin.sym} 860 1500 0 0 {name=l130 lab=c3}
C {lab_pin.sym} 900 1530 0 0 {name=l131 lab=nd3}
C {lab_pin.sym} 900 1500 0 0 {name=l132 lab=vss}
T {drain switch, its drop only lowers the unit drain} 860 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} -20 1650 0 0 {name=l318 lab=c3}
C {lab_pin.sym} 20 1680 0 0 {name=l319 lab=c3b}
C {lab_pin.sym} 20 1650 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1650 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1620 0 0 {name=l321 lab=c3b}
C {lab_pin.sym} 200 1650 0 0 {name=l322 lab=c3}
C {lab_pin.sym} 240 1680 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 240 1650 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1650 0 0 {name=TPP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1620 0 0 {name=l325 lab=ibias}
C {lab_pin.sym} 420 1650 0 0 {name=l326 lab=c3b}
C {lab_pin.sym} 460 1680 0 0 {name=l327 lab=pg3}
C {lab_pin.sym} 460 1650 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 660 1650 0 0 {name=CWB3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1620 0 0 {name=l329 lab=c3b}
C {lab_pin.sym} 660 1680 0 0 {name=l330 lab=vss}
T {DOWN CASCODE} -400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MCAS l=1u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l133 lab=xn}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=vcas}
C {lab_pin.sym} 20 1830 0 0 {name=l135 lab=xc}
C {lab_pin.sym} 20 1800 0 0 {name=l136 lab=vss}
T {4 um fingers near weak inversion, xc moves little with the code; no wider, since its drain capacitance on xn carries the charge of every step of xn at a hand-over} -20 1845 0 0 0.2 0.2 {}
T {FORCE DECODE} -400 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=IF0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l137 lab=f0b}
C {lab_pin.sym} -20 2100 0 0 {name=l138 lab=f0}
C {lab_pin.sym} 20 2130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l140 lab=vss}
T {static decode, near minimum size} -20 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2100 0 0 {name=IF0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2070 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 200 2100 0 0 {name=l142 lab=f0}
C {lab_pin.sym} 240 2130 0 0 {name=l143 lab=f0b}
C {lab_pin.sym} 240 2100 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2100 0 0 {name=IF1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2070 0 0 {name=l145 lab=f1b}
C {lab_pin.sym} 420 2100 0 0 {name=l146 lab=f1}
C {lab_pin.sym} 460 2130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 460 2100 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2100 0 0 {name=IF1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2070 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 640 2100 0 0 {name=l150 lab=f1}
C {lab_pin.sym} 680 2130 0 0 {name=l151 lab=f1b}
C {lab_pin.sym} 680 2100 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2100 0 0 {name=TLOA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l153 lab=vlo}
C {lab_pin.sym} 860 2100 0 0 {name=l154 lab=f0}
C {lab_pin.sym} 900 2130 0 0 {name=l155 lab=tlo}
C {lab_pin.sym} 900 2100 0 0 {name=l156 lab=vss}
T {vlo on 01} 860 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2100 0 0 {name=TLOB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 0 {name=l157 lab=tlo}
C {lab_pin.sym} 1080 2100 0 0 {name=l158 lab=f1b}
C {lab_pin.sym} 1120 2130 0 0 {name=l159 lab=vi}
C {lab_pin.sym} 1120 2100 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2100 0 0 {name=TMIA l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2070 0 0 {name=l161 lab=vmid}
C {lab_pin.sym} 1300 2100 0 0 {name=l162 lab=f1}
C {lab_pin.sym} 1340 2130 0 0 {name=l163 lab=tmi}
C {lab_pin.sym} 1340 2100 0 0 {name=l164 lab=vss}
T {vmid on 10, wider for the smaller overdrive} 1300 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2100 0 0 {name=TMIB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2070 0 0 {name=l165 lab=tmi}
C {lab_pin.sym} 1520 2100 0 0 {name=l166 lab=f0b}
C {lab_pin.sym} 1560 2130 0 0 {name=l167 lab=vi}
C {lab_pin.sym} 1560 2100 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2100 0 0 {name=THIA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2070 0 0 {name=l169 lab=thi}
C {lab_pin.sym} 1740 2100 0 0 {name=l170 lab=f0b}
C {lab_pin.sym} 1780 2130 0 0 {name=l171 lab=vhi}
C {lab_pin.sym} 1780 2100 0 0 {name=l172 lab=vdd}
T {vhi on 11} 1740 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2100 0 0 {name=THIB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l173 lab=vi}
C {lab_pin.sym} 1960 2100 0 0 {name=l174 lab=f1b}
C {lab_pin.sym} 2000 2130 0 0 {name=l175 lab=thi}
C {lab_pin.sym} 2000 2100 0 0 {name=l176 lab=vdd}
T {FORCE RELEASE} -400 2400 0 0 0.2 0.2 {}
T {Force opens the source buses only, because gating up and dn skews their pulse edges} -400 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=RPA l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l177 lab=xu}
C {lab_pin.sym} -20 2400 0 0 {name=l178 lab=f0}
C {lab_pin.sym} 20 2430 0 0 {name=l179 lab=xm}
C {lab_pin.sym} 20 2400 0 0 {name=l180 lab=vdd}
T {40 um, little drop at vi = 0.9 V} -20 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2400 0 0 {name=RPB l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l181 lab=xm}
C {lab_pin.sym} 200 2400 0 0 {name=l182 lab=f1}
C {lab_pin.sym} 240 2430 0 0 {name=l183 lab=xp}
C {lab_pin.sym} 240 2400 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2400 0 0 {name=RNA l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l185 lab=xc}
C {lab_pin.sym} 420 2400 0 0 {name=l186 lab=f1b}
C {lab_pin.sym} 460 2430 0 0 {name=l187 lab=xr}
C {lab_pin.sym} 460 2400 0 0 {name=l188 lab=vss}
T {below the cascode, where the gates have 1 V of drive} 420 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2400 0 0 {name=RNB l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=l189 lab=xr}
C {lab_pin.sym} 640 2400 0 0 {name=l190 lab=f0b}
C {lab_pin.sym} 680 2430 0 0 {name=l191 lab=xd}
C {lab_pin.sym} 680 2400 0 0 {name=l192 lab=vss}
T {STEERING} -400 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=SUO l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l193 lab=vi}
C {lab_pin.sym} -20 2700 0 0 {name=l194 lab=upb}
C {lab_pin.sym} 20 2730 0 0 {name=l195 lab=xp}
C {lab_pin.sym} 20 2700 0 0 {name=l196 lab=vdd}
T {single devices} -20 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2700 0 0 {name=SUD l=0.13u w=5.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2670 0 0 {name=l197 lab=dump}
C {lab_pin.sym} 200 2700 0 0 {name=l198 lab=up}
C {lab_pin.sym} 240 2730 0 0 {name=l199 lab=xp}
C {lab_pin.sym} 240 2700 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2700 0 0 {name=SDO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2670 0 0 {name=l201 lab=xn}
C {lab_pin.sym} 420 2700 0 0 {name=l202 lab=dn}
C {lab_pin.sym} 460 2730 0 0 {name=l203 lab=vi}
C {lab_pin.sym} 460 2700 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2700 0 0 {name=SDD l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2670 0 0 {name=l205 lab=xn}
C {lab_pin.sym} 640 2700 0 0 {name=l206 lab=dnb}
C {lab_pin.sym} 680 2730 0 0 {name=l207 lab=dump}
C {lab_pin.sym} 680 2700 0 0 {name=l208 lab=vss}
T {SDD 2.2u against 4u in SDO and SUD 5.75u against 8u in SUO, so xn dumps lower and xp higher than on vi. The step of each node at the hand-over balances the integral charge at zero skew at every corner (doc/failures/offset-pump-int-balance.rst)} 640 2745 0 0 0.2 0.2 {}
T {DUMP BUFFER} -400 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MBT l=2u w=9.728u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l209 lab=tail}
C {lab_pin.sym} -20 3000 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 20 3030 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l212 lab=vss}
T {20 uA tail} -20 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3000 0 0 {name=MB1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2970 0 0 {name=l213 lab=o1m}
C {lab_pin.sym} 200 3000 0 0 {name=l214 lab=dump}
C {lab_pin.sym} 240 3030 0 0 {name=l215 lab=tail}
C {lab_pin.sym} 240 3000 0 0 {name=l216 lab=vss}
T {weak inversion for vi down to 0.3 V; 20 um2 each, with the loads, for about 1.3 mV of offset (one sigma), as each mV between dump and vi moves the balance by about 3.5 ps} 200 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3000 0 0 {name=MB2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2970 0 0 {name=l217 lab=o1}
C {lab_pin.sym} 420 3000 0 0 {name=l218 lab=vi}
C {lab_pin.sym} 460 3030 0 0 {name=l219 lab=tail}
C {lab_pin.sym} 460 3000 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3000 0 0 {name=MB3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2970 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 640 3000 0 0 {name=l222 lab=o1m}
C {lab_pin.sym} 680 3030 0 0 {name=l223 lab=o1m}
C {lab_pin.sym} 680 3000 0 0 {name=l224 lab=vdd}
T {wide load keeps the pair alive at vi = 0.9 V; 16 um2 each for matching} 640 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3000 0 0 {name=MB4 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 860 3000 0 0 {name=l226 lab=o1m}
C {lab_pin.sym} 900 3030 0 0 {name=l227 lab=o1}
C {lab_pin.sym} 900 3000 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3000 0 0 {name=MBO l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1080 3000 0 0 {name=l230 lab=o1}
C {lab_pin.sym} 1120 3030 0 0 {name=l231 lab=dump}
C {lab_pin.sym} 1120 3000 0 0 {name=l232 lab=vdd}
T {sources the fixed sink plus the code current; 128 um puts o1 at the level of o1m, so the buffer has no systematic offset to speak of (under 1.1 mV from vlo to vhi)} 1080 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3000 0 0 {name=MBX l=2u w=6.0u ng=10 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2970 0 0 {name=l233 lab=dump}
C {lab_pin.sym} 1300 3000 0 0 {name=l234 lab=nbias}
C {lab_pin.sym} 1340 3030 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1340 3000 0 0 {name=l236 lab=vss}
T {fixed sink, code 15 plus two units, L as in the units} 1300 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 3000 0 0 {name=MBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2970 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1520 3000 0 0 {name=l238 lab=en}
C {lab_pin.sym} 1560 3030 0 0 {name=l239 lab=o1}
C {lab_pin.sym} 1560 3000 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1760 3000 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 2970 0 0 {name=l241 lab=o1}
C {lab_pin.sym} 1760 3030 0 0 {name=l242 lab=dump}
T {Miller 0.15 pF, for the larger mirror and MBO: a 2 mV step of vi overshoots by about a fifth at ss_hot} 1740 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 3000 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 2970 0 0 {name=l243 lab=dump}
C {lab_pin.sym} 1980 3030 0 0 {name=l244 lab=vss}
T {0.6 pF holds dump while the loop turns round} 1960 3045 0 0 0.2 0.2 {}
T {INTEGRATING CAPACITOR} -400 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CI model=cap_cmim w=45.6u l=45.6u m=4 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l245 lab=vi}
C {lab_pin.sym} 0 3330 0 0 {name=l246 lab=vss}
T {12.5 pF} -20 3345 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l247 lab=xp}
C {lab_pin.sym} 0 3630 0 0 {name=l248 lab=vss}
T {drain buses} -20 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 3600 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 3570 0 0 {name=l249 lab=xn}
C {lab_pin.sym} 220 3630 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 3600 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 3570 0 0 {name=l251 lab=xc}
C {lab_pin.sym} 440 3630 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 3600 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 660 3570 0 0 {name=l253 lab=dump}
C {lab_pin.sym} 660 3630 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 3600 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 3570 0 0 {name=l255 lab=vi}
C {lab_pin.sym} 880 3630 0 0 {name=l256 lab=vss}
T {long net to the varactor pair} 860 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 3600 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 3570 0 0 {name=l257 lab=o1}
C {lab_pin.sym} 1100 3630 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 3600 0 0 {name=CW7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1320 3570 0 0 {name=l259 lab=ibias}
C {lab_pin.sym} 1320 3630 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 3600 0 0 {name=CW8 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1540 3570 0 0 {name=l261 lab=nbias}
C {lab_pin.sym} 1540 3630 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3600 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 3570 0 0 {name=l263 lab=xu}
C {lab_pin.sym} 1760 3630 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 3600 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1980 3570 0 0 {name=l265 lab=xd}
C {lab_pin.sym} 1980 3630 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 3600 0 0 {name=CWP0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 3570 0 0 {name=l267 lab=pg0}
C {lab_pin.sym} 2200 3630 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2420 3600 0 0 {name=CWP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=l269 lab=pg1}
C {lab_pin.sym} 2420 3630 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 3600 0 0 {name=CWP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 3570 0 0 {name=l271 lab=pg2}
C {lab_pin.sym} 2640 3630 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 3600 0 0 {name=CWP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2860 3570 0 0 {name=l273 lab=pg3}
C {lab_pin.sym} 2860 3630 0 0 {name=l274 lab=vss}
