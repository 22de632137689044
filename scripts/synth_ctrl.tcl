# Control logic synthesis

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set output [file join $root build ctrl]
file mkdir $output

# Pick the top
set top bilrot_ctrl
if {[info exists ::env(CTRL_TOP)] && $::env(CTRL_TOP) ne ""} {
  set top $::env(CTRL_TOP)
}

# Read the cells and the design
# Every top is built from the single rotator's module, so its file is always read.
read_liberty -lib $liberty
set sources [list [file join $root rtl bilrot_ctrl.sv]]
if {$top ne "bilrot_ctrl"} {
  lappend sources [file join $root rtl $top.sv]
}
read_verilog -sv -I [file join $root rtl] {*}$sources
synth -top $top -flatten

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
write_json [file join $output $top.json]
write_verilog -noattr [file join $output $top.v]
