v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=pre}
C {ipin.sym} -600 -330 0 0 {name=p15 lab=tail0}
C {ipin.sym} -600 -325 0 0 {name=p16 lab=tail1}
C {ipin.sym} -600 -322 0 0 {name=p17 lab=tail_bypass}
C {opin.sym} -600 -320 0 0 {name=p5 lab=vbias_tail}
C {opin.sym} -600 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} -600 -280 0 0 {name=p7 lab=vgate}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=ibias_p}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=ibias_i}
C {opin.sym} -600 -200 0 0 {name=p11 lab=vlo}
C {opin.sym} -600 -180 0 0 {name=p12 lab=vmid}
C {opin.sym} -600 -160 0 0 {name=p13 lab=vhi}
C {opin.sym} -600 -140 0 0 {name=p14 lab=vref}
T {ENABLE AND START-UP} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l15 lab=enb}
C {lab_pin.sym} -20 -400 0 0 {name=l16 lab=en}
C {lab_pin.sym} 20 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l18 lab=vdd}
T {small inverters, they drive only switch gates} 50 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -400 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -430 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 400 -400 0 0 {name=l20 lab=en}
C {lab_pin.sym} 440 -370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 440 -400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=preb}
C {lab_pin.sym} -20 -200 0 0 {name=l24 lab=pre}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -230 0 0 {name=l27 lab=preb}
C {lab_pin.sym} 400 -200 0 0 {name=l28 lab=pre}
C {lab_pin.sym} 440 -170 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 440 -200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l31 lab=start}
C {lab_pin.sym} -20 0 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l34 lab=vdd}
T {weak pull-up, long L keeps the bleed under 2 uA} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l35 lab=start}
C {lab_pin.sym} 400 0 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 440 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l38 lab=vss}
T {holds start low once nb is up} 470 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l39 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=start}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=vss}
T {kick} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l43 lab=start}
C {lab_pin.sym} 400 200 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 440 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vdd}
T {minimum-size enable switches, no DC current when on} 50 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 400 400 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 440 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=start}
C {lab_pin.sym} 420 630 0 0 {name=l58 lab=vss}
T {BETA MULTIPLIER} 840 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 880 -400 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 920 -370 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 920 -400 0 0 {name=l62 lab=vss}
T {unit} 950 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -400 0 0 {name=MB2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 0 {name=l63 lab=pb}
C {lab_pin.sym} 1300 -400 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 1340 -370 0 0 {name=l65 lab=nsrc}
C {lab_pin.sym} 1340 -400 0 0 {name=l66 lab=vss}
T {K = 4} 1370 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MB3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 880 -200 0 0 {name=l68 lab=pb}
C {lab_pin.sym} 920 -230 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -200 0 0 {name=MB4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -170 0 0 {name=l71 lab=pb}
C {lab_pin.sym} 1300 -200 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 1340 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1340 -200 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RS w=1u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l75 lab=nsrc}
C {lab_pin.sym} 900 30 0 0 {name=l76 lab=vss}
T {RS sets 5 uA a branch} 950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 0 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 1320 30 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l79 lab=pb}
C {lab_pin.sym} 900 230 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 200 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l81 lab=nsrc}
C {lab_pin.sym} 1320 230 0 0 {name=l82 lab=vss}
T {CURRENT OUTPUTS} 1740 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MT1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l83 lab=tail_ref}
C {lab_pin.sym} 1780 -400 0 0 {name=l84 lab=tail_ref}
C {lab_pin.sym} 1820 -430 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1820 -400 0 0 {name=l86 lab=vdd}
T {VCO tail unit, 50 uA, drives the tail through RT} 1850 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -400 0 0 {name=MT3 l=0.5u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -430 0 0 {name=l87 lab=tail_ref}
C {lab_pin.sym} 2200 -400 0 0 {name=l88 lab=ncas}
C {lab_pin.sym} 2240 -370 0 0 {name=l89 lab=tail_sink}
C {lab_pin.sym} 2240 -400 0 0 {name=l90 lab=vss}
T {cascode, the short-L sinks have low output resistance} 2270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MT2 l=2u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l91 lab=tail_sink}
C {lab_pin.sym} 1780 -200 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 1820 -170 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -200 0 0 {name=MC3 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -230 0 0 {name=l95 lab=ibias_p}
C {lab_pin.sym} 2200 -200 0 0 {name=l96 lab=ncas}
C {lab_pin.sym} 2240 -170 0 0 {name=l97 lab=pump_sink_p}
C {lab_pin.sym} 2240 -200 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC1 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l99 lab=pump_sink_p}
C {lab_pin.sym} 1780 0 0 0 {name=l100 lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l102 lab=vss}
T {20 uA} 1850 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 0 {name=MC4 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 0 {name=l103 lab=ibias_i}
C {lab_pin.sym} 2200 0 0 0 {name=l104 lab=ncas}
C {lab_pin.sym} 2240 30 0 0 {name=l105 lab=pump_sink_i}
C {lab_pin.sym} 2240 0 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MC2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l107 lab=pump_sink_i}
C {lab_pin.sym} 1780 200 0 0 {name=l108 lab=nb}
C {lab_pin.sym} 1820 230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l110 lab=vss}
T {20 uA} 1850 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 200 0 0 {name=MK3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 230 0 0 {name=l111 lab=ncas}
C {lab_pin.sym} 2200 200 0 0 {name=l112 lab=pb}
C {lab_pin.sym} 2240 170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2240 200 0 0 {name=l114 lab=vdd}
T {cascode bias, one unit} 2270 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MK2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l115 lab=ncas}
C {lab_pin.sym} 1780 400 0 0 {name=l116 lab=ncas}
C {lab_pin.sym} 1820 430 0 0 {name=l117 lab=ncas_low}
C {lab_pin.sym} 1820 400 0 0 {name=l118 lab=vss}
T {half the cascode density, so the sinks keep about 0.3 V} 1850 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 400 0 0 {name=MK1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 370 0 0 {name=l119 lab=ncas_low}
C {lab_pin.sym} 2200 400 0 0 {name=l120 lab=ncas_low}
C {lab_pin.sym} 2240 430 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2240 400 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=ME9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l123 lab=ncas}
C {lab_pin.sym} 1780 600 0 0 {name=l124 lab=enb}
C {lab_pin.sym} 1820 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 600 0 0 {name=ME3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 630 0 0 {name=l127 lab=tail_ref}
C {lab_pin.sym} 2200 600 0 0 {name=l128 lab=en}
C {lab_pin.sym} 2240 570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2240 600 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l131 lab=vbias_tail}
C {lab_pin.sym} 1800 830 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 800 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l133 lab=ibias_p}
C {lab_pin.sym} 2220 830 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=CW22 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l135 lab=ncas}
C {lab_pin.sym} 1800 1030 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 1000 0 0 {name=CW23 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l137 lab=tail_sink}
C {lab_pin.sym} 2220 1030 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l139 lab=ibias_i}
C {lab_pin.sym} 1800 1230 0 0 {name=l140 lab=vss}
T {PAIR AND VARACTOR REPLICAS} 2640 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2700 -400 0 0 {name=RD w=1u l=17.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -430 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2700 -370 0 0 {name=l142 lab=vsrc}
T {4.6 kOhm at 65 uA gives the 0.3 V drop} 2750 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -400 0 0 {name=MR1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -370 0 0 {name=l143 lab=vbp}
C {lab_pin.sym} 3100 -400 0 0 {name=l144 lab=vbp}
C {lab_pin.sym} 3140 -430 0 0 {name=l145 lab=vsrc}
C {lab_pin.sym} 3140 -400 0 0 {name=l146 lab=vsrc}
T {1:10 replica of the VCO's PMOS pair device, body on its source} 3170 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MR2 l=2u w=4u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l147 lab=vbp}
C {lab_pin.sym} 2680 -200 0 0 {name=l148 lab=nb}
C {lab_pin.sym} 2720 -170 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2720 -200 0 0 {name=l150 lab=vss}
T {13 units give 65 uA at the low drain voltage} 2750 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -200 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -170 0 0 {name=l151 lab=vbp}
C {lab_pin.sym} 3100 -200 0 0 {name=l152 lab=en}
C {lab_pin.sym} 3140 -230 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3140 -200 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MG2 l=1u w=12.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l155 lab=vgate_replica}
C {lab_pin.sym} 2680 0 0 0 {name=l156 lab=pb}
C {lab_pin.sym} 2720 -30 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l158 lab=vdd}
T {8 uA} 2750 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=MG1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=l159 lab=vgate_replica}
C {lab_pin.sym} 3100 0 0 0 {name=l160 lab=vgate_replica}
C {lab_pin.sym} 3140 30 0 0 {name=l161 lab=vref}
C {lab_pin.sym} 3140 0 0 0 {name=l162 lab=vss}
T {varactor replica, body at vss like the varactor} 3170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=ME5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l163 lab=vgate}
C {lab_pin.sym} 2680 200 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 2720 230 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2720 200 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 200 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=l167 lab=vsrc}
C {lab_pin.sym} 3120 230 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 400 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 2700 430 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 400 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l171 lab=vgate}
C {lab_pin.sym} 3120 430 0 0 {name=l172 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=RG w=0.5u l=97u model=rppd body=vss spiceprefix=X b=39 m=1}
C {lab_pin.sym} 2700 570 0 0 {name=l281 lab=vgate_replica}
C {lab_pin.sym} 2700 630 0 0 {name=l282 lab=vgate}
T {2 MOhm with 10 pF filters the replica, whose 40 nV/rtHz at 1 MHz would reach the tank through both varactor pairs} 2750 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 600 0 0 {name=CG model=cap_cmim w=81u l=81u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l283 lab=vgate}
C {lab_pin.sym} 3120 630 0 0 {name=l284 lab=vss}
T {10 pF, also the return of the gate resistors' 2f0 current} 3170 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l285 lab=vgate_replica}
C {lab_pin.sym} 2680 800 0 0 {name=l286 lab=pre}
C {lab_pin.sym} 2720 830 0 0 {name=l287 lab=vgate}
C {lab_pin.sym} 2720 800 0 0 {name=l288 lab=vss}
T {precharge switch, as for vref} 2750 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 800 0 0 {name=MP4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 830 0 0 {name=l289 lab=vgate}
C {lab_pin.sym} 3100 800 0 0 {name=l290 lab=preb}
C {lab_pin.sym} 3140 770 0 0 {name=l291 lab=vgate_replica}
C {lab_pin.sym} 3140 800 0 0 {name=l292 lab=vdd}
T {carries the precharge, since the NMOS is nearly off at 1.04 V} 3170 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1000 0 0 {name=CW27 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 970 0 0 {name=l293 lab=vgate_replica}
C {lab_pin.sym} 2700 1030 0 0 {name=l294 lab=vss}
T {REFERENCE LADDER} 3540 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=ME8 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -370 0 0 {name=l173 lab=vtop}
C {lab_pin.sym} 3580 -400 0 0 {name=l174 lab=enb}
C {lab_pin.sym} 3620 -430 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3620 -400 0 0 {name=l176 lab=vdd}
T {wide so its drop stays near 1 mV at vmid} 3650 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 -400 0 0 {name=RL1 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 -430 0 0 {name=l177 lab=vtop}
C {lab_pin.sym} 4020 -370 0 0 {name=l178 lab=vl1}
T {7.5 kOhm unit, eight in series} 4070 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -200 0 0 {name=RL2 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -230 0 0 {name=l179 lab=vl1}
C {lab_pin.sym} 3600 -170 0 0 {name=l180 lab=vhi}
C {sg13g2_pr/rppd.sym} 4020 -200 0 0 {name=RL3 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 -230 0 0 {name=l181 lab=vhi}
C {lab_pin.sym} 4020 -170 0 0 {name=l182 lab=vl2}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=RL4 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l183 lab=vl2}
C {lab_pin.sym} 3600 30 0 0 {name=l184 lab=vmid}
C {sg13g2_pr/rppd.sym} 4020 0 0 0 {name=RL5 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 -30 0 0 {name=l185 lab=vmid}
C {lab_pin.sym} 4020 30 0 0 {name=l186 lab=vl4}
C {sg13g2_pr/rppd.sym} 3600 200 0 0 {name=RL6 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 170 0 0 {name=l187 lab=vl4}
C {lab_pin.sym} 3600 230 0 0 {name=l188 lab=vlo}
C {sg13g2_pr/rppd.sym} 4020 200 0 0 {name=RL7 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 170 0 0 {name=l189 lab=vlo}
C {lab_pin.sym} 4020 230 0 0 {name=l190 lab=vl3}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=RL8 w=1u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 370 0 0 {name=l191 lab=vl3}
C {lab_pin.sym} 3600 430 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4020 400 0 0 {name=CD1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l193 lab=vhi}
C {lab_pin.sym} 4020 430 0 0 {name=l194 lab=vss}
T {2 pF on every tap} 4070 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 600 0 0 {name=CD2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l195 lab=vmid}
C {lab_pin.sym} 3600 630 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 800 0 0 {name=CD4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 770 0 0 {name=l199 lab=vlo}
C {lab_pin.sym} 3600 830 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4020 800 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4020 770 0 0 {name=l201 lab=vtop}
C {lab_pin.sym} 4020 830 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1000 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 970 0 0 {name=l203 lab=vhi}
C {lab_pin.sym} 3600 1030 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4020 1000 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4020 970 0 0 {name=l205 lab=vmid}
C {lab_pin.sym} 4020 1030 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1200 0 0 {name=CW15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 0 {name=l207 lab=vlo}
C {lab_pin.sym} 3600 1230 0 0 {name=l208 lab=vss}
T {VREF FILTER AND FOLLOWER} 4440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4500 -400 0 0 {name=RF w=0.5u l=97u model=rppd body=vss spiceprefix=X b=39 m=1}
C {lab_pin.sym} 4500 -430 0 0 {name=l211 lab=vmid}
C {lab_pin.sym} 4500 -370 0 0 {name=l212 lab=vfilt}
T {2 MOhm with 14 pF puts the filter noise near 10 nV/rtHz at 100 kHz} 4550 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4920 -400 0 0 {name=CF model=cap_cmim w=96u l=96u m=1 spiceprefix=X}
C {lab_pin.sym} 4920 -430 0 0 {name=l213 lab=vfilt}
C {lab_pin.sym} 4920 -370 0 0 {name=l214 lab=vss}
T {14 pF, precharged through the tap in under 0.3 us} 4970 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 0 {name=l215 lab=vmid}
C {lab_pin.sym} 4480 -200 0 0 {name=l216 lab=pre}
C {lab_pin.sym} 4520 -170 0 0 {name=l217 lab=vfilt}
C {lab_pin.sym} 4520 -200 0 0 {name=l218 lab=vss}
T {precharge switch} 4550 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 -200 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -170 0 0 {name=l219 lab=vfilt}
C {lab_pin.sym} 4900 -200 0 0 {name=l220 lab=preb}
C {lab_pin.sym} 4940 -230 0 0 {name=l221 lab=vmid}
C {lab_pin.sym} 4940 -200 0 0 {name=l222 lab=vdd}
T {twice the NMOS width, both conduct weakly at vmid} 4970 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MA0 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l223 lab=ota_tail}
C {lab_pin.sym} 4480 0 0 0 {name=l224 lab=nb_ota}
C {lab_pin.sym} 4520 30 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 4520 0 0 0 {name=l226 lab=vss}
T {60 uA for low thermal noise} 4550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 0 0 0 {name=MA1 l=4u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 -30 0 0 {name=l227 lab=ota_x}
C {lab_pin.sym} 4900 0 0 0 {name=l228 lab=vref}
C {lab_pin.sym} 4940 30 0 0 {name=l229 lab=ota_tail}
C {lab_pin.sym} 4940 0 0 0 {name=l230 lab=vss}
T {near weak inversion for gm at 30 uA a side, large area against flicker} 4970 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 200 0 0 {name=MA2 l=4u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 0 {name=l231 lab=ota_out}
C {lab_pin.sym} 4480 200 0 0 {name=l232 lab=vfilt}
C {lab_pin.sym} 4520 230 0 0 {name=l233 lab=ota_tail}
C {lab_pin.sym} 4520 200 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 200 0 0 {name=MA3 l=4u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 230 0 0 {name=l235 lab=ota_x}
C {lab_pin.sym} 4900 200 0 0 {name=l236 lab=ota_x}
C {lab_pin.sym} 4940 170 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 4940 200 0 0 {name=l238 lab=vdd}
T {long L for low flicker, four units keep headroom at ss_hot} 4970 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 400 0 0 {name=MA4 l=4u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 430 0 0 {name=l239 lab=ota_out}
C {lab_pin.sym} 4480 400 0 0 {name=l240 lab=ota_x}
C {lab_pin.sym} 4520 370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 4520 400 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 400 0 0 {name=MO1 l=1u w=8u ng=1 m=28 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 430 0 0 {name=l243 lab=vref}
C {lab_pin.sym} 4900 400 0 0 {name=l244 lab=ota_out}
C {lab_pin.sym} 4940 370 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 4940 400 0 0 {name=l246 lab=vdd}
T {wide for gm, sets the output resistance} 4970 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 600 0 0 {name=MO2 l=2u w=4u ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 570 0 0 {name=l251 lab=vref}
C {lab_pin.sym} 4900 600 0 0 {name=l252 lab=ngate}
C {lab_pin.sym} 4940 630 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 4940 600 0 0 {name=l254 lab=vss}
T {23 units of MO7, about 180 uA at rest and 500 uA when MO1 lets go} 4970 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 800 0 0 {name=CV model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4500 770 0 0 {name=l255 lab=vref}
C {lab_pin.sym} 4500 830 0 0 {name=l256 lab=vss}
T {5 pF for edges faster than the follower loop} 4550 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4920 800 0 0 {name=CC model=cap_cmim w=66u l=66u m=1 spiceprefix=X}
C {lab_pin.sym} 4920 770 0 0 {name=l257 lab=ota_out}
C {lab_pin.sym} 4920 830 0 0 {name=l258 lab=comp}
T {6.6 pF Miller, the doubled amplifier gm left 26 degrees of phase margin with 2 pF} 4970 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 1000 0 0 {name=RZ w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 970 0 0 {name=l259 lab=comp}
C {lab_pin.sym} 4500 1030 0 0 {name=l260 lab=vref}
T {2 kOhm nulling} 4550 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 1000 0 0 {name=ME6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 1030 0 0 {name=l261 lab=ota_out}
C {lab_pin.sym} 4900 1000 0 0 {name=l262 lab=en}
C {lab_pin.sym} 4940 970 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 4940 1000 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1200 0 0 {name=ME7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 0 {name=l265 lab=vref}
C {lab_pin.sym} 4480 1200 0 0 {name=l266 lab=enb}
C {lab_pin.sym} 4520 1230 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 4520 1200 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4920 1200 0 0 {name=CW17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4920 1170 0 0 {name=l269 lab=vfilt}
C {lab_pin.sym} 4920 1230 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 1400 0 0 {name=CW18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 1370 0 0 {name=l271 lab=ota_tail}
C {lab_pin.sym} 4500 1430 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4920 1400 0 0 {name=CW19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4920 1370 0 0 {name=l273 lab=ota_x}
C {lab_pin.sym} 4920 1430 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 1600 0 0 {name=CW20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 1570 0 0 {name=l275 lab=ota_out}
C {lab_pin.sym} 4500 1630 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4920 1600 0 0 {name=CW21 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4920 1570 0 0 {name=l277 lab=vref}
C {lab_pin.sym} 4920 1630 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 1800 0 0 {name=CW26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 1770 0 0 {name=l279 lab=ngate}
C {lab_pin.sym} 4500 1830 0 0 {name=l280 lab=vss}
T {TAIL CODE AND FILTER} 5340 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -400 0 0 {name=MT4 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -430 0 0 {name=l301 lab=tail_ref}
C {lab_pin.sym} 5380 -400 0 0 {name=l302 lab=tail0}
C {lab_pin.sym} 5420 -370 0 0 {name=l303 lab=code_sink0}
C {lab_pin.sym} 5420 -400 0 0 {name=l304 lab=vss}
T {tail0 drives the gate, the branch sits off at 0 V and on as a closed switch} 5450 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 -400 0 0 {name=MT5 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 -430 0 0 {name=l305 lab=code_sink0}
C {lab_pin.sym} 5800 -400 0 0 {name=l306 lab=nb}
C {lab_pin.sym} 5840 -370 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 5840 -400 0 0 {name=l308 lab=vss}
T {2 units} 5870 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -200 0 0 {name=MT6 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l309 lab=tail_ref}
C {lab_pin.sym} 5380 -200 0 0 {name=l310 lab=tail1}
C {lab_pin.sym} 5420 -170 0 0 {name=l311 lab=code_sink1}
C {lab_pin.sym} 5420 -200 0 0 {name=l312 lab=vss}
T {as MT4 for tail1} 5450 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 -200 0 0 {name=MT7 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 -230 0 0 {name=l313 lab=code_sink1}
C {lab_pin.sym} 5800 -200 0 0 {name=l314 lab=nb}
C {lab_pin.sym} 5840 -170 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 5840 -200 0 0 {name=l316 lab=vss}
T {4 units} 5870 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 0 0 0 {name=RT w=0.5u l=97u model=rppd body=vss spiceprefix=X b=6 m=1}
C {lab_pin.sym} 5400 -30 0 0 {name=l317 lab=tail_ref}
C {lab_pin.sym} 5400 30 0 0 {name=l318 lab=vbias_tail}
T {350 kOhm, kept low because the tail gate leaks up to 4 nA when hot} 5450 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5820 0 0 0 {name=CT model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 0 {name=l319 lab=vbias_tail}
C {lab_pin.sym} 5820 30 0 0 {name=l320 lab=vdd}
T {20 pF to the tail source, corner near 20 kHz with RT} 5870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 200 0 0 {name=MP5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 0 {name=l321 lab=tail_ref}
C {lab_pin.sym} 5380 200 0 0 {name=l322 lab=pre}
C {lab_pin.sym} 5420 230 0 0 {name=l323 lab=vbias_tail}
C {lab_pin.sym} 5420 200 0 0 {name=l324 lab=vss}
T {shorts RT while pre is high} 5450 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 200 0 0 {name=MP6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5840 230 0 0 {name=l325 lab=vbias_tail}
C {lab_pin.sym} 5800 200 0 0 {name=l326 lab=preb}
C {lab_pin.sym} 5840 170 0 0 {name=l327 lab=tail_ref}
C {lab_pin.sym} 5840 200 0 0 {name=l328 lab=vdd}
T {NMOS wider than PMOS, their junction leakage offsets at vbias_tail} 5870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 400 0 0 {name=MP7 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 0 {name=l329 lab=tail_ref}
C {lab_pin.sym} 5380 400 0 0 {name=l330 lab=tail_bypass}
C {lab_pin.sym} 5420 430 0 0 {name=l331 lab=vbias_tail}
C {lab_pin.sym} 5420 400 0 0 {name=l332 lab=vss}
T {shorts RT while tail_bypass is high} 5450 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 400 0 0 {name=MP8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5840 430 0 0 {name=l333 lab=vbias_tail}
C {lab_pin.sym} 5800 400 0 0 {name=l334 lab=bypassb}
C {lab_pin.sym} 5840 370 0 0 {name=l335 lab=tail_ref}
C {lab_pin.sym} 5840 400 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 600 0 0 {name=MI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 630 0 0 {name=l337 lab=bypassb}
C {lab_pin.sym} 5380 600 0 0 {name=l338 lab=tail_bypass}
C {lab_pin.sym} 5420 570 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 5420 600 0 0 {name=l340 lab=vdd}
T {drives only switch gates} 5450 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 600 0 0 {name=MI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 570 0 0 {name=l341 lab=bypassb}
C {lab_pin.sym} 5800 600 0 0 {name=l342 lab=tail_bypass}
C {lab_pin.sym} 5840 630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 5840 600 0 0 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 800 0 0 {name=CW30 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5400 770 0 0 {name=l345 lab=tail_ref}
C {lab_pin.sym} 5400 830 0 0 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5820 800 0 0 {name=CW32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5820 770 0 0 {name=l347 lab=bypassb}
C {lab_pin.sym} 5820 830 0 0 {name=l348 lab=vss}
T {VREF SINK AND AMPLIFIER TAIL} 6240 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -400 0 0 {name=MO4 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -370 0 0 {name=l349 lab=sense}
C {lab_pin.sym} 6280 -400 0 0 {name=l350 lab=ota_out}
C {lab_pin.sym} 6320 -430 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 6320 -400 0 0 {name=l352 lab=vdd}
T {1:14 copy of the MO1 current} 6350 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 -400 0 0 {name=MO5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 -430 0 0 {name=l353 lab=sense}
C {lab_pin.sym} 6700 -400 0 0 {name=l354 lab=sense}
C {lab_pin.sym} 6740 -370 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 6740 -400 0 0 {name=l356 lab=vss}
T {mirrors the copy out of ngate} 6770 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -200 0 0 {name=MO6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -230 0 0 {name=l357 lab=ngate}
C {lab_pin.sym} 6280 -200 0 0 {name=l358 lab=sense}
C {lab_pin.sym} 6320 -170 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 6320 -200 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 -200 0 0 {name=MO7 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 -230 0 0 {name=l361 lab=ngate}
C {lab_pin.sym} 6700 -200 0 0 {name=l362 lab=ngate}
C {lab_pin.sym} 6740 -170 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 6740 -200 0 0 {name=l364 lab=vss}
T {carries RO current less the copy, L = 2u keeps the sink path and its noise below the loop bandwidth} 6770 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 0 0 0 {name=RO w=1u l=162u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -30 0 0 {name=l365 lab=vtop}
C {lab_pin.sym} 6300 30 0 0 {name=l366 lab=ngate}
T {42 kOhm, about 20 uA, quieter than a mirror of the beta multiplier} 6350 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6720 0 0 0 {name=RA w=0.5u l=97u model=rppd body=vss spiceprefix=X b=79 m=1}
C {lab_pin.sym} 6720 -30 0 0 {name=l367 lab=nb}
C {lab_pin.sym} 6720 30 0 0 {name=l368 lab=nb_ota}
T {4 MOhm with CA, the tail current noise would reach vfilt through the MA2 gate} 6770 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6300 200 0 0 {name=CA model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 6300 170 0 0 {name=l369 lab=nb_ota}
C {lab_pin.sym} 6300 230 0 0 {name=l370 lab=vss}
T {2 pF, more would slow nb at start-up} 6350 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 200 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 170 0 0 {name=l371 lab=nb}
C {lab_pin.sym} 6700 200 0 0 {name=l372 lab=pre}
C {lab_pin.sym} 6740 230 0 0 {name=l373 lab=nb_ota}
C {lab_pin.sym} 6740 200 0 0 {name=l374 lab=vss}
T {shorts RA while pre is high} 6770 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 400 0 0 {name=CW31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6300 370 0 0 {name=l375 lab=sense}
C {lab_pin.sym} 6300 430 0 0 {name=l376 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 6720 400 0 0 {name=CN model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 6720 370 0 0 {name=l380 lab=ngate}
C {lab_pin.sym} 6720 430 0 0 {name=l381 lab=vss}
T {5 pF, holds the mirrored noise of MO4 to MO7 off vref above the loop bandwidth} 6770 360 0 0 0.2 0.2 {}
