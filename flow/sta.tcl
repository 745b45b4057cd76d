foreach var {LEYRA_ODB LEYRA_SDC LEYRA_SPEF LEYRA_LIB} {
  if {![info exists ::env($var)] || ![file exists $::env($var)]} { puts "sta: missing $var"; exit 1 }
}
read_db $::env(LEYRA_ODB)
read_liberty $::env(LEYRA_LIB)
read_sdc $::env(LEYRA_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(LEYRA_SPEF)
# WORST SLACK
puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
puts "sta done"
exit
