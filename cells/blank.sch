v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=pass_rise}
C {opin.sym} -400 80 0 0 {name=p3 lab=pass_fall}
C {opin.sym} -400 120 0 0 {name=p4 lab=passb_rise}
C {opin.sym} -400 160 0 0 {name=p5 lab=passb_fall}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Clock and bias} 0 -160 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP5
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
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {unit mirror into the sink diode} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN5
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {own sink diode, keeps line edges off ibias} 2140 45 0 0 0.2 0.2 {}
T {NMOS gate lines} 0 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 670 0 1 {name=l27 sig_type=std_logic lab=charge_rise}
C {lab_pin.sym} 20 640 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {unit source, charges C1} 40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 610 0 1 {name=l29 sig_type=std_logic lab=charge_rise}
C {lab_pin.sym} 400 640 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 670 0 1 {name=l31 sig_type=std_logic lab=pass_rise}
C {lab_pin.sym} 440 640 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {switch only, on while clk is high} 460 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 610 0 1 {name=l33 sig_type=std_logic lab=pass_rise}
C {lab_pin.sym} 820 640 0 0 {name=l34 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 670 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {empties C1 within ns of a falling clk edge} 880 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 640 0 0 {name=C1
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l37 sig_type=std_logic lab=pass_rise}
C {lab_pin.sym} 1260 670 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.73 pF, gate at 0.9 V about 11 us after the edge} 1300 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP6
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 930 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 990 0 1 {name=l41 sig_type=std_logic lab=charge_fall}
C {lab_pin.sym} 20 960 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {unit source, charges C2} 40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=MP7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 930 0 1 {name=l43 sig_type=std_logic lab=charge_fall}
C {lab_pin.sym} 400 960 0 0 {name=l44 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 990 0 1 {name=l45 sig_type=std_logic lab=pass_fall}
C {lab_pin.sym} 440 960 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {switch only, on while clk is low} 460 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MN7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 930 0 1 {name=l47 sig_type=std_logic lab=pass_fall}
C {lab_pin.sym} 820 960 0 0 {name=l48 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 990 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 960 0 1 {name=l50 sig_type=std_logic lab=vss}
T {empties C2 within ns of a rising clk edge} 880 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=C2
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l51 sig_type=std_logic lab=pass_fall}
C {lab_pin.sym} 1260 990 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as C1} 1300 1005 0 0 0.2 0.2 {}
T {PMOS gate lines} 0 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN3
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 1 {name=l53 sig_type=std_logic lab=drain_rise}
C {lab_pin.sym} -20 1600 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {unit sink, discharges C3} 40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MN8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1570 0 1 {name=l57 sig_type=std_logic lab=passb_rise}
C {lab_pin.sym} 400 1600 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 1630 0 1 {name=l59 sig_type=std_logic lab=drain_rise}
C {lab_pin.sym} 440 1600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {switch only, on while clk is high} 460 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=MP8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1570 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 1630 0 1 {name=l63 sig_type=std_logic lab=passb_rise}
C {lab_pin.sym} 860 1600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {fills C3 within ns of a falling clk edge} 880 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1600 0 0 {name=C3
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l65 sig_type=std_logic lab=passb_rise}
C {lab_pin.sym} 1260 1630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {as C1, gate at 0.3 V about 10 us after the edge} 1300 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MN6
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1890 0 1 {name=l67 sig_type=std_logic lab=drain_fall}
C {lab_pin.sym} -20 1920 0 0 {name=l68 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1950 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l70 sig_type=std_logic lab=vss}
T {unit sink, discharges C4} 40 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1920 0 0 {name=MN9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1890 0 1 {name=l71 sig_type=std_logic lab=passb_fall}
C {lab_pin.sym} 400 1920 0 0 {name=l72 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 1950 0 1 {name=l73 sig_type=std_logic lab=drain_fall}
C {lab_pin.sym} 440 1920 0 1 {name=l74 sig_type=std_logic lab=vss}
T {switch only, on while clk is low} 460 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1920 0 0 {name=MP9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1890 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1920 0 0 {name=l76 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 1950 0 1 {name=l77 sig_type=std_logic lab=passb_fall}
C {lab_pin.sym} 860 1920 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {fills C4 within ns of a rising clk edge} 880 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1920 0 0 {name=C4
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l79 sig_type=std_logic lab=passb_fall}
C {lab_pin.sym} 1260 1950 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as C3} 1300 1965 0 0 0.2 0.2 {}
T {Well estimate} 0 2340 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2560 0 0 {name=D1
model=cparasitic
C=16.2f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 0 2530 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2590 0 1 {name=l82 sig_type=std_logic lab=vss}
T {PMOS wells on vdd, junction at 1.2 V} 40 2605 0 0 0.2 0.2 {}
