# liberty_files (Liberty paths) and designs ({design verilog spef paths} each) are
# set ahead of this script. A path is {name source end driver source_rise source_fall
# driver_rise driver_fall sink_load}, slews in ps and the load in fF. Every line
# that the script prints itself starts with "fern:", which no OpenSTA message does.

# a failed command is printed on one line, and the next design still runs
proc fern_step {what script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "fern: failed $what: [join [split $message "\n"] { }]"
        return 0
    }
    return 1
}

proc fern_end {end} {
    if {[string first / $end] >= 0} {
        return [get_pins $end]
    }
    return [get_ports $end]
}

proc fern_report {path pass} {
    lassign $path name source end
    puts "fern: path $name $pass"
    foreach edge {rise fall} {
        puts "fern: edge $edge"
        fern_step report_checks {
            report_checks -unconstrained -${edge}_from [get_ports $source] -to [fern_end $end] \
                -fields {slew input_pin} -digits 6
        }
    }
}

puts "fern: version [sta::version]"

# liberty of the corner
foreach liberty $liberty_files {
    puts "fern: liberty $liberty"
    read_liberty $liberty
}
puts "fern: liberty read"
set_cmd_units -capacitance fF -resistance ohm -time ps

foreach entry $designs {
    lassign $entry design verilog spef paths
    puts "fern: design $design"
    if {[fern_step read_verilog {read_verilog $verilog}] && [fern_step link_design {link_design $design}]
        && [fern_step read_spef {read_spef $spef}]} {

        # the source ramps of the ngspice runs and their loads
        foreach path $paths {
            lassign $path name source end driver source_rise source_fall driver_rise driver_fall sink_load
            fern_step set_input_transition {
                set_input_transition -rise $source_rise [get_ports $source]
                set_input_transition -fall $source_fall [get_ports $source]
            }
            if {[string first / $end] < 0} {
                fern_step set_load {set_load $sink_load [get_ports $end]}
            }
        }

        # slews from the Liberty alone
        foreach path $paths {
            fern_report $path own
        }

        # the driver pin's slew set to the ngspice run's
        foreach path $paths {
            lassign $path name source end driver source_rise source_fall driver_rise driver_fall
            fern_step set_assigned_transition {
                set_assigned_transition -rise $driver_rise [get_pins $driver]
                set_assigned_transition -fall $driver_fall [get_pins $driver]
            }
        }
        foreach path $paths {
            fern_report $path assigned
        }
    }
    puts "fern: end $design"
}
puts "fern: done"
