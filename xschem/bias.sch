v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vdd sim_pinnumber=2}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=vbce sim_pinnumber=3}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=vcas sim_pinnumber=4}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=vbdet sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN0 model=sg13_hv_nmos w=10u l=1u ng=5 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit finger 2u/1u at 20 uA, 5 take iref} 330 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MN1 model=sg13_hv_nmos w=10u l=1u ng=5 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 130 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 160 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {100 uA into the PMOS diode} 330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MN2 model=sg13_hv_nmos w=240u l=1u ng=120 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 290 0 1 {name=l9 sig_type=std_logic lab=vbce}
C {devices/lab_pin.sym} 180 320 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2.4 mA, 600 uA in each QF. The followers' 11 ohm
keep the pole of the sections' 32 pF of base filters
far above the helper crossover} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MN3 model=sg13_hv_nmos w=2u l=1u ng=1 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l13 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 180 480 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l16 sig_type=std_logic lab=vss}
T {20 uA x RA puts vcas 0.4 V below vdd} 330 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MN4 model=sg13_hv_nmos w=12u l=1u ng=6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 610 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 670 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l20 sig_type=std_logic lab=vss}
T {120 uA tail, for the pass device's slew} 330 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MN5 model=sg13_hv_nmos w=10u l=1u ng=5 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l21 sig_type=std_logic lab=follower}
C {devices/lab_pin.sym} 180 800 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 830 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {100 uA through RLS} 330 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 960 0 0 {name=MN6 model=sg13_hv_nmos w=20u l=1u ng=10 spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 930 0 1 {name=l25 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 180 960 0 0 {name=l26 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 990 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 960 0 1 {name=l28 sig_type=std_logic lab=vss}
T {200 uA floor on the vcas load keeps the pair
near balance with the larger pass device} 330 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP0 model=sg13_hv_pmos w=50u l=1u ng=5 spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l31 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {unit finger 10u/1u at 20 uA} 1030 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 160 0 0 {name=MP1 model=sg13_hv_pmos w=119u l=0.5u ng=20 spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 160 0 0 {name=l34 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} 920 190 0 1 {name=l35 sig_type=std_logic lab=collector}
C {devices/lab_pin.sym} 920 160 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2.5 x MP4: the pair's 500 uA at 27 C. Short, so
ptat comes up fast, and wide for 0.3 V at ss_cold} 1030 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 320 0 0 {name=MP2 model=sg13_hv_pmos w=50u l=1u ng=5 spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 290 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 320 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 350 0 1 {name=l39 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 920 320 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {100 uA for the detector bias} 1030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QC model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=collector}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {one CE cascode at 500 uA. It holds the pair at
the CE's Vce, because near 1.6 V avalanche cuts
the pair's base current and the section comes
out 15% low} 1730 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 160 0 0 {name=QR1 model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l45 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l46 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l47 sig_type=std_logic lab=pair_emitter}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l48 sig_type=std_logic lab=vss}
T {250 uA, the CE instance's density} 1730 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 320 0 0 {name=QR2 model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l49 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l50 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l51 sig_type=std_logic lab=pair_emitter}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l52 sig_type=std_logic lab=vss}
T {250 uA, the CE instance's density} 1730 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 480 0 0 {name=RREF w=1e-6 l=18.3e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l53 sig_type=std_logic lab=vbce}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l54 sig_type=std_logic lab=base}
T {4.8k, 8 x 600: the pair draws 1/8 of a group's
base current} 1730 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 640 0 0 {name=CFF model=cap_cmim w=16e-6 l=16e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 1600 610 0 1 {name=l55 sig_type=std_logic lab=vbce}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l56 sig_type=std_logic lab=base}
T {384 fF lifts the pole of RREF and the pair's base
above the helper crossover. It also ends the pair's
copy of the feed-through near 85 MHz, so a supply kick
moves vbce about 40% less than with 96 fF} 1730 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RLS w=0.5e-6 l=4.6e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l57 sig_type=std_logic lab=collector}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l58 sig_type=std_logic lab=follower}
T {2.5k x 100 uA keeps QC out of saturation, and its
pole with the followers' bases stays far above the
crossover.
The bias bench breaks the helper loop across it} 1730 770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 960 0 0 {name=QF[3:0] model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l59 sig_type=std_logic lab=clean}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l60 sig_type=std_logic lab=follower}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l61 sig_type=std_logic lab=vbce}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l62 sig_type=std_logic lab=vss}
T {beta helper, four so that each stays below
the knee at 600 uA} 1730 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1120 0 0 {name=CC1 model=cap_cmim w=57.7e-6 l=57.7e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 1600 1090 0 1 {name=l63 sig_type=std_logic lab=collector}
C {devices/lab_pin.sym} 1600 1150 0 1 {name=l64 sig_type=std_logic lab=vss}
T {5 pF puts the helper crossover at 140 to 280 MHz,
so the loop still acts on supply ripple at 50 MHz,
and the node slews about 0.1 V/ns at start-up} 1730 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=RA w=0.5e-6 l=39.1e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l68 sig_type=std_logic lab=reference}
T {20k} 2430 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 160 0 0 {name=RB w=0.5e-6 l=78.5e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2300 130 0 1 {name=l69 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2300 190 0 1 {name=l70 sig_type=std_logic lab=vss}
T {40k} 2430 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 320 0 0 {name=RC w=0.5e-6 l=39.1e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2300 290 0 1 {name=l71 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2300 350 0 1 {name=l72 sig_type=std_logic lab=sense}
T {20k, copy of RA. The bias bench breaks the vcas
loop across it} 2430 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 480 0 0 {name=RD w=0.5e-6 l=78.5e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l73 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2300 510 0 1 {name=l74 sig_type=std_logic lab=vss}
T {40k, copy of RB} 2430 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 640 0 0 {name=QI1 model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l75 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l76 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l78 sig_type=std_logic lab=vss}
T {npn pair for gm at 30 uA} 2430 610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 800 0 0 {name=QI2 model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l79 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l80 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 960 0 0 {name=ML1 model=sg13_hv_pmos w=15u l=1u ng=3 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 960 0 0 {name=l84 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2320 990 0 1 {name=l85 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2320 960 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {diode load, 30 uA} 2430 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1120 0 0 {name=ML2 model=sg13_hv_pmos w=15u l=1u ng=3 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2320 1090 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 1120 0 0 {name=l88 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 2320 1150 0 1 {name=l89 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 2320 1120 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {diode load, 30 uA} 2430 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=MPASS model=sg13_hv_pmos w=240u l=1u ng=48 spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 450 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 480 0 0 {name=l92 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 510 0 1 {name=l93 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 480 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {16 x ML1: about 2 mA at full slew, so the
larger reservoir still settles in 55 ns} 1030 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1280 0 0 {name=CR1 model=cap_cmim w=146e-6 l=146e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2300 1250 0 1 {name=l95 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2300 1310 0 1 {name=l96 sig_type=std_logic lab=vss}
T {2 x 32 pF reservoir: four cascode bases switching
sag vcas by 50 mV; with 16 pF the sag was 0.17 V and
held the gain 0.8 dB low for 10 ns after the change} 2430 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1440 0 0 {name=CR2 model=cap_cmim w=146e-6 l=146e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2300 1410 0 1 {name=l97 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 640 0 0 {name=MSTART model=sg13_hv_nmos w=300u l=0.45u ng=60 spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 610 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 640 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 670 0 1 {name=l303 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 640 0 1 {name=l304 sig_type=std_logic lab=vss}
T {start-up: charges the 64 pF on vcas to about
vdd - 1.1 V in a few ns at power-up, then sits off
with 0.4 V of Vgs} 1030 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MSTARTC model=sg13_hv_nmos w=10u l=0.45u ng=2 spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 770 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 830 0 1 {name=l307 sig_type=std_logic lab=collector}
C {devices/lab_pin.sym} 920 800 0 1 {name=l308 sig_type=std_logic lab=vss}
T {start-up of the helper: lifts the collector node
past its first volt at once; off at the DC point,
where the node sits near 1.9 V} 1030 770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QD model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l105 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l106 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l107 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l108 sig_type=std_logic lab=vss}
T {copied by the detector's 100 uA sinks} 3130 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 160 0 0 {name=RE w=1e-6 l=3.6e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3000 130 0 1 {name=l109 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 3000 190 0 1 {name=l110 sig_type=std_logic lab=vss}
T {1k, as in the detector sinks} 3130 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 320 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3000 290 0 1 {name=l111 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 3000 350 0 1 {name=l112 sig_type=std_logic lab=vss}
T {1 pF bypass} 3130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2180 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 2150 0 1 {name=l113 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 200 2210 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2180 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l115 sig_type=std_logic lab=collector}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 2180 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l117 sig_type=std_logic lab=follower}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 2180 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 560 2150 0 1 {name=l119 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 560 2210 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 2180 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 680 2150 0 1 {name=l121 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 680 2210 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2180 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 2150 0 1 {name=l123 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 800 2210 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 2180 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 920 2150 0 1 {name=l125 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2180 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1040 2150 0 1 {name=l127 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1040 2210 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 2180 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1160 2150 0 1 {name=l129 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1160 2210 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2180 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2150 0 1 {name=l131 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2180 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2150 0 1 {name=l133 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1400 2210 0 1 {name=l134 sig_type=std_logic lab=vss}
T {estimated wire loads} 200 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 0 0 0 {name=MP3 model=sg13_hv_pmos w=100u l=1u ng=10 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l402 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l403 sig_type=std_logic lab=widlar}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {200 uA from the reference into QW1} 3830 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 160 0 0 {name=MP6 model=sg13_hv_pmos w=50u l=0.5u ng=10 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3720 130 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 160 0 0 {name=l406 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} 3720 190 0 1 {name=l407 sig_type=std_logic lab=widlar}
C {devices/lab_pin.sym} 3720 160 0 1 {name=l408 sig_type=std_logic lab=vdd}
T {copy of MP4 into QW1 as well, so that I1 follows I2
and the current comes close to proportional to T.
MP3 keeps the cell out of its zero-current state} 3830 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3700 320 0 0 {name=QW1 model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 3720 290 0 1 {name=l409 sig_type=std_logic lab=widlar}
C {devices/lab_pin.sym} 3680 320 0 0 {name=l410 sig_type=std_logic lab=widlar}
C {devices/lab_pin.sym} 3720 350 0 1 {name=l411 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 320 0 1 {name=l412 sig_type=std_logic lab=vss}
T {Widlar diode, 400 uA at 27 C} 3830 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3700 480 0 0 {name=QW2[7:0] model=npn13G2 Nx=1 spiceprefix=X}
C {devices/lab_pin.sym} 3720 450 0 1 {name=l413 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 3680 480 0 0 {name=l414 sig_type=std_logic lab=widlar}
C {devices/lab_pin.sym} 3720 510 0 1 {name=l415 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 3720 480 0 1 {name=l416 sig_type=std_logic lab=vss}
T {eight times QW1's area at half its current, so
RW carries VT ln 16} 3830 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 640 0 0 {name=RW w=4e-6 l=5.6e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3700 610 0 1 {name=l417 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 3700 670 0 1 {name=l418 sig_type=std_logic lab=vss}
T {373 ohm: I2 is 200 uA at 27 C, 160 uA at -40 C
and 230 uA at 85 C} 3830 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 800 0 0 {name=RH w=0.5e-6 l=4.7e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3700 770 0 1 {name=l419 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} 3700 830 0 1 {name=l420 sig_type=std_logic lab=drop}
T {2.5k x 200 uA keeps QW2 near 1 V of Vce} 3830 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 960 0 0 {name=MP4 model=sg13_hv_pmos w=50u l=0.5u ng=10 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3720 930 0 1 {name=l421 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 960 0 0 {name=l422 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} 3720 990 0 1 {name=l423 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} 3720 960 0 1 {name=l424 sig_type=std_logic lab=vdd}
T {diode of I2} 3830 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 1120 0 0 {name=CPT model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3700 1090 0 1 {name=l425 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} 3700 1150 0 1 {name=l426 sig_type=std_logic lab=vdd}
T {1 pF holds ptat to vdd at 50 MHz. Without it the
supply ripple at vbce nearly doubles} 3830 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1280 0 0 {name=MP5 model=sg13_hv_pmos w=50u l=1u ng=5 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3720 1250 0 1 {name=l427 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 1280 0 0 {name=l428 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3720 1310 0 1 {name=l429 sig_type=std_logic lab=collector}
C {devices/lab_pin.sym} 3720 1280 0 1 {name=l430 sig_type=std_logic lab=vdd}
T {100 uA from the reference for RLS, so that only
the pair's share follows temperature} 3830 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 1440 0 0 {name=RQ w=2e-6 l=1e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3700 1410 0 1 {name=l431 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3700 1470 0 1 {name=l432 sig_type=std_logic lab=clean}
T {165 ohm drops 0.4 V, so QF sees about 1.3 V
(1.4 V at ff_cold) against its 1.6 V limit} 3830 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 1600 0 0 {name=CQ model=cap_cmim w=70.7e-6 l=70.7e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3700 1570 0 1 {name=l433 sig_type=std_logic lab=clean}
C {devices/lab_pin.sym} 3700 1630 0 1 {name=l434 sig_type=std_logic lab=vss}
T {7.5 pF bypass of the followers' collectors} 3830 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 2180 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1520 2150 0 1 {name=l435 sig_type=std_logic lab=widlar}
C {devices/lab_pin.sym} 1520 2210 0 1 {name=l436 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 2180 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1640 2150 0 1 {name=l437 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1640 2210 0 1 {name=l438 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2180 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1760 2150 0 1 {name=l439 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 1760 2210 0 1 {name=l440 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 2180 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1880 2150 0 1 {name=l441 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} 1880 2210 0 1 {name=l442 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2180 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 2150 0 1 {name=l443 sig_type=std_logic lab=clean}
C {devices/lab_pin.sym} 2000 2210 0 1 {name=l444 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 1760 0 0 {name=CFT model=cap_cmim w=4.6e-6 l=4.6e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 3700 1730 0 1 {name=l461 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3700 1790 0 1 {name=l462 sig_type=std_logic lab=base}
T {32 fF gives the pair the sections' feed-through. Each
CE base takes the line's ripple through C1 and 600 ohm,
and the pair takes the same through CFT and RREF, so the
helper loop moves vbce against it. Sized with CFF for the
50 MHz ripple. A larger CFT cancels more at 50 MHz but
moves vbce further under the supply kick} 3830 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 480 0 0 {name=RPE w=100e-6 l=0.9e-6 model=rppd body=vss b=0 spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l200 sig_type=std_logic lab=pair_emitter}
C {devices/lab_pin.sym} 1800 510 0 1 {name=l201 sig_type=std_logic lab=vss}
T {3.1 ohm, eight times the emitter and ground
metal of a drawn core (0.39 ohm, top level), so
the pair keeps the CE's own degeneration} 1900 450 0 0 0.2 0.2 {}
