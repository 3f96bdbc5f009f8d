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
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=port dir=inout sim_pinnumber=1}
T {port} -75 -24 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=line dir=inout sim_pinnumber=2}
T {line} 75 -4 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sw dir=in sim_pinnumber=3}
T {sw} -75 -4 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=swb dir=in sim_pinnumber=4}
T {swb} -75 16 0 0 0.2 0.2 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout sim_pinnumber=5}
T {vss} 0 38 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -75 -64 0 0 0.2 0.2 {}
