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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNTA1 l=8u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2142p ad=0.2142p ps=1.94u pd=1.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l_820_-30 lab=sna1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_780_0 lab=ibias}
C {devices/lab_pin.sym} 820 30 2 0 {name=l_820_30 lab=vss}
C {devices/lab_pin.sym} 820 0 2 0 {name=l_820_0 lab=vss}
T {split tail 0.125 uA} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNTA2 l=8u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2142p ad=0.2142p ps=1.94u pd=1.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l_1220_-30 lab=sna2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_1180_0 lab=ibias}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l_1220_30 lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l_1220_0 lab=vss}
T {split tail 0.125 uA} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNDA l=210u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l_1620_-30 lab=sna1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_1580_0 lab=vdd}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l_1620_30 lab=sna2}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l_1620_0 lab=vss}
T {triode degeneration} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l_2020_-30 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_1980_0 lab=oan}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l_2020_30 lab=snb1}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l_2020_0 lab=vss}
T {NMOS sense, high CM} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=vcmp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=vcmref}
C {devices/lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=snb2}
C {devices/lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vss}
T {NMOS sense, reference side} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MNTB1 l=8u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2142p ad=0.2142p ps=1.94u pd=1.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 190 2 0 {name=l_420_190 lab=snb1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l_380_220 lab=ibias}
C {devices/lab_pin.sym} 420 250 2 0 {name=l_420_250 lab=vss}
C {devices/lab_pin.sym} 420 220 2 0 {name=l_420_220 lab=vss}
T {split tail 0.125 uA} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MNTB2 l=8u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2142p ad=0.2142p ps=1.94u pd=1.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 190 2 0 {name=l_820_190 lab=snb2}
C {devices/lab_pin.sym} 780 220 0 0 {name=l_780_220 lab=ibias}
C {devices/lab_pin.sym} 820 250 2 0 {name=l_820_250 lab=vss}
C {devices/lab_pin.sym} 820 220 2 0 {name=l_820_220 lab=vss}
T {split tail 0.125 uA} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNDB l=210u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 190 2 0 {name=l_1220_190 lab=snb1}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l_1180_220 lab=vdd}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l_1220_250 lab=snb2}
C {devices/lab_pin.sym} 1220 220 2 0 {name=l_1220_220 lab=vss}
T {triode degeneration} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MPC1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 190 2 0 {name=l_1620_190 lab=spc1}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l_1580_220 lab=oap}
C {devices/lab_pin.sym} 1620 250 2 0 {name=l_1620_250 lab=vss}
C {devices/lab_pin.sym} 1620 220 2 0 {name=l_1620_220 lab=vdd}
T {PMOS sense, low CM} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 0 {name=MPC2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 190 2 0 {name=l_2020_190 lab=spc2}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l_1980_220 lab=vcmref}
C {devices/lab_pin.sym} 2020 250 2 0 {name=l_2020_250 lab=vcmn}
C {devices/lab_pin.sym} 2020 220 2 0 {name=l_2020_220 lab=vdd}
T {PMOS sense, reference side} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPTC1 l=64u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=vbp}
C {devices/lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=spc1}
C {devices/lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vdd}
T {split tail 0.125 uA} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MPTC2 l=64u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 410 2 0 {name=l_420_410 lab=vdd}
C {devices/lab_pin.sym} 380 440 0 0 {name=l_380_440 lab=vbp}
C {devices/lab_pin.sym} 420 470 2 0 {name=l_420_470 lab=spc2}
C {devices/lab_pin.sym} 420 440 2 0 {name=l_420_440 lab=vdd}
T {split tail 0.125 uA} 460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 440 0 0 {name=RPDC w=0.5e-6 l=845e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 410 2 0 {name=l_800_410 lab=spc1}
C {devices/lab_pin.sym} 800 470 2 0 {name=l_800_470 lab=spc2}
T {degeneration, range 0.3 V} 860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MPD1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 410 2 0 {name=l_1220_410 lab=spd1}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l_1180_440 lab=oan}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l_1220_470 lab=vss}
C {devices/lab_pin.sym} 1220 440 2 0 {name=l_1220_440 lab=vdd}
T {PMOS sense, low CM} 1260 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=MPD2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 410 2 0 {name=l_1620_410 lab=spd2}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l_1580_440 lab=vcmref}
C {devices/lab_pin.sym} 1620 470 2 0 {name=l_1620_470 lab=vcmn}
C {devices/lab_pin.sym} 1620 440 2 0 {name=l_1620_440 lab=vdd}
T {PMOS sense, reference side} 1660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 440 0 0 {name=MPTD1 l=64u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 410 2 0 {name=l_2020_410 lab=vdd}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l_1980_440 lab=vbp}
C {devices/lab_pin.sym} 2020 470 2 0 {name=l_2020_470 lab=spd1}
C {devices/lab_pin.sym} 2020 440 2 0 {name=l_2020_440 lab=vdd}
T {split tail 0.125 uA} 2060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPTD2 l=64u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 630 2 0 {name=l_20_630 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=vbp}
C {devices/lab_pin.sym} 20 690 2 0 {name=l_20_690 lab=spd2}
C {devices/lab_pin.sym} 20 660 2 0 {name=l_20_660 lab=vdd}
T {split tail 0.125 uA} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 660 0 0 {name=RPDD w=0.5e-6 l=845e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 630 2 0 {name=l_400_630 lab=spd1}
C {devices/lab_pin.sym} 400 690 2 0 {name=l_400_690 lab=spd2}
T {degeneration, range 0.3 V} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MLP l=16u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.088p ad=1.088p ps=7.08u pd=7.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 630 2 0 {name=l_820_630 lab=vdd}
C {devices/lab_pin.sym} 780 660 0 0 {name=l_780_660 lab=vcmp}
C {devices/lab_pin.sym} 820 690 2 0 {name=l_820_690 lab=vcmp}
C {devices/lab_pin.sym} 820 660 2 0 {name=l_820_660 lab=vdd}
T {vcmp diode, one OTA finger} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MLN l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l_1220_630 lab=vcmn}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l_1180_660 lab=vcmn}
C {devices/lab_pin.sym} 1220 690 2 0 {name=l_1220_690 lab=vss}
C {devices/lab_pin.sym} 1220 660 2 0 {name=l_1220_660 lab=vss}
T {vcmn diode, one OTA finger} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MRS l=8u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3264p ad=0.3264p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l_1620_630 lab=refgate}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l_1580_660 lab=ibias}
C {devices/lab_pin.sym} 1620 690 2 0 {name=l_1620_690 lab=vss}
C {devices/lab_pin.sym} 1620 660 2 0 {name=l_1620_660 lab=vss}
T {XMB3 density at 0.2 uA} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 660 0 0 {name=MRD l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l_2020_630 lab=reftop}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l_1980_660 lab=refgate}
C {devices/lab_pin.sym} 2020 690 2 0 {name=l_2020_690 lab=refgate}
C {devices/lab_pin.sym} 2020 660 2 0 {name=l_2020_660 lab=vdd}
T {XMB4 density, MRS vds as XMB3} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 880 0 0 {name=RRT w=0.5e-6 l=372.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 850 2 0 {name=l_0_850 lab=vdd}
C {devices/lab_pin.sym} 0 910 2 0 {name=l_0_910 lab=reftop}
T {RBP x 2.5, reftop follows topp} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MRF l=16u w=2.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.8704p ad=0.8704p ps=5.8u pd=5.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 850 2 0 {name=l_420_850 lab=vdd}
C {devices/lab_pin.sym} 380 880 0 0 {name=l_380_880 lab=vbp}
C {devices/lab_pin.sym} 420 910 2 0 {name=l_420_910 lab=refbottom}
C {devices/lab_pin.sym} 420 880 2 0 {name=l_420_880 lab=vdd}
T {XMB2 density at 0.2 uA} 460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 880 0 0 {name=RRB w=0.5e-6 l=1342.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 850 2 0 {name=l_1200_850 lab=refbottom}
C {devices/lab_pin.sym} 1200 910 2 0 {name=l_1200_910 lab=vss}
T {RBN x 2.5, refbottom follows the fold nodes} 1260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 880 0 0 {name=RSA w=0.5e-6 l=1000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 850 2 0 {name=l_1600_850 lab=reftop}
C {devices/lab_pin.sym} 1600 910 2 0 {name=l_1600_910 lab=vcmref}
T {vcmref midway, split 0.1 uA} 1660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 880 0 0 {name=RSB w=0.5e-6 l=1000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 850 2 0 {name=l_2000_850 lab=vcmref}
C {devices/lab_pin.sym} 2000 910 2 0 {name=l_2000_910 lab=refbottom}
T {matched to RSA, rhigh for area} 2060 860 0 0 0.2 0.2 {}
