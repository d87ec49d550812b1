# bb_testdec routed timing

foreach name {TIMING_CORNER TIMING_LIBS TIMING_ODB TIMING_SDC TIMING_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ERROR: $name is not set"
        exit 1
    }
}

# load one corner with the routed parasitics
foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# stop on an unconstrained endpoint
if {![check_setup -verbose -unconstrained_endpoints]} {
    puts "ERROR: check_setup reports unconstrained endpoints or missing constraints"
    exit 1
}

# print the slack at every output
puts "timing corner $::env(TIMING_CORNER)"
set count 0
foreach port [all_outputs] {
    puts "timing endpoint [get_full_name $port] setup [get_property $port slack_max] hold [get_property $port slack_min]"
    incr count
}
if {$count == 0} {
    puts "ERROR: the design has no output to time"
    exit 1
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing done"
