FERN far-end transient: {title}
* a 0 to {swing} V ramp through the driver resistance into the line's near end,
* the far end loaded, quiet lines terminated as in use
.include "{model}"
* KLU pivots at a threshold of 0.1 as in the path decks
.options klu pivrel=0.1 reltol=1e-4 method=gear
vsrc src 0 pwl(0 0 {start} 0 {ramp_end} {swing})
rdrive src near {driver}
cload far 0 {load}
{terminations}
xline {pins} {subckt}
.control
set num_threads=1
tran {max_step} {stop} 0 {max_step}
write {raw} v(src) v(near) v(far)
quit
.endc
.end
