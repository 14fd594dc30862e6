# Mesh halving

Made by `python -m fern.meshcheck --case m5_bus_pair --case m5_ring_bus:250` at commit 0e46bfd, corner tt.

The table of each case gives the series R and L of each line returning through node 0 and of the loop between neighbouring lines, with the change that halving every filament causes. Largest change over every case: 0.436 %.

## m5_bus_pair

Lines of 20 um, over its full length of 1000 um, substrate 10000 S/m and 300 um. Every filament is split in two across its width and its thickness (2160 filaments become 8640). Largest change: 0.436 %. Both meshes took 645.5 s.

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

## m5_ring_bus

Lines of 2, 25 um, over 250 um of its length, because the change per unit length is set by the cross-section, substrate 100000 S/m and 300 um. Every filament is split in two across its width and its thickness (1395 filaments become 5580). Largest change: 0.318 %. Both meshes took 206.8 s.

| GHz | mode | R (ohm) | R change (%) | L (pH) | L change (%) |
|---|---|---|---|---|---|
| 1 | vssio to node 0 | 0.44873 | +0.038 | 117.32 | +0.015 |
| 1 | vddio to node 0 | 0.4538 | +0.041 | 116.2 | +0.013 |
| 1 | sig0 to node 0 | 3.7718 | +0.008 | 211.91 | -0.102 |
| 1 | vccd to node 0 | 0.4538 | +0.041 | 116.2 | +0.013 |
| 1 | vssd to node 0 | 0.44873 | +0.038 | 117.32 | +0.015 |
| 1 | vssio against vddio | 0.63021 | +0.073 | 141.4 | +0.009 |
| 1 | vddio against sig0 | 3.8933 | +0.012 | 196.67 | -0.108 |
| 1 | sig0 against vccd | 3.8933 | +0.012 | 196.67 | -0.108 |
| 1 | vccd against vssd | 0.63021 | +0.073 | 141.4 | +0.009 |
| 5 | vssio to node 0 | 1.057 | +0.068 | 85.832 | -0.040 |
| 5 | vddio to node 0 | 1.0437 | +0.073 | 84.602 | -0.047 |
| 5 | sig0 to node 0 | 4.4202 | +0.060 | 171.83 | -0.172 |
| 5 | vccd to node 0 | 1.0437 | +0.073 | 84.602 | -0.047 |
| 5 | vssd to node 0 | 1.057 | +0.068 | 85.832 | -0.040 |
| 5 | vssio against vddio | 1.1685 | +0.162 | 119.15 | -0.113 |
| 5 | vddio against sig0 | 4.2897 | +0.079 | 177.37 | -0.195 |
| 5 | sig0 against vccd | 4.2897 | +0.079 | 177.37 | -0.195 |
| 5 | vccd against vssd | 1.1685 | +0.162 | 119.15 | -0.113 |
| 20 | vssio to node 0 | 2.503 | +0.014 | 66.603 | -0.037 |
| 20 | vddio to node 0 | 2.4587 | +0.008 | 65.994 | -0.045 |
| 20 | sig0 to node 0 | 5.9512 | +0.317 | 153.05 | -0.224 |
| 20 | vccd to node 0 | 2.4587 | +0.008 | 65.994 | -0.045 |
| 20 | vssd to node 0 | 2.503 | +0.014 | 66.603 | -0.037 |
| 20 | vssio against vddio | 2.7329 | -0.137 | 100.96 | -0.063 |
| 20 | vddio against sig0 | 5.4812 | +0.318 | 165.09 | -0.220 |
| 20 | sig0 against vccd | 5.4812 | +0.318 | 165.09 | -0.220 |
| 20 | vccd against vssd | 2.7329 | -0.137 | 100.96 | -0.063 |
