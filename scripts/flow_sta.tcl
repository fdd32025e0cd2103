define_corners slow fast typical
read_liberty -corner slow $env(SLOW_LIB)
read_liberty -corner fast $env(FAST_LIB)
read_liberty -corner typical $env(TYPICAL_LIB)
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef

foreach corner {slow fast} {
    foreach delay {max min} {
        puts "slack $corner $delay"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    }
}

# continuous conversions with start held high, one decision a cycle
set_power_activity -input_ports comp -activity 0.5
set_power_activity -input_ports {start pd} -activity 0
puts "power typical"
report_power -scene typical -digits 6
