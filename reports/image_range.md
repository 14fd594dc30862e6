# Range of the complex image

Made by `python -m fern.imagecheck range --out reports/image_range.md` at commit cc31aba.

FERN's per-unit-length L(h_eff) of two long parallel filaments (free-space closed form minus the complex image) is compared with the full Eq. 3 kernel, integrated numerically from sigma_si and h_si. L(f) is judged against the kernel's L(f). R(f) of a self pair is judged against the kernel's substrate R' plus the R_DC per unit length of the line, and a pair's mutual R' against sqrt(R_ii R_jj) of its two lines. The drop of L' (from L' over a substrate of no conductivity) and the substrate R' are each judged against themselves. The last figure is the one the image_l row used alone before, the larger of the real and imaginary differences over abs(L). This study is information only, and the image_l row judges the locked grid.

The grid covers frequencies of 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50 GHz, sigma_si of 1, 10, 100, 1000, 10000, 100000 S/m, h_si of 100, 300, 500, 700 um, and the mid-heights of met1, met2, met3, met4, met5. Each layer has a self pair at the geometric mean distance of its cross-section and pairs 20, 50, 150 um apart. R_DC is that of lines of met1 1 um, met2 1 um, met3 1 um, met4 1 um, met5 2 um at corner tt (25 C). 4320 points took 348 s on 5 processes.

## Range

The table gives, for each error and kind of pair, the points within 5 %, the f sigma_si of the grid (Hz S/m) at which every point holds whatever h_si and layer, and the largest error. What lies outside is the rest of the grid.

| error | pair | within 5 % | f sigma_si where every point holds | largest error (%) |
|---|---|---|---|---|
| L(f) | self | 1080 of 1080 | 1e8 to 5e15 | 1.58 (met1, 50 GHz, 1000 S/m, 100 um) |
| L(f) | 20 um pair | 1064 of 1080 | 1e8 to 5e14, 5e15 | 10.98 (met1, 20 GHz, 100000 S/m, 100 um) |
| L(f) | 50 um pair | 966 of 1080 | 1e8 to 5e13, 5e15 | 20.94 (met1, 20 GHz, 100000 S/m, 100 um) |
| L(f) | 150 um pair | 828 of 1080 | 1e8 to 5e11, 5e12, 2e15 to 5e15 | 196.37 (met1, 20 GHz, 10000 S/m, 100 um) |
| R(f) | self | 1078 of 1080 | 1e8 to 2e11, 1e12 to 5e15 | 7.23 (met5, 50 GHz, 10 S/m, 500 um) |
| R(f) | 20 um pair | 1078 of 1080 | 1e8 to 2e11, 1e12 to 5e15 | 7.15 (met5, 50 GHz, 10 S/m, 500 um) |
| R(f) | 50 um pair | 1078 of 1080 | 1e8 to 2e11, 1e12 to 5e15 | 6.81 (met5, 50 GHz, 10 S/m, 500 um) |
| R(f) | 150 um pair | 1079 of 1080 | 1e8 to 2e12, 1e13 to 5e15 | 5.48 (met5, 50 GHz, 100 S/m, 500 um) |
| drop of L' | self | 299 of 1080 | 2e14 to 5e15 | -23.59 (met1, 0.5 GHz, 1 S/m, 700 um) |
| drop of L' | 20 um pair | 313 of 1080 | 2e14 to 5e15 | -23.57 (met1, 0.5 GHz, 1 S/m, 700 um) |
| drop of L' | 50 um pair | 318 of 1080 | 1e14 to 5e15 | -23.47 (met1, 0.1 GHz, 1 S/m, 700 um) |
| drop of L' | 150 um pair | 540 of 1080 | 1e13, 1e14 to 5e15 | -22.52 (met1, 0.1 GHz, 1 S/m, 700 um) |
| substrate R' | self | 420 of 1080 | 5e13 to 5e15 | -13.61 (met1, 0.1 GHz, 1 S/m, 700 um) |
| substrate R' | 20 um pair | 338 of 1080 | 5e13, 1e15 to 2e15 | -13.54 (met1, 0.1 GHz, 1 S/m, 700 um) |
| substrate R' | 50 um pair | 238 of 1080 | 2e14, 2e15 to 5e15 | -13.24 (met1, 0.1 GHz, 1 S/m, 700 um) |
| substrate R' | 150 um pair | 446 of 1080 | 2e14 to 5e15 | -14.31 (met1, 10 GHz, 10000 S/m, 100 um) |
| larger part over abs(L) | self | 1080 of 1080 | 1e8 to 5e15 | 1.56 (met1, 50 GHz, 1000 S/m, 100 um) |
| larger part over abs(L) | 20 um pair | 1068 of 1080 | 1e8 to 5e14 | 6.57 (met1, 50 GHz, 100000 S/m, 700 um) |
| larger part over abs(L) | 50 um pair | 990 of 1080 | 1e8 to 5e13, 5e15 | 9.04 (met1, 50 GHz, 10000 S/m, 500 um) |
| larger part over abs(L) | 150 um pair | 841 of 1080 | 1e8 to 2e12, 5e14 to 5e15 | 14.24 (met1, 10 GHz, 10000 S/m, 100 um) |

