v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=fwd dir=in sim_pinnumber=1}
T {fwd} -75 -14 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rev dir=in sim_pinnumber=2}
T {rev} -75 6 0 0 0.2 0.2 {}
L 4 -40 -60 -40 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vddl dir=inout sim_pinnumber=3}
T {vddl} -40 -36 0 0 0.2 0.2 {hcenter=true}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout sim_pinnumber=4}
T {vdd} 0 -36 0 0 0.2 0.2 {hcenter=true}
L 4 40 -60 40 -40 {}
B 5 37.5 -62.5 42.5 -57.5 {name=vcas dir=inout sim_pinnumber=5}
T {vcas} 40 -36 0 0 0.2 0.2 {hcenter=true}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vcf dir=out sim_pinnumber=6}
T {vcf} 75 -14 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vcr dir=out sim_pinnumber=7}
T {vcr} 75 6 0 1 0.2 0.2 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=8}
T {vss} 0 28 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -75 -54 0 0 0.2 0.2 {}
