v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cas_driver: cascode-base driver, request logic on vddl, one self-timed level shift per output, outputs to vcas} -560 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -540 -360 0 0 {name=p1 lab=fwd sim_pinnumber=1}
C {devices/ipin.sym} -540 -330 0 0 {name=p2 lab=rev sim_pinnumber=2}
C {devices/iopin.sym} -540 -300 0 0 {name=p3 lab=vddl sim_pinnumber=3}
C {devices/iopin.sym} -540 -270 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {devices/iopin.sym} -540 -240 0 0 {name=p5 lab=vcas sim_pinnumber=5}
C {devices/opin.sym} -540 -210 0 0 {name=p6 lab=vcf sim_pinnumber=6}
C {devices/opin.sym} -540 -180 0 0 {name=p7 lab=vcr sim_pinnumber=7}
C {devices/iopin.sym} -540 -150 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1PF model=sg13_lv_pmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=fwd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fwd_i}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {input inverters on vddl, each
driving two 24 um feet: the first
(6 um, light on the sequencer) those
that act when the input falls, the
second (12 um) those for its rise} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MI1NF model=sg13_lv_nmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=fwd_i}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=fwd}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MI2PF model=sg13_lv_pmos w=12u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=fwd_i}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=fwd_b}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MI2NF model=sg13_lv_nmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=fwd_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=fwd_i}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MI1PR model=sg13_lv_pmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vddl}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=rev}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=rev_i}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MI1NR model=sg13_lv_nmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=rev_i}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=rev}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MI2PR model=sg13_lv_pmos w=12u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=vddl}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=rev_i}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=rev_b}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MI2NR model=sg13_lv_nmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l29 lab=rev_b}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=rev_i}
C {devices/lab_pin.sym} 340 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MCSF model=sg13_hv_nmos w=160u l=0.45u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=set_f}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=vddl}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=s1_f}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {set: this request and not the other,
on thin-oxide feet under a cascode at
vddl, which keeps them below vddl.
Enabled only while the gate is high.
160 um: the cascode at vddl is the
weakest device and sets the edge;
24 um feet and 48 um enables keep
their share of the drop small} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MESF model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l37 lab=s1_f}
C {devices/lab_pin.sym} 300 400 0 0 {name=l38 lab=gate_f}
C {devices/lab_pin.sym} 340 430 0 1 {name=l39 lab=s2_f}
C {devices/lab_pin.sym} 340 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MFS1F model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l41 lab=s2_f}
C {devices/lab_pin.sym} 620 400 0 0 {name=l42 lab=fwd_b}
C {devices/lab_pin.sym} 660 430 0 1 {name=l43 lab=s3_f}
C {devices/lab_pin.sym} 660 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MFS2F model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l45 lab=s3_f}
C {devices/lab_pin.sym} 940 400 0 0 {name=l46 lab=rev_i}
C {devices/lab_pin.sym} 980 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MCRF model=sg13_hv_nmos w=160u l=0.45u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=rst_f}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=vddl}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=r1_f}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {reset: either input; enabled only
while on is high} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MERF model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l53 lab=r1_f}
C {devices/lab_pin.sym} 300 600 0 0 {name=l54 lab=on_f}
C {devices/lab_pin.sym} 340 630 0 1 {name=l55 lab=r2_f}
C {devices/lab_pin.sym} 340 600 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MFR1F model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l57 lab=r2_f}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 lab=fwd_i}
C {devices/lab_pin.sym} 660 630 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MFR2F model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l61 lab=r2_f}
C {devices/lab_pin.sym} 940 600 0 0 {name=l62 lab=rev_b}
C {devices/lab_pin.sym} 980 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 980 600 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MKSF model=sg13_hv_pmos w=0.3u l=2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=set_f}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
T {0.3/2 um keepers hold set and reset
high against leakage only; 2 um lift
each again once the latch has flipped,
so nothing flows when static} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 800 0 0 {name=MKRF model=sg13_hv_pmos w=0.3u l=2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 300 800 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 340 830 0 1 {name=l71 lab=rst_f}
C {devices/lab_pin.sym} 340 800 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 800 0 0 {name=MTSF model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 620 800 0 0 {name=l74 lab=gate_f}
C {devices/lab_pin.sym} 660 830 0 1 {name=l75 lab=set_f}
C {devices/lab_pin.sym} 660 800 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=MTRF model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 940 800 0 0 {name=l78 lab=on_f}
C {devices/lab_pin.sym} 980 830 0 1 {name=l79 lab=rst_f}
C {devices/lab_pin.sym} 980 800 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MLP1F model=sg13_hv_pmos w=24u l=0.4u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=set_f}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=on_f}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdd}
T {on: NAND of set and gate. 24 um pull-up,
the set node's largest load; 2 um hold
and an 8 um stack, off the fast edges} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1000 0 0 {name=MLP2F model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l86 lab=gate_f}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l87 lab=on_f}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=MLN1F model=sg13_hv_nmos w=8u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l89 lab=on_f}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l90 lab=set_f}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l91 lab=ln_f}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=MLN2F model=sg13_hv_nmos w=8u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l93 lab=ln_f}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l94 lab=gate_f}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MGP1F model=sg13_hv_pmos w=96u l=0.4u ng=24 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=rst_f}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=gate_f}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
T {gate: NAND of on, reset and the other
side's gate, so neither output turns
on while the other's gate is low.
96 um pull-up from the falling reset
node; the other gate is at the top of
the stack because it arrives last on
a direction change. 64 um stack: the
gate falls in about 0.2 ns at ss_hot} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=MGP2F model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l102 lab=on_f}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l103 lab=gate_f}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1200 0 0 {name=MGP3F model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l106 lab=gate_r}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l107 lab=gate_f}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MGN1F model=sg13_hv_nmos w=64u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l109 lab=gate_f}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l110 lab=gate_r}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l111 lab=g1_f}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=MGN2F model=sg13_hv_nmos w=64u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l113 lab=g1_f}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l114 lab=on_f}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l115 lab=g2_f}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MGN3F model=sg13_hv_nmos w=64u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l117 lab=g2_f}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l118 lab=rst_f}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MOPF model=sg13_hv_pmos w=160u l=0.4u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l121 lab=vcas}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l122 lab=gate_f}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l123 lab=vcf}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l124 lab=vcas}
T {output on vcas: 160 um, as before;
200 um was 0.04 ns faster but sagged
vcas 2 mV more. 72 um to 10 % in
about the rise time} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1400 0 0 {name=MONF model=sg13_hv_nmos w=72u l=0.45u ng=18 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l125 lab=vcf}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l126 lab=gate_f}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MCSR model=sg13_hv_nmos w=160u l=0.45u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 lab=set_r}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=vddl}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l131 lab=s1_r}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1600 0 0 {name=MESR model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l133 lab=s1_r}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l134 lab=gate_r}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l135 lab=s2_r}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=MFS1R model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l137 lab=s2_r}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l138 lab=rev_b}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l139 lab=s3_r}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MFS2R model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l141 lab=s3_r}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l142 lab=fwd_i}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MCRR model=sg13_hv_nmos w=160u l=0.45u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 lab=rst_r}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=vddl}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l147 lab=r1_r}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1800 0 0 {name=MERR model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l149 lab=r1_r}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l150 lab=on_r}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l151 lab=r2_r}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=MFR1R model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l153 lab=r2_r}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l154 lab=rev_i}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MFR2R model=sg13_lv_nmos w=24u l=0.13u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l157 lab=r2_r}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l158 lab=fwd_b}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MKSR model=sg13_hv_pmos w=0.3u l=2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l163 lab=set_r}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2000 0 0 {name=MKRR model=sg13_hv_pmos w=0.3u l=2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1970 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 340 2030 0 1 {name=l167 lab=rst_r}
C {devices/lab_pin.sym} 340 2000 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2000 0 0 {name=MTSR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l170 lab=gate_r}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l171 lab=set_r}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2000 0 0 {name=MTRR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l174 lab=on_r}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l175 lab=rst_r}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MLP1R model=sg13_hv_pmos w=24u l=0.4u ng=6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l178 lab=set_r}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l179 lab=on_r}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2200 0 0 {name=MLP2R model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 2170 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l182 lab=gate_r}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l183 lab=on_r}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2200 0 0 {name=MLN1R model=sg13_hv_nmos w=8u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 2170 0 1 {name=l185 lab=on_r}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l186 lab=set_r}
C {devices/lab_pin.sym} 660 2230 0 1 {name=l187 lab=ln_r}
C {devices/lab_pin.sym} 660 2200 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2200 0 0 {name=MLN2R model=sg13_hv_nmos w=8u l=0.45u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2170 0 1 {name=l189 lab=ln_r}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l190 lab=gate_r}
C {devices/lab_pin.sym} 980 2230 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 980 2200 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MGP1R model=sg13_hv_pmos w=96u l=0.4u ng=24 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l194 lab=rst_r}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l195 lab=gate_r}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2400 0 0 {name=MGP2R model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l198 lab=on_r}
C {devices/lab_pin.sym} 340 2430 0 1 {name=l199 lab=gate_r}
C {devices/lab_pin.sym} 340 2400 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2400 0 0 {name=MGP3R model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l202 lab=gate_f}
C {devices/lab_pin.sym} 660 2430 0 1 {name=l203 lab=gate_r}
C {devices/lab_pin.sym} 660 2400 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2400 0 0 {name=MGN1R model=sg13_hv_nmos w=64u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l205 lab=gate_r}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l206 lab=gate_f}
C {devices/lab_pin.sym} 980 2430 0 1 {name=l207 lab=g1_r}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2400 0 0 {name=MGN2R model=sg13_hv_nmos w=64u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l209 lab=g1_r}
C {devices/lab_pin.sym} 1260 2400 0 0 {name=l210 lab=on_r}
C {devices/lab_pin.sym} 1300 2430 0 1 {name=l211 lab=g2_r}
C {devices/lab_pin.sym} 1300 2400 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MGN3R model=sg13_hv_nmos w=64u l=0.45u ng=16 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l213 lab=g2_r}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l214 lab=rst_r}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MOPR model=sg13_hv_pmos w=160u l=0.4u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l217 lab=vcas}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l218 lab=gate_r}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l219 lab=vcr}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l220 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2600 0 0 {name=MONR model=sg13_hv_nmos w=72u l=0.45u ng=18 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 2570 0 1 {name=l221 lab=vcr}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l222 lab=gate_r}
C {devices/lab_pin.sym} 340 2630 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 340 2600 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l225 lab=fwd_i}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 3000 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 60 2970 0 0 {name=l227 lab=fwd_b}
C {devices/lab_pin.sym} 60 3030 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 3000 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 120 2970 0 0 {name=l229 lab=rev_i}
C {devices/lab_pin.sym} 120 3030 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 3000 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 180 2970 0 0 {name=l231 lab=rev_b}
C {devices/lab_pin.sym} 180 3030 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 3000 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 2970 0 0 {name=l233 lab=set_f}
C {devices/lab_pin.sym} 240 3030 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l235 lab=s1_f}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3000 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 2970 0 0 {name=l237 lab=s2_f}
C {devices/lab_pin.sym} 360 3030 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3000 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l239 lab=gate_f}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 3000 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 480 2970 0 0 {name=l241 lab=s3_f}
C {devices/lab_pin.sym} 480 3030 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 3000 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l243 lab=rst_f}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l245 lab=r1_f}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 3000 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 660 2970 0 0 {name=l247 lab=r2_f}
C {devices/lab_pin.sym} 660 3030 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3000 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 0 {name=l249 lab=on_f}
C {devices/lab_pin.sym} 720 3030 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 3000 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 780 2970 0 0 {name=l251 lab=ln_f}
C {devices/lab_pin.sym} 780 3030 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 3000 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 840 2970 0 0 {name=l253 lab=gate_r}
C {devices/lab_pin.sym} 840 3030 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 2970 0 0 {name=l255 lab=g1_f}
C {devices/lab_pin.sym} 900 3030 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3000 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 2970 0 0 {name=l257 lab=g2_f}
C {devices/lab_pin.sym} 960 3030 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 3000 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l259 lab=set_r}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3000 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1080 2970 0 0 {name=l261 lab=s1_r}
C {devices/lab_pin.sym} 1080 3030 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 3000 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1140 2970 0 0 {name=l263 lab=s2_r}
C {devices/lab_pin.sym} 1140 3030 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CW21 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l265 lab=s3_r}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 3000 0 0 {name=CW22 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1260 2970 0 0 {name=l267 lab=rst_r}
C {devices/lab_pin.sym} 1260 3030 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 3000 0 0 {name=CW23 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1320 2970 0 0 {name=l269 lab=r1_r}
C {devices/lab_pin.sym} 1320 3030 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 3000 0 0 {name=CW24 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1380 2970 0 0 {name=l271 lab=r2_r}
C {devices/lab_pin.sym} 1380 3030 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 3000 0 0 {name=CW25 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2970 0 0 {name=l273 lab=on_r}
C {devices/lab_pin.sym} 1440 3030 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3000 0 0 {name=CW26 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 2970 0 0 {name=l275 lab=ln_r}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 3000 0 0 {name=CW27 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1560 2970 0 0 {name=l277 lab=g1_r}
C {devices/lab_pin.sym} 1560 3030 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 3000 0 0 {name=CW28 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1620 2970 0 0 {name=l279 lab=g2_r}
C {devices/lab_pin.sym} 1620 3030 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 3000 0 0 {name=CW29 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2970 0 0 {name=l281 lab=vcf}
C {devices/lab_pin.sym} 1680 3030 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 3000 0 0 {name=CW30 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1740 2970 0 0 {name=l283 lab=vcr}
C {devices/lab_pin.sym} 1740 3030 0 0 {name=l284 lab=vss}
T {wire loads, until drawn: 3 fF inside, 10 fF on each output} -560 -120 0 0 0.2 0.2 {}
