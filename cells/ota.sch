v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA, folded cascode with PMOS input} -400 -120 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vgp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vgn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=oap}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=oan}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=pairsrc}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=pairwell}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcmp}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vcmn}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=vbp}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=8u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.632p ad=0.912p ps=10.96u pd=5.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=ibias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vss}
T {ibias diode, 1 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l_420_-30 lab=nb1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_380_0 lab=ibias}
C {devices/lab_pin.sym} 420 30 2 0 {name=l_420_30 lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l_420_0 lab=vss}
T {0.5 uA into vbp diode} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB1C l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l_820_-30 lab=vbp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_780_0 lab=vcn}
C {devices/lab_pin.sym} 820 30 2 0 {name=l_820_30 lab=nb1}
C {devices/lab_pin.sym} 820 0 2 0 {name=l_820_0 lab=vss}
T {cascode, vbp tracks vdd} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB2 l=16u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l_1220_-30 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_1180_0 lab=vbp}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l_1220_30 lab=vbp}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l_1220_0 lab=vdd}
T {vbp diode, 0.5 uA} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB3 l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l_1620_-30 lab=vbpc}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_1580_0 lab=ibias}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l_1620_30 lab=vss}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l_1620_0 lab=vss}
T {0.5 uA into vbpc} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MB4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l_2020_-30 lab=nbpr}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_1980_0 lab=vbpc}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l_2020_30 lab=vbpc}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l_2020_0 lab=vdd}
T {vbpc diode, two cascode fingers at 0.5 uA} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MBP l=18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=vbpc}
C {devices/lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=nbpr}
C {devices/lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vdd}
T {triode foot, sets PMOS source vsd} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MB5 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 190 2 0 {name=l_420_190 lab=nxr}
C {devices/lab_pin.sym} 380 220 0 0 {name=l_380_220 lab=vbpc}
C {devices/lab_pin.sym} 420 250 2 0 {name=l_420_250 lab=vcn}
C {devices/lab_pin.sym} 420 220 2 0 {name=l_420_220 lab=vdd}
T {copy of MB4, independent of vbp} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MBX l=18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 190 2 0 {name=l_820_190 lab=vdd}
C {devices/lab_pin.sym} 780 220 0 0 {name=l_780_220 lab=vbpc}
C {devices/lab_pin.sym} 820 250 2 0 {name=l_820_250 lab=nxr}
C {devices/lab_pin.sym} 820 220 2 0 {name=l_820_220 lab=vdd}
T {matches MBP} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MB6 l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 190 2 0 {name=l_1220_190 lab=vcn}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l_1180_220 lab=vcn}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l_1220_250 lab=vfref}
C {devices/lab_pin.sym} 1220 220 2 0 {name=l_1220_220 lab=vss}
T {vcn diode, 0.5 uA} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MBN l=24u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 190 2 0 {name=l_1620_190 lab=vfref}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l_1580_220 lab=vcn}
C {devices/lab_pin.sym} 1620 250 2 0 {name=l_1620_250 lab=vss}
C {devices/lab_pin.sym} 1620 220 2 0 {name=l_1620_220 lab=vss}
T {triode foot, vfref tracks sink vdsat} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 0 {name=MT l=16u w=64u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=14.08p ad=12.16p ps=81.2u pd=67.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 190 2 0 {name=l_2020_190 lab=vdd}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l_1980_220 lab=vbp}
C {devices/lab_pin.sym} 2020 250 2 0 {name=l_2020_250 lab=pairsrc}
C {devices/lab_pin.sym} 2020 220 2 0 {name=l_2020_220 lab=vdd}
T {tail 5 uA, long for PSRR} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MIP1 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=pairsrc}
C {devices/lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=vgp}
C {devices/lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=foldn}
C {devices/lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MIP2 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 410 2 0 {name=l_420_410 lab=pairsrc}
C {devices/lab_pin.sym} 380 440 0 0 {name=l_380_440 lab=vgp}
C {devices/lab_pin.sym} 420 470 2 0 {name=l_420_470 lab=foldn}
C {devices/lab_pin.sym} 420 440 2 0 {name=l_420_440 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=MIP3 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 410 2 0 {name=l_820_410 lab=pairsrc}
C {devices/lab_pin.sym} 780 440 0 0 {name=l_780_440 lab=vgp}
C {devices/lab_pin.sym} 820 470 2 0 {name=l_820_470 lab=foldn}
C {devices/lab_pin.sym} 820 440 2 0 {name=l_820_440 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MIP4 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 410 2 0 {name=l_1220_410 lab=pairsrc}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l_1180_440 lab=vgp}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l_1220_470 lab=foldn}
C {devices/lab_pin.sym} 1220 440 2 0 {name=l_1220_440 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 1260 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=MIP5 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 410 2 0 {name=l_1620_410 lab=pairsrc}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l_1580_440 lab=vgp}
C {devices/lab_pin.sym} 1620 470 2 0 {name=l_1620_470 lab=foldn}
C {devices/lab_pin.sym} 1620 440 2 0 {name=l_1620_440 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 1660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 440 0 0 {name=MIN1 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 410 2 0 {name=l_2020_410 lab=pairsrc}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l_1980_440 lab=vgn}
C {devices/lab_pin.sym} 2020 470 2 0 {name=l_2020_470 lab=foldp}
C {devices/lab_pin.sym} 2020 440 2 0 {name=l_2020_440 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 2060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MIN2 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 630 2 0 {name=l_20_630 lab=pairsrc}
C {devices/lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=vgn}
C {devices/lab_pin.sym} 20 690 2 0 {name=l_20_690 lab=foldp}
C {devices/lab_pin.sym} 20 660 2 0 {name=l_20_660 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=MIN3 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 630 2 0 {name=l_420_630 lab=pairsrc}
C {devices/lab_pin.sym} 380 660 0 0 {name=l_380_660 lab=vgn}
C {devices/lab_pin.sym} 420 690 2 0 {name=l_420_690 lab=foldp}
C {devices/lab_pin.sym} 420 660 2 0 {name=l_420_660 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MIN4 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 630 2 0 {name=l_820_630 lab=pairsrc}
C {devices/lab_pin.sym} 780 660 0 0 {name=l_780_660 lab=vgn}
C {devices/lab_pin.sym} 820 690 2 0 {name=l_820_690 lab=foldp}
C {devices/lab_pin.sym} 820 660 2 0 {name=l_820_660 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MIN5 l=1.6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l_1220_630 lab=pairsrc}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l_1180_660 lab=vgn}
C {devices/lab_pin.sym} 1220 690 2 0 {name=l_1220_690 lab=foldp}
C {devices/lab_pin.sym} 1220 660 2 0 {name=l_1220_660 lab=pairwell}
T {weak inversion, 12/1.6 sets gate leak against flicker} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MSP l=8u w=14.4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l_1620_630 lab=foldp}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l_1580_660 lab=ibias}
C {devices/lab_pin.sym} 1620 690 2 0 {name=l_1620_690 lab=vss}
C {devices/lab_pin.sym} 1620 660 2 0 {name=l_1620_660 lab=vss}
T {fixed sink 3 uA, long, low gm} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=MSCP l=8u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=2.184p ad=1.824p ps=15.64u pd=12.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l_2020_630 lab=foldp}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l_1980_660 lab=vcmn}
C {devices/lab_pin.sym} 2020 690 2 0 {name=l_2020_690 lab=vss}
C {devices/lab_pin.sym} 2020 660 2 0 {name=l_2020_660 lab=vss}
T {CMFB sink, vcmn mirror x8} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MCP l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=8.8p ad=7.6p ps=52.4u pd=43.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 850 2 0 {name=l_20_850 lab=oap}
C {devices/lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=vbcp}
C {devices/lab_pin.sym} 20 910 2 0 {name=l_20_910 lab=foldp}
C {devices/lab_pin.sym} 20 880 2 0 {name=l_20_880 lab=vss}
T {NMOS cascode, gain boosted, wide for headroom} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MPCP l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=8.8p ad=7.6p ps=52.4u pd=43.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 850 2 0 {name=l_420_850 lab=topp}
C {devices/lab_pin.sym} 380 880 0 0 {name=l_380_880 lab=vbpc}
C {devices/lab_pin.sym} 420 910 2 0 {name=l_420_910 lab=oap}
C {devices/lab_pin.sym} 420 880 2 0 {name=l_420_880 lab=vdd}
T {PMOS cascode, MB4 finger density} 460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MPSCP l=16u w=96u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=21.12p ad=18.24p ps=119.6u pd=99.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 850 2 0 {name=l_820_850 lab=vdd}
C {devices/lab_pin.sym} 780 880 0 0 {name=l_780_880 lab=vcmp}
C {devices/lab_pin.sym} 820 910 2 0 {name=l_820_910 lab=topp}
C {devices/lab_pin.sym} 820 880 2 0 {name=l_820_880 lab=vdd}
T {CMFB source 2.5 uA, vcmp mirror x10} 860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 880 0 0 {name=COP model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 850 2 0 {name=l_1200_850 lab=oap}
C {devices/lab_pin.sym} 1200 910 2 0 {name=l_1200_910 lab=vss}
T {Cout 2.5 pF} 1260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=MGTP l=16u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 850 2 0 {name=l_1620_850 lab=vdd}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l_1580_880 lab=vbp}
C {devices/lab_pin.sym} 1620 910 2 0 {name=l_1620_910 lab=bstp}
C {devices/lab_pin.sym} 1620 880 2 0 {name=l_1620_880 lab=vdd}
T {booster tail 0.125 uA} 1660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 880 0 0 {name=MGRP l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 850 2 0 {name=l_2020_850 lab=bstp}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l_1980_880 lab=vfref}
C {devices/lab_pin.sym} 2020 910 2 0 {name=l_2020_910 lab=bldp}
C {devices/lab_pin.sym} 2020 880 2 0 {name=l_2020_880 lab=vdd}
T {booster input, reference side} 2060 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MGFP l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l_20_1070 lab=bstp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 lab=foldp}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l_20_1130 lab=vbcp}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l_20_1100 lab=vdd}
T {booster input, fold side} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MGDP l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 1070 2 0 {name=l_420_1070 lab=bldp}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l_380_1100 lab=bldp}
C {devices/lab_pin.sym} 420 1130 2 0 {name=l_420_1130 lab=vss}
C {devices/lab_pin.sym} 420 1100 2 0 {name=l_420_1100 lab=vss}
T {booster mirror, long for ro} 460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MGOP l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 1070 2 0 {name=l_820_1070 lab=vbcp}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l_780_1100 lab=bldp}
C {devices/lab_pin.sym} 820 1130 2 0 {name=l_820_1130 lab=vss}
C {devices/lab_pin.sym} 820 1100 2 0 {name=l_820_1100 lab=vss}
T {booster mirror, long for ro} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MSN l=8u w=14.4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 1070 2 0 {name=l_1220_1070 lab=foldn}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l_1180_1100 lab=ibias}
C {devices/lab_pin.sym} 1220 1130 2 0 {name=l_1220_1130 lab=vss}
C {devices/lab_pin.sym} 1220 1100 2 0 {name=l_1220_1100 lab=vss}
T {fixed sink 3 uA, long, low gm} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MSCN l=8u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=2.184p ad=1.824p ps=15.64u pd=12.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 1070 2 0 {name=l_1620_1070 lab=foldn}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l_1580_1100 lab=vcmn}
C {devices/lab_pin.sym} 1620 1130 2 0 {name=l_1620_1130 lab=vss}
C {devices/lab_pin.sym} 1620 1100 2 0 {name=l_1620_1100 lab=vss}
T {CMFB sink, vcmn mirror x8} 1660 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MCN l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=8.8p ad=7.6p ps=52.4u pd=43.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 1070 2 0 {name=l_2020_1070 lab=oan}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l_1980_1100 lab=vbcn}
C {devices/lab_pin.sym} 2020 1130 2 0 {name=l_2020_1130 lab=foldn}
C {devices/lab_pin.sym} 2020 1100 2 0 {name=l_2020_1100 lab=vss}
T {NMOS cascode, gain boosted, wide for headroom} 2060 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPCN l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=8.8p ad=7.6p ps=52.4u pd=43.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1290 2 0 {name=l_20_1290 lab=topn}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l_-20_1320 lab=vbpc}
C {devices/lab_pin.sym} 20 1350 2 0 {name=l_20_1350 lab=oan}
C {devices/lab_pin.sym} 20 1320 2 0 {name=l_20_1320 lab=vdd}
T {PMOS cascode, MB4 finger density} 60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1320 0 0 {name=MPSCN l=16u w=96u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=21.12p ad=18.24p ps=119.6u pd=99.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 1290 2 0 {name=l_420_1290 lab=vdd}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l_380_1320 lab=vcmp}
C {devices/lab_pin.sym} 420 1350 2 0 {name=l_420_1350 lab=topn}
C {devices/lab_pin.sym} 420 1320 2 0 {name=l_420_1320 lab=vdd}
T {CMFB source 2.5 uA, vcmp mirror x10} 460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1320 0 0 {name=CON model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1290 2 0 {name=l_800_1290 lab=oan}
C {devices/lab_pin.sym} 800 1350 2 0 {name=l_800_1350 lab=vss}
T {Cout 2.5 pF} 860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MGTN l=16u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 1290 2 0 {name=l_1220_1290 lab=vdd}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l_1180_1320 lab=vbp}
C {devices/lab_pin.sym} 1220 1350 2 0 {name=l_1220_1350 lab=bstn}
C {devices/lab_pin.sym} 1220 1320 2 0 {name=l_1220_1320 lab=vdd}
T {booster tail 0.125 uA} 1260 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MGRN l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 1290 2 0 {name=l_1620_1290 lab=bstn}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l_1580_1320 lab=vfref}
C {devices/lab_pin.sym} 1620 1350 2 0 {name=l_1620_1350 lab=bldn}
C {devices/lab_pin.sym} 1620 1320 2 0 {name=l_1620_1320 lab=vdd}
T {booster input, reference side} 1660 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1320 0 0 {name=MGFN l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 1290 2 0 {name=l_2020_1290 lab=bstn}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l_1980_1320 lab=foldn}
C {devices/lab_pin.sym} 2020 1350 2 0 {name=l_2020_1350 lab=vbcn}
C {devices/lab_pin.sym} 2020 1320 2 0 {name=l_2020_1320 lab=vdd}
T {booster input, fold side} 2060 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MGDN l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l_20_1510 lab=bldn}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l_-20_1540 lab=bldn}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l_20_1570 lab=vss}
C {devices/lab_pin.sym} 20 1540 2 0 {name=l_20_1540 lab=vss}
T {booster mirror, long for ro} 60 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MGON l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 1510 2 0 {name=l_420_1510 lab=vbcn}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l_380_1540 lab=bldn}
C {devices/lab_pin.sym} 420 1570 2 0 {name=l_420_1570 lab=vss}
C {devices/lab_pin.sym} 420 1540 2 0 {name=l_420_1540 lab=vss}
T {booster mirror, long for ro} 460 1520 0 0 0.2 0.2 {}
