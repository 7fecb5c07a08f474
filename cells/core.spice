* Cliset core amplifier

.subckt core vgp vgn oap oan vcmref ibias vdd vss
xota vgp vgn oap oan pairsrc pairsrc vcmp vcmn vbp ibias vdd vss ota
xcmfb oap oan vcmref vcmp vcmn vbp ibias vdd vss cmfb
.ends core
