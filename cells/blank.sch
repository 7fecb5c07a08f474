v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=clkd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum inverter} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum inverter} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2
l=125u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {OTA diode's finger width, about 60 nA} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS reference diode} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {unit mirror, charges C1} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=charge}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {switch only} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {switch only} 40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MN3
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 290 0 1 {name=l29 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 400 320 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {unit mirror, discharges C1} 460 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=C1
model=cap_cmim
w=26.655u
l=26.655u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l33 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 840 350 0 1 {name=l34 sig_type=std_logic lab=vss}
T {sets 10 us with 60 nA} 880 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=MP6
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 350 0 1 {name=l39 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1660 320 0 0 {name=l40 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1700 290 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 320 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {4 x the NMOS, trips near half supply} 1720 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MP7
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 350 0 1 {name=l43 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 2080 320 0 0 {name=l44 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2120 290 0 1 {name=l45 sig_type=std_logic lab=upper}
C {lab_pin.sym} 2120 320 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {4 x the NMOS, trips near half supply} 2140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l47 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 640 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {unit mirror into the sink diode} 40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MN7
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 610 0 1 {name=l51 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 400 640 0 0 {name=l52 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 440 670 0 1 {name=l53 sig_type=std_logic lab=lower}
C {lab_pin.sym} 440 640 0 1 {name=l54 sig_type=std_logic lab=vss}
T {long, limits crossover current} 460 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MN6
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 610 0 1 {name=l55 sig_type=std_logic lab=lower}
C {lab_pin.sym} 820 640 0 0 {name=l56 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 860 670 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l58 sig_type=std_logic lab=vss}
T {long, limits crossover current} 880 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MN5
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 610 0 1 {name=l59 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1240 640 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 670 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 640 0 1 {name=l62 sig_type=std_logic lab=vss}
T {own sink diode, keeps ramp edges off ibias} 1300 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MN9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 610 0 1 {name=l67 sig_type=std_logic lab=first}
C {lab_pin.sym} 2080 640 0 0 {name=l68 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 2120 670 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l70 sig_type=std_logic lab=vss}
T {minimum, isolates the ramp inverter} 2140 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l71 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 960 0 0 {name=l72 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {minimum inverter} 40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 960 0 0 {name=D1
model=cparasitic
C=17.7f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 990 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {PMOS well on vdd, junction at 1.2 V} 460 1005 0 0 0.2 0.2 {}
T {Output buffer} 0 1180 0 0 0.4 0.4 {}
T {Two more stages keep the logic's Miller kick off the ramp inverter.} 0 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1270 0 1 {name=l200 sig_type=std_logic lab=second}
C {lab_pin.sym} -20 1300 0 0 {name=l201 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 1330 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l203 sig_type=std_logic lab=vss}
T {minimum inverter} 40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MP10
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1270 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l211 sig_type=std_logic lab=first}
C {lab_pin.sym} 440 1330 0 1 {name=l212 sig_type=std_logic lab=second}
C {lab_pin.sym} 440 1300 0 1 {name=l213 sig_type=std_logic lab=vdd}
T {minimum inverter} 460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MN11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1270 0 1 {name=l220 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 820 1300 0 0 {name=l221 sig_type=std_logic lab=second}
C {lab_pin.sym} 860 1330 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1300 0 1 {name=l223 sig_type=std_logic lab=vss}
T {minimum inverter} 880 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MP11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1270 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1300 0 0 {name=l231 sig_type=std_logic lab=second}
C {lab_pin.sym} 1280 1330 0 1 {name=l232 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1280 1300 0 1 {name=l233 sig_type=std_logic lab=vdd}
T {minimum inverter} 1300 1345 0 0 0.2 0.2 {}
