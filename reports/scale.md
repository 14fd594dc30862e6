# Window at scale

Made by `python benches/scale.py` at commit dc71355, corner tt, window level 2 and WEF 0.5, one process and one BLAS thread per run. The bundles are ten met5 lines 2 um wide at 2 um gaps over 10000 S/m silicon 300 um thick, 500, 1000, 2000, 5000, 10000 um long, cut into 50 um segments, and are generated into a scratch folder for the run. Each frequency meshes the bundle for itself, so the filaments grow with frequency. Seconds are the mesh and the windowed model of one frequency (searches, group solves, sparse assembly and the positive-definiteness checks), not the netlist writer. Peak memory is the resident peak of the run's process. Solves count the distinct filament solves of K groups and R spans, the largest group is in segments, the largest solve in filaments. Elements are those of the written windowed netlist, split into E terms of mutual reluctance and of mutual resistance; the full count assumes every mutual term non-zero, as in the full writer.

The paper's experiment was 2,000 segments of a power and ground grid over metal 7 to 5: 3,632 elements in 5.368 s with shielding level two, against 282,125 elements in 59.131 s for the full model with the substrate. One-layer sky130 bundles cannot repeat that grid, so the rows below are set beside it, not compared with it. The study claims no accuracy beyond the port impedances measured against the full model where that model fits in 8 GB.

## Size, time and memory

| GHz | segments | filaments | solves | largest group | largest solve | window s | of which mesh s | peak GB | windowed elements | reluctance terms | resistance terms | full elements | ratio | full model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 100 | 200 | 9 | 100 | 200 | 2.18 | 0.01 | 0.16 | 16000 | 7900 | 7900 | 15050 | 1.0631 | 0.1 s, 0.15 GB |
| 1 | 200 | 400 | 11 | 110 | 220 | 2.92 | 0.01 | 0.16 | 38000 | 18800 | 18800 | 60100 | 0.6323 | 0.4 s, 0.17 GB |
| 1 | 400 | 800 | 11 | 110 | 220 | 3.65 | 0.02 | 0.18 | 82000 | 40600 | 40600 | 240200 | 0.3414 | 1.4 s, 0.24 GB |
| 1 | 1000 | 2000 | 11 | 110 | 220 | 4.22 | 0.03 | 0.23 | 214000 | 106000 | 106000 | 1500500 | 0.1426 | 11.2 s, 0.79 GB |
| 1 | 2000 | 4000 | 11 | 110 | 220 | 8.57 | 0.07 | 0.32 | 434000 | 215000 | 215000 | 6001000 | 0.0723 | 61.5 s, 2.59 GB |
| 20 | 100 | 1500 | 5 | 50 | 750 | 1.65 | 0.01 | 0.18 | 8800 | 4300 | 4300 | 15050 | 0.5847 | 4.5 s, 0.52 GB |
| 20 | 200 | 3000 | 5 | 50 | 750 | 1.76 | 0.01 | 0.18 | 18800 | 9200 | 9200 | 60100 | 0.3128 | 21.4 s, 1.52 GB |
| 20 | 400 | 6000 | 5 | 50 | 750 | 1.79 | 0.01 | 0.18 | 38800 | 19000 | 19000 | 240200 | 0.1615 | 96.0 s, 5.65 GB |
| 20 | 1000 | 15000 | 5 | 50 | 750 | 2.52 | 0.03 | 0.19 | 98800 | 48400 | 48400 | 1500500 | 0.0658 | not run, about 36 GB |
| 20 | 2000 | 30000 | 5 | 50 | 750 | 4.25 | 0.07 | 0.23 | 198800 | 97400 | 97400 | 6001000 | 0.0331 | not run, about 144 GB |

## Growth exponents

Least-squares slope of the logarithm of each figure against the logarithm of the segment count, over the five bundles. The window's time has a fixed part, the free-space and image blocks of every distinct pair geometry (line pair and axial offset), which the longer bundles share, so its slope over this range is below one.

| GHz | filaments | window s | peak GB | windowed elements | resistance terms | full elements |
|---|---|---|---|---|---|---|
| 1 | 1.00 | 0.41 | 0.24 | 1.09 | 1.10 | 2.00 |
| 20 | 1.00 | 0.30 | 0.07 | 1.04 | 1.04 | 2.00 |

## Windowed against full port impedance

Ground ports of the edge line sig0 and the middle line sig4, quiet lines 50 ohm to ground at the near end and open at the far end, solved by FERN's own nodal analysis in numpy on both models.

| GHz | segments | port | abs(Z) full (ohm) | difference (%) |
|---|---|---|---|---|
| 1 | 100 | sig0_gnd | 8.1527 | 0.2485 |
| 1 | 100 | sig4_gnd | 8.15377 | 0.2483 |
| 1 | 200 | sig0_gnd | 16.5396 | 0.6761 |
| 1 | 200 | sig4_gnd | 16.5417 | 0.6874 |
| 1 | 400 | sig0_gnd | 33.3397 | 1.0073 |
| 1 | 400 | sig4_gnd | 33.344 | 0.9720 |
| 1 | 1000 | sig0_gnd | 83.7606 | 1.1901 |
| 1 | 1000 | sig4_gnd | 83.7714 | 1.0391 |
| 1 | 2000 | sig0_gnd | 167.802 | 1.2632 |
| 1 | 2000 | sig4_gnd | 167.824 | 0.9915 |
| 20 | 100 | sig0_gnd | 55.8937 | 0.7380 |
| 20 | 100 | sig4_gnd | 55.7368 | 0.7713 |
| 20 | 200 | sig0_gnd | 113.122 | 1.0049 |
| 20 | 200 | sig4_gnd | 112.809 | 0.9849 |
| 20 | 400 | sig0_gnd | 227.598 | 0.8917 |
| 20 | 400 | sig4_gnd | 226.974 | 1.0451 |
