v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=xp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=xn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vgp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vgn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=oap}
C {iopin.sym} -400 200 0 0 {name=p6 lab=oan}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcmref}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rs}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rsb}
C {ipin.sym} -400 360 0 0 {name=p10 lab=tr4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=tr3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=tr2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=tr1}
C {ipin.sym} -400 520 0 0 {name=p14 lab=tr0}
C {ipin.sym} -400 560 0 0 {name=p15 lab=trb4}
C {ipin.sym} -400 600 0 0 {name=p16 lab=trb3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=trb2}
C {ipin.sym} -400 680 0 0 {name=p18 lab=trb1}
C {ipin.sym} -400 720 0 0 {name=p19 lab=trb0}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIP1
model=cap_cmim
w=66.615u
l=66.615u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=xp}
T {Cin 20 pF as three} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=CPIP1
model=cparasitic
C=221.8779f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CIP2
model=cap_cmim
w=66.615u
l=66.615u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=xp}
T {Cin 20 pF as three} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=CPIP2
model=cparasitic
C=221.8779f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1260 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CIP3
model=cap_cmim
w=66.615u
l=66.615u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1680 30 0 1 {name=l10 sig_type=std_logic lab=xp}
T {Cin 20 pF as three} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CPIP3
model=cparasitic
C=221.8779f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2100 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CFP
model=cap_cmim
w=25.14u
l=25.14u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l13 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 350 0 1 {name=l14 sig_type=std_logic lab=oan}
T {1.000 pF at code 16} 40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 320 0 0 {name=CPFP
model=cparasitic
C=31.601f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 290 0 1 {name=l15 sig_type=std_logic lab=oan}
C {lab_pin.sym} 420 350 0 1 {name=l16 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=CTP0
model=cap_cmim
w=1.36u
l=1.36u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l17 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 350 0 1 {name=l18 sig_type=std_logic lab=tb0p}
T {trim unit 3 fF} 880 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 320 0 0 {name=CPTP0
model=cparasitic
C=0.0925f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 290 0 1 {name=l19 sig_type=std_logic lab=tb0p}
C {lab_pin.sym} 1260 350 0 1 {name=l20 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MNTP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 290 0 1 {name=l21 sig_type=std_logic lab=tb0p}
C {lab_pin.sym} 1660 320 0 0 {name=l22 sig_type=std_logic lab=tr0}
C {lab_pin.sym} 1700 350 0 1 {name=l23 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1700 320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MPTP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 350 0 1 {name=l25 sig_type=std_logic lab=tb0p}
C {lab_pin.sym} 2080 320 0 0 {name=l26 sig_type=std_logic lab=trb0}
C {lab_pin.sym} 2120 290 0 1 {name=l27 sig_type=std_logic lab=oan}
C {lab_pin.sym} 2120 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNVP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 1 {name=l29 sig_type=std_logic lab=tb0p}
C {lab_pin.sym} -20 640 0 0 {name=l30 sig_type=std_logic lab=trb0}
C {lab_pin.sym} 20 670 0 1 {name=l31 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 640 0 1 {name=l32 sig_type=std_logic lab=vss}
T {small, drives a few fF} 40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MPVP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 670 0 1 {name=l33 sig_type=std_logic lab=tb0p}
C {lab_pin.sym} 400 640 0 0 {name=l34 sig_type=std_logic lab=tr0}
C {lab_pin.sym} 440 610 0 1 {name=l35 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 440 640 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 460 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=CTP1
model=cap_cmim
w=1.945u
l=1.945u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l37 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 670 0 1 {name=l38 sig_type=std_logic lab=tb1p}
T {trim unit 6 fF} 880 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=CPTP1
model=cparasitic
C=0.1892f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 610 0 1 {name=l39 sig_type=std_logic lab=tb1p}
C {lab_pin.sym} 1260 670 0 1 {name=l40 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MNTP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 610 0 1 {name=l41 sig_type=std_logic lab=tb1p}
C {lab_pin.sym} 1660 640 0 0 {name=l42 sig_type=std_logic lab=tr1}
C {lab_pin.sym} 1700 670 0 1 {name=l43 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1700 640 0 1 {name=l44 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MPTP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 670 0 1 {name=l45 sig_type=std_logic lab=tb1p}
C {lab_pin.sym} 2080 640 0 0 {name=l46 sig_type=std_logic lab=trb1}
C {lab_pin.sym} 2120 610 0 1 {name=l47 sig_type=std_logic lab=oan}
C {lab_pin.sym} 2120 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNVP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 930 0 1 {name=l49 sig_type=std_logic lab=tb1p}
C {lab_pin.sym} -20 960 0 0 {name=l50 sig_type=std_logic lab=trb1}
C {lab_pin.sym} 20 990 0 1 {name=l51 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 960 0 1 {name=l52 sig_type=std_logic lab=vss}
T {small, drives a few fF} 40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=MPVP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 990 0 1 {name=l53 sig_type=std_logic lab=tb1p}
C {lab_pin.sym} 400 960 0 0 {name=l54 sig_type=std_logic lab=tr1}
C {lab_pin.sym} 440 930 0 1 {name=l55 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 440 960 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 460 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 960 0 0 {name=CTP2
model=cap_cmim
w=2.775u
l=2.775u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 930 0 1 {name=l57 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 990 0 1 {name=l58 sig_type=std_logic lab=tb2p}
T {trim unit 12 fF} 880 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 960 0 0 {name=CPTP2
model=cparasitic
C=0.385f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 930 0 1 {name=l59 sig_type=std_logic lab=tb2p}
C {lab_pin.sym} 1260 990 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MNTP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 930 0 1 {name=l61 sig_type=std_logic lab=tb2p}
C {lab_pin.sym} 1660 960 0 0 {name=l62 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 1700 990 0 1 {name=l63 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1700 960 0 1 {name=l64 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 960 0 0 {name=MPTP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 990 0 1 {name=l65 sig_type=std_logic lab=tb2p}
C {lab_pin.sym} 2080 960 0 0 {name=l66 sig_type=std_logic lab=trb2}
C {lab_pin.sym} 2120 930 0 1 {name=l67 sig_type=std_logic lab=oan}
C {lab_pin.sym} 2120 960 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MNVP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1250 0 1 {name=l69 sig_type=std_logic lab=tb2p}
C {lab_pin.sym} -20 1280 0 0 {name=l70 sig_type=std_logic lab=trb2}
C {lab_pin.sym} 20 1310 0 1 {name=l71 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 1280 0 1 {name=l72 sig_type=std_logic lab=vss}
T {small, drives a few fF} 40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1280 0 0 {name=MPVP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1310 0 1 {name=l73 sig_type=std_logic lab=tb2p}
C {lab_pin.sym} 400 1280 0 0 {name=l74 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 440 1250 0 1 {name=l75 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 440 1280 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 460 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1280 0 0 {name=CTP3
model=cap_cmim
w=3.945u
l=3.945u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 1250 0 1 {name=l77 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 1310 0 1 {name=l78 sig_type=std_logic lab=tb3p}
T {trim unit 24 fF} 880 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1280 0 0 {name=CPTP3
model=cparasitic
C=0.7782f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 1250 0 1 {name=l79 sig_type=std_logic lab=tb3p}
C {lab_pin.sym} 1260 1310 0 1 {name=l80 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1280 0 0 {name=MNTP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1250 0 1 {name=l81 sig_type=std_logic lab=tb3p}
C {lab_pin.sym} 1660 1280 0 0 {name=l82 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 1700 1310 0 1 {name=l83 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1700 1280 0 1 {name=l84 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1280 0 0 {name=MPTP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1310 0 1 {name=l85 sig_type=std_logic lab=tb3p}
C {lab_pin.sym} 2080 1280 0 0 {name=l86 sig_type=std_logic lab=trb3}
C {lab_pin.sym} 2120 1250 0 1 {name=l87 sig_type=std_logic lab=oan}
C {lab_pin.sym} 2120 1280 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNVP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 1 {name=l89 sig_type=std_logic lab=tb3p}
C {lab_pin.sym} -20 1600 0 0 {name=l90 sig_type=std_logic lab=trb3}
C {lab_pin.sym} 20 1630 0 1 {name=l91 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 1600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {small, drives a few fF} 40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MPVP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1630 0 1 {name=l93 sig_type=std_logic lab=tb3p}
C {lab_pin.sym} 400 1600 0 0 {name=l94 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 440 1570 0 1 {name=l95 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 440 1600 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 460 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CTP4
model=cap_cmim
w=5.605u
l=5.605u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l97 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 1630 0 1 {name=l98 sig_type=std_logic lab=tb4p}
T {trim unit 48 fF} 880 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1600 0 0 {name=CPTP4
model=cparasitic
C=1.5708f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 1570 0 1 {name=l99 sig_type=std_logic lab=tb4p}
C {lab_pin.sym} 1260 1630 0 1 {name=l100 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1600 0 0 {name=MNTP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1570 0 1 {name=l101 sig_type=std_logic lab=tb4p}
C {lab_pin.sym} 1660 1600 0 0 {name=l102 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 1700 1630 0 1 {name=l103 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1700 1600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPTP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1630 0 1 {name=l105 sig_type=std_logic lab=tb4p}
C {lab_pin.sym} 2080 1600 0 0 {name=l106 sig_type=std_logic lab=trb4}
C {lab_pin.sym} 2120 1570 0 1 {name=l107 sig_type=std_logic lab=oan}
C {lab_pin.sym} 2120 1600 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MNVP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1890 0 1 {name=l109 sig_type=std_logic lab=tb4p}
C {lab_pin.sym} -20 1920 0 0 {name=l110 sig_type=std_logic lab=trb4}
C {lab_pin.sym} 20 1950 0 1 {name=l111 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 1920 0 1 {name=l112 sig_type=std_logic lab=vss}
T {small, drives a few fF} 40 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1920 0 0 {name=MPVP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1950 0 1 {name=l113 sig_type=std_logic lab=tb4p}
C {lab_pin.sym} 400 1920 0 0 {name=l114 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 440 1890 0 1 {name=l115 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 440 1920 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 460 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1920 0 0 {name=MPRP1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1950 0 1 {name=l117 sig_type=std_logic lab=pm1p}
C {lab_pin.sym} 820 1920 0 0 {name=l118 sig_type=std_logic lab=pm1p}
C {lab_pin.sym} 860 1890 0 1 {name=l119 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 860 1920 0 1 {name=l120 sig_type=std_logic lab=pm1p}
T {long, leaks only fA} 880 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1920 0 0 {name=MPRP2
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1950 0 1 {name=l121 sig_type=std_logic lab=pm1p}
C {lab_pin.sym} 1240 1920 0 0 {name=l122 sig_type=std_logic lab=pm1p}
C {lab_pin.sym} 1280 1890 0 1 {name=l123 sig_type=std_logic lab=prp}
C {lab_pin.sym} 1280 1920 0 1 {name=l124 sig_type=std_logic lab=pm1p}
T {long, leaks only fA} 1300 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1920 0 0 {name=DWP1
model=cparasitic
C=6.3f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1680 1950 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1890 0 1 {name=l126 sig_type=std_logic lab=pm1p}
T {middle-node well 4 x 3 um, junction at 0.45 V} 1720 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1920 0 0 {name=MPRP3
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1950 0 1 {name=l127 sig_type=std_logic lab=pm2p}
C {lab_pin.sym} 2080 1920 0 0 {name=l128 sig_type=std_logic lab=pm2p}
C {lab_pin.sym} 2120 1890 0 1 {name=l129 sig_type=std_logic lab=prp}
C {lab_pin.sym} 2120 1920 0 1 {name=l130 sig_type=std_logic lab=pm2p}
T {long, leaks only fA} 2140 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MPRP4
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2270 0 1 {name=l131 sig_type=std_logic lab=pm2p}
C {lab_pin.sym} -20 2240 0 0 {name=l132 sig_type=std_logic lab=pm2p}
C {lab_pin.sym} 20 2210 0 1 {name=l133 sig_type=std_logic lab=oan}
C {lab_pin.sym} 20 2240 0 1 {name=l134 sig_type=std_logic lab=pm2p}
T {long, leaks only fA} 40 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2240 0 0 {name=DWP2
model=cparasitic
C=6.3f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 2270 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2210 0 1 {name=l136 sig_type=std_logic lab=pm2p}
T {middle-node well 4 x 3 um, junction at 0.45 V} 460 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2240 0 0 {name=MNSP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2210 0 1 {name=l137 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 820 2240 0 0 {name=l138 sig_type=std_logic lab=rs}
C {lab_pin.sym} 860 2270 0 1 {name=l139 sig_type=std_logic lab=oan}
C {lab_pin.sym} 860 2240 0 1 {name=l140 sig_type=std_logic lab=vss}
T {reset short near 0.45 V} 880 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2240 0 0 {name=MPSP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 2270 0 1 {name=l141 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1240 2240 0 0 {name=l142 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1280 2210 0 1 {name=l143 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1280 2240 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {reset short near 0.45 V} 1300 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2240 0 0 {name=CIN1
model=cap_cmim
w=66.615u
l=66.615u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 2210 0 1 {name=l145 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1680 2270 0 1 {name=l146 sig_type=std_logic lab=xn}
T {Cin 20 pF as three} 1720 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2240 0 0 {name=CPIN1
model=cparasitic
C=221.8779f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 2100 2210 0 1 {name=l147 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2100 2270 0 1 {name=l148 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 2140 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2560 0 0 {name=CIN2
model=cap_cmim
w=66.615u
l=66.615u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2530 0 1 {name=l149 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 2590 0 1 {name=l150 sig_type=std_logic lab=xn}
T {Cin 20 pF as three} 40 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2560 0 0 {name=CPIN2
model=cparasitic
C=221.8779f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 2530 0 1 {name=l151 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 2590 0 1 {name=l152 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2560 0 0 {name=CIN3
model=cap_cmim
w=66.615u
l=66.615u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 2530 0 1 {name=l153 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 840 2590 0 1 {name=l154 sig_type=std_logic lab=xn}
T {Cin 20 pF as three} 880 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2560 0 0 {name=CPIN3
model=cparasitic
C=221.8779f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 1260 2530 0 1 {name=l155 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1260 2590 0 1 {name=l156 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 1300 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2560 0 0 {name=CFN
model=cap_cmim
w=25.14u
l=25.14u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 2530 0 1 {name=l157 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1680 2590 0 1 {name=l158 sig_type=std_logic lab=oap}
T {1.000 pF at code 16} 1720 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2560 0 0 {name=CPFN
model=cparasitic
C=31.601f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 2100 2530 0 1 {name=l159 sig_type=std_logic lab=oap}
C {lab_pin.sym} 2100 2590 0 1 {name=l160 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 2140 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2880 0 0 {name=CTN0
model=cap_cmim
w=1.36u
l=1.36u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2850 0 1 {name=l161 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 2910 0 1 {name=l162 sig_type=std_logic lab=tb0n}
T {trim unit 3 fF} 40 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2880 0 0 {name=CPTN0
model=cparasitic
C=0.0925f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 2850 0 1 {name=l163 sig_type=std_logic lab=tb0n}
C {lab_pin.sym} 420 2910 0 1 {name=l164 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2880 0 0 {name=MNTN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2850 0 1 {name=l165 sig_type=std_logic lab=tb0n}
C {lab_pin.sym} 820 2880 0 0 {name=l166 sig_type=std_logic lab=tr0}
C {lab_pin.sym} 860 2910 0 1 {name=l167 sig_type=std_logic lab=oap}
C {lab_pin.sym} 860 2880 0 1 {name=l168 sig_type=std_logic lab=vss}
T {small, drives a few fF} 880 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2880 0 0 {name=MPTN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 2910 0 1 {name=l169 sig_type=std_logic lab=tb0n}
C {lab_pin.sym} 1240 2880 0 0 {name=l170 sig_type=std_logic lab=trb0}
C {lab_pin.sym} 1280 2850 0 1 {name=l171 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1280 2880 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 1300 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2880 0 0 {name=MNVN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 2850 0 1 {name=l173 sig_type=std_logic lab=tb0n}
C {lab_pin.sym} 1660 2880 0 0 {name=l174 sig_type=std_logic lab=trb0}
C {lab_pin.sym} 1700 2910 0 1 {name=l175 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1700 2880 0 1 {name=l176 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2880 0 0 {name=MPVN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 2910 0 1 {name=l177 sig_type=std_logic lab=tb0n}
C {lab_pin.sym} 2080 2880 0 0 {name=l178 sig_type=std_logic lab=tr0}
C {lab_pin.sym} 2120 2850 0 1 {name=l179 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2120 2880 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3200 0 0 {name=CTN1
model=cap_cmim
w=1.945u
l=1.945u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 3170 0 1 {name=l181 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 3230 0 1 {name=l182 sig_type=std_logic lab=tb1n}
T {trim unit 6 fF} 40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3200 0 0 {name=CPTN1
model=cparasitic
C=0.1892f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 3170 0 1 {name=l183 sig_type=std_logic lab=tb1n}
C {lab_pin.sym} 420 3230 0 1 {name=l184 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3200 0 0 {name=MNTN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 3170 0 1 {name=l185 sig_type=std_logic lab=tb1n}
C {lab_pin.sym} 820 3200 0 0 {name=l186 sig_type=std_logic lab=tr1}
C {lab_pin.sym} 860 3230 0 1 {name=l187 sig_type=std_logic lab=oap}
C {lab_pin.sym} 860 3200 0 1 {name=l188 sig_type=std_logic lab=vss}
T {small, drives a few fF} 880 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3200 0 0 {name=MPTN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 3230 0 1 {name=l189 sig_type=std_logic lab=tb1n}
C {lab_pin.sym} 1240 3200 0 0 {name=l190 sig_type=std_logic lab=trb1}
C {lab_pin.sym} 1280 3170 0 1 {name=l191 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1280 3200 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 1300 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3200 0 0 {name=MNVN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 3170 0 1 {name=l193 sig_type=std_logic lab=tb1n}
C {lab_pin.sym} 1660 3200 0 0 {name=l194 sig_type=std_logic lab=trb1}
C {lab_pin.sym} 1700 3230 0 1 {name=l195 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1700 3200 0 1 {name=l196 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3200 0 0 {name=MPVN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 3230 0 1 {name=l197 sig_type=std_logic lab=tb1n}
C {lab_pin.sym} 2080 3200 0 0 {name=l198 sig_type=std_logic lab=tr1}
C {lab_pin.sym} 2120 3170 0 1 {name=l199 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2120 3200 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3520 0 0 {name=CTN2
model=cap_cmim
w=2.775u
l=2.775u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 3490 0 1 {name=l201 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 3550 0 1 {name=l202 sig_type=std_logic lab=tb2n}
T {trim unit 12 fF} 40 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3520 0 0 {name=CPTN2
model=cparasitic
C=0.385f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 3490 0 1 {name=l203 sig_type=std_logic lab=tb2n}
C {lab_pin.sym} 420 3550 0 1 {name=l204 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3520 0 0 {name=MNTN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 3490 0 1 {name=l205 sig_type=std_logic lab=tb2n}
C {lab_pin.sym} 820 3520 0 0 {name=l206 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 860 3550 0 1 {name=l207 sig_type=std_logic lab=oap}
C {lab_pin.sym} 860 3520 0 1 {name=l208 sig_type=std_logic lab=vss}
T {small, drives a few fF} 880 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3520 0 0 {name=MPTN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 3550 0 1 {name=l209 sig_type=std_logic lab=tb2n}
C {lab_pin.sym} 1240 3520 0 0 {name=l210 sig_type=std_logic lab=trb2}
C {lab_pin.sym} 1280 3490 0 1 {name=l211 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1280 3520 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 1300 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3520 0 0 {name=MNVN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 3490 0 1 {name=l213 sig_type=std_logic lab=tb2n}
C {lab_pin.sym} 1660 3520 0 0 {name=l214 sig_type=std_logic lab=trb2}
C {lab_pin.sym} 1700 3550 0 1 {name=l215 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1700 3520 0 1 {name=l216 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3520 0 0 {name=MPVN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 3550 0 1 {name=l217 sig_type=std_logic lab=tb2n}
C {lab_pin.sym} 2080 3520 0 0 {name=l218 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 2120 3490 0 1 {name=l219 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2120 3520 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3840 0 0 {name=CTN3
model=cap_cmim
w=3.945u
l=3.945u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 3810 0 1 {name=l221 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 3870 0 1 {name=l222 sig_type=std_logic lab=tb3n}
T {trim unit 24 fF} 40 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3840 0 0 {name=CPTN3
model=cparasitic
C=0.7782f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 3810 0 1 {name=l223 sig_type=std_logic lab=tb3n}
C {lab_pin.sym} 420 3870 0 1 {name=l224 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3840 0 0 {name=MNTN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 3810 0 1 {name=l225 sig_type=std_logic lab=tb3n}
C {lab_pin.sym} 820 3840 0 0 {name=l226 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 860 3870 0 1 {name=l227 sig_type=std_logic lab=oap}
C {lab_pin.sym} 860 3840 0 1 {name=l228 sig_type=std_logic lab=vss}
T {small, drives a few fF} 880 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3840 0 0 {name=MPTN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 3870 0 1 {name=l229 sig_type=std_logic lab=tb3n}
C {lab_pin.sym} 1240 3840 0 0 {name=l230 sig_type=std_logic lab=trb3}
C {lab_pin.sym} 1280 3810 0 1 {name=l231 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1280 3840 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 1300 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3840 0 0 {name=MNVN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 3810 0 1 {name=l233 sig_type=std_logic lab=tb3n}
C {lab_pin.sym} 1660 3840 0 0 {name=l234 sig_type=std_logic lab=trb3}
C {lab_pin.sym} 1700 3870 0 1 {name=l235 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1700 3840 0 1 {name=l236 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3840 0 0 {name=MPVN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 3870 0 1 {name=l237 sig_type=std_logic lab=tb3n}
C {lab_pin.sym} 2080 3840 0 0 {name=l238 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 2120 3810 0 1 {name=l239 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2120 3840 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4160 0 0 {name=CTN4
model=cap_cmim
w=5.605u
l=5.605u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 4130 0 1 {name=l241 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 4190 0 1 {name=l242 sig_type=std_logic lab=tb4n}
T {trim unit 48 fF} 40 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4160 0 0 {name=CPTN4
model=cparasitic
C=1.5708f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 420 4130 0 1 {name=l243 sig_type=std_logic lab=tb4n}
C {lab_pin.sym} 420 4190 0 1 {name=l244 sig_type=std_logic lab=vss}
T {bottom plate, 0.05 fF/um2} 460 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4160 0 0 {name=MNTN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 4130 0 1 {name=l245 sig_type=std_logic lab=tb4n}
C {lab_pin.sym} 820 4160 0 0 {name=l246 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 860 4190 0 1 {name=l247 sig_type=std_logic lab=oap}
C {lab_pin.sym} 860 4160 0 1 {name=l248 sig_type=std_logic lab=vss}
T {small, drives a few fF} 880 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4160 0 0 {name=MPTN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 4190 0 1 {name=l249 sig_type=std_logic lab=tb4n}
C {lab_pin.sym} 1240 4160 0 0 {name=l250 sig_type=std_logic lab=trb4}
C {lab_pin.sym} 1280 4130 0 1 {name=l251 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1280 4160 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 1300 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4160 0 0 {name=MNVN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 4130 0 1 {name=l253 sig_type=std_logic lab=tb4n}
C {lab_pin.sym} 1660 4160 0 0 {name=l254 sig_type=std_logic lab=trb4}
C {lab_pin.sym} 1700 4190 0 1 {name=l255 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1700 4160 0 1 {name=l256 sig_type=std_logic lab=vss}
T {small, drives a few fF} 1720 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4160 0 0 {name=MPVN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 4190 0 1 {name=l257 sig_type=std_logic lab=tb4n}
C {lab_pin.sym} 2080 4160 0 0 {name=l258 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 2120 4130 0 1 {name=l259 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2120 4160 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {small, drives a few fF} 2140 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4480 0 0 {name=MPRN1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4510 0 1 {name=l261 sig_type=std_logic lab=pm1n}
C {lab_pin.sym} -20 4480 0 0 {name=l262 sig_type=std_logic lab=pm1n}
C {lab_pin.sym} 20 4450 0 1 {name=l263 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 4480 0 1 {name=l264 sig_type=std_logic lab=pm1n}
T {long, leaks only fA} 40 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4480 0 0 {name=MPRN2
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 4510 0 1 {name=l265 sig_type=std_logic lab=pm1n}
C {lab_pin.sym} 400 4480 0 0 {name=l266 sig_type=std_logic lab=pm1n}
C {lab_pin.sym} 440 4450 0 1 {name=l267 sig_type=std_logic lab=prn}
C {lab_pin.sym} 440 4480 0 1 {name=l268 sig_type=std_logic lab=pm1n}
T {long, leaks only fA} 460 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4480 0 0 {name=DWN1
model=cparasitic
C=6.3f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 840 4510 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 4450 0 1 {name=l270 sig_type=std_logic lab=pm1n}
T {middle-node well 4 x 3 um, junction at 0.45 V} 880 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4480 0 0 {name=MPRN3
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 4510 0 1 {name=l271 sig_type=std_logic lab=pm2n}
C {lab_pin.sym} 1240 4480 0 0 {name=l272 sig_type=std_logic lab=pm2n}
C {lab_pin.sym} 1280 4450 0 1 {name=l273 sig_type=std_logic lab=prn}
C {lab_pin.sym} 1280 4480 0 1 {name=l274 sig_type=std_logic lab=pm2n}
T {long, leaks only fA} 1300 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4480 0 0 {name=MPRN4
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 4510 0 1 {name=l275 sig_type=std_logic lab=pm2n}
C {lab_pin.sym} 1660 4480 0 0 {name=l276 sig_type=std_logic lab=pm2n}
C {lab_pin.sym} 1700 4450 0 1 {name=l277 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1700 4480 0 1 {name=l278 sig_type=std_logic lab=pm2n}
T {long, leaks only fA} 1720 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 4480 0 0 {name=DWN2
model=cparasitic
C=6.3f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 2100 4510 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 4450 0 1 {name=l280 sig_type=std_logic lab=pm2n}
T {middle-node well 4 x 3 um, junction at 0.45 V} 2140 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MNSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4770 0 1 {name=l281 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 4800 0 0 {name=l282 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 4830 0 1 {name=l283 sig_type=std_logic lab=oap}
C {lab_pin.sym} 20 4800 0 1 {name=l284 sig_type=std_logic lab=vss}
T {reset short near 0.45 V} 40 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4800 0 0 {name=MPSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 4830 0 1 {name=l285 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 400 4800 0 0 {name=l286 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 440 4770 0 1 {name=l287 sig_type=std_logic lab=oap}
C {lab_pin.sym} 440 4800 0 1 {name=l288 sig_type=std_logic lab=vdd}
T {reset short near 0.45 V} 460 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4800 0 0 {name=D1
model=cparasitic
C=28.7f
spiceprefix=X
format="C@name @pinlist @C"}
C {lab_pin.sym} 840 4830 0 1 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 4770 0 1 {name=l290 sig_type=std_logic lab=vdd}
T {switch PMOS well on vdd, junction at 1.2 V} 880 4845 0 0 0.2 0.2 {}
