v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in sim_pinnumber=1}
T {iref} -75 -4 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout sim_pinnumber=2}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbce dir=out sim_pinnumber=3}
T {vbce} 75 -24 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcas dir=out sim_pinnumber=4}
T {vcas} 75 -4 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vbdet dir=out sim_pinnumber=5}
T {vbdet} 75 16 0 1 0.2 0.2 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout sim_pinnumber=6}
T {vss} 0 38 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -75 -64 0 0 0.2 0.2 {}
