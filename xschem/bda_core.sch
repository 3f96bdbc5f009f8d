v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bda_core: one section, forward and reverse cascode pairs} -560 -520 0 0 0.4 0.4 {}
T {forward: pc -> C1F -> Q1 -> Q2 -> pi} -560 -470 0 0 0.25 0.25 {}
T {reverse: pi -> C1R -> Q4 -> Q3 -> pc} -560 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -540 -360 0 0 {name=p1 lab=pc sim_pinnumber=1}
C {devices/iopin.sym} -540 -330 0 0 {name=p2 lab=pi sim_pinnumber=2}
C {devices/ipin.sym} -540 -300 0 0 {name=p3 lab=vcf sim_pinnumber=3}
C {devices/ipin.sym} -540 -270 0 0 {name=p4 lab=vcr sim_pinnumber=4}
C {devices/ipin.sym} -540 -240 0 0 {name=p5 lab=vbce sim_pinnumber=5}
C {devices/iopin.sym} -540 -210 0 0 {name=p6 lab=vss sim_pinnumber=6}

T {forward CE} -60 60 0 0 0.3 0.3 {}
T {16 separate Nx=1: RE 1.8 ohm in parallel,
knee 36 mA, and each draws its own
mismatch, so the group averages to 2.5%} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=xf}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=bf}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}

T {forward cascode} -60 -260 0 0 0.3 0.3 {}
T {4 x Nx=1 at 1 mA each: every instance
adds about 8 fF of collector and substrate
capacitance to the line, so no more than the
current needs} -60 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -160 0 0 {name=Q2[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 lab=pi}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=cbf}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 lab=xf}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 lab=vss}

T {reverse CE} 540 60 0 0 0.3 0.3 {}
T {mirror of Q1} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=xr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=br}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}

T {reverse cascode} 540 -260 0 0 0.3 0.3 {}
T {mirror of Q2} 540 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -160 0 0 {name=Q3[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l13 lab=pc}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l14 lab=cbr}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l15 lab=xr}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l16 lab=vss}

T {line coupling} -300 60 0 0 0.3 0.3 {}
T {200 fF against the CE's 160 fF input:
0.55 of the line voltage reaches the base,
and the tap stays near 110 fF in every state} -300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1F model=cap_cmim w=11.5e-6 l=11.5e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l17 lab=pc}
C {devices/lab_pin.sym} -200 30 0 0 {name=l18 lab=bf}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1R model=cap_cmim w=11.5e-6 l=11.5e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l19 lab=pi}
C {devices/lab_pin.sym} 400 30 0 0 {name=l20 lab=br}

T {base feeds} -300 200 0 0 0.3 0.3 {}
T {500 ohm from a node held by 4 pF: the base
recovers in 0.2 ns from the kick of its own
collector when the cascode turns on. The 134 ohm
(0.5 um, the shortest rppd the rules allow) and 4 pF keep the shared vbce node, which the bias
block drives from a follower, away from every
base at RF} -300 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 400 0 0 {name=RBF1 w=1.48e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 370 0 0 {name=l21 lab=vbce}
C {devices/lab_pin.sym} -100 430 0 0 {name=l22 lab=mf}
C {sg13g2_pr/rppd.sym} -40 400 0 0 {name=RBF2 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -40 370 0 0 {name=l49 lab=mf}
C {devices/lab_pin.sym} -40 430 0 0 {name=l50 lab=bf}
C {sg13g2_pr/cap_cmim.sym} 20 400 0 0 {name=CMF model=cap_cmim w=51.6e-6 l=51.6e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=mf}
C {devices/lab_pin.sym} 20 430 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RBR1 w=1.48e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 370 0 0 {name=l23 lab=vbce}
C {devices/lab_pin.sym} 100 430 0 0 {name=l24 lab=mr}
C {sg13g2_pr/rppd.sym} 160 400 0 0 {name=RBR2 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 370 0 0 {name=l53 lab=mr}
C {devices/lab_pin.sym} 160 430 0 0 {name=l54 lab=br}
C {sg13g2_pr/cap_cmim.sym} 220 400 0 0 {name=CMR model=cap_cmim w=51.6e-6 l=51.6e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l55 lab=mr}
C {devices/lab_pin.sym} 220 430 0 0 {name=l56 lab=vss}

T {cascode bases} 300 200 0 0 0.3 0.3 {}
T {100 ohm with the 0.5 pF bypass: 50 ps, so the
driver's own edge sets the switching time; the 17 ohm
(0.5 um long, the rules' shortest) damps the bypass against the base inductance} 300 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RCF w=2e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l25 lab=vcf}
C {devices/lab_pin.sym} 300 330 0 0 {name=l26 lab=cbf}
C {sg13g2_pr/cap_cmim.sym} 380 300 0 0 {name=CBF model=cap_cmim w=18.2e-6 l=18.2e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 380 270 0 0 {name=l27 lab=cbf}
C {devices/lab_pin.sym} 380 330 0 0 {name=l28 lab=dbf}
C {sg13g2_pr/rppd.sym} 460 300 0 0 {name=RDF w=11.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 270 0 0 {name=l29 lab=dbf}
C {devices/lab_pin.sym} 460 330 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 560 300 0 0 {name=RCR w=2e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 270 0 0 {name=l31 lab=vcr}
C {devices/lab_pin.sym} 560 330 0 0 {name=l32 lab=cbr}
C {sg13g2_pr/cap_cmim.sym} 640 300 0 0 {name=CBR model=cap_cmim w=18.2e-6 l=18.2e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 640 270 0 0 {name=l33 lab=cbr}
C {devices/lab_pin.sym} 640 330 0 0 {name=l34 lab=dbr}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RDR w=11.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 270 0 0 {name=l35 lab=dbr}
C {devices/lab_pin.sym} 720 330 0 0 {name=l36 lab=vss}
