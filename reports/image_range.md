# Range of the complex image

Made by `python -m fern.imagecheck range --out reports/image_range.md` at commit 3b3890d.

FERN's per-unit-length L(h_eff) of two long parallel filaments (free-space closed form minus the complex image) is compared with the full Eq. 3 kernel, integrated numerically from sigma_si and h_si. The error at a point is the larger of the real and imaginary differences divided by the magnitude of the kernel value. This study is information only, and the image_l row judges the locked grid.

The grid covers frequencies of 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50 GHz, sigma_si of 1, 10, 100, 1000, 10000, 100000 S/m, h_si of 100, 300, 500, 700 um, and the mid-heights of met1, met2, met3, met4, met5. Each layer has a self pair at the geometric mean distance of its cross-section (1 um wide, 2 um on met5, kit thickness) and a pair 20 um apart. 2160 points took 29 s on 3 processes.

## Range

2148 of 2160 points hold 5 %. Every point with f sigma_si up to 5e14 Hz S/m (delta_si down to 22.5 um) holds, whatever h_si, layer or pair, and beyond that 108 of 120 points hold. The points outside all belong to met1 20 um pair. The largest error is 6.57 % at met1 20 um pair, 50 GHz, 100000 S/m, h_si 700 um.

## Worst error by conductivity and frequency

Each cell is the largest error in percent over h_si, layer and pair. Cells above 5 % are marked with an asterisk.

| S/m | 0.1 GHz | 0.2 GHz | 0.5 GHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz | 20 GHz | 50 GHz |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.02 | 0.05 | 0.09 | 0.24 |
| 10 | 0.00 | 0.01 | 0.02 | 0.05 | 0.09 | 0.24 | 0.46 | 0.86 | 1.41 |
| 100 | 0.05 | 0.09 | 0.24 | 0.46 | 0.86 | 1.41 | 2.64 | 2.91 | 3.17 |
| 1000 | 0.46 | 0.86 | 1.41 | 2.64 | 2.91 | 3.17 | 3.51 | 3.12 | 4.43 |
| 10000 | 2.64 | 2.91 | 3.17 | 3.51 | 3.12 | 4.43 | 3.74 | 3.77 | 4.40 |
| 100000 | 3.51 | 3.12 | 4.43 | 3.74 | 3.77 | 4.40 | 5.32* | 6.14* | 6.57* |

## Worst error by conductivity and substrate thickness

Each cell is the largest error in percent over frequency, layer and pair.

| S/m | 100 um | 300 um | 500 um | 700 um |
|---|---|---|---|---|
| 1 | 0.01 | 0.05 | 0.13 | 0.24 |
| 10 | 0.07 | 0.51 | 1.12 | 1.41 |
| 100 | 0.69 | 3.17 | 2.91 | 2.74 |
| 1000 | 4.43 | 3.51 | 3.28 | 3.28 |
| 10000 | 4.43 | 4.40 | 4.40 | 4.40 |
| 100000 | 6.57* | 6.57* | 6.57* | 6.57* |

## Points outside the bound

| layer | pair | GHz | S/m | h_si (um) | error (%) |
|---|---|---|---|---|---|
| met1 | 20 um pair | 10 | 100000 | 100 | 5.32 |
| met1 | 20 um pair | 10 | 100000 | 300 | 5.32 |
| met1 | 20 um pair | 10 | 100000 | 500 | 5.32 |
| met1 | 20 um pair | 10 | 100000 | 700 | 5.32 |
| met1 | 20 um pair | 20 | 100000 | 100 | 6.14 |
| met1 | 20 um pair | 20 | 100000 | 300 | 6.14 |
| met1 | 20 um pair | 20 | 100000 | 500 | 6.14 |
| met1 | 20 um pair | 20 | 100000 | 700 | 6.14 |
| met1 | 20 um pair | 50 | 100000 | 100 | 6.57 |
| met1 | 20 um pair | 50 | 100000 | 300 | 6.57 |
| met1 | 20 um pair | 50 | 100000 | 500 | 6.57 |
| met1 | 20 um pair | 50 | 100000 | 700 | 6.57 |
