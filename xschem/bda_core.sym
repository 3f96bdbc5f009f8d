v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=pc dir=inout sim_pinnumber=1}
T {pc} 75 -4 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pi dir=inout sim_pinnumber=2}
T {pi} -75 -34 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcf dir=in sim_pinnumber=3}
T {vcf} -75 -14 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcr dir=in sim_pinnumber=4}
T {vcr} -75 6 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbce dir=in sim_pinnumber=5}
T {vbce} -75 26 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=6}
T {vss} 0 48 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -75 -74 0 0 0.2 0.2 {}
