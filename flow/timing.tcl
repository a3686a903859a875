set results $::env(FLOW_RESULTS)
set out $::env(TIMING_OUT)

read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# DERATE
# Written back out with the constraints, so that the figure is the tool's own setting.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
write_sdc -no_timestamp $out.sdc

# CHECKS
sta::redirect_file_begin $out.check_setup.txt
check_setup -verbose
sta::redirect_file_end

sta::redirect_file_begin $out.paths.txt
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
sta::redirect_file_end

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ELECTRICAL LIMITS
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"

# CELLS ON THE ANALOG PINS
# The driver of each output to the core and every cell that comp reaches, for comparison with
# the cells that the trim testbench simulates.
set block [ord::get_db_block]
foreach port {code[4] code[3] code[2] code[1] code[0] busy comp} {
  set bterm [$block findBTerm $port]
  if { $bterm == "NULL" } {
    puts "pin_cell $port none"
    continue
  }
  foreach iterm [[$bterm getNet] getITerms] {
    if { ($port == "comp" && [$iterm isInputSignal]) || ($port != "comp" && [$iterm isOutputSignal]) } {
      puts "pin_cell $port [[[$iterm getInst] getMaster] getName]"
    }
  }
}
