# Times the routed sequencer with one corner loaded and prints its figures as "name = number".
# SEQ_CORNER is slow, fast, typical or hot, each with its own figures, or line for the
# clock-to-line delays at any Liberty, and SEQ_LIB is the Liberty to load.

foreach name {SEQ_CORNER SEQ_LIB SEQ_RESULTS SEQ_SDC} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set corner $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc figure { name value { format %.4f } } {
  if { ![string is double -strict $value] } {
    error "$name has no number: $value"
  }
  puts [format "%s = $format" $name $value]
}

proc total_power { column } {
  sta::redirect_string_begin
  report_power -digits 4
  set text [sta::redirect_string_end]
  foreach line [split $text "\n"] {
    if { [lindex $line 0] eq "Total" && [llength $line] >= 5 } {
      return [lindex $line $column]
    }
  }
  error "report_power has no Total row"
}

# slack
if { $corner eq "slow" || $corner eq "fast" } {
  figure setup_slack_${corner}_ns [sta::worst_slack -max]
  figure hold_slack_${corner}_ns [sta::worst_slack -min]
}

# leakage from the fast Liberty, cold and hot
# The kit has no fast table between -40 C and 100 C, so the hot one bounds standby at 70 C.
if { $corner eq "fast" } {
  figure leakage_cold_nw [expr { [total_power 3] * 1e9 }]
}
if { $corner eq "hot" } {
  figure leakage_nw [expr { [total_power 3] * 1e9 }]
}

# clock to line of every output, from either edge at the pin
# The derate is taken off, so the delays are the Liberty's own, as the co-simulation carries
# them.
if { $corner eq "line" } {
  unset_timing_derate
  puts "liberty = [file rootname [file tail $::env(SEQ_LIB)]]"
  set period [get_property [get_clocks clk] period]
  set edges [dict create rise 0.0 fall [expr { $period / 2.0 }]]
  foreach port [all_outputs] {
    set worst -1
    dict for {edge time} $edges {
      foreach path_end [find_timing_paths -${edge}_from [get_clocks clk] -to $port -path_delay max] {
        set worst [expr { max($worst, [$path_end data_arrival_time] * 1e9 - $time) }]
      }
    }
    set name [string map {[ "" ] ""} [get_full_name $port]]
    if { $worst < 0 } {
      error "no timed path from clk to $name"
    }
    figure delay_${name}_ns $worst
  }
}

if { $corner eq "slow" } {
  # cells and area, without fillers, taps and antenna diodes
  set cells 0
  set area 0.0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [$master getType] ne "CORE" } {
      continue
    }
    incr cells
    set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] \
                              * [ord::dbu_to_microns [$master getHeight]] }]
  }
  figure cells $cells %d
  figure area_um2 $area %.1f
}

# power from the gate-level simulation at the low-power clock
if { $corner eq "typical" } {
  create_clock -name clk -period 62.5 [get_ports clk]
  set_propagated_clock [all_clocks]
  read_vcd -scope $::env(SEQ_VCD_SCOPE) $::env(SEQ_VCD)
  figure power_uw [expr { [total_power 4] * 1e6 }]
}
