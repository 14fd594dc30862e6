# Cell paths, RLC against the RC limit

Made by `python -m fern.paths.pathreport build/run/tt --out reports/cell_paths.md` from the results of `fern run --jobs 6` at commit bee190b. The full table per path and edge is paths.md of that run.

## RLC against RC

Each path is run between the same cells with the RC limit of its line and with the windowed RLC model extracted at the path's f_sig. Differences are RLC minus RC, in ps and as a percentage of the RC value.

![RLC minus RC histograms](cell_paths.png)

### Net delay, RLC minus RC

Bins are 0.1 ps wide and hold a path's rise and fall separately. A difference on a bin edge is counted in the bin above it. Empty bins are left out.

| from (ps) | to (ps) | count |
|---|---|---|
| -0.9 | -0.8 | 1 |
| -0.8 | -0.7 | 2 |
| -0.6 | -0.5 | 2 |
| -0.5 | -0.4 | 5 |
| -0.2 | -0.1 | 6 |
| -0.1 | 0.0 | 21 |
| 0.0 | 0.1 | 43 |
| 0.1 | 0.2 | 18 |
| 0.2 | 0.3 | 8 |
| 0.3 | 0.4 | 2 |
| 0.4 | 0.5 | 1 |
| 0.5 | 0.6 | 2 |
| 1.1 | 1.2 | 1 |
| total |  | 112 |

### Load-pin slew, RLC minus RC

Bins are 0.5 ps wide and hold a path's rise and fall separately. A difference on a bin edge is counted in the bin above it. Empty bins are left out.

| from (ps) | to (ps) | count |
|---|---|---|
| -7.5 | -7.0 | 1 |
| -2.5 | -2.0 | 11 |
| -2.0 | -1.5 | 5 |
| -1.5 | -1.0 | 3 |
| -1.0 | -0.5 | 19 |
| -0.5 | 0.0 | 50 |
| 0.0 | 0.5 | 15 |
| 0.5 | 1.0 | 8 |
| total |  | 112 |

### Spread per path kind

The range and the median of the net-delay and the load-pin delay differences are taken over both edges of every path of a kind.

| kind | paths | net delay min (ps) | net delay median (ps) | net delay max (ps) | load-pin delay min (ps) | load-pin delay median (ps) | load-pin delay max (ps) |
|---|---|---|---|---|---|---|---|
| in_clk | 14 | -0.431 | +0.034 | +0.512 | -1.154 | -0.228 | -0.042 |
| in_inv | 14 | -0.401 | +0.094 | +0.560 | -1.146 | -0.205 | +0.056 |
| in_dff | 14 | -0.464 | +0.037 | +0.498 | -1.165 | -0.233 | -0.050 |
| out_pad | 14 | -0.829 | +0.159 | +1.161 | -0.581 | -0.068 | +0.311 |

### Spread per case and path kind