A pair's mutual L' falls far below either line's own L' over heavily doped silicon, so its L(f) error against itself grows large there while the coupling it adds stays small. Taken over the self L' of its lines, the largest L(f) difference is 1.42 % on the 20 um pairs, 1.38 % on the 50 um pairs, 1.17 % on the 150 um pairs.

At low f sigma_si the drop of L' is a tiny part of L' (down to 9.6e-13 at met2 self, 0.1 GHz, 1 S/m, h_si 100 um), below the relative tolerance of 1e-9 that the kernel quadrature is asked for on the lossy part, so the drop error there rests on the quadrature doing better than asked. Where the drop is under 1e-8 of L' (309 points), its error lies from -23.59 to +2.21 %.

## Substrate loss at 10 and 1000 S/m

At 10 S/m, FERN's substrate R' lies -13.0 to -12.8 % from the kernel's on the self pairs of met4 and met5 (300 um of silicon, 1 to 20 GHz), and the loss makes 0.00727 to 8.63 % of the line's R(f) there. At 1000 S/m, FERN's substrate R' lies -12.4 to +2.0 % from the kernel's on the self pairs of met4 and met5 (300 um of silicon, 1 to 20 GHz), and the loss makes 0.694 to 56.4 % of the line's R(f) there.

| S/m | layer | GHz | substrate R' FERN (ohm/m) | kernel (ohm/m) | error (%) | share of R (%) |
|---|---|---|---|---|---|---|
| 10 | met4 | 1 | 2.933 | 3.373 | -13.04 | 0.00727 |
| 10 | met4 | 2 | 11.73 | 13.49 | -13.04 | 0.0291 |
| 10 | met4 | 5 | 73.32 | 84.31 | -13.04 | 0.181 |
| 10 | met4 | 10 | 293.2 | 337.1 | -13.03 | 0.722 |
| 10 | met4 | 20 | 1172 | 1347 | -13.01 | 2.82 |
| 10 | met5 | 1 | 2.918 | 3.347 | -12.82 | 0.0237 |
| 10 | met5 | 2 | 11.67 | 13.39 | -12.82 | 0.0946 |
| 10 | met5 | 5 | 72.94 | 83.67 | -12.82 | 0.588 |
| 10 | met5 | 10 | 291.7 | 334.6 | -12.82 | 2.31 |
| 10 | met5 | 20 | 1166 | 1337 | -12.79 | 8.63 |
| 1000 | met4 | 1 | 283.9 | 324 | -12.37 | 0.694 |
| 1000 | met4 | 2 | 1041 | 1165 | -10.62 | 2.45 |
| 1000 | met4 | 5 | 4432 | 4619 | -4.03 | 9.06 |
| 1000 | met4 | 10 | 9872 | 9746 | +1.30 | 17.4 |
| 1000 | met4 | 20 | 1.897e+04 | 1.865e+04 | +1.74 | 28.7 |
| 1000 | met5 | 1 | 282.4 | 321.5 | -12.15 | 2.22 |
| 1000 | met5 | 2 | 1036 | 1156 | -10.39 | 7.55 |
| 1000 | met5 | 5 | 4398 | 4570 | -3.77 | 24.4 |
| 1000 | met5 | 10 | 9758 | 9607 | +1.57 | 40.4 |
| 1000 | met5 | 20 | 1.865e+04 | 1.827e+04 | +2.04 | 56.4 |

## L(f) by conductivity and frequency

Each cell is the largest error in percent over h_si, layer, the self pair and the 20 um pair. Cells beyond 5 % are marked with an asterisk.

| S/m | 0.1 GHz | 0.2 GHz | 0.5 GHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz | 20 GHz | 50 GHz |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 |
| 10 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 | 0.08 | 0.31 | 1.42 |
| 100 | 0.00 | 0.00 | 0.02 | 0.08 | 0.31 | 1.42 | 2.70 | 2.99 | 3.28 |
| 1000 | 0.08 | 0.31 | 1.42 | 2.70 | 2.99 | 3.28 | 3.70 | 3.32 | 4.81 |
| 10000 | 2.70 | 2.99 | 3.28 | 3.70 | 3.32 | 4.81 | 4.28 | 2.35 | 2.23 |
| 100000 | 3.70 | 3.32 | 4.81 | 4.28 | 2.35 | 2.23 | 8.08* | 10.98* | 1.55 |

## R(f) by conductivity and frequency

Each cell is the largest error in percent over h_si, layer, the self pair and the 20 um pair. Cells beyond 5 % are marked with an asterisk.

