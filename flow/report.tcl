# Jujcap deskew register, routed timing and checks

set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {slow fast}

# take the pin window from the project's SDC
set sdc_file [open $::env(JUJCAP_ROOT)/flow/deskew.sdc]
if {![regexp {set pin_window ([0-9.]+)} [read $sdc_file] -> window]} { error "no pin_window in deskew.sdc" }
close $sdc_file

# load both corners with the routed parasitics
define_corners {*}$corners
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db 6_final.odb
read_sdc 6_final.sdc
foreach corner $corners {
  read_spef -corner $corner 6_final.spef
}

proc figure {name value} {
  if {$value eq ""} { error "no paths for $name" }
  puts [format "report: %s = %.4f" $name $value]
}

# worst slack of a set of paths over both corners
proc worst_path_slack {delay args} {
  set worst ""
  foreach corner $::corners {
    foreach path [find_timing_paths {*}$args -path_delay $delay -corner $corner \
                    -group_path_count 1000 -endpoint_path_count 1] {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
  }
  return $worst
}

# period and slack at each corner
figure period_ns [get_property [get_clocks clk] period]
foreach corner $corners {
  figure setup_slack_${corner}_ns [worst_slack -max -corner $corner]
  figure hold_slack_${corner}_ns [worst_slack -min -corner $corner]
}

# setup and hold at the clock port
# The inputs are constrained to the pin window, so each time the port needs is the window less the worst
# slack. Paths from RSTN to falling-edge registers, where there are any, are given apart as slack.
set din [get_ports {din[*]}]
set rstn [get_ports rst_n]
set clk [get_clocks clk]
figure din_setup_ns [expr {$window - [worst_path_slack max -from $din]}]
figure din_hold_ns  [expr {$window - [worst_path_slack min -from $din]}]
figure rstn_setup_ns [expr {$window - [worst_path_slack max -from $rstn -rise_to $clk]}]
figure rstn_hold_ns  [expr {$window - [worst_path_slack min -from $rstn -rise_to $clk]}]
set fall_setup [worst_path_slack max -from $rstn -fall_to $clk]
if {$fall_setup ne ""} {
  figure rstn_fall_setup_slack_ns $fall_setup
  figure rstn_fall_hold_slack_ns [worst_path_slack min -from $rstn -fall_to $clk]
}

# layout checks on the filled design
drt::check_drc -output_file drc_final.rpt
set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
puts "report: drc_markers = $markers"
puts "report: antenna_nets = [check_antennas -report_file antenna_final.rpt]"

# count signal and clock nets left without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "report: unrouted_nets = $unrouted"
puts "report: done"
