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

proc timing_figures {} {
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
}

# HELD STATES
# SEQ_FLOW_LEVELS is the gate-level bench's snapshot of every net (make seq): "tx NET 0|1" and
# "rx NET 0|1", under the SPICE names of scripts/netlist_seq.py.
proc read_levels {path} {
  if {[catch {open $path} stream]} { error "seq_flow.tcl: cannot read $path" }
  set levels [dict create tx {} rx {}]
  foreach line [split [read $stream] "\n"] {
    if {[llength $line] == 3 && [lindex $line 0] in {tx rx} && [lindex $line 2] in {0 1}} {
      dict set levels [lindex $line 0] [lindex $line 1] [lindex $line 2]
    } elseif {![regexp {^(failures 0)?$} $line]} {
      error "seq_flow.tcl: $path: garbled line '$line'"
    }
  }
  close $stream
  foreach state {tx rx} {
    if {[dict size [dict get $levels $state]] == 0} { error "seq_flow.tcl: no $state levels in $path" }
  }
  return $levels
}

proc level {levels name} {
  # the routed names as the netlist scripts write them: register foo[3]$_DFF_PN0_ is net foo_3
  regsub {\$.*} $name {} name
  set net [string trim [regsub -all {[^a-z0-9_]} [string tolower $name] _] _]
  if {![dict exists $levels $net]} { error "seq_flow.tcl: no held level for $name ($net)" }
  return [dict get $levels $net]
}

# Every input and register output is held at its level. The clock runs from the SDC's clock,
# and a clock gate whose enable is held low passes none of it: STA would otherwise propagate
# the clock through it whatever its enable.
proc hold_state {levels} {
  set sources {}
  foreach clock [all_clocks] {
    foreach source [get_property $clock sources] { lappend sources [get_full_name $source] }
  }
  foreach port [all_inputs] {
    if {[get_full_name $port] in $sources} { continue }
    set_power_activity -input_ports $port -activity 0 -duty [level $levels [get_full_name $port]]
  }
  foreach cell [all_registers -cells] {
    set duty [level $levels [get_full_name $cell]]
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
      set_power_activity -pins $pin -activity 0 -duty $duty
    }
  }
  foreach cell [get_cells *] {
    if {![get_property $cell is_clock_gate]} { continue }
    set name [get_full_name $cell]
    set enable [get_pins -quiet $name/GATE]
    set gated [get_pins -quiet $name/GCLK]
    if {[llength $enable] != 1 || [llength $gated] != 1} {
      error "seq_flow.tcl: clock gate $name has no GATE and GCLK pins"
    }
    if {[level $levels [get_full_name [get_nets -of_objects $enable]]] == 0} {
      set_power_activity -pins $gated -activity 0 -duty 0
    }
  }
}

# registers whose clock pin toggles
proc clocked_registers {} {
  set count 0
  foreach pin [all_registers -clock_pins] {
    if {[lindex [get_property $pin activity] 0] > 0} { incr count }
  }
  return $count
}

# POWER
# report_power's group table: Internal, Switching, Leakage and Total watts a group
proc power_figures {} {
  set levels [read_levels $::env(SEQ_FLOW_LEVELS)]
  foreach state {tx rx} {
    hold_state [dict get $levels $state]
    set report [quiet {report_power -digits 4}]
    set number {([-+0-9.eE]+)}
    foreach group {Clock Total} {
      if {![regexp -line "^$group\\s+$number\\s+$number\\s+$number\\s+$number\\s" $report \
              -> internal switching leakage total]} {
        error "seq_flow.tcl: no $group line in report_power:\n$report"
      }
      set power($group) [list $internal $switching $leakage $total]
    }
    lassign $power(Total) internal switching leakage total
    if {!($total > 0) || abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
      error "seq_flow.tcl: report_power's parts do not make its total:\n$report"
    }
    puts "seq_flow.tcl: held $state\n$report"
    figure power_${state}_uw [format %.4f [expr {$total * 1e6}]]
    figure internal_${state}_uw [format %.4f [expr {$internal * 1e6}]]
    figure switching_${state}_uw [format %.4f [expr {$switching * 1e6}]]
    figure leakage_${state}_nw [format %.4f [expr {$leakage * 1e9}]]
    figure clock_tree_${state}_uw [format %.4f [expr {[lindex $power(Clock) 3] * 1e6}]]
    figure clocked_registers_$state [clocked_registers]
  }
}

switch -- $::env(SEQ_FLOW_MODE) {
  timing { timing_figures }
  power { power_figures }
  default { error "seq_flow.tcl: SEQ_FLOW_MODE is '$::env(SEQ_FLOW_MODE)', not timing or power" }
}
