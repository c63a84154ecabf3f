set results $::env(RESULTS_DIR)
set reports $::env(TIMING_DIR)

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# one extraction serves both corners, since the kit's rules hold a single model
read_spef $results/6_final.spef

check_setup -verbose > $reports/check_setup.txt

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    report_checks -corner $corner -path_delay $delay -format json \
      -group_path_count 1000 -endpoint_path_count 1 > $reports/$check.$corner.json
    report_checks -corner $corner -path_delay $delay \
      -fields {slew cap input net fanout} > $reports/$check.$corner.txt
  }
}
