set corner $::env(SLACK_CORNER)
set results $::env(SLACK_RESULTS)
set out $::env(SLACK_OUT)

# one corner per session
define_corners $corner
foreach library $::env(SLACK_LIBERTY) {
  read_liberty -corner $corner $library
}

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

check_setup -verbose > $out/${corner}_check_setup.txt
report_checks -path_delay max -scenes $corner -format json > $out/${corner}_max.json
report_checks -path_delay min -scenes $corner -format json > $out/${corner}_min.json
report_checks -path_delay min_max -scenes $corner -fields {slew capacitance} > $out/${corner}_paths.txt
