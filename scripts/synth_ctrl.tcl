# Control logic synthesis

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set output [file join $root build ctrl]
file mkdir $output

# Read the cells and the design
read_liberty -lib $liberty
read_verilog -sv -I [file join $root rtl] [file join $root rtl bilrot_ctrl.sv]
synth -top bilrot_ctrl -flatten

# Map to kit cells
# The low-power cells carry extra supply pins that the flat netlist cannot
# tie, so they are kept out of the mapping.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Drive constants from tie cells and buffer port feedthroughs
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean

# Report and write
check -assert
stat -liberty $liberty
write_json [file join $output bilrot_ctrl.json]
write_verilog -noattr [file join $output bilrot_ctrl.v]
