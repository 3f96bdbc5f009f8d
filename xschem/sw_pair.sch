v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sw_pair: series-shunt port switch} -560 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -540 -360 0 0 {name=p1 lab=port sim_pinnumber=1}
C {devices/iopin.sym} -540 -330 0 0 {name=p2 lab=line sim_pinnumber=2}
C {devices/ipin.sym} -540 -300 0 0 {name=p3 lab=sw sim_pinnumber=3}
C {devices/ipin.sym} -540 -270 0 0 {name=p4 lab=swb sim_pinnumber=4}
C {devices/iopin.sym} -540 -240 0 0 {name=p5 lab=vss sim_pinnumber=5}

T {series switch} -60 -120 0 0 0.3 0.3 {}
T {160 um: 10.5 ohm on. Drawn, its 32 fingers
carry about 60 fF of junction per side, so wider
loses more at 16 GHz than its lower on resistance
gains; 5 um fingers keep the gate resistance low} -60 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS model=sg13_hv_nmos w=160u l=0.45u ng=32 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=port}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gs}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=line}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}

T {shunt switch} 340 -120 0 0 0.3 0.3 {}
T {60 um, 28 ohm on: with RT the branch
is 50 ohm, so an off port absorbs} 340 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSH model=sg13_hv_nmos w=60u l=0.45u ng=12 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=port}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=gsh}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RT w=10e-6 l=0.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 560 30 0 0 {name=l10 lab=vss}

T {gate resistors} -60 120 0 0 0.3 0.3 {}
T {0.25 to 0.3 ns with each gate's capacitance,
and they float the gates at RF} -60 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RGS w=0.5e-6 l=1.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l11 lab=sw}
C {devices/lab_pin.sym} 0 270 0 0 {name=l12 lab=gs}
C {sg13g2_pr/rppd.sym} 100 240 0 0 {name=RGSH w=0.5e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 210 0 0 {name=l13 lab=swb}
C {devices/lab_pin.sym} 100 270 0 0 {name=l14 lab=gsh}

T {DC return} 340 120 0 0 0.3 0.3 {}
T {holds both channel ends at 0 V
while the series switch is open} 340 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=RDP w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 210 0 0 {name=l15 lab=port}
C {devices/lab_pin.sym} 400 270 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 500 240 0 0 {name=RDL w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 210 0 0 {name=l17 lab=line}
C {devices/lab_pin.sym} 500 270 0 0 {name=l18 lab=vss}
