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
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=oap dir=in}
L 4 -120 0 -100 0 {}
T {oap} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=oan dir=in}
L 4 -120 20 -100 20 {}
T {oan} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=q1 dir=in}
L 4 -120 40 -100 40 {}
T {q1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=q1b dir=in}
L 4 -120 60 -100 60 {}
T {q1b} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=q2 dir=in}
L 4 -120 80 -100 80 {}
T {q2} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=q2b dir=in}
L 4 -120 100 -100 100 {}
T {q2b} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pass_rise dir=in}
L 4 -120 120 -100 120 {}
T {pass_rise} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=pass_fall dir=in}
L 4 -120 140 -100 140 {}
T {pass_fall} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=passb_rise dir=in}
L 4 -120 160 -100 160 {}
T {passb_rise} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=passb_fall dir=in}
L 4 -120 180 -100 180 {}
T {passb_fall} -95 174 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 40 120 40 {}
T {vdd} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
T {@symname} -40 205 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
