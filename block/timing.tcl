# setup and hold of the routed block at every corner of the specification
set block $::env(BLOCK_DIR)
set out $::env(TIMING_DIR)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}

read_db $block/6_final.odb
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $kit/sg13g2_stdcell_$corner.lib
  read_liberty -corner $corner $::env(ZIPFA_LIB)/zipfa_$corner.lib
}
read_sdc $block/6_final.sdc

# the platform has one set of extraction rules, so every corner takes the typical RC
foreach corner $corners {
  read_spef -corner $corner $block/6_final.spef
}

file mkdir $out
foreach corner $corners {
  report_checks -path_delay max -scenes $corner -format json -digits 4 > $out/setup_$corner.json
  report_checks -path_delay min -scenes $corner -format json -digits 4 > $out/hold_$corner.json

  set report $out/paths_$corner.rpt
  set file [open $report w]
  puts $file "# written by block/timing.tcl from the routed zipfa_adders"
  close $file
  report_checks -path_delay max -scenes $corner -through [get_pins adder_cmos.slice*/CO] \
    -fields {slew cap input} -digits 4 >> $report
  report_checks -path_delay min -scenes $corner -fields {slew cap input} -digits 4 >> $report

  # worst register-to-register arrival of each adder
  foreach adder {kit cmos} {
    report_checks -path_delay max -scenes $corner -from [all_registers -clock_pins] \
      -to [get_cells "s_${adder}* co_${adder}*"] -format end -digits 4 >> $report
  }
}
