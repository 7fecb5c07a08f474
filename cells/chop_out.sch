v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=oap}
C {ipin.sym} -400 40 0 0 {name=p2 lab=oan}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=q1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=q1b}
C {ipin.sym} -400 240 0 0 {name=p7 lab=q2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=q2b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=pass_rise}
C {ipin.sym} -400 360 0 0 {name=p10 lab=pass_fall}
C {ipin.sym} -400 400 0 0 {name=p13 lab=passb_rise}
C {ipin.sym} -400 440 0 0 {name=p14 lab=passb_fall}
C {iopin.sym} -400 480 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=oap}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Ron negligible against 2.5 M} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=oap}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Ron negligible against 2.5 M} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=oan}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=q1}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=an}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Ron negligible against 2.5 M} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Ron negligible against 2.5 M} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=an}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Ron negligible against 2.5 M} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=oap}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=an}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Ron negligible against 2.5 M} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=oan}
C {lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Ron negligible against 2.5 M} 40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 350 0 1 {name=l29 sig_type=std_logic lab=oan}
C {lab_pin.sym} 400 320 0 0 {name=l30 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 440 290 0 1 {name=l31 sig_type=std_logic lab=ap}
C {lab_pin.sym} 440 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Ron negligible against 2.5 M} 460 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 320 0 0 {name=R1
w=0.5u
l=772u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 290 0 1 {name=l33 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 840 350 0 1 {name=l34 sig_type=std_logic lab=outp}
T {2.5 Mohm, pole near 1 kHz} 880 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 320 0 0 {name=R2
w=0.5u
l=772u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1260 290 0 1 {name=l35 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 1260 350 0 1 {name=l36 sig_type=std_logic lab=outn}
T {2.5 Mohm, pole near 1 kHz} 1300 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=C1
model=cap_cmim
w=72.975u
l=72.975u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 290 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 350 0 1 {name=l38 sig_type=std_logic lab=outp}
T {half of 16 pF, bottom on outp} 1720 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 320 0 0 {name=CP1
model=cparasitic
C=266.2675f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 2100 290 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 350 0 1 {name=l40 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 2140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C2
model=cap_cmim
w=72.975u
l=72.975u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 670 0 1 {name=l42 sig_type=std_logic lab=outp}
T {half of 16 pF, bottom on outp} 40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 640 0 0 {name=CP2
model=cparasitic
C=266.2675f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 610 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 670 0 1 {name=l44 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=C3
model=cap_cmim
w=72.975u
l=72.975u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 670 0 1 {name=l46 sig_type=std_logic lab=outn}
T {half of 16 pF, bottom on outn} 880 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=CP3
model=cparasitic
C=266.2675f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 610 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 670 0 1 {name=l48 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 640 0 0 {name=C4
model=cap_cmim
w=72.975u
l=72.975u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 670 0 1 {name=l50 sig_type=std_logic lab=outn}
T {half of 16 pF, bottom on outn} 1720 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 640 0 0 {name=CP4
model=cparasitic
C=266.2675f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 2100 610 0 1 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 670 0 1 {name=l52 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 2140 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=D1
model=cparasitic
C=23.2f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 0 990 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 930 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {eight switch PMOS wells on vdd, junction at 1.2 V} 40 1005 0 0 0.2 0.2 {}
T {Blanking switches} 0 1100 0 0 0.4 0.4 {}
T {Each output has one gate pair for the half period after a rising clk edge and one for the half period after a falling edge. The gates ramp slowly, so Ron only needs to be small against 2.5 M.} 0 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1250 0 1 {name=l101 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1280 0 0 {name=l102 sig_type=std_logic lab=pass_rise}
C {lab_pin.sym} 20 1310 0 1 {name=l103 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 20 1280 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as the chopper switches} 40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1280 0 0 {name=MP5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1250 0 1 {name=l105 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 400 1280 0 0 {name=l106 sig_type=std_logic lab=passb_rise}
C {lab_pin.sym} 440 1310 0 1 {name=l107 sig_type=std_logic lab=ap}
C {lab_pin.sym} 440 1280 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {as the chopper switches} 460 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1280 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1250 0 1 {name=l109 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 1280 0 0 {name=l110 sig_type=std_logic lab=pass_rise}
C {lab_pin.sym} 860 1310 0 1 {name=l111 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 860 1280 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as the chopper switches} 880 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1280 0 0 {name=MP6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1250 0 1 {name=l113 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 1240 1280 0 0 {name=l114 sig_type=std_logic lab=passb_rise}
C {lab_pin.sym} 1280 1310 0 1 {name=l115 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 1280 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {as the chopper switches} 1300 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 1 {name=l201 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1600 0 0 {name=l202 sig_type=std_logic lab=pass_fall}
C {lab_pin.sym} 20 1630 0 1 {name=l203 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 20 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
T {as the chopper switches} 40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MP7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1570 0 1 {name=l205 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 400 1600 0 0 {name=l206 sig_type=std_logic lab=passb_fall}
C {lab_pin.sym} 440 1630 0 1 {name=l207 sig_type=std_logic lab=ap}
C {lab_pin.sym} 440 1600 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {as the chopper switches} 460 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MN8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1570 0 1 {name=l209 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 1600 0 0 {name=l210 sig_type=std_logic lab=pass_fall}
C {lab_pin.sym} 860 1630 0 1 {name=l211 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 860 1600 0 1 {name=l212 sig_type=std_logic lab=vss}
T {as the chopper switches} 880 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=MP8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1570 0 1 {name=l213 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 1240 1600 0 0 {name=l214 sig_type=std_logic lab=passb_fall}
C {lab_pin.sym} 1280 1630 0 1 {name=l215 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 1600 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {as the chopper switches} 1300 1645 0 0 0.2 0.2 {}
