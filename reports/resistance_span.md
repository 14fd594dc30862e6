# Mutual resistance span cut sideways

Made by `python -m fern.windowcheck span` at commit dc71355, window level 2 and WEF 0.5, each frequency meshed for itself as the window_z rows are. The window keeps the mutual resistance of every pair within Re(2 h_eff) plus one segment along the line, across all lines. The rule under study keeps only the pairs of that span whose lines lie within abs(2 h_eff) of each other sideways, edge to edge, as the reluctance groups are cut. Terms are the mutual resistance entries of the windowed R (each pair counted twice), the eigenvalue is the smallest of the windowed R, and the error is the worst windowed against full port impedance in ngspice AC over every port of the case.

| case | corner | GHz | span | mutual R terms | smallest R eigenvalue (ohm) | window_z error (%) | worst at |
|---|---|---|---|---|---|---|---|
| m5_bus_pair | ff | 1 | whole span | 720 | 0.0399174 | 0.5805 | vdd_gnd@1GHz |
| m5_bus_pair | ff | 1 | cut sideways | 720 | 0.0399174 | 0.5805 | vdd_gnd@1GHz |
| m5_bus_pair | ff | 2 | whole span | 600 | 0.0405463 | 0.5492 | vss_gnd@2GHz |
| m5_bus_pair | ff | 2 | cut sideways | 600 | 0.0405463 | 0.5492 | vss_gnd@2GHz |
| m5_bus_pair | ff | 5 | whole span | 472 | 0.0368731 | 0.5413 | vdd_gnd@5GHz |
| m5_bus_pair | ff | 5 | cut sideways | 472 | 0.0368731 | 0.5413 | vdd_gnd@5GHz |
| m5_bus_pair | ff | 10 | whole span | 472 | 0.0394541 | 0.4900 | vss_gnd@10GHz |
| m5_bus_pair | ff | 10 | cut sideways | 472 | 0.0394541 | 0.4900 | vss_gnd@10GHz |
| m5_bus_pair | ff | 20 | whole span | 336 | 0.115238 | 0.6195 | vss_gnd@20GHz |
| m5_bus_pair | ff | 20 | cut sideways | 336 | 0.115238 | 0.6195 | vss_gnd@20GHz |
| m5_ring_bus | tt | 1 | whole span | 1400 | 0.0532546 | 0.5341 | vssd_gnd@1GHz |
| m5_ring_bus | tt | 1 | cut sideways | 1400 | 0.0532546 | 0.5341 | vssd_gnd@1GHz |
| m5_ring_bus | tt | 2 | whole span | 1050 | 0.0600647 | 0.6652 | vssio_gnd@2GHz |
| m5_ring_bus | tt | 2 | cut sideways | 962 | 0.0601704 | 0.6419 | vssio_gnd@2GHz |
| m5_ring_bus | tt | 5 | whole span | 1050 | 0.0751499 | 1.4945 | vssd_gnd@5GHz |
| m5_ring_bus | tt | 5 | cut sideways | 786 | 0.0670719 | 2.7122 | vccd_gnd@5GHz |
| m5_ring_bus | tt | 10 | whole span | 1050 | 0.104127 | 1.1021 | vddio_gnd@10GHz |
| m5_ring_bus | tt | 10 | cut sideways | 610 | 0.100093 | 1.9134 | vccd_gnd@10GHz |
| m5_ring_bus | tt | 20 | whole span | 1050 | 0.157603 | 0.8819 | vddio_gnd@20GHz |
| m5_ring_bus | tt | 20 | cut sideways | 610 | 0.15045 | 1.3551 | vccd_gnd@20GHz |
