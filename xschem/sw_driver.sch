v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sw_driver: port-switch gate driver, one self-timed level shift to vdd} -560 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -540 -360 0 0 {name=p1 lab=in sim_pinnumber=1}
C {devices/iopin.sym} -540 -330 0 0 {name=p2 lab=vddl sim_pinnumber=2}
C {devices/iopin.sym} -540 -300 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {devices/opin.sym} -540 -270 0 0 {name=p4 lab=sw sim_pinnumber=4}
C {devices/opin.sym} -540 -240 0 0 {name=p5 lab=swb sim_pinnumber=5}
C {devices/iopin.sym} -540 -210 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P model=sg13_lv_pmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in_i}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {input inverters on vddl: the
first drives the reset foot, the
second the set foot} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MI1N model=sg13_lv_nmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=in_i}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MI2P model=sg13_lv_pmos w=12u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=in_i}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=in_b}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MI2N model=sg13_lv_nmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=in_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=in_i}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MCS model=sg13_hv_nmos w=160u l=0.45u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=set}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=vddl}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=s1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {set: thin-oxide foot under a
cascode at vddl, enabled only
while qb is high; 160 um as in
cas_driver} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=MES model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l21 lab=s1}
C {devices/lab_pin.sym} 300 200 0 0 {name=l22 lab=qb}
C {devices/lab_pin.sym} 340 230 0 1 {name=l23 lab=s2}
C {devices/lab_pin.sym} 340 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MFS model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l25 lab=s2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l26 lab=in_b}
C {devices/lab_pin.sym} 660 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MCR model=sg13_hv_nmos w=160u l=0.45u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=rst}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=vddl}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=r1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {reset, enabled only while q
is high} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MER model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l33 lab=r1}
C {devices/lab_pin.sym} 300 400 0 0 {name=l34 lab=q}
C {devices/lab_pin.sym} 340 430 0 1 {name=l35 lab=r2}
C {devices/lab_pin.sym} 340 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MFR model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l37 lab=r2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l38 lab=in_i}
C {devices/lab_pin.sym} 660 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MKS model=sg13_hv_pmos w=0.3u l=2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=set}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
T {keepers and lifts as in
cas_driver} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 600 0 0 {name=MKR model=sg13_hv_pmos w=0.3u l=2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 300 600 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 340 630 0 1 {name=l47 lab=rst}
C {devices/lab_pin.sym} 340 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MTS model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 660 630 0 1 {name=l51 lab=set}
C {devices/lab_pin.sym} 660 600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MTR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 940 600 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 980 630 0 1 {name=l55 lab=rst}
C {devices/lab_pin.sym} 980 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MQP1 model=sg13_hv_pmos w=40u l=0.4u ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l58 lab=set}
C {devices/lab_pin.sym} 20 830 0 1 {name=l59 lab=q}
C {devices/lab_pin.sym} 20 800 0 1 {name=l60 lab=vdd}
T {q drives the shunt output:
40 um pull-up from the set node,
32 um stack} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 800 0 0 {name=MQP2 model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 300 800 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 340 830 0 1 {name=l63 lab=q}
C {devices/lab_pin.sym} 340 800 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=MQN1 model=sg13_hv_nmos w=32u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 620 800 0 0 {name=l66 lab=set}
C {devices/lab_pin.sym} 660 830 0 1 {name=l67 lab=qn}
C {devices/lab_pin.sym} 660 800 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MQN2 model=sg13_hv_nmos w=32u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l69 lab=qn}
C {devices/lab_pin.sym} 940 800 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 980 830 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 980 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MBP1 model=sg13_hv_pmos w=40u l=0.4u ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l75 lab=qb}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 lab=vdd}
T {qb drives the series output:
40 um from the reset node} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1000 0 0 {name=MBP2 model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l79 lab=qb}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=MBN1 model=sg13_hv_nmos w=32u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l83 lab=bn}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=MBN2 model=sg13_hv_nmos w=32u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l85 lab=bn}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MSWP model=sg13_hv_pmos w=128u l=0.4u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l91 lab=sw}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 lab=vdd}
T {series gate: 128 um, so the step
into the 850 ohm gate resistor
reaches 90 % before the gate has
charged; 40 um down to 10 %} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MSWN model=sg13_hv_nmos w=40u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l93 lab=sw}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MSBP model=sg13_hv_pmos w=48u l=0.4u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l99 lab=swb}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l100 lab=vdd}
T {shunt gate behind 2 kohm: 48 and
24 um step it past 90 and 10 %} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1400 0 0 {name=MSBN model=sg13_hv_nmos w=24u l=0.45u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l101 lab=swb}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l105 lab=in_i}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 1800 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 60 1770 0 0 {name=l107 lab=in_b}
C {devices/lab_pin.sym} 60 1830 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1800 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l109 lab=set}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1800 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 180 1770 0 0 {name=l111 lab=s1}
C {devices/lab_pin.sym} 180 1830 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1800 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 1770 0 0 {name=l113 lab=s2}
C {devices/lab_pin.sym} 240 1830 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l115 lab=qb}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1800 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l117 lab=rst}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1800 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l119 lab=r1}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1800 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l121 lab=r2}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1800 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l123 lab=q}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l125 lab=qn}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1800 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 0 {name=l127 lab=bn}
C {devices/lab_pin.sym} 660 1830 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1800 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l129 lab=sw}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1800 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l131 lab=swb}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l132 lab=vss}
T {wire loads, until drawn: 3 fF inside, 5 fF on each output} -560 -120 0 0 0.2 0.2 {}
