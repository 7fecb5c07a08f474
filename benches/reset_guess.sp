* First guess for the reset-state operating point of the whole amplifier
* With its PMOS sources set by the common-mode feedback alone, the OTA's
* operating point from ngspice's own first guess failed at ss, 0 C and once
* under mismatch at tt (design notes, reset operating point on the rebuilt
* OTA). These nodesets start the outputs and the virtual grounds, which reset
* ties together, at about the output common mode that the reference gives,
* 0.61 of vdd less some 0.35 V. ngspice releases them once they have served,
* so the operating point is the circuit's own.
.nodeset v(xdut.xamp.oap)={0.61*(vdd-0.35)} v(xdut.xamp.oan)={0.61*(vdd-0.35)}
.nodeset v(xdut.xamp.vgp)={0.61*(vdd-0.35)} v(xdut.xamp.vgn)={0.61*(vdd-0.35)}
