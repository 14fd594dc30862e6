FERN unknowns of one netlist: {title}
* every pin goes to ground through 1 ohm, which adds no unknown of its own
.include "{model}"
.options klu
{ties}
xmodel {pins} {subckt}
.control
set num_threads=1
op
rusage equations
write {raw} {node}
quit
.endc
.end
