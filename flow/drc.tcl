read_db $env(SAR_ODB)
file delete $env(SAR_REPORT)
drt::check_drc -output_file $env(SAR_REPORT)
