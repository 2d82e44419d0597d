# ----------------------------------------------------------------------------
# synth.tcl  yosys mapping of the sequencer to sg13g2_stdcell
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(RTL_LIBERTY)
set source  $::env(RTL_SOURCE)
set output  $::env(RTL_OUTPUT)

# Read
read_liberty -lib $liberty
read_slang $source --top sequencer
hierarchy -check -top sequencer

# Map
# The clock gate is a library cell, so it stays a black box throughout.
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Constants from one shared tie cell each
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert

# Write
tee -o $output.stat stat -liberty $liberty
write_json $output.json
write_verilog -noattr $output.v