| case | kind | lines | net delay min (ps) | net delay median (ps) | net delay max (ps) | load-pin delay min (ps) | load-pin delay median (ps) | load-pin delay max (ps) |
|---|---|---|---|---|---|---|---|---|
| m4_long | in_clk | 1 | -0.431 | +0.040 | +0.512 | -0.529 | -0.439 | -0.348 |
| m4_long | in_inv | 1 | -0.401 | +0.079 | +0.560 | -0.503 | -0.414 | -0.326 |
| m4_long | in_dff | 1 | -0.464 | +0.017 | +0.498 | -0.544 | -0.448 | -0.353 |
| m4_long | out_pad | 1 | -0.829 | +0.166 | +1.161 | -0.246 | +0.023 | +0.292 |
| m4_sig3 | in_clk | 3 | -0.029 | +0.010 | +0.087 | -0.222 | -0.149 | -0.042 |
| m4_sig3 | in_inv | 3 | +0.053 | +0.081 | +0.117 | -0.241 | -0.114 | -0.039 |
| m4_sig3 | in_dff | 3 | -0.002 | +0.020 | +0.062 | -0.231 | -0.141 | -0.068 |
| m4_sig3 | out_pad | 3 | -0.128 | +0.060 | +0.205 | -0.293 | -0.026 | +0.311 |
| m4_sig8 | in_clk | 8 | -0.130 | +0.012 | +0.108 | -1.154 | -0.630 | -0.057 |
| m4_sig8 | in_inv | 8 | -0.019 | +0.095 | +0.121 | -1.146 | -0.582 | +0.056 |
| m4_sig8 | in_dff | 8 | -0.117 | +0.011 | +0.090 | -1.165 | -0.642 | -0.050 |
| m4_sig8 | out_pad | 8 | -0.724 | +0.149 | +0.316 | -0.581 | -0.069 | +0.159 |
| m5_pg_sig | in_clk | 1 | +0.029 | +0.101 | +0.172 | -0.610 | -0.386 | -0.161 |
| m5_pg_sig | in_inv | 1 | +0.069 | +0.136 | +0.203 | -0.603 | -0.372 | -0.141 |
| m5_pg_sig | in_dff | 1 | +0.039 | +0.108 | +0.178 | -0.645 | -0.406 | -0.166 |
| m5_pg_sig | out_pad | 1 | +0.152 | +0.192 | +0.231 | +0.121 | +0.144 | +0.167 |
| m5_ring_bus | in_clk | 1 | +0.003 | +0.033 | +0.064 | -0.293 | -0.194 | -0.095 |
| m5_ring_bus | in_inv | 1 | +0.021 | +0.047 | +0.073 | -0.242 | -0.171 | -0.101 |
| m5_ring_bus | in_dff | 1 | +0.004 | +0.031 | +0.057 | -0.355 | -0.240 | -0.125 |
| m5_ring_bus | out_pad | 1 | -0.044 | +0.061 | +0.166 | -0.099 | +0.083 | +0.266 |

### Time per path

Seconds of one path job on one core (extraction of the windowed model, the RC-limit run and the windowed run), from fern.log.

| case | kind | paths | min (s) | median (s) | max (s) |
|---|---|---|---|---|---|
| m4_sig8 | in_inv | 8 | 130.0 | 165.2 | 179.8 |
| m4_sig8 | in_clk | 8 | 133.4 | 169.7 | 224.7 |
| m4_sig8 | in_dff | 8 | 129.9 | 172.4 | 204.4 |
| m4_sig8 | out_pad | 8 | 235.5 | 255.6 | 313.6 |
| m5_ring_bus | in_clk | 1 | 38.8 | 38.8 | 38.8 |
| m5_ring_bus | in_dff | 1 | 40.2 | 40.2 | 40.2 |
| m5_ring_bus | in_inv | 1 | 58.7 | 58.7 | 58.7 |
| m4_sig3 | in_inv | 3 | 30.4 | 32.7 | 37.1 |
| m4_sig3 | in_clk | 3 | 28.9 | 38.8 | 40.7 |
| m4_sig3 | in_dff | 3 | 31.2 | 32.3 | 35.4 |
| m5_ring_bus | out_pad | 1 | 59.1 | 59.1 | 59.1 |
| m4_sig3 | out_pad | 3 | 41.7 | 45.7 | 45.9 |
| m4_long | in_clk | 1 | 38.3 | 38.3 | 38.3 |
| m4_long | in_inv | 1 | 32.2 | 32.2 | 32.2 |
| m5_pg_sig | in_clk | 1 | 65.0 | 65.0 | 65.0 |
| m5_pg_sig | in_dff | 1 | 60.9 | 60.9 | 60.9 |
| m4_long | in_dff | 1 | 32.9 | 32.9 | 32.9 |
| m5_pg_sig | in_inv | 1 | 85.6 | 85.6 | 85.6 |
| m4_long | out_pad | 1 | 40.2 | 40.2 | 40.2 |
| m5_pg_sig | out_pad | 1 | 91.4 | 91.4 | 91.4 |

