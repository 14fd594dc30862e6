FERN port impedance, one circuit per port
* every port is its own circuit, loaded in turn by the loop below, because
* ngspice setup time grows faster than the element count of one circuit
.options klu
.control
set num_threads=1
set appendwrite
foreach circuit {circuits}
source $circuit
ac lin 1 {freq} {freq}
write {raw}
remcirc
end
quit
.endc
.end
