v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=pass}
C {opin.sym} -400 80 0 0 {name=p3 lab=passb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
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
T {minimum inverter, switches with clk} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum inverter, switches with clk} 460 45 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=pbias}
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
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=charge}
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
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=charge}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=ramp}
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
w=25u
l=25u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l33 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 840 350 0 1 {name=l34 sig_type=std_logic lab=vss}
T {sets 10 us with 60 nA} 880 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=MP6
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 290 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 320 0 0 {name=l36 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1280 350 0 1 {name=l37 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1280 320 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {4 x the NMOS, trips near half supply} 1300 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=MP7
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 290 0 1 {name=l39 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1660 320 0 0 {name=l40 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1700 350 0 1 {name=l41 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1700 320 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {4 x the NMOS, trips near half supply} 1720 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MP5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 290 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 320 0 0 {name=l44 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 350 0 1 {name=l45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 320 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {unit mirror into the sink diode} 2140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN7
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 1 {name=l47 sig_type=std_logic lab=sharp}
C {lab_pin.sym} -20 640 0 0 {name=l48 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 670 0 1 {name=l49 sig_type=std_logic lab=lower}
C {lab_pin.sym} 20 640 0 1 {name=l50 sig_type=std_logic lab=vss}
T {long, limits crossover current} 40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MN6
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 610 0 1 {name=l51 sig_type=std_logic lab=lower}
C {lab_pin.sym} 400 640 0 0 {name=l52 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 440 670 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 640 0 1 {name=l54 sig_type=std_logic lab=vss}
T {long, limits crossover current} 460 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MN5
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 610 0 1 {name=l55 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 640 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 670 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l58 sig_type=std_logic lab=vss}
T {own sink diode, keeps ramp edges off ibias} 880 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 640 0 0 {name=C2
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l59 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1260 670 0 1 {name=l60 sig_type=std_logic lab=vss}
T {holds sharp under 2 V/us} 1300 685 0 0 0.2 0.2 {}
T {Ramp state} 0 1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MP8
l=8u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1250 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l62 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 20 1310 0 1 {name=l63 sig_type=std_logic lab=settle_high}
C {lab_pin.sym} 20 1280 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {as the ramp inverter, trips near half supply} 40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1280 0 0 {name=MP9
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1250 0 1 {name=l65 sig_type=std_logic lab=settle_high}
C {lab_pin.sym} 400 1280 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 1310 0 1 {name=l67 sig_type=std_logic lab=settled}
C {lab_pin.sym} 440 1280 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {unit source, starves the rise} 460 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1280 0 0 {name=MN9
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1250 0 1 {name=l69 sig_type=std_logic lab=settled}
C {lab_pin.sym} 820 1280 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 1310 0 1 {name=l71 sig_type=std_logic lab=settle_low}
C {lab_pin.sym} 860 1280 0 1 {name=l72 sig_type=std_logic lab=vss}
T {unit sink, starves the fall} 880 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=MN8
l=8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1250 0 1 {name=l73 sig_type=std_logic lab=settle_low}
C {lab_pin.sym} 1240 1280 0 0 {name=l74 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1280 1310 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1280 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as the ramp inverter, trips near half supply} 1300 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1280 0 0 {name=C3
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 1250 0 1 {name=l77 sig_type=std_logic lab=settled}
C {lab_pin.sym} 1680 1310 0 1 {name=l78 sig_type=std_logic lab=vss}
T {holds settled to about 1 V/us} 1720 1325 0 0 0.2 0.2 {}
T {Switch gate, NMOS} 0 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MN10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1890 0 1 {name=l79 sig_type=std_logic lab=pass}
C {lab_pin.sym} -20 1920 0 0 {name=l80 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 20 1950 0 1 {name=l81 sig_type=std_logic lab=pass_rise}
C {lab_pin.sym} 20 1920 0 1 {name=l82 sig_type=std_logic lab=vss}
T {slow gate next to the output} 40 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1920 0 0 {name=MN11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1890 0 1 {name=l83 sig_type=std_logic lab=pass_rise}
C {lab_pin.sym} 400 1920 0 0 {name=l84 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 1950 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1920 0 1 {name=l86 sig_type=std_logic lab=vss}
T {opens the switch at a rising clk edge} 460 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MN12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1890 0 1 {name=l87 sig_type=std_logic lab=pass}
C {lab_pin.sym} 820 1920 0 0 {name=l88 sig_type=std_logic lab=settled}
C {lab_pin.sym} 860 1950 0 1 {name=l89 sig_type=std_logic lab=pass_fall}
C {lab_pin.sym} 860 1920 0 1 {name=l90 sig_type=std_logic lab=vss}
T {slow gate next to the output} 880 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1920 0 0 {name=MN13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1890 0 1 {name=l91 sig_type=std_logic lab=pass_fall}
C {lab_pin.sym} 1240 1920 0 0 {name=l92 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 1950 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1920 0 1 {name=l94 sig_type=std_logic lab=vss}
T {opens the switch at a falling clk edge} 1300 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1920 0 0 {name=MP10
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1890 0 1 {name=l95 sig_type=std_logic lab=pass_feed}
C {lab_pin.sym} 1660 1920 0 0 {name=l96 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 1950 0 1 {name=l97 sig_type=std_logic lab=pass}
C {lab_pin.sym} 1700 1920 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {unit source, the only pull-up} 1720 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1920 0 0 {name=MP11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1890 0 1 {name=l99 sig_type=std_logic lab=pass_late}
C {lab_pin.sym} 2080 1920 0 0 {name=l100 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 2120 1950 0 1 {name=l101 sig_type=std_logic lab=pass_feed}
C {lab_pin.sym} 2120 1920 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {on once the ramp has crossed} 2140 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MP12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2210 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l104 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 2270 0 1 {name=l105 sig_type=std_logic lab=pass_late}
C {lab_pin.sym} 20 2240 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {clk high} 40 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2240 0 0 {name=MP13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 2210 0 1 {name=l107 sig_type=std_logic lab=pass_early}
C {lab_pin.sym} 400 2240 0 0 {name=l108 sig_type=std_logic lab=settled}
C {lab_pin.sym} 440 2270 0 1 {name=l109 sig_type=std_logic lab=pass_feed}
C {lab_pin.sym} 440 2240 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {on once the ramp has crossed} 460 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2240 0 0 {name=MP14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2210 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2240 0 0 {name=l112 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 2270 0 1 {name=l113 sig_type=std_logic lab=pass_early}
C {lab_pin.sym} 860 2240 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {clk low} 880 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2240 0 0 {name=C4
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 2210 0 1 {name=l115 sig_type=std_logic lab=pass}
C {lab_pin.sym} 1260 2270 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sets the slow rise with the unit source} 1300 2285 0 0 0.2 0.2 {}
T {Switch gate, PMOS} 0 2700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MP15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2850 0 1 {name=l117 sig_type=std_logic lab=passb_rise}
C {lab_pin.sym} -20 2880 0 0 {name=l118 sig_type=std_logic lab=settled}
C {lab_pin.sym} 20 2910 0 1 {name=l119 sig_type=std_logic lab=passb}
C {lab_pin.sym} 20 2880 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {slow gate next to the output} 40 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2880 0 0 {name=MP16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 2850 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2880 0 0 {name=l122 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 2910 0 1 {name=l123 sig_type=std_logic lab=passb_rise}
C {lab_pin.sym} 440 2880 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {opens the switch at a rising clk edge} 460 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2880 0 0 {name=MP17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2850 0 1 {name=l125 sig_type=std_logic lab=passb_fall}
C {lab_pin.sym} 820 2880 0 0 {name=l126 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 860 2910 0 1 {name=l127 sig_type=std_logic lab=passb}
C {lab_pin.sym} 860 2880 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {slow gate next to the output} 880 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2880 0 0 {name=MP18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 2850 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2880 0 0 {name=l130 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 2910 0 1 {name=l131 sig_type=std_logic lab=passb_fall}
C {lab_pin.sym} 1280 2880 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {opens the switch at a falling clk edge} 1300 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2880 0 0 {name=MN14
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 2850 0 1 {name=l133 sig_type=std_logic lab=passb}
C {lab_pin.sym} 1660 2880 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1700 2910 0 1 {name=l135 sig_type=std_logic lab=passb_feed}
C {lab_pin.sym} 1700 2880 0 1 {name=l136 sig_type=std_logic lab=vss}
T {unit sink, the only pull-down} 1720 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2880 0 0 {name=MN15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 2850 0 1 {name=l137 sig_type=std_logic lab=passb_feed}
C {lab_pin.sym} 2080 2880 0 0 {name=l138 sig_type=std_logic lab=settled}
C {lab_pin.sym} 2120 2910 0 1 {name=l139 sig_type=std_logic lab=passb_late}
C {lab_pin.sym} 2120 2880 0 1 {name=l140 sig_type=std_logic lab=vss}
T {on once the ramp has crossed} 2140 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MN16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3170 0 1 {name=l141 sig_type=std_logic lab=passb_late}
C {lab_pin.sym} -20 3200 0 0 {name=l142 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 3230 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {clk high} 40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3200 0 0 {name=MN17
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 3170 0 1 {name=l145 sig_type=std_logic lab=passb_feed}
C {lab_pin.sym} 400 3200 0 0 {name=l146 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 440 3230 0 1 {name=l147 sig_type=std_logic lab=passb_early}
C {lab_pin.sym} 440 3200 0 1 {name=l148 sig_type=std_logic lab=vss}
T {on once the ramp has crossed} 460 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3200 0 0 {name=MN18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 3170 0 1 {name=l149 sig_type=std_logic lab=passb_early}
C {lab_pin.sym} 820 3200 0 0 {name=l150 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 3230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {clk low} 880 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3200 0 0 {name=C5
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 3170 0 1 {name=l153 sig_type=std_logic lab=passb}
C {lab_pin.sym} 1260 3230 0 1 {name=l154 sig_type=std_logic lab=vss}
T {sets the slow fall with the unit sink} 1300 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3520 0 0 {name=D1
model=cparasitic
C=29.6f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 0 3490 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3550 0 1 {name=l156 sig_type=std_logic lab=vss}
T {PMOS wells on vdd, junction at 1.2 V} 40 3565 0 0 0.2 0.2 {}
