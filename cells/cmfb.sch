v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback and reference} -400 -120 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=oap}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=oan}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vcmref}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vcmp}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vcmn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=oap}
C {devices/lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=sna1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vss}
T {NMOS sense, high CM} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNA2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l_420_-30 lab=vcmp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_380_0 lab=vcmref}
C {devices/lab_pin.sym} 420 30 2 0 {name=l_420_30 lab=sna2}
C {devices/lab_pin.sym} 420 0 2 0 {name=l_420_0 lab=vss}
T {NMOS sense, reference side} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNTA1A l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l_820_-30 lab=sna1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_780_0 lab=ibias}
C {devices/lab_pin.sym} 820 30 2 0 {name=l_820_30 lab=sna1_1}
C {devices/lab_pin.sym} 820 0 2 0 {name=l_820_0 lab=vss}
T {split tail 0.125 uA, one of four in series} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNTA1B l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l_1220_-30 lab=sna1_1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_1180_0 lab=ibias}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l_1220_30 lab=sna1_2}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l_1220_0 lab=vss}
T {tail stack} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNTA1C l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l_1620_-30 lab=sna1_2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_1580_0 lab=ibias}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l_1620_30 lab=sna1_3}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l_1620_0 lab=vss}
T {tail stack} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNTA1D l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l_2020_-30 lab=sna1_3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_1980_0 lab=ibias}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l_2020_30 lab=vss}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l_2020_0 lab=vss}
T {tail stack} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNTA2A l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=sna2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=ibias}
C {devices/lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=sna2_1}
C {devices/lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vss}
T {split tail 0.125 uA, one of four in series} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MNTA2B l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 190 2 0 {name=l_420_190 lab=sna2_1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l_380_220 lab=ibias}
C {devices/lab_pin.sym} 420 250 2 0 {name=l_420_250 lab=sna2_2}
C {devices/lab_pin.sym} 420 220 2 0 {name=l_420_220 lab=vss}
T {tail stack} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MNTA2C l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 190 2 0 {name=l_820_190 lab=sna2_2}
C {devices/lab_pin.sym} 780 220 0 0 {name=l_780_220 lab=ibias}
C {devices/lab_pin.sym} 820 250 2 0 {name=l_820_250 lab=sna2_3}
C {devices/lab_pin.sym} 820 220 2 0 {name=l_820_220 lab=vss}
T {tail stack} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNTA2D l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 190 2 0 {name=l_1220_190 lab=sna2_3}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l_1180_220 lab=ibias}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l_1220_250 lab=vss}
C {devices/lab_pin.sym} 1220 220 2 0 {name=l_1220_220 lab=vss}
T {tail stack} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 220 0 0 {name=RNDA w=0.5e-6 l=845e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 190 2 0 {name=l_1600_190 lab=sna1}
C {devices/lab_pin.sym} 1600 250 2 0 {name=l_1600_250 lab=sna2}
T {degeneration, range 0.3 V} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=MNB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 190 2 0 {name=l_2020_190 lab=vdd}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l_1980_220 lab=oan}
C {devices/lab_pin.sym} 2020 250 2 0 {name=l_2020_250 lab=snb1}
C {devices/lab_pin.sym} 2020 220 2 0 {name=l_2020_220 lab=vss}
T {NMOS sense, high CM} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=vcmp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=vcmref}
C {devices/lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=snb2}
C {devices/lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vss}
T {NMOS sense, reference side} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MNTB1A l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 410 2 0 {name=l_420_410 lab=snb1}
C {devices/lab_pin.sym} 380 440 0 0 {name=l_380_440 lab=ibias}
C {devices/lab_pin.sym} 420 470 2 0 {name=l_420_470 lab=snb1_1}
C {devices/lab_pin.sym} 420 440 2 0 {name=l_420_440 lab=vss}
T {split tail 0.125 uA, one of four in series} 460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MNTB1B l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 410 2 0 {name=l_820_410 lab=snb1_1}
C {devices/lab_pin.sym} 780 440 0 0 {name=l_780_440 lab=ibias}
C {devices/lab_pin.sym} 820 470 2 0 {name=l_820_470 lab=snb1_2}
C {devices/lab_pin.sym} 820 440 2 0 {name=l_820_440 lab=vss}
T {tail stack} 860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNTB1C l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 410 2 0 {name=l_1220_410 lab=snb1_2}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l_1180_440 lab=ibias}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l_1220_470 lab=snb1_3}
C {devices/lab_pin.sym} 1220 440 2 0 {name=l_1220_440 lab=vss}
T {tail stack} 1260 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=MNTB1D l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 410 2 0 {name=l_1620_410 lab=snb1_3}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l_1580_440 lab=ibias}
C {devices/lab_pin.sym} 1620 470 2 0 {name=l_1620_470 lab=vss}
C {devices/lab_pin.sym} 1620 440 2 0 {name=l_1620_440 lab=vss}
T {tail stack} 1660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 440 0 0 {name=MNTB2A l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 410 2 0 {name=l_2020_410 lab=snb2}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l_1980_440 lab=ibias}
C {devices/lab_pin.sym} 2020 470 2 0 {name=l_2020_470 lab=snb2_1}
C {devices/lab_pin.sym} 2020 440 2 0 {name=l_2020_440 lab=vss}
T {split tail 0.125 uA, one of four in series} 2060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNTB2B l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 630 2 0 {name=l_20_630 lab=snb2_1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=ibias}
C {devices/lab_pin.sym} 20 690 2 0 {name=l_20_690 lab=snb2_2}
C {devices/lab_pin.sym} 20 660 2 0 {name=l_20_660 lab=vss}
T {tail stack} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MNTB2C l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 630 2 0 {name=l_420_630 lab=snb2_2}
C {devices/lab_pin.sym} 380 660 0 0 {name=l_380_660 lab=ibias}
C {devices/lab_pin.sym} 420 690 2 0 {name=l_420_690 lab=snb2_3}
C {devices/lab_pin.sym} 420 660 2 0 {name=l_420_660 lab=vss}
T {tail stack} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MNTB2D l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 630 2 0 {name=l_820_630 lab=snb2_3}
C {devices/lab_pin.sym} 780 660 0 0 {name=l_780_660 lab=ibias}
C {devices/lab_pin.sym} 820 690 2 0 {name=l_820_690 lab=vss}
C {devices/lab_pin.sym} 820 660 2 0 {name=l_820_660 lab=vss}
T {tail stack} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 660 0 0 {name=RNDB w=0.5e-6 l=845e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 630 2 0 {name=l_1200_630 lab=snb1}
C {devices/lab_pin.sym} 1200 690 2 0 {name=l_1200_690 lab=snb2}
T {degeneration, range 0.3 V} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=MPC1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l_1620_630 lab=spc1}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l_1580_660 lab=oap}
C {devices/lab_pin.sym} 1620 690 2 0 {name=l_1620_690 lab=vss}
C {devices/lab_pin.sym} 1620 660 2 0 {name=l_1620_660 lab=vdd}
T {PMOS sense, low CM} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 660 0 0 {name=MPC2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l_2020_630 lab=spc2}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l_1980_660 lab=vcmref}
C {devices/lab_pin.sym} 2020 690 2 0 {name=l_2020_690 lab=vcmn}
C {devices/lab_pin.sym} 2020 660 2 0 {name=l_2020_660 lab=vdd}
T {PMOS sense, reference side} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPTC1A l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 850 2 0 {name=l_20_850 lab=vdd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=vbp}
C {devices/lab_pin.sym} 20 910 2 0 {name=l_20_910 lab=spc1_3}
C {devices/lab_pin.sym} 20 880 2 0 {name=l_20_880 lab=vdd}
T {split tail 0.125 uA, one of four in series} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MPTC1B l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 850 2 0 {name=l_420_850 lab=spc1_3}
C {devices/lab_pin.sym} 380 880 0 0 {name=l_380_880 lab=vbp}
C {devices/lab_pin.sym} 420 910 2 0 {name=l_420_910 lab=spc1_2}
C {devices/lab_pin.sym} 420 880 2 0 {name=l_420_880 lab=vdd}
T {tail stack} 460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MPTC1C l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 850 2 0 {name=l_820_850 lab=spc1_2}
C {devices/lab_pin.sym} 780 880 0 0 {name=l_780_880 lab=vbp}
C {devices/lab_pin.sym} 820 910 2 0 {name=l_820_910 lab=spc1_1}
C {devices/lab_pin.sym} 820 880 2 0 {name=l_820_880 lab=vdd}
T {tail stack} 860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MPTC1D l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 850 2 0 {name=l_1220_850 lab=spc1_1}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l_1180_880 lab=vbp}
C {devices/lab_pin.sym} 1220 910 2 0 {name=l_1220_910 lab=spc1}
C {devices/lab_pin.sym} 1220 880 2 0 {name=l_1220_880 lab=vdd}
T {tail stack} 1260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=MPTC2A l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 850 2 0 {name=l_1620_850 lab=vdd}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l_1580_880 lab=vbp}
C {devices/lab_pin.sym} 1620 910 2 0 {name=l_1620_910 lab=spc2_3}
C {devices/lab_pin.sym} 1620 880 2 0 {name=l_1620_880 lab=vdd}
T {split tail 0.125 uA, one of four in series} 1660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 880 0 0 {name=MPTC2B l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 850 2 0 {name=l_2020_850 lab=spc2_3}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l_1980_880 lab=vbp}
C {devices/lab_pin.sym} 2020 910 2 0 {name=l_2020_910 lab=spc2_2}
C {devices/lab_pin.sym} 2020 880 2 0 {name=l_2020_880 lab=vdd}
T {tail stack} 2060 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPTC2C l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l_20_1070 lab=spc2_2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 lab=vbp}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l_20_1130 lab=spc2_1}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l_20_1100 lab=vdd}
T {tail stack} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MPTC2D l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 1070 2 0 {name=l_420_1070 lab=spc2_1}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l_380_1100 lab=vbp}
C {devices/lab_pin.sym} 420 1130 2 0 {name=l_420_1130 lab=spc2}
C {devices/lab_pin.sym} 420 1100 2 0 {name=l_420_1100 lab=vdd}
T {tail stack} 460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1100 0 0 {name=RPDC w=0.5e-6 l=845e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1070 2 0 {name=l_800_1070 lab=spc1}
C {devices/lab_pin.sym} 800 1130 2 0 {name=l_800_1130 lab=spc2}
T {degeneration, range 0.3 V} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPD1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 1070 2 0 {name=l_1220_1070 lab=spd1}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l_1180_1100 lab=oan}
C {devices/lab_pin.sym} 1220 1130 2 0 {name=l_1220_1130 lab=vss}
C {devices/lab_pin.sym} 1220 1100 2 0 {name=l_1220_1100 lab=vdd}
T {PMOS sense, low CM} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MPD2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 1070 2 0 {name=l_1620_1070 lab=spd2}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l_1580_1100 lab=vcmref}
C {devices/lab_pin.sym} 1620 1130 2 0 {name=l_1620_1130 lab=vcmn}
C {devices/lab_pin.sym} 1620 1100 2 0 {name=l_1620_1100 lab=vdd}
T {PMOS sense, reference side} 1660 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MPTD1A l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 1070 2 0 {name=l_2020_1070 lab=vdd}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l_1980_1100 lab=vbp}
C {devices/lab_pin.sym} 2020 1130 2 0 {name=l_2020_1130 lab=spd1_3}
C {devices/lab_pin.sym} 2020 1100 2 0 {name=l_2020_1100 lab=vdd}
T {split tail 0.125 uA, one of four in series} 2060 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPTD1B l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1290 2 0 {name=l_20_1290 lab=spd1_3}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l_-20_1320 lab=vbp}
C {devices/lab_pin.sym} 20 1350 2 0 {name=l_20_1350 lab=spd1_2}
C {devices/lab_pin.sym} 20 1320 2 0 {name=l_20_1320 lab=vdd}
T {tail stack} 60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1320 0 0 {name=MPTD1C l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 1290 2 0 {name=l_420_1290 lab=spd1_2}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l_380_1320 lab=vbp}
C {devices/lab_pin.sym} 420 1350 2 0 {name=l_420_1350 lab=spd1_1}
C {devices/lab_pin.sym} 420 1320 2 0 {name=l_420_1320 lab=vdd}
T {tail stack} 460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1320 0 0 {name=MPTD1D l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 1290 2 0 {name=l_820_1290 lab=spd1_1}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l_780_1320 lab=vbp}
C {devices/lab_pin.sym} 820 1350 2 0 {name=l_820_1350 lab=spd1}
C {devices/lab_pin.sym} 820 1320 2 0 {name=l_820_1320 lab=vdd}
T {tail stack} 860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MPTD2A l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 1290 2 0 {name=l_1220_1290 lab=vdd}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l_1180_1320 lab=vbp}
C {devices/lab_pin.sym} 1220 1350 2 0 {name=l_1220_1350 lab=spd2_3}
C {devices/lab_pin.sym} 1220 1320 2 0 {name=l_1220_1320 lab=vdd}
T {split tail 0.125 uA, one of four in series} 1260 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MPTD2B l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 1290 2 0 {name=l_1620_1290 lab=spd2_3}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l_1580_1320 lab=vbp}
C {devices/lab_pin.sym} 1620 1350 2 0 {name=l_1620_1350 lab=spd2_2}
C {devices/lab_pin.sym} 1620 1320 2 0 {name=l_1620_1320 lab=vdd}
T {tail stack} 1660 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1320 0 0 {name=MPTD2C l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 1290 2 0 {name=l_2020_1290 lab=spd2_2}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l_1980_1320 lab=vbp}
C {devices/lab_pin.sym} 2020 1350 2 0 {name=l_2020_1350 lab=spd2_1}
C {devices/lab_pin.sym} 2020 1320 2 0 {name=l_2020_1320 lab=vdd}
T {tail stack} 2060 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPTD2D l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l_20_1510 lab=spd2_1}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l_-20_1540 lab=vbp}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l_20_1570 lab=spd2}
C {devices/lab_pin.sym} 20 1540 2 0 {name=l_20_1540 lab=vdd}
T {tail stack} 60 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1540 0 0 {name=RPDD w=0.5e-6 l=845e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1510 2 0 {name=l_400_1510 lab=spd1}
C {devices/lab_pin.sym} 400 1570 2 0 {name=l_400_1570 lab=spd2}
T {degeneration, range 0.3 V} 460 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1540 0 0 {name=MLP l=16u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.264p ad=3.264p ps=19.88u pd=19.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 1510 2 0 {name=l_820_1510 lab=vdd}
C {devices/lab_pin.sym} 780 1540 0 0 {name=l_780_1540 lab=vcmp}
C {devices/lab_pin.sym} 820 1570 2 0 {name=l_820_1570 lab=vcmp}
C {devices/lab_pin.sym} 820 1540 2 0 {name=l_820_1540 lab=vdd}
T {vcmp diode, one OTA finger} 860 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=MLN l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 1510 2 0 {name=l_1220_1510 lab=vcmn}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l_1180_1540 lab=vcmn}
C {devices/lab_pin.sym} 1220 1570 2 0 {name=l_1220_1570 lab=vss}
C {devices/lab_pin.sym} 1220 1540 2 0 {name=l_1220_1540 lab=vss}
T {vcmn diode, one OTA finger} 1260 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1540 0 0 {name=MRD l=1.6u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 1510 2 0 {name=l_1620_1510 lab=vdd}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l_1580_1540 lab=refdiode}
C {devices/lab_pin.sym} 1620 1570 2 0 {name=l_1620_1570 lab=refdiode}
C {devices/lab_pin.sym} 1620 1540 2 0 {name=l_1620_1540 lab=vdd}
T {pair density, vcmref tracks the pair vsg} 1660 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1540 0 0 {name=RSA w=0.5e-6 l=1170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1510 2 0 {name=l_2000_1510 lab=refdiode}
C {devices/lab_pin.sym} 2000 1570 2 0 {name=l_2000_1570 lab=vcmref}
T {vcmref 0.61 of vdd less vsg} 2060 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1760 0 0 {name=RSB w=0.5e-6 l=1830e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1730 2 0 {name=l_0_1730 lab=vcmref}
C {devices/lab_pin.sym} 0 1790 2 0 {name=l_0_1790 lab=vss}
T {matched to RSA, 85 nA} 60 1740 0 0 0.2 0.2 {}
