# R(f) and L(f) tables

A table holds the series resistance and inductance per unit length of one isolated straight line over the substrate, on a grid of frequency and layer height. The cross-section (layer, width, thickness and resistivity) is fixed for a table and only the line's bottom height moves along the height axis. The heights are the bottoms of met1 to met5 in the kit's stack. Each node comes from the full PEEC model of a single line whose layer is lifted or lowered to that height, with the mesh sized for 20 GHz at every frequency. R' and L' are the real part and the reactance over omega of the sum of every segment-pair impedance, divided by the line length, because the segments are in series and carry one current.

Interpolation is bilinear in log f and z. A query outside the grid raises an error rather than extrapolating.

## Inputs

| input | value in the sign-off row |
|---|---|
| lines | met4 1 um, met5 2 um |
| line length | 500 um |
| sigma_si | 10 S/m and 1e4 S/m |
| h_si | 300 um |
| frequencies | 9 log-spaced points, 1 to 20 GHz (1, 1.454, 2.115, 3.075, 4.472, 6.503, 9.457, 13.75, 20 GHz) |
| heights | 1.3761, 2.0061, 2.7861, 4.0211, 5.3711 um |

The per-unit-length values depend on the line length, because the substrate image lies up to 600 um below the line and the line ends contribute. A table therefore applies to lines of its own length, which it records with its other inputs.

## Off-grid check

The figures below come from `python benches/table_offgrid.py` at commit 7651f80, run once per corner with SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_RES set as signoff sets them.

The reference is a direct extraction at each point. The points are the geometric middle of every frequency interval and the middle of every height interval, crossed with each other and with the grid points of the other axis (108 points per table, so 864 comparisons of R and L per corner). The spec row table_offgrid takes the worst relative error over the four tables, with a bound of 5 %.

| corner | worst | where | bench time |
|---|---|---|---|
| tt | 0.985 % | met5 2 um over 1e4 S/m, R at 16.59 GHz, z_bottom 1.376 um | 8 s |
| ss | 0.718 % | met5 2 um over 1e4 S/m, R at 16.59 GHz, z_bottom 1.376 um | 5 s |
| ff | 1.292 % | met5 2 um over 1e4 S/m, R at 16.59 GHz, z_bottom 1.376 um | 11 s |

R sets the worst case everywhere, in the last frequency interval and at the lowest height. L stays within 0.03 %.

## Frequency grid

The worst error over the four tables was measured for each grid below on the same off-grid rule.

| frequency grid | tt | ss | ff |
|---|---|---|---|
| 1 and 20 GHz | 31.6 % | 20.5 % | 50.5 % |
| 3 log points | 11.9 % | 8.2 % | 17.2 % |
| 1, 2, 5, 10, 20 GHz | 3.12 % | 2.24 % | 4.23 % |
| 5 log points | 3.60 % | 2.57 % | 4.89 % |
| 9 log points | 0.99 % | 0.72 % | 1.29 % |

The met4 1 um line alone stays under 2 % on the 1, 2, 5, 10, 20 GHz grid, but the met5 2 um line over 1e4 S/m reaches 4.23 % at ff, too close to the bound. Nine log points keep every corner under 1.3 %.

Over these lines R' grows nearly linearly with f, so log-linear interpolation in frequency is the larger error source for R. With the nine-point grid, interpolation linear in f would give 0.19 % at tt, against 0.99 % in log f. L' follows log f and is well served by log-linear interpolation.
