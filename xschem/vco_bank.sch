v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=b3}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vp}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=vi}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=vgate}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA0 model=cap_cmim w=6.8u l=6.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sw0a}
T {70 fF unit, so the band steps outrun the switch parasitics of the drawn bank} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CB0 model=cap_cmim w=6.8u l=6.8u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=sw0b}
T {as CA0} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MS0 l=0.13u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=sw0a}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=b0}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=sw0b}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {17.5u a unit keeps the drawn bank Q near 47 at ss_hot} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=sw0a}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=b0}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=vss}
T {pulls the switch node to vss when on} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=sw0b}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=b0}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=vss}
T {as MA0} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RA0 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 0 190 0 0 {name=l18 lab=sw0a}
T {31 kOhm holds the off node at the tank common mode so the off switch stays off at the negative peak} -40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 160 0 0 {name=RB0 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 130 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 260 190 0 0 {name=l20 lab=sw0b}
T {as RA0} 220 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=CA1 model=cap_cmim w=6.8u l=6.8u m=2 spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 520 190 0 0 {name=l22 lab=sw1a}
T {2 units} 480 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 160 0 0 {name=CB1 model=cap_cmim w=6.8u l=6.8u m=2 spiceprefix=X}
C {lab_pin.sym} 780 130 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 780 190 0 0 {name=l24 lab=sw1b}
T {as CA1} 740 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MS1 l=0.13u w=35u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=sw1a}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=sw1b}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vss}
T {2 units} 1000 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l29 lab=sw1a}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l32 lab=vss}
T {as MA0} -40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l33 lab=sw1b}
C {lab_pin.sym} 240 320 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 280 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 280 320 0 1 {name=l36 lab=vss}
T {as MA0} 220 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=RA1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 290 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 520 350 0 0 {name=l38 lab=sw1a}
T {as RA0} 480 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 320 0 0 {name=RB1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 290 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 780 350 0 0 {name=l40 lab=sw1b}
T {as RA0} 740 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 320 0 0 {name=CA2 model=cap_cmim w=6.8u l=6.8u m=4 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1040 350 0 0 {name=l42 lab=sw2a}
T {4 units} 1000 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CB2 model=cap_cmim w=6.8u l=6.8u m=4 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 0 510 0 0 {name=l44 lab=sw2b}
T {as CA2} -40 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MS2 l=0.13u w=70u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l45 lab=sw2a}
C {lab_pin.sym} 240 480 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 280 510 0 1 {name=l47 lab=sw2b}
C {lab_pin.sym} 280 480 0 1 {name=l48 lab=vss}
T {4 units} 220 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l49 lab=sw2a}
C {lab_pin.sym} 500 480 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 540 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l52 lab=vss}
T {as MA0} 480 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l53 lab=sw2b}
C {lab_pin.sym} 760 480 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 800 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 480 0 1 {name=l56 lab=vss}
T {as MA0} 740 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=RA2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1040 510 0 0 {name=l58 lab=sw2a}
T {as RA0} 1000 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RB2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 0 670 0 0 {name=l60 lab=sw2b}
T {as RA0} -40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 640 0 0 {name=CA3 model=cap_cmim w=6.8u l=6.8u m=8 spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 260 670 0 0 {name=l62 lab=sw3a}
T {8 units} 220 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=CB3 model=cap_cmim w=6.8u l=6.8u m=8 spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 520 670 0 0 {name=l64 lab=sw3b}
T {as CA3} 480 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=MS3 l=0.13u w=140u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l65 lab=sw3a}
C {lab_pin.sym} 760 640 0 0 {name=l66 lab=b3}
C {lab_pin.sym} 800 670 0 1 {name=l67 lab=sw3b}
C {lab_pin.sym} 800 640 0 1 {name=l68 lab=vss}
T {8 units} 740 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l69 lab=sw3a}
C {lab_pin.sym} 1020 640 0 0 {name=l70 lab=b3}
C {lab_pin.sym} 1060 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l72 lab=vss}
T {as MA0} 1000 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=sw3b}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=b3}
C {lab_pin.sym} 20 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vss}
T {as MA0} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RA3 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 260 830 0 0 {name=l78 lab=sw3a}
T {as RA0} 220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RB3 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 520 830 0 0 {name=l80 lab=sw3b}
T {as RA0} 480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CVP1 model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 780 830 0 0 {name=l82 lab=gvp1}
T {980 fF, twice the varactor, flattens the C-V} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 800 0 0 {name=MVP1 l=0.25u w=20u ng=4 m=7 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l83 lab=vp}
C {lab_pin.sym} 1020 800 0 0 {name=l84 lab=gvp1}
C {lab_pin.sym} 1060 830 0 1 {name=l85 lab=vp}
C {lab_pin.sym} 1060 800 0 1 {name=l86 lab=vss}
T {7 units of 20u/0.25u for Kvp near 150 MHz/V, short L keeps Q near 20} 1000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RVP1 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l87 lab=vgate}
C {lab_pin.sym} 0 990 0 0 {name=l88 lab=gvp1}
T {5 kOhm keeps its noise below the tank and loads the tank by about 4%} -40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 960 0 0 {name=CVP2 model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 930 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 260 990 0 0 {name=l90 lab=gvp2}
T {as CVP1} 220 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 960 0 0 {name=MVP2 l=0.25u w=20u ng=4 m=7 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l91 lab=vp}
C {lab_pin.sym} 500 960 0 0 {name=l92 lab=gvp2}
C {lab_pin.sym} 540 990 0 1 {name=l93 lab=vp}
C {lab_pin.sym} 540 960 0 1 {name=l94 lab=vss}
T {as MVP1} 480 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 960 0 0 {name=RVP2 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 930 0 0 {name=l95 lab=vgate}
C {lab_pin.sym} 780 990 0 0 {name=l96 lab=gvp2}
T {as RVP1} 740 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 960 0 0 {name=CVI1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 930 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 1040 990 0 0 {name=l98 lab=gvi1}
T {1 pF, as CVP1} 1000 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1120 0 0 {name=MVI1 l=0.25u w=20u ng=4 m=6 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l99 lab=vi}
C {lab_pin.sym} -20 1120 0 0 {name=l100 lab=gvi1}
C {lab_pin.sym} 20 1150 0 1 {name=l101 lab=vi}
C {lab_pin.sym} 20 1120 0 1 {name=l102 lab=vss}
T {6 units hold the vi range above 40 MHz in band 15} -40 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1120 0 0 {name=RVI1 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1090 0 0 {name=l103 lab=vgate}
C {lab_pin.sym} 260 1150 0 0 {name=l104 lab=gvi1}
T {as RVP1} 220 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1120 0 0 {name=CVI2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1090 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 520 1150 0 0 {name=l106 lab=gvi2}
T {as CVI1} 480 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 1120 0 0 {name=MVI2 l=0.25u w=20u ng=4 m=6 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l107 lab=vi}
C {lab_pin.sym} 760 1120 0 0 {name=l108 lab=gvi2}
C {lab_pin.sym} 800 1150 0 1 {name=l109 lab=vi}
C {lab_pin.sym} 800 1120 0 1 {name=l110 lab=vss}
T {as MVI1} 740 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1120 0 0 {name=RVI2 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l111 lab=vgate}
C {lab_pin.sym} 1040 1150 0 0 {name=l112 lab=gvi2}
T {as RVP1} 1000 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CF1 model=cap_cmim w=15.11u l=15.11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 0 1310 0 0 {name=l114 lab=outn}
T {690 fF in two sets band 0 to 2.58 GHz at tt} -40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1280 0 0 {name=CF2 model=cap_cmim w=15.11u l=15.11u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1250 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 260 1310 0 0 {name=l116 lab=outp}
T {as CF1, turned so each tank node has one bottom plate} 220 1325 0 0 0.2 0.2 {}
