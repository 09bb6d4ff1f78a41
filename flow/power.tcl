# The logic's supply current, an estimate from OpenROAD's power report on the routed block
# (flow/run.sh runs it after the flow): in power-down (pd high) and while running (pd low), with clk
# at the SDC's 100 MHz, leakage included.
# sky130hd ships no 125 C Liberty: the nearest view to the fast hot corner (1.98 V, 125 C) is
# ff 1.95 V 100 C, so leakage at 125 C is higher than this. The currents are scaled to 1.98 V as
# C * V * f (internal, switching and leakage alike), and the charge of clk's own net inside the
# block (pins and wire, from the extraction), which report_power leaves to the port's driver, is
# added. Environment: RESULTS (the flow's results folder), POWER_LIB (the Liberty), FIGURES (the
# file written).

set lib_volts 1.95
set supply_volts 1.98

read_liberty $::env(POWER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

set frequency [expr {1.0e9 / [get_property [get_clocks clk] period]}]
set clk_net_farads [[get_nets clk] capacitance [sta::cmd_scene] max]
set clk_net_amps [expr {$clk_net_farads * $supply_volts * $frequency}]

# Total power of the report: the last figure but one of its Total row.
proc reported_watts {report} {
  set handle [open $report r]
  set text [read $handle]
  close $handle
  if { ![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%$} $text -> watts]
       || ![string is double -strict $watts] } {
    error "no total in $report"
  }
  return $watts
}

proc supply_microamps {watts} {
  global lib_volts supply_volts clk_net_amps
  return [expr {($watts / $lib_volts * $supply_volts / $lib_volts + $clk_net_amps) * 1.0e6}]
}

# POWER-DOWN
# Every input still, pd and rst_n high: the gate's enable is low, so the gated clock and every
# flip-flop behind it are idle; only pd's synchroniser and the gate see clk.
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports {pd rst_n} -activity 0 -duty 1
report_power -digits 4 > $::env(RESULTS)/power_pd.rpt
lassign [get_property [get_pins clock_gate/GCLK] activity] gated_density
if { $gated_density != 0.0 } {
  error "the gated clock toggles in power-down: $gated_density per second"
}
set pd_ua [supply_microamps [reported_watts $::env(RESULTS)/power_pd.rpt]]

# RUNNING
# pd low, rst_n high, the other inputs at 0.1 transitions a cycle.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports pd -activity 0 -duty 0
set_power_activity -input_ports rst_n -activity 0 -duty 1
report_power -digits 4 > $::env(RESULTS)/power_run.rpt
set run_ua [supply_microamps [reported_watts $::env(RESULTS)/power_run.rpt]]

set handle [open $::env(FIGURES) w]
puts $handle [format "pd_logic_ua = %.3f" $pd_ua]
puts $handle [format "run_logic_ua = %.3f" $run_ua]
close $handle
