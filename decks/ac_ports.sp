FERN port impedance, one subcircuit instance per port
.include "{model}"

{ports}

.control
set num_threads=1
ac lin 1 {freq} {freq}
write {raw}
quit
.endc
.end
