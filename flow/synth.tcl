# chopgen synthesis

yosys -import

set kit_cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit_cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set source [expr {[info exists ::env(CHOPGEN_SV)] ? $::env(CHOPGEN_SV) : "rtl/chopgen.sv"}]
set output [expr {[info exists ::env(CHOPGEN_V)] ? $::env(CHOPGEN_V) : "build/chopgen/chopgen.v"}]

# Read the kit cells as black boxes
puts "synth: reading $liberty"
read_liberty -lib $liberty
read_verilog -sv $source
hierarchy -check -top chopgen

# Map to kit cells
# Flops with a Q_N pin are avoided because an unused Q_N would dangle in the SPICE netlist.
synth -top chopgen -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf*
abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_*bufn* -dont_use sg13g2_*invn*
opt_clean -purge

# Tie constants and buffer port-to-port wires
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Check and write the netlist
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
file mkdir [file dirname $output]
write_verilog -noattr -noexpr $output
puts "synth: wrote $output"
