v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=xp}
C {opin.sym} -400 120 0 0 {name=p4 lab=xn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=agnd}
C {ipin.sym} -400 200 0 0 {name=p6 lab=p1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=p1b}
C {ipin.sym} -400 280 0 0 {name=p8 lab=p2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=p2b}
C {ipin.sym} -400 360 0 0 {name=p10 lab=rs}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {carries 0.2 V signal, Ron under 3k} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {helps only above 0.4 V} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {carries 0.2 V signal, Ron under 3k} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {helps only above 0.4 V} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {carries 0.2 V signal, Ron under 3k} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {helps only above 0.4 V} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {carries 0.2 V signal, Ron under 3k} 40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 350 0 1 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 320 0 0 {name=l30 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 440 290 0 1 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} 440 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {helps only above 0.4 V} 460 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MR1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 290 0 1 {name=l33 sig_type=std_logic lab=xp}
C {lab_pin.sym} 820 320 0 0 {name=l34 sig_type=std_logic lab=rs}
C {lab_pin.sym} 860 350 0 1 {name=l35 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 860 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {reset to agnd, no speed need} 880 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 290 0 1 {name=l37 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 320 0 0 {name=l38 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1280 350 0 1 {name=l39 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1280 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {reset to agnd, no speed need} 1300 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 320 0 0 {name=D1
model=cparasitic
C=17.7f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1680 350 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 290 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {switch PMOS well on vdd, junction at 1.2 V} 1720 365 0 0 0.2 0.2 {}
