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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=in_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddl}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MCA model=sg13_hv_nmos w=40u l=0.45u ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=sa}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=vddl}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=foot_a}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {40 um beat the 2 um loads
at ss_cold with vddl dipped} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MLB model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=foot_b}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=in_n}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MCB model=sg13_hv_nmos w=40u l=0.45u ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=sb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vddl}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=foot_b}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPA model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=sa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=sb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {cross-coupled loads to vdd} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=MPB model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l29 lab=sb}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=sa}
C {devices/lab_pin.sym} 340 170 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 340 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MI1P model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l33 lab=n1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l34 lab=sa}
C {devices/lab_pin.sym} 660 170 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 660 200 0 1 {name=l36 lab=vdd}
T {both outputs come from sa, which falls
fast when the path is enabled} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MI1N model=sg13_hv_nmos w=3u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 lab=n1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l38 lab=sa}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 980 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MI2P model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l41 lab=n2}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MI2N model=sg13_hv_nmos w=6u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 lab=n2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 lab=n1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MSWP model=sg13_hv_pmos w=48u l=0.4u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=sw}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=n2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {series gate: 140 ohm into the
850 ohm gate resistor} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MSWN model=sg13_hv_nmos w=12u l=0.45u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l53 lab=sw}
C {devices/lab_pin.sym} 300 400 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 340 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MSBP model=sg13_hv_pmos w=24u l=0.4u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 1 {name=l57 lab=swb}
C {devices/lab_pin.sym} 620 400 0 0 {name=l58 lab=n1}
C {devices/lab_pin.sym} 660 370 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 660 400 0 1 {name=l60 lab=vdd}
T {shunt gate behind 2 kohm} 680 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MSBN model=sg13_hv_nmos w=6u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l61 lab=swb}
C {devices/lab_pin.sym} 940 400 0 0 {name=l62 lab=n1}
C {devices/lab_pin.sym} 980 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l65 lab=in_n}
C {devices/lab_pin.sym} 0 730 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 700 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 60 670 0 0 {name=l67 lab=foot_a}
C {devices/lab_pin.sym} 60 730 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 700 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l69 lab=foot_b}
C {devices/lab_pin.sym} 120 730 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 700 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 180 670 0 0 {name=l71 lab=sa}
C {devices/lab_pin.sym} 180 730 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 700 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 670 0 0 {name=l73 lab=sb}
C {devices/lab_pin.sym} 240 730 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 0 {name=l75 lab=n1}
C {devices/lab_pin.sym} 300 730 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 700 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 670 0 0 {name=l77 lab=n2}
C {devices/lab_pin.sym} 360 730 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 700 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l79 lab=sw}
C {devices/lab_pin.sym} 420 730 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 700 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l81 lab=swb}
C {devices/lab_pin.sym} 480 730 0 0 {name=l82 lab=vss}
T {wire loads, until drawn: 3 fF inside, 5 fF on each output} -560 -120 0 0 0.2 0.2 {}
