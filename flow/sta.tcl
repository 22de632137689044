# Routed control logic timing at one corner

foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_DESIGN} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# Load the routed design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design $::env(FLOW_DESIGN)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check constraints
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked logic"
}

# Check annotation
# A driver with no net (the clock tree's dummy load) has nothing to annotate,
# so only drivers of a net count as misses. get_nets gives NULL for such a pin.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missed {}
foreach line [split $annotation "\n"] {
  if {[regexp {^\s+(\S+)$} $line -> name]} {
    set pin [get_pins -quiet $name]
    if {$pin eq ""} {
      set pin [get_ports -quiet $name]
    }
    set net [expr {$pin eq "" ? "" : [get_nets -quiet -of_objects $pin]}]
    if {$pin eq "" || ($net ne "" && $net ne "NULL")} {
      lappend missed $name
    }
  }
}
if {[llength $missed] > 0} {
  error "the SPEF leaves [llength $missed] driven nets unannotated: [lrange $missed 0 9]"
}

# Report worst paths
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
