# liberty_files (Liberty paths) and harnesses ({design verilog spef nets}
# each) are set ahead of this script. Every line that the script prints itself
# starts with "fern:", which no OpenSTA message does.

# a failed command is printed on one line, and the next harness still runs
proc fern_step {what script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "fern: failed $what: [join [split $message "\n"] { }]"
        return 0
    }
    return 1
}

puts "fern: version [sta::version]"

# liberty of the corner
foreach liberty $liberty_files {
    puts "fern: liberty $liberty"
    read_liberty $liberty
}
puts "fern: liberty read"
set_cmd_units -capacitance fF -resistance ohm -time ps

foreach harness $harnesses {
    lassign $harness design verilog spef nets
    puts "fern: harness $design"
    if {[fern_step read_verilog {read_verilog $verilog}] && [fern_step link_design {link_design $design}]} {
        fern_step read_spef {read_spef $spef}

        # annotation
        puts "fern: annotation"
        fern_step report_parasitic_annotation {report_parasitic_annotation -report_unannotated}
        foreach net $nets {
            puts "fern: net $net"
            fern_step report_net {report_net -digits 6 $net}
        }
    }
    puts "fern: end $design"
}
puts "fern: done"
