FERN single-pole RC step
* a source ramp of 1e-4 RC stands in for an ideal step
.options klu reltol=1e-4
vstep src 0 pwl(0 {start} {ramp_start} {start} {ramp_end} {end})
rdrive src out {ohms}
cload out 0 {farads}
.control
set num_threads=1
tran {step} {stop} 0 {max_step}
write {raw}
quit
.endc
.end