| S/m | 0.1 GHz | 0.2 GHz | 0.5 GHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz | 20 GHz | 50 GHz |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.04 | 0.17 | 0.66 | 3.27 |
| 10 | 0.00 | 0.00 | 0.00 | 0.02 | 0.07 | 0.42 | 1.50 | 4.18 | 7.23* |
| 100 | 0.00 | 0.01 | 0.04 | 0.17 | 0.60 | 1.90 | 3.07 | 4.67 | 4.26 |
| 1000 | 0.02 | 0.06 | 0.23 | 0.44 | 0.79 | 0.92 | 2.02 | 3.82 | 2.61 |
| 10000 | 0.05 | 0.08 | 0.12 | 0.24 | 0.65 | 0.81 | 1.90 | 2.41 | 2.37 |
| 100000 | 0.02 | 0.07 | 0.10 | 0.29 | 0.46 | 0.66 | 1.03 | 1.34 | 1.43 |

## drop of L' by conductivity and frequency

Each cell is the signed error of largest size in percent over h_si, layer, the self pair and the 20 um pair. Cells beyond 5 % are marked with an asterisk.

| S/m | 0.1 GHz | 0.2 GHz | 0.5 GHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz | 20 GHz | 50 GHz |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -23.59* | -23.59* | -23.59* | -23.59* | -23.59* | -23.59* | -23.59* | -23.58* | -23.55* |
| 10 | -23.59* | -23.59* | -23.59* | -23.59* | -23.58* | -23.55* | -23.50* | -23.43* | -23.31* |
| 100 | -23.59* | -23.58* | -23.55* | -23.50* | -23.43* | -23.31* | -23.01* | -22.99* | -22.84* |
| 1000 | -23.50* | -23.43* | -23.31* | -23.01* | -22.99* | -22.84* | -22.34* | -20.58* | -13.96* |
| 10000 | -23.01* | -22.99* | -22.84* | -22.34* | -20.58* | -13.96* | -7.48* | -4.39 | -3.13 |
| 100000 | -22.34* | -20.58* | -13.96* | -7.48* | -4.39 | -3.13 | -2.37 | -1.76 | -1.10 |

## substrate R' by conductivity and frequency

Each cell is the signed error of largest size in percent over h_si, layer, the self pair and the 20 um pair. Cells beyond 5 % are marked with an asterisk.

| S/m | 0.1 GHz | 0.2 GHz | 0.5 GHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz | 20 GHz | 50 GHz |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -13.61* | -13.61* | -13.61* | -13.61* | -13.61* | -13.61* | -13.61* | -13.60* | -13.56* |
| 10 | -13.61* | -13.61* | -13.61* | -13.61* | -13.60* | -13.56* | -13.51* | -13.44* | -13.29* |
| 100 | -13.61* | -13.60* | -13.56* | -13.51* | -13.44* | -13.29* | -12.99* | -12.97* | -12.79* |
| 1000 | -13.51* | -13.44* | -13.29* | -12.99* | -12.97* | -12.79* | -12.18* | -10.11* | +3.59 |
| 10000 | -12.99* | -12.97* | -12.79* | -12.18* | -10.11* | +3.59 | +5.88* | +6.80* | +6.63* |
| 100000 | -12.18* | -10.11* | +3.59 | +5.88* | +6.80* | +6.63* | +3.33 | -3.62 | -7.44* |

## larger part over abs(L) by conductivity and frequency

Each cell is the largest error in percent over h_si, layer, the self pair and the 20 um pair. Cells beyond 5 % are marked with an asterisk.

| S/m | 0.1 GHz | 0.2 GHz | 0.5 GHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz | 20 GHz | 50 GHz |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.02 | 0.05 | 0.09 | 0.24 |
| 10 | 0.00 | 0.01 | 0.02 | 0.05 | 0.09 | 0.24 | 0.46 | 0.86 | 1.41 |
| 100 | 0.05 | 0.09 | 0.24 | 0.46 | 0.86 | 1.41 | 2.64 | 2.91 | 3.17 |
| 1000 | 0.46 | 0.86 | 1.41 | 2.64 | 2.91 | 3.17 | 3.51 | 3.12 | 4.43 |
| 10000 | 2.64 | 2.91 | 3.17 | 3.51 | 3.12 | 4.43 | 3.74 | 3.77 | 4.40 |
| 100000 | 3.51 | 3.12 | 4.43 | 3.74 | 3.77 | 4.40 | 5.32* | 6.14* | 6.57* |

## Substrate R' by conductivity and substrate thickness

Each cell is the signed error of largest size in percent over frequency, layer, the self pair and the 20 um pair.

| S/m | 100 um | 300 um | 500 um | 700 um |
|---|---|---|---|---|
| 1 | -13.00* | -13.46* | -13.57* | -13.61* |
| 10 | -13.00* | -13.46* | -13.57* | -13.61* |
| 100 | -13.00* | -13.46* | -13.56* | -13.61* |
| 1000 | -13.00* | -13.46* | -13.51* | -13.41* |
| 10000 | -12.99* | -12.80* | -9.48* | +6.63* |
| 100000 | -12.18* | -7.44* | -7.44* | -7.44* |
