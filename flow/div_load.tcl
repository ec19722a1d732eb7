# Load on one net of the routed dahtex_ctrl at one corner, into $REPORT
foreach library $::env(LIBRARIES) {
    read_liberty $library
}
read_db $::env(ODB)
read_spef $::env(SPEF)

sta::redirect_file_begin $::env(REPORT)
report_units
report_net -digits 4 $::env(NET)
puts "end of report"
sta::redirect_file_end
