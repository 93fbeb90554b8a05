# One Liberty corner of the routed sequencer for logic/seq_flow.sh; prints seq_flow_NAME = number.
proc figure {name value} {
  if {![string is double -strict $value] || abs($value) >= 1e29} {
    error "seq_flow.tcl: $name is not a finite number: '$value'"
  }
  puts "seq_flow_$name = $value"
}

proc quiet {script} {
  sta::redirect_string_begin
  if {[catch {uplevel 1 $script} msg]} {
    sta::redirect_string_end
    error $msg
  }
  return [sta::redirect_string_end]
}

read_liberty $::env(SEQ_FLOW_LIB)
read_db $::env(SEQ_FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_FLOW_SDC)
# after the SDC's loads
read_spef $::env(SEQ_FLOW_SPEF)

# PARASITICS
# every driver with a net has the flow's extraction (CTS's dummy loads drive none)
set annotation [quiet {report_parasitic_annotation -report_unannotated}]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> n_unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> n_partial]} {
  error "seq_flow.tcl: unparsed parasitic annotation report:\n$annotation"
}
if {$n_partial > 0} { error "seq_flow.tcl: $n_partial drivers partially annotated:\n$annotation" }
set listed 0
foreach line [split $annotation "\n"] {
  if {[regexp {^\s+(\S+/\S+)\s*$} $line -> pin_name]} {
    incr listed
    if {[[get_pins $pin_name] net] ne "NULL"} {
      error "seq_flow.tcl: $pin_name drives a net without parasitics"
    }
  }
}
if {$listed != $n_unannotated} {
  error "seq_flow.tcl: $n_unannotated unannotated drivers, $listed listed:\n$annotation"
}

# SLACK
# every path end: setup, recovery, gating and outputs late; hold, removal early
figure setup_slack_ns [worst_slack -max]
figure hold_slack_ns [worst_slack -min]

# ELECTRICAL
# the report first: without it the fanout count crashes (OpenROAD 26Q2); each section shows a limit
set checks [quiet {report_check_types -max_slew -max_capacitance -max_fanout}]
foreach section {"max slew" "max fanout" "max capacitance"} {
  if {![regexp "(^|\n)$section\n" $checks]} {
    error "seq_flow.tcl: no $section limit checked:\n$checks"
  }
}
figure max_slew_violations [sta::max_slew_violation_count]
figure max_cap_violations [sta::max_capacitance_violation_count]
figure max_fanout_violations [sta::max_fanout_violation_count]

# LAYOUT
# once, from the routed database: the detailed router's markers and the antenna rule
if {$::env(SEQ_FLOW_LAYOUT)} {
  set drc [[ord::get_db_block] findMarkerCategory DRC]
  if {$drc eq "NULL" || $drc eq ""} { error "seq_flow.tcl: no DRC markers in $::env(SEQ_FLOW_ODB)" }
  figure drc_errors [$drc getMarkerCount]
  figure antenna_nets [check_antennas]
}
