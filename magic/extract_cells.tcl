# cells, gds_file and mag_path are set ahead of this script, one of the last
# two empty. Every line that the script prints itself starts with "fern:",
# which no Magic message does.

crashbackups stop
drc off
puts "fern: tech [tech name]"
if {$gds_file ne ""} {
    gds readonly true
    gds read $gds_file
    puts "fern: read $gds_file"
} else {
    addpath $mag_path
    puts "fern: path $mag_path"
}

proc fern_has_cell {cell} {
    global gds_file mag_path
    if {$gds_file ne ""} {
        return [expr {[lsearch -exact [cellname list allcells] $cell] >= 0}]
    }
    return [file exists [file join $mag_path $cell.mag]]
}

proc fern_tree {cell} {
    foreach child [lsort -unique [cellname list children $cell]] {
        puts "fern: child $cell $child"
        fern_tree $child
    }
}

foreach cell $cells {
    if {![fern_has_cell $cell]} {
        puts "fern: missing $cell"
        continue
    }
    load $cell
    select top cell
    expand
    puts "fern: cell $cell"
    fern_tree $cell

    # device areas and perimeters and every parasitic capacitance, no resistance
    extract do local
    extract no resistance
    extract all
    puts "fern: feedback $cell [feedback count]"
    feedback save $cell.feedback.tcl
    feedback clear

    # the netlist for LVS, as the kit's flow writes it
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
    puts "fern: written $cell.lvs.spice"

    # the netlist that is simulated, flat, with every capacitance
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice
    puts "fern: written $cell.spice"
}
puts "fern: done"
quit -noprompt
