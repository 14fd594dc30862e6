# Window sweep on m4_sig8

Made by `python -m fern.windowcheck sweep` at commit ac3fefe, corner tt. Error is the worst port impedance difference, windowed against full, over every ground port at 1, 2, 5, 10 and 20 GHz in ngspice AC. Elements are counted at 20 GHz. At 10 S/m the reach abs(2 h_eff) is about 610 um, longer than WEF times the 50 um segment for every WEF below about 12, so WEF 0.5 and 4 give the same window. Level 7 puts every line of the bundle in every group.

| level | WEF | error (%) | worst at | elements | ratio to full |
|---|---|---|---|---|---|
| 1 | 0.5 | 20.734 | sig3_gnd@20GHz | 21756 | 0.883 |
| 1 | 4 | 20.734 | sig3_gnd@20GHz | 21756 | 0.883 |
| 1 | 16 | 20.718 | sig3_gnd@20GHz | 21888 | 0.888 |
| 2 | 0.5 | 12.025 | sig0_gnd@20GHz | 24756 | 1.005 |
| 2 | 4 | 12.025 | sig0_gnd@20GHz | 24756 | 1.005 |
| 2 | 16 | 12.006 | sig7_gnd@20GHz | 24960 | 1.013 |
| 3 | 0.5 | 8.730 | sig7_gnd@20GHz | 27256 | 1.106 |
| 3 | 4 | 8.730 | sig7_gnd@20GHz | 27256 | 1.106 |
| 3 | 16 | 8.709 | sig7_gnd@20GHz | 27520 | 1.117 |
| 4 | 0.5 | 5.977 | sig0_gnd@20GHz | 29256 | 1.187 |
| 4 | 4 | 5.977 | sig0_gnd@20GHz | 29256 | 1.187 |
| 4 | 16 | 5.955 | sig7_gnd@20GHz | 29568 | 1.200 |
| 7 | 0.5 | 0.025 | sig0_gnd@20GHz | 32256 | 1.309 |
| 7 | 4 | 0.025 | sig0_gnd@20GHz | 32256 | 1.309 |
| 7 | 16 | 0.001 | sig0_gnd@20GHz | 32640 | 1.325 |
