v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core, OTA with its common-mode feedback} -400 -120 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vgp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vgn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=oap}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=oan}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vcmref}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {cells/ota.sym} 400 0 0 0 {name=xota}
C {devices/lab_pin.sym} 320 10 0 0 {name=l_320_10 lab=vgp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_320_30 lab=vgn}
C {devices/lab_pin.sym} 320 50 0 0 {name=l_320_50 lab=vcmp}
C {devices/lab_pin.sym} 320 70 0 0 {name=l_320_70 lab=vcmn}
C {devices/lab_pin.sym} 480 10 2 0 {name=l_480_10 lab=oap}
C {devices/lab_pin.sym} 480 30 2 0 {name=l_480_30 lab=oan}
C {devices/lab_pin.sym} 480 50 2 0 {name=l_480_50 lab=pairsrc}
C {devices/lab_pin.sym} 480 70 2 0 {name=l_480_70 lab=pairsrc}
C {devices/lab_pin.sym} 480 90 2 0 {name=l_480_90 lab=vbp}
C {devices/lab_pin.sym} 480 110 2 0 {name=l_480_110 lab=ibias}
C {devices/lab_pin.sym} 480 130 2 0 {name=l_480_130 lab=vdd}
C {devices/lab_pin.sym} 480 150 2 0 {name=l_480_150 lab=vss}
T {input pair well on the common source} 520 60 0 0 0.2 0.2 {}
C {cells/cmfb.sym} 400 400 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 320 410 0 0 {name=l_320_410 lab=oap}
C {devices/lab_pin.sym} 320 430 0 0 {name=l_320_430 lab=oan}
C {devices/lab_pin.sym} 320 450 0 0 {name=l_320_450 lab=vbp}
C {devices/lab_pin.sym} 320 470 0 0 {name=l_320_470 lab=ibias}
C {devices/lab_pin.sym} 480 410 2 0 {name=l_480_410 lab=vcmref}
C {devices/lab_pin.sym} 480 430 2 0 {name=l_480_430 lab=vcmp}
C {devices/lab_pin.sym} 480 450 2 0 {name=l_480_450 lab=vcmn}
C {devices/lab_pin.sym} 480 470 2 0 {name=l_480_470 lab=vdd}
C {devices/lab_pin.sym} 480 490 2 0 {name=l_480_490 lab=vss}
