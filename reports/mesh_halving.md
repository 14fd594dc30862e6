# Mesh halving

Made by `python -m fern.meshcheck --case m5_bus_pair` at commit 353ea32, corner tt, substrate 10000 S/m and 300 um.

Every filament of m5_bus_pair is split in two across its width and its thickness (2160 filaments become 8640). The table gives the series R and L of each line returning through node 0 and of the loop between neighbouring lines, with the change that halving causes. Largest change: 0.436 %. Both meshes took 306 s.

| GHz | mode | R (ohm) | R change (%) | L (pH) | L change (%) |
|---|---|---|---|---|---|
| 1 | vdd to node 0 | 2.2494 | +0.045 | 744.13 | +0.006 |
| 1 | vss to node 0 | 2.2494 | +0.045 | 744.13 | +0.006 |
| 1 | vdd against vss | 2.9944 | +0.092 | 554.93 | -0.010 |
| 5 | vdd to node 0 | 6.0446 | +0.115 | 573.3 | -0.054 |
| 5 | vss to node 0 | 6.0446 | +0.115 | 573.3 | -0.054 |
| 5 | vdd against vss | 4.9089 | +0.436 | 475.11 | -0.227 |
| 20 | vdd to node 0 | 17.575 | -0.028 | 442.21 | -0.060 |
| 20 | vss to node 0 | 17.575 | -0.028 | 442.21 | -0.060 |
| 20 | vdd against vss | 9.7286 | -0.333 | 415.54 | -0.238 |
