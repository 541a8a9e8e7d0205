# one corner, from the paths in SAR_LIBERTY, SAR_ODB, SAR_SPEF and SAR_SDC

read_db $env(SAR_ODB)
foreach library $env(SAR_LIBERTY) {
    read_liberty $library
}
read_sdc $env(SAR_SDC)
set_propagated_clock [all_clocks]
read_spef $env(SAR_SPEF)

# derates
foreach type {-cell_delay -net_delay} {
    set_timing_derate -early $type 0.95
    set_timing_derate -late $type 1.05
}

file delete $env(SAR_REPORT)
report_checks -path_delay max -digits 4 > $env(SAR_REPORT)
report_checks -path_delay min -digits 4 >> $env(SAR_REPORT)
