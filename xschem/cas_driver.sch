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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=fwd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fwd_n}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MLBF model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=foot_bf}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=fwd_n}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MCAF model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=sa_f}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vddl}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=foot_af}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {cascode gate at vddl: 80 um beat
the 2 um loads 4 to 1 at ss_cold} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MCBF model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=sb_f}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vddl}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=foot_bf}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPAF model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=sb_f}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=sa_f}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {cross-coupled loads to vdd, small
so the cascodes win} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=MPBF model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=sa_f}
C {devices/lab_pin.sym} 340 230 0 1 {name=l31 lab=sb_f}
C {devices/lab_pin.sym} 340 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MBAF model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l34 lab=sb_f}
C {devices/lab_pin.sym} 660 230 0 1 {name=l35 lab=ea_f}
C {devices/lab_pin.sym} 660 200 0 1 {name=l36 lab=vdd}
T {rising-edge boost: 12 um pull a latch node
up once the other side has fallen. The series
device opens about 0.2 ns after the node
is high, so at the next edge the cascodes
fight only the 2 um loads} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MEAF model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 lab=ea_f}
C {devices/lab_pin.sym} 940 200 0 0 {name=l38 lab=da_f}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 lab=sa_f}
C {devices/lab_pin.sym} 980 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MBBF model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l42 lab=sa_f}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l43 lab=eb_f}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MEBF model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 lab=eb_f}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 lab=db_f}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 lab=sb_f}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MNAFP model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=sa_f}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=na_f}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {boost enable: two small inverters
per node give the delay} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MNAFN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l53 lab=na_f}
C {devices/lab_pin.sym} 300 400 0 0 {name=l54 lab=sa_f}
C {devices/lab_pin.sym} 340 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MDAFP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l58 lab=na_f}
C {devices/lab_pin.sym} 660 430 0 1 {name=l59 lab=da_f}
C {devices/lab_pin.sym} 660 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MDAFN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l61 lab=da_f}
C {devices/lab_pin.sym} 940 400 0 0 {name=l62 lab=na_f}
C {devices/lab_pin.sym} 980 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 400 0 0 {name=MNBFP model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l66 lab=sb_f}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l67 lab=nb_f}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MNBFN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l69 lab=nb_f}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l70 lab=sb_f}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MDBFP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=nb_f}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=db_f}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MDBFN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l77 lab=db_f}
C {devices/lab_pin.sym} 300 600 0 0 {name=l78 lab=nb_f}
C {devices/lab_pin.sym} 340 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MSPF model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l82 lab=vcr}
C {devices/lab_pin.sym} 660 630 0 1 {name=l83 lab=vcr_n}
C {devices/lab_pin.sym} 660 600 0 1 {name=l84 lab=vdd}
T {senses the other output. Its PMOS sees
0.4 V at most, so it stays off, and 12 um
let the NAND see the release within 0.1 ns} 680 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MSNF model=sg13_hv_nmos w=6u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l85 lab=vcr_n}
C {devices/lab_pin.sym} 940 600 0 0 {name=l86 lab=vcr}
C {devices/lab_pin.sym} 980 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 980 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 600 0 0 {name=MG1PF model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l90 lab=sb_f}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l91 lab=gate_f}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l92 lab=vdd}
T {NAND of the request, the other side not
requesting and the other output low:
break-before-make, and both requests give
both outputs low. Each input falls fast on
the edge that turns this output off; the
sense input is at the top of the stack
because it arrives last on a direction change.
16 um and 48 um drive the output stage
in about 0.2 ns} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MG2PF model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 lab=sa_r}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l95 lab=gate_f}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MG3PF model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=vcr_n}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=gate_f}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 0 0 {name=MG1NF model=sg13_hv_nmos w=48u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l101 lab=gate_f}
C {devices/lab_pin.sym} 300 800 0 0 {name=l102 lab=vcr_n}
C {devices/lab_pin.sym} 340 830 0 1 {name=l103 lab=n1_f}
C {devices/lab_pin.sym} 340 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=MG2NF model=sg13_hv_nmos w=48u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l105 lab=n1_f}
C {devices/lab_pin.sym} 620 800 0 0 {name=l106 lab=sa_r}
C {devices/lab_pin.sym} 660 830 0 1 {name=l107 lab=n2_f}
C {devices/lab_pin.sym} 660 800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MG3NF model=sg13_hv_nmos w=48u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l109 lab=n2_f}
C {devices/lab_pin.sym} 940 800 0 0 {name=l110 lab=sb_f}
C {devices/lab_pin.sym} 980 830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 980 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=MOPF model=sg13_hv_pmos w=160u l=0.4u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l113 lab=vcas}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l114 lab=gate_f}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l115 lab=vcf}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l116 lab=vcas}
T {output stage alone on vcas: a gate at vdd
holds its PMOS off, and the latches stay
clear of the rail that the output draws on;
160 um, about 25 ohm into two 100 ohm,
0.5 pF bases} 1320 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MONF model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l117 lab=vcf}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l118 lab=gate_f}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MIPR model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=vddl}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=rev}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=rev_n}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MINR model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l125 lab=rev_n}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l126 lab=rev}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MLAR model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l129 lab=foot_ar}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l130 lab=rev}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MLBR model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l133 lab=foot_br}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l134 lab=rev_n}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1000 0 0 {name=MCAR model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l137 lab=sa_r}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l138 lab=vddl}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l139 lab=foot_ar}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MCBR model=sg13_hv_nmos w=80u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l141 lab=sb_r}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l142 lab=vddl}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l143 lab=foot_br}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPAR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=sb_r}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=sa_r}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=MPBR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l150 lab=sa_r}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l151 lab=sb_r}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1200 0 0 {name=MBAR model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l154 lab=sb_r}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l155 lab=ea_r}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=MEAR model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l157 lab=ea_r}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l158 lab=da_r}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l159 lab=sa_r}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1200 0 0 {name=MBBR model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l162 lab=sa_r}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l163 lab=eb_r}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MEBR model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l165 lab=eb_r}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l166 lab=db_r}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l167 lab=sb_r}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MNARP model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 lab=sa_r}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l171 lab=na_r}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1400 0 0 {name=MNARN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l173 lab=na_r}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l174 lab=sa_r}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1400 0 0 {name=MDARP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l178 lab=na_r}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l179 lab=da_r}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=MDARN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l181 lab=da_r}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l182 lab=na_r}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1400 0 0 {name=MNBRP model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l186 lab=sb_r}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l187 lab=nb_r}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MNBRN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l189 lab=nb_r}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l190 lab=sb_r}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MDBRP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 lab=nb_r}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l195 lab=db_r}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1600 0 0 {name=MDBRN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l197 lab=db_r}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l198 lab=nb_r}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1600 0 0 {name=MSPR model=sg13_hv_pmos w=12u l=0.4u ng=3 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l202 lab=vcf}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l203 lab=vcf_n}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=MSNR model=sg13_hv_nmos w=6u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l205 lab=vcf_n}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l206 lab=vcf}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1600 0 0 {name=MG1PR model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l210 lab=sb_r}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l211 lab=gate_r}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1600 0 0 {name=MG2PR model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l214 lab=sa_f}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l215 lab=gate_r}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MG3PR model=sg13_hv_pmos w=16u l=0.4u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l218 lab=vcf_n}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l219 lab=gate_r}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1800 0 0 {name=MG1NR model=sg13_hv_nmos w=48u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l221 lab=gate_r}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l222 lab=vcf_n}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l223 lab=n1_r}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1800 0 0 {name=MG2NR model=sg13_hv_nmos w=48u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l225 lab=n1_r}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l226 lab=sa_f}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l227 lab=n2_r}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1800 0 0 {name=MG3NR model=sg13_hv_nmos w=48u l=0.45u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l229 lab=n2_r}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l230 lab=sb_r}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1800 0 0 {name=MOPR model=sg13_hv_pmos w=160u l=0.4u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l233 lab=vcas}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l234 lab=gate_r}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l235 lab=vcr}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l236 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MONR model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l237 lab=vcr}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l238 lab=gate_r}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l241 lab=fwd_n}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 2400 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 60 2370 0 0 {name=l243 lab=foot_af}
C {devices/lab_pin.sym} 60 2430 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 2400 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 0 {name=l245 lab=foot_bf}
C {devices/lab_pin.sym} 120 2430 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 2400 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l247 lab=sa_f}
C {devices/lab_pin.sym} 180 2430 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2400 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 2370 0 0 {name=l249 lab=sb_f}
C {devices/lab_pin.sym} 240 2430 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l251 lab=ea_f}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2400 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l253 lab=eb_f}
C {devices/lab_pin.sym} 360 2430 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2400 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l255 lab=na_f}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2400 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l257 lab=nb_f}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 2400 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l259 lab=da_f}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l261 lab=db_f}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 2400 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 660 2370 0 0 {name=l263 lab=gate_f}
C {devices/lab_pin.sym} 660 2430 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2400 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l265 lab=n1_f}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2400 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l267 lab=n2_f}
C {devices/lab_pin.sym} 780 2430 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2400 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l269 lab=rev_n}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l271 lab=foot_ar}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2400 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 2370 0 0 {name=l273 lab=foot_br}
C {devices/lab_pin.sym} 960 2430 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 2400 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l275 lab=sa_r}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2400 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=l277 lab=sb_r}
C {devices/lab_pin.sym} 1080 2430 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 2400 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1140 2370 0 0 {name=l279 lab=ea_r}
C {devices/lab_pin.sym} 1140 2430 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW21 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l281 lab=eb_r}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2400 0 0 {name=CW22 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1260 2370 0 0 {name=l283 lab=na_r}
C {devices/lab_pin.sym} 1260 2430 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 2400 0 0 {name=CW23 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l285 lab=nb_r}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 2400 0 0 {name=CW24 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1380 2370 0 0 {name=l287 lab=da_r}
C {devices/lab_pin.sym} 1380 2430 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2400 0 0 {name=CW25 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2370 0 0 {name=l289 lab=db_r}
C {devices/lab_pin.sym} 1440 2430 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2400 0 0 {name=CW26 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l291 lab=gate_r}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 2400 0 0 {name=CW27 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1560 2370 0 0 {name=l293 lab=n1_r}
C {devices/lab_pin.sym} 1560 2430 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 2400 0 0 {name=CW28 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l295 lab=n2_r}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2400 0 0 {name=CW29 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2370 0 0 {name=l297 lab=vcf_n}
C {devices/lab_pin.sym} 1680 2430 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 2400 0 0 {name=CW30 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1740 2370 0 0 {name=l299 lab=vcr_n}
C {devices/lab_pin.sym} 1740 2430 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=CW31 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l301 lab=vcf}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 2400 0 0 {name=CW32 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1860 2370 0 0 {name=l303 lab=vcr}
C {devices/lab_pin.sym} 1860 2430 0 0 {name=l304 lab=vss}
T {wire loads, until drawn: 3 fF inside, 10 fF on each output} -560 -120 0 0 0.2 0.2 {}
