v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 400 100 400 {}
L 4 -100 -20 -100 400 {}
L 4 100 -20 100 400 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=xp dir=in}
L 4 -120 0 -100 0 {}
T {xp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=xn dir=in}
L 4 -120 20 -100 20 {}
T {xn} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vgp dir=inout}
L 4 100 0 120 0 {}
T {vgp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vgn dir=inout}
L 4 100 20 120 20 {}
T {vgn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=oap dir=inout}
L 4 100 40 120 40 {}
T {oap} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=oan dir=inout}
L 4 100 60 120 60 {}
T {oan} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcmref dir=in}
L 4 -120 40 -100 40 {}
T {vcmref} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=rs dir=in}
L 4 -120 60 -100 60 {}
T {rs} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=rsb dir=in}
L 4 -120 80 -100 80 {}
T {rsb} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=tr4 dir=in}
L 4 -120 100 -100 100 {}
T {tr4} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=tr3 dir=in}
L 4 -120 120 -100 120 {}
T {tr3} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=tr2 dir=in}
L 4 -120 140 -100 140 {}
T {tr2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=tr1 dir=in}
L 4 -120 160 -100 160 {}
T {tr1} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=tr0 dir=in}
L 4 -120 180 -100 180 {}
T {tr0} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=trb4 dir=in}
L 4 -120 200 -100 200 {}
T {trb4} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=trb3 dir=in}
L 4 -120 220 -100 220 {}
T {trb3} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=trb2 dir=in}
L 4 -120 240 -100 240 {}
T {trb2} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=trb1 dir=in}
L 4 -120 260 -100 260 {}
T {trb1} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=trb0 dir=in}
L 4 -120 280 -100 280 {}
T {trb0} -95 274 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vdd dir=inout}
L 4 100 80 120 80 {}
T {vdd} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout}
L 4 100 100 120 100 {}
T {vss} 95 94 0 1 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=q1 dir=in}
L 4 -120 300 -100 300 {}
T {q1} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=q1b dir=in}
L 4 -120 320 -100 320 {}
T {q1b} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=q2 dir=in}
L 4 -120 340 -100 340 {}
T {q2} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=q2b dir=in}
L 4 -120 360 -100 360 {}
T {q2b} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=ibias dir=in}
L 4 -120 380 -100 380 {}
T {ibias} -95 374 0 0 0.2 0.2 {}
T {@symname} -40 405 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
