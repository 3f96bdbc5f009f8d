v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector: HBT power detector on P1} -560 -620 0 0 0.4 0.4 {}
T {det_hi is high for -16 dBm or more at rf and low for -26 dBm or less
(10 GHz, available power of a 50 ohm source into rf loaded by 50 ohm).
The trip point is the drop of the 100 uA sink current across RTD. RTD is rhigh,
which falls with temperature, and the sinks' emitter resistors are rsil, which
rises, so the threshold falls with the preamplifier's gain. The trip level is
-21.6 dBm at tt and moves by less than 0.3 dB from -40 to 85 C. The process
corners move it to -19.5 dBm at ss and -23.9 dBm at ff_cold.} -560 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -540 -360 0 0 {name=p1 lab=rf sim_pinnumber=1}
C {devices/iopin.sym} -540 -330 0 0 {name=p2 lab=vdd sim_pinnumber=2}
C {devices/iopin.sym} -540 -300 0 0 {name=p3 lab=vddl sim_pinnumber=3}
C {devices/ipin.sym} -540 -270 0 0 {name=p4 lab=vbdet sim_pinnumber=4}
C {devices/opin.sym} -540 -240 0 0 {name=p5 lab=det_p sim_pinnumber=5}
C {devices/opin.sym} -540 -210 0 0 {name=p6 lab=det_n sim_pinnumber=6}
C {devices/opin.sym} -540 -180 0 0 {name=p7 lab=det_hi sim_pinnumber=7}
C {devices/iopin.sym} -540 -150 0 0 {name=p8 lab=vss sim_pinnumber=8}
T {preamplifier} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=8.5e-6 l=8.5e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=pb}
T {108 fF in series with pb's 11 fF, so rf sees 12 fF with
its wire (13 fF at ss). QP's size is bounded by this} 130 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RB w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l3 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 0 190 0 1 {name=l4 sig_type=std_logic lab=pb}
T {5k, short to keep its capacitance off pb} 130 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l5 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 350 0 1 {name=l7 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 20 320 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Nx=1 keeps pb small, 300 uA for gain} 130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RP1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l9 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 0 510 0 1 {name=l10 sig_type=std_logic lab=vss}
T {1k, copy of the bias block's RE} 130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RP2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 610 0 1 {name=l11 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 0 670 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RP3 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l13 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 0 830 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RP4 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l15 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 0 990 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CP model=cap_cmim w=36e-6 l=36e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l17 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l18 sig_type=std_logic lab=vss}
T {1.9 pF emitter bypass, 8 ohm at 10 GHz} 130 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1280 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l19 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l20 sig_type=std_logic lab=vcb}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l21 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l22 sig_type=std_logic lab=vss}
T {cascode, keeps QP's Miller capacitance off rf} 130 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RL w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l24 sig_type=std_logic lab=pc}
T {1k: the pole at pc sits near 10 GHz} 130 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RV1 w=0.5e-6 l=28.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l27 sig_type=std_logic lab=vcb}
T {15k over RV puts vcb 0.63 V below vdd. One Vbe down, as a
diode would put it, QK reaches 1.63 V at ff_cold and -10 dBm.
QK keeps 0.5 V there at the bottom of the swing} 130 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=RV w=0.5e-6 l=86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l29 sig_type=std_logic lab=vcb}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l30 sig_type=std_logic lab=vss}
T {45k, 42 uA with RV1} 130 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l31 sig_type=std_logic lab=vcb}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 pF} 130 1890 0 0 0.2 0.2 {}
T {detector and reference followers} 860 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CD model=cap_cmim w=8.2e-6 l=8.2e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l33 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 900 30 0 1 {name=l34 sig_type=std_logic lab=fb}
T {100 fF} 1030 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 160 0 0 {name=RD w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 130 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 190 0 1 {name=l36 sig_type=std_logic lab=fb}
T {10k. RD x CD is 1.2 ns, because the preamplifier's DC
level steps with the tone and fb must recover within the 7 ns} 1030 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 320 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 290 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 320 0 0 {name=l38 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 350 0 1 {name=l39 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 920 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {two instances trade offset against the load on pc} 1030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 480 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 450 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 480 0 0 {name=l42 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 510 0 1 {name=l43 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 920 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 640 0 0 {name=CHD model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 610 0 1 {name=l45 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 900 670 0 1 {name=l46 sig_type=std_logic lab=vss}
T {0.6 pF hold, 100 uA discharges 0.17 V/ns} 1030 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 800 0 0 {name=RTD w=4e-6 l=1.41e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 770 0 1 {name=l47 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 900 830 0 1 {name=l48 sig_type=std_logic lab=peak_tap}
T {530 ohm threshold, rhigh (-2300 ppm/K). With the rsil
sinks the drop is 53 mV at 27 C, 75 mV at -40 C and 40 mV
at 85 C, as the detected voltage near -21 dBm} 1030 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 960 0 0 {name=CFD model=cap_cmim w=12e-6 l=12e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 930 0 1 {name=l49 sig_type=std_logic lab=peak_tap}
C {devices/lab_pin.sym} 900 990 0 1 {name=l50 sig_type=std_logic lab=vss}
T {0.2 pF against the 10 GHz ripple} 1030 930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1120 0 0 {name=QSD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l51 sig_type=std_logic lab=sd_collector}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l52 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l53 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l54 sig_type=std_logic lab=vss}
T {100 uA sink at 27 C} 1030 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 1280 0 0 {name=RSD w=0.5e-6 l=73e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l55 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 900 1310 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1k rsil (+3100 ppm/K) against the bias block's 1k rppd,
so the sink current falls with temperature} 1030 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2720 0 0 {name=RHD w=1e-6 l=15.29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2690 0 1 {name=l245 sig_type=std_logic lab=peak_tap}
C {devices/lab_pin.sym} 900 2750 0 1 {name=l246 sig_type=std_logic lab=sd_collector}
T {4k takes 0.4 V off QSD, which would reach 1.9 V
at ff_cold and -10 dBm} 1030 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1440 0 0 {name=RR w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1410 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l58 sig_type=std_logic lab=rb}
T {same base feed as QD1, QD2} 1030 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1600 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l60 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l61 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l62 sig_type=std_logic lab=vss}
T {matched reference, no tone} 1030 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1760 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l64 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l65 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 920 1760 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1920 0 0 {name=CHR model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 1890 0 1 {name=l67 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 900 1950 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2400 0 0 {name=QSR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l73 sig_type=std_logic lab=sr_collector}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l74 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l75 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {same sink as QSD, so the two followers carry equal
currents. Nothing reads below ref, so it needs no tap} 1030 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 2560 0 0 {name=RSR w=0.5e-6 l=73e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2530 0 1 {name=l77 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 900 2590 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 2880 0 0 {name=RHR w=1e-6 l=15.29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2850 0 1 {name=l247 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 900 2910 0 1 {name=l248 sig_type=std_logic lab=sr_collector}
T {copy of RHD} 1030 2850 0 0 0.2 0.2 {}
T {subtractor and output buffers} 1760 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QSA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l79 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l80 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l81 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l82 sig_type=std_logic lab=vss}
T {two per side halve the pair's offset. The pair reads peak
and ref rather than the comparator's tap, because the tap's
drop would put QSB over 1.6 V at ff_cold and -10 dBm} 1930 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 160 0 0 {name=QSA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l83 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l84 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l85 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 320 0 0 {name=QSB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l87 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l88 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l89 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 480 0 0 {name=QSB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l91 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l92 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l93 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 640 0 0 {name=RSA w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 610 0 1 {name=l95 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l96 sig_type=std_logic lab=tail}
T {1.9k each side, linear to the -10 dBm level} 1930 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RSB w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l97 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l98 sig_type=std_logic lab=tail}
C {sg13g2_pr/npn13G2.sym} 1800 960 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l100 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l101 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l102 sig_type=std_logic lab=vss}
T {100 uA tail} 1930 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1120 0 0 {name=RST w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1090 0 1 {name=l103 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1800 1150 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1280 0 0 {name=RCN w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1310 0 1 {name=l106 sig_type=std_logic lab=sub_n}
T {12.5k, a gain of 5 for the slope at -25 dBm} 1930 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1440 0 0 {name=RCP w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1410 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l108 sig_type=std_logic lab=sub_p}
C {sg13g2_pr/npn13G2.sym} 1800 1600 0 0 {name=QOP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l110 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l111 sig_type=std_logic lab=det_p}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {followers drive the tester's 10 pF} 1930 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1760 0 0 {name=QOPS model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l113 sig_type=std_logic lab=op_collector}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l114 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l115 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l116 sig_type=std_logic lab=vss}
T {55 uA} 1930 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1920 0 0 {name=ROP w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1890 0 1 {name=l117 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1800 1950 0 1 {name=l118 sig_type=std_logic lab=vss}
T {2k} 1930 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 2080 0 0 {name=QON model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l119 sig_type=std_logic lab=on_collector}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l120 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l121 sig_type=std_logic lab=det_n}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 2240 0 0 {name=QONS model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 2210 0 1 {name=l123 sig_type=std_logic lab=det_n}
C {devices/lab_pin.sym} 1780 2240 0 0 {name=l124 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 1820 2270 0 1 {name=l125 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1820 2240 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RON w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l127 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1800 2430 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 2560 0 0 {name=RHOP w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 2530 0 1 {name=l249 sig_type=std_logic lab=det_p}
C {devices/lab_pin.sym} 1800 2590 0 1 {name=l250 sig_type=std_logic lab=op_collector}
T {3k keeps QOPS under 1.6 V when det_p rises to
vdd - Vbe at ff_cold and -10 dBm} 1930 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 2720 0 0 {name=QDN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 2690 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2720 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 2750 0 1 {name=l253 sig_type=std_logic lab=on_collector}
C {devices/lab_pin.sym} 1820 2720 0 1 {name=l254 sig_type=std_logic lab=vss}
T {diode takes a Vbe off QON, which would reach 1.75 V at
ss_cold when the subtractor steers fully. A resistor here
starves QON while it slews the tester's 10 pF} 1930 2690 0 0 0.2 0.2 {}
T {comparator and level-down} 2660 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QCA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l129 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l130 sig_type=std_logic lab=peak_tap}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l131 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {four per side for offset} 2830 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 160 0 0 {name=QCA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l133 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l134 sig_type=std_logic lab=peak_tap}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l135 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 320 0 0 {name=QCA3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l137 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l138 sig_type=std_logic lab=peak_tap}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l139 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 480 0 0 {name=QCA4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l141 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l142 sig_type=std_logic lab=peak_tap}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l143 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 640 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 610 0 1 {name=l145 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l146 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l147 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 640 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 800 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l149 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l150 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l151 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 960 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l153 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l154 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l155 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 1120 0 0 {name=QCB4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 1090 0 1 {name=l157 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2680 1120 0 0 {name=l158 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2720 1150 0 1 {name=l159 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2720 1120 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 1280 0 0 {name=QCT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 1250 0 1 {name=l161 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2680 1280 0 0 {name=l162 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 2720 1310 0 1 {name=l163 sig_type=std_logic lab=cte}
C {devices/lab_pin.sym} 2720 1280 0 1 {name=l164 sig_type=std_logic lab=vss}
T {100 uA tail} 2830 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 1440 0 0 {name=RCT w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 1410 0 1 {name=l165 sig_type=std_logic lab=cte}
C {devices/lab_pin.sym} 2700 1470 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1600 0 0 {name=M1 model=sg13_hv_pmos w=40u l=0.5u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l168 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l169 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {wide for a low Vsg, so the pair's collectors
stay above their bases at ss_cold} 2830 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1760 0 0 {name=M2 model=sg13_hv_pmos w=40u l=0.5u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1730 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1790 0 1 {name=l172 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2680 1760 0 0 {name=l173 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2720 1760 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1920 0 0 {name=M3 model=sg13_hv_pmos w=40u l=0.5u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1890 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1950 0 1 {name=l176 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2680 1920 0 0 {name=l177 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2720 1920 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2080 0 0 {name=M4 model=sg13_hv_pmos w=40u l=0.5u ng=8 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2050 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 2110 0 1 {name=l180 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2680 2080 0 0 {name=l181 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2720 2080 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2240 0 0 {name=M5 model=sg13_hv_nmos w=8u l=1u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2210 0 1 {name=l183 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2720 2270 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 2240 0 0 {name=l185 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2720 2240 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2400 0 0 {name=M6 model=sg13_hv_nmos w=8u l=1u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2370 0 1 {name=l187 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2720 2430 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=l189 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2720 2400 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2560 0 0 {name=M7 model=sg13_hv_pmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2530 0 1 {name=l191 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 2720 2590 0 1 {name=l192 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2680 2560 0 0 {name=l193 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2720 2560 0 1 {name=l194 sig_type=std_logic lab=vddl}
T {hv inverter on vddl takes the 0 to vdd swing
of out down to the logic level} 2830 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2720 0 0 {name=M8 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2690 0 1 {name=l195 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2720 2750 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 2720 0 0 {name=l197 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2720 2720 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2880 0 0 {name=M9 model=sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2850 0 1 {name=l199 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 2720 2910 0 1 {name=l200 sig_type=std_logic lab=det_hi}
C {devices/lab_pin.sym} 2680 2880 0 0 {name=l201 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2720 2880 0 1 {name=l202 sig_type=std_logic lab=vddl}
T {inv_1 sizes} 2830 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3040 0 0 {name=M10 model=sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3010 0 1 {name=l203 sig_type=std_logic lab=det_hi}
C {devices/lab_pin.sym} 2720 3070 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 3040 0 0 {name=l205 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2720 3040 0 1 {name=l206 sig_type=std_logic lab=vss}
T {wire loads} 3560 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l207 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3760 -30 0 1 {name=l209 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3760 30 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 160 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3600 130 0 1 {name=l211 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 3600 190 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 160 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3760 130 0 1 {name=l213 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3760 190 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 320 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3600 290 0 1 {name=l215 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 3600 350 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 320 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3760 290 0 1 {name=l217 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 3760 350 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 480 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3600 450 0 1 {name=l219 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 3600 510 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 480 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3760 450 0 1 {name=l221 sig_type=std_logic lab=peak_tap}
C {devices/lab_pin.sym} 3760 510 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3600 670 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 640 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3760 610 0 1 {name=l225 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 3760 670 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 800 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3600 770 0 1 {name=l227 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 3600 830 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 800 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3760 770 0 1 {name=l229 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 3760 830 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 960 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3600 930 0 1 {name=l231 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 3600 990 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 960 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3760 930 0 1 {name=l233 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 3760 990 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1120 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3600 1090 0 1 {name=l235 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3600 1150 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 1120 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3760 1090 0 1 {name=l237 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3760 1150 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1280 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3600 1250 0 1 {name=l239 sig_type=std_logic lab=det_hi}
C {devices/lab_pin.sym} 3600 1310 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 1280 0 0 {name=CW18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3760 1250 0 1 {name=l241 sig_type=std_logic lab=det_p}
C {devices/lab_pin.sym} 3760 1310 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1440 0 0 {name=CW19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3600 1410 0 1 {name=l243 sig_type=std_logic lab=det_n}
C {devices/lab_pin.sym} 3600 1470 0 1 {name=l244 sig_type=std_logic lab=vss}
