# Window sweep on m5_ring_bus

Made by `python -m fern.windowcheck sweep` at commit 036e963, corner tt, sigma_si 100000 S/m. Error is the worst port impedance difference, windowed against full, over every port of the case at one frequency in ngspice AC, and elements are those of the windowed netlist at that frequency. A group is changed by the level when the level leaves out at least one segment of the aggressor's window that the sideways image reach did not already take in; the last column counts those groups among all aggressors.

The window reaches max(WEF times the segment length, abs(2 h_eff)) along the line and holds whole segments, so a WEF matters only where its reach takes in a segment that abs(2 h_eff) does not. At 1 GHz abs(2 h_eff) is 80.1 um against segments of 50 um, so the window takes in 2 segments on each side of the aggressor. WEF 0.5 and 2 (25 um and 100 um) reach no further and change nothing. WEF 4 takes in 4. No level changes a group, as the whole bundle lies within abs(2 h_eff) of every line. At 20 GHz abs(2 h_eff) is 25.8 um against segments of 50 um, so the window takes in 1 segment on each side of the aggressor. WEF 0.5 (25 um) reaches no further and changes nothing. WEF 2 takes in 2, WEF 4 takes in 4.

| GHz | level | WEF | error (%) | worst at | elements | ratio to full | groups changed by the level |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 0.5 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 1 | 2 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 1 | 4 | 0.310 | vssd_gnd@1GHz | 3200 | 0.848 | 0 of 50 |
| 1 | 2 | 0.5 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 2 | 2 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 2 | 4 | 0.310 | vssd_gnd@1GHz | 3200 | 0.848 | 0 of 50 |
| 1 | 3 | 0.5 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 3 | 2 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 3 | 4 | 0.310 | vssd_gnd@1GHz | 3200 | 0.848 | 0 of 50 |
| 1 | 4 | 0.5 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 4 | 2 | 0.534 | vssio_gnd@1GHz | 2550 | 0.675 | 0 of 50 |
| 1 | 4 | 4 | 0.310 | vssd_gnd@1GHz | 3200 | 0.848 | 0 of 50 |
| 20 | 1 | 0.5 | 0.920 | vccd_gnd@20GHz | 1520 | 0.403 | 50 of 50 |
| 20 | 1 | 2 | 0.226 | vssd_gnd@20GHz | 1760 | 0.466 | 50 of 50 |
| 20 | 1 | 4 | 0.148 | vssd_gnd@20GHz | 2150 | 0.570 | 50 of 50 |
| 20 | 2 | 0.5 | 0.882 | vddio_gnd@20GHz | 1632 | 0.432 | 40 of 50 |
| 20 | 2 | 2 | 0.240 | vssio_gnd@20GHz | 1936 | 0.513 | 40 of 50 |
| 20 | 2 | 4 | 0.161 | vssd_gnd@20GHz | 2430 | 0.644 | 40 of 50 |
| 20 | 3 | 0.5 | 0.869 | vccd_gnd@20GHz | 1744 | 0.462 | 20 of 50 |
| 20 | 3 | 2 | 0.272 | vssd_gnd@20GHz | 2112 | 0.559 | 20 of 50 |
| 20 | 3 | 4 | 0.187 | vssio_gnd@20GHz | 2710 | 0.718 | 20 of 50 |
| 20 | 4 | 0.5 | 0.869 | vddio_gnd@20GHz | 1800 | 0.477 | 0 of 50 |
| 20 | 4 | 2 | 0.278 | vssio_gnd@20GHz | 2200 | 0.583 | 0 of 50 |
| 20 | 4 | 4 | 0.193 | vssd_gnd@20GHz | 2850 | 0.755 | 0 of 50 |
