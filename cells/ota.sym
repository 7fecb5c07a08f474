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
L 4 -60 180 60 180 {}
L 4 -60 -10 -60 180 {}
L 4 60 -10 60 180 {}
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
B 5 77.5 47.5 82.5 52.5 {name=pairsrc dir=inout}
L 4 60 50 80 50 {}
T {pairsrc} 55 45 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=pairwell dir=inout}
L 4 60 70 80 70 {}
T {pairwell} 55 65 0 1 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vcmp dir=in}
L 4 -80 50 -60 50 {}
T {vcmp} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vcmn dir=in}
L 4 -80 70 -60 70 {}
T {vcmn} -55 65 0 0 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=vbp dir=out}
L 4 60 90 80 90 {}
T {vbp} 55 85 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=ibias dir=inout}
L 4 60 110 80 110 {}
T {ibias} 55 105 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=vdd dir=inout}
L 4 60 130 80 130 {}
T {vdd} 55 125 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=vss dir=inout}
L 4 60 150 80 150 {}
T {vss} 55 145 0 1 0.15 0.15 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
