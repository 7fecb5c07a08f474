v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 80 60 80 {}
L 4 -60 -10 -60 80 {}
L 4 60 -10 60 80 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vgp dir=in}
L 4 -80 10 -60 10 {}
T {vgp} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vgn dir=in}
L 4 -80 30 -60 30 {}
T {vgn} -55 25 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=oap dir=out}
L 4 60 10 80 10 {}
T {oap} 55 5 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=oan dir=out}
L 4 60 30 80 30 {}
T {oan} 55 25 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vcmref dir=out}
L 4 60 50 80 50 {}
T {vcmref} 55 45 0 1 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ibias dir=inout}
L 4 -80 50 -60 50 {}
T {ibias} -55 45 0 0 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=vdd dir=inout}
L 4 60 70 80 70 {}
T {vdd} 55 65 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=vss dir=inout}
L 4 60 90 80 90 {}
T {vss} 55 85 0 1 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
