v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cas_driver: cascode-base driver, two cross-gated level shifters, outputs to vcas} -560 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -540 -360 0 0 {name=p1 lab=fwd sim_pinnumber=1}
C {devices/ipin.sym} -540 -330 0 0 {name=p2 lab=rev sim_pinnumber=2}
C {devices/iopin.sym} -540 -300 0 0 {name=p3 lab=vddl sim_pinnumber=3}
C {devices/iopin.sym} -540 -270 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {devices/iopin.sym} -540 -240 0 0 {name=p5 lab=vcas sim_pinnumber=5}
C {devices/opin.sym} -540 -210 0 0 {name=p6 lab=vcf sim_pinnumber=6}
C {devices/opin.sym} -540 -180 0 0 {name=p7 lab=vcr sim_pinnumber=7}
C {devices/iopin.sym} -540 -150 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIPF model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=fwd_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=fwd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddl}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {input complement on vddl} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MINF model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=fwd_n}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=fwd}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MLAF model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=foot_af}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=fwd}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {thin-oxide feet: full vddl drive,
and the cascode keeps them below vddl} 680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MCAF model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=sa_f}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=vddl}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=foot_af}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {cascode gate at vddl: 80 um beat
the 2 um loads 4 to 1 at ss_cold} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MLBF model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=foot_bf}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=fwd_n}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MCBF model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=sb_f}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vddl}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=foot_bf}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPAF model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=sa_f}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=sb_f}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {cross-coupled loads to vdd, small
so the cascodes win} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=MPBF model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l29 lab=sb_f}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=sa_f}
C {devices/lab_pin.sym} 340 170 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 340 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MSPF model=sg13_hv_pmos w=4u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l33 lab=vcr_n}
C {devices/lab_pin.sym} 620 200 0 0 {name=l34 lab=vcr}
C {devices/lab_pin.sym} 660 170 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 660 200 0 1 {name=l36 lab=vdd}
T {senses the other output; its PMOS
sees 0.4 V at most, so it stays off} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MSNF model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 lab=vcr_n}
C {devices/lab_pin.sym} 940 200 0 0 {name=l38 lab=vcr}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 980 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MG1PF model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l41 lab=gate_f}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l42 lab=sb_f}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l44 lab=vdd}
T {NAND of the request, the other side
not requesting and the other output low:
break-before-make, and both requests
give both outputs low} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MG2PF model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l45 lab=gate_f}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 lab=sa_r}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MG3PF model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=gate_f}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=vcr_n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MG1NF model=sg13_hv_nmos w=20u l=0.45u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l53 lab=gate_f}
C {devices/lab_pin.sym} 300 400 0 0 {name=l54 lab=sb_f}
C {devices/lab_pin.sym} 340 430 0 1 {name=l55 lab=n1_f}
C {devices/lab_pin.sym} 340 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=MG2NF model=sg13_hv_nmos w=20u l=0.45u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l57 lab=n1_f}
C {devices/lab_pin.sym} 620 400 0 0 {name=l58 lab=sa_r}
C {devices/lab_pin.sym} 660 430 0 1 {name=l59 lab=n2_f}
C {devices/lab_pin.sym} 660 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MG3NF model=sg13_hv_nmos w=20u l=0.45u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l61 lab=n2_f}
C {devices/lab_pin.sym} 940 400 0 0 {name=l62 lab=vcr_n}
C {devices/lab_pin.sym} 980 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 400 0 0 {name=MOPF model=sg13_hv_pmos w=120u l=0.4u ng=24 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l65 lab=vcf}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l66 lab=gate_f}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l67 lab=vcas}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l68 lab=vcas}
T {output stage alone on vcas: a gate at vdd
holds its PMOS off, and the latches stay
clear of the rail that the output draws on;
about 35 ohm into two 100 ohm, 0.5 pF bases} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MONF model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l69 lab=vcf}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l70 lab=gate_f}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MIPR model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=rev_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=rev}
C {devices/lab_pin.sym} 20 570 0 1 {name=l75 lab=vddl}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MINR model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l77 lab=rev_n}
C {devices/lab_pin.sym} 300 600 0 0 {name=l78 lab=rev}
C {devices/lab_pin.sym} 340 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MLAR model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l81 lab=foot_ar}
C {devices/lab_pin.sym} 620 600 0 0 {name=l82 lab=rev}
C {devices/lab_pin.sym} 660 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MCAR model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l85 lab=sa_r}
C {devices/lab_pin.sym} 940 600 0 0 {name=l86 lab=vddl}
C {devices/lab_pin.sym} 980 630 0 1 {name=l87 lab=foot_ar}
C {devices/lab_pin.sym} 980 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MLBR model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l89 lab=foot_br}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l90 lab=rev_n}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MCBR model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l93 lab=sb_r}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 lab=vddl}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l95 lab=foot_br}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPAR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 lab=sa_r}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=sb_r}
C {devices/lab_pin.sym} 20 770 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 800 0 0 {name=MPBR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 830 0 1 {name=l101 lab=sb_r}
C {devices/lab_pin.sym} 300 800 0 0 {name=l102 lab=sa_r}
C {devices/lab_pin.sym} 340 770 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 340 800 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 800 0 0 {name=MSPR model=sg13_hv_pmos w=4u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 830 0 1 {name=l105 lab=vcf_n}
C {devices/lab_pin.sym} 620 800 0 0 {name=l106 lab=vcf}
C {devices/lab_pin.sym} 660 770 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 660 800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MSNR model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l109 lab=vcf_n}
C {devices/lab_pin.sym} 940 800 0 0 {name=l110 lab=vcf}
C {devices/lab_pin.sym} 980 830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 980 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=MG1PR model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l113 lab=gate_r}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l114 lab=sb_r}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MG2PR model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l117 lab=gate_r}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l118 lab=sa_f}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MG3PR model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l121 lab=gate_r}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=vcf_n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1000 0 0 {name=MG1NR model=sg13_hv_nmos w=20u l=0.45u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l125 lab=gate_r}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l126 lab=sb_r}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l127 lab=n1_r}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=MG2NR model=sg13_hv_nmos w=20u l=0.45u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l129 lab=n1_r}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l130 lab=sa_f}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l131 lab=n2_r}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=MG3NR model=sg13_hv_nmos w=20u l=0.45u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l133 lab=n2_r}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l134 lab=vcf_n}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1000 0 0 {name=MOPR model=sg13_hv_pmos w=120u l=0.4u ng=24 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l137 lab=vcr}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l138 lab=gate_r}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l139 lab=vcas}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l140 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MONR model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l141 lab=vcr}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l142 lab=gate_r}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l145 lab=fwd_n}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 1500 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 60 1470 0 0 {name=l147 lab=foot_af}
C {devices/lab_pin.sym} 60 1530 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1500 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l149 lab=foot_bf}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1500 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 180 1470 0 0 {name=l151 lab=sa_f}
C {devices/lab_pin.sym} 180 1530 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 1470 0 0 {name=l153 lab=sb_f}
C {devices/lab_pin.sym} 240 1530 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l155 lab=gate_f}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1500 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 1470 0 0 {name=l157 lab=n1_f}
C {devices/lab_pin.sym} 360 1530 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1500 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l159 lab=n2_f}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1500 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l161 lab=rev_n}
C {devices/lab_pin.sym} 480 1530 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1500 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l163 lab=foot_ar}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l165 lab=foot_br}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1500 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l167 lab=sa_r}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1500 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l169 lab=sb_r}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1500 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 780 1470 0 0 {name=l171 lab=gate_r}
C {devices/lab_pin.sym} 780 1530 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1500 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l173 lab=n1_r}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l175 lab=n2_r}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1500 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l177 lab=vcf_n}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 1500 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l179 lab=vcr_n}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1500 0 0 {name=CW21 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=l181 lab=vcf}
C {devices/lab_pin.sym} 1080 1530 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 1500 0 0 {name=CW22 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1140 1470 0 0 {name=l183 lab=vcr}
C {devices/lab_pin.sym} 1140 1530 0 0 {name=l184 lab=vss}
T {wire loads, until drawn: 3 fF inside, 10 fF on each output} -560 -120 0 0 0.2 0.2 {}
