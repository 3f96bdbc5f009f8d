v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sw_driver: port-switch gate driver, level shifter to vdd} -560 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -540 -360 0 0 {name=p1 lab=in sim_pinnumber=1}
C {devices/iopin.sym} -540 -330 0 0 {name=p2 lab=vddl sim_pinnumber=2}
C {devices/iopin.sym} -540 -300 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {devices/opin.sym} -540 -270 0 0 {name=p4 lab=sw sim_pinnumber=4}
C {devices/opin.sym} -540 -240 0 0 {name=p5 lab=swb sim_pinnumber=5}
C {devices/iopin.sym} -540 -210 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {input complement on vddl} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MIN model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=in_n}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MLA model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=foot_a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {thin-oxide feet under hv cascodes
whose gates sit at vddl} 680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MLB model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=foot_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MCA model=sg13_hv_nmos w=40u l=0.45u ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=sa}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vddl}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=foot_a}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {40 um beat the 2 um loads
at ss_cold with vddl dipped} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MCB model=sg13_hv_nmos w=40u l=0.45u ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=sb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vddl}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=foot_b}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPA model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=sb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=sa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {cross-coupled loads to vdd} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=MPB model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=sa}
C {devices/lab_pin.sym} 340 230 0 1 {name=l31 lab=sb}
C {devices/lab_pin.sym} 340 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MBA model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l34 lab=sb}
C {devices/lab_pin.sym} 660 230 0 1 {name=l35 lab=ea}
C {devices/lab_pin.sym} 660 200 0 1 {name=l36 lab=vdd}
T {rising-edge boost as in cas_driver:
8 um, enabled only while its node is low} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MEA model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 lab=ea}
C {devices/lab_pin.sym} 940 200 0 0 {name=l38 lab=da}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 lab=sa}
C {devices/lab_pin.sym} 980 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MBB model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l42 lab=sa}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l43 lab=eb}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MEB model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 lab=eb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 lab=db}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 lab=sb}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MDAP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=n1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=da}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {boost enable delays, small} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MDAN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l53 lab=da}
C {devices/lab_pin.sym} 300 400 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 340 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MM1P model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l58 lab=sb}
C {devices/lab_pin.sym} 660 430 0 1 {name=l59 lab=m1}
C {devices/lab_pin.sym} 660 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MM1N model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l61 lab=m1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l62 lab=sb}
C {devices/lab_pin.sym} 980 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 400 0 0 {name=MDBP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l66 lab=m1}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l67 lab=db}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MDBN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l69 lab=db}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l70 lab=m1}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MI1P model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=sa}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=n1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {both outputs come from sa, which falls
fast when the path is enabled} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MI1N model=sg13_hv_nmos w=3u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l77 lab=n1}
C {devices/lab_pin.sym} 300 600 0 0 {name=l78 lab=sa}
C {devices/lab_pin.sym} 340 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MI2P model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l82 lab=n1}
C {devices/lab_pin.sym} 660 630 0 1 {name=l83 lab=n2}
C {devices/lab_pin.sym} 660 600 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MI2N model=sg13_hv_nmos w=6u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l85 lab=n2}
C {devices/lab_pin.sym} 940 600 0 0 {name=l86 lab=n1}
C {devices/lab_pin.sym} 980 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 980 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 600 0 0 {name=MSWP model=sg13_hv_pmos w=48u l=0.4u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l90 lab=n2}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l91 lab=sw}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l92 lab=vdd}
T {series gate: 140 ohm into the
850 ohm gate resistor} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MSWN model=sg13_hv_nmos w=12u l=0.45u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l93 lab=sw}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 lab=n2}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MSBP model=sg13_hv_pmos w=24u l=0.4u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=n1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=swb}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {shunt gate behind 2 kohm} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 0 0 {name=MSBN model=sg13_hv_nmos w=6u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l101 lab=swb}
C {devices/lab_pin.sym} 300 800 0 0 {name=l102 lab=n1}
C {devices/lab_pin.sym} 340 830 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 340 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l105 lab=in_n}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 1200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 60 1170 0 0 {name=l107 lab=foot_a}
C {devices/lab_pin.sym} 60 1230 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1200 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l109 lab=foot_b}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1200 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l111 lab=sa}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l113 lab=sb}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l115 lab=n1}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1200 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l117 lab=n2}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1200 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l119 lab=ea}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1200 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l121 lab=eb}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1200 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l123 lab=da}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l125 lab=db}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1200 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l127 lab=m1}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l129 lab=sw}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l131 lab=swb}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l132 lab=vss}
T {wire loads, until drawn: 3 fF inside, 5 fF on each output} -560 -120 0 0 0.2 0.2 {}
