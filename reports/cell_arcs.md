# Kit cell arcs against the kit's Liberty

Each timing arc that FERN's cell paths pass through is simulated alone in ngspice and compared with its own table in the kit's Liberty, at three points of the table, and each pin that a path loads its line with is compared with the Liberty pin capacitance. Made by `python -m fern.paths.arcs --corners tt,ss,ff --netlists plain,extracted --workers 6` at commit ce88090, in 4935 s of wall time with one ngspice thread per run. Corners tt, ss, ff were run on the plain and extracted netlists.

| corner | vdd (V) | vddio (V) | temp (C) | hd Liberty | gpiov2 Liberty |
|---|---|---|---|---|---|
| tt | 1.8 | 3.3 | 25 | sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib |
| ss | 1.6 | 3 | 100 | sky130_fd_sc_hd__ss_100C_1v60.lib | sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib |
| ff | 1.95 | 5.5 | -40 | sky130_fd_sc_hd__ff_n40C_1v95.lib | sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib |

## Method

The input is driven by a voltage source with a straight ramp, because the kit's Liberty names no driver waveform. Its 0 to 100 % time is the table's input transition times slew_derate_from_library over the span between the lower and upper slew thresholds, so that the ramp's threshold-to-threshold time divided by the derating is the table's slew. One run holds a rising and then a falling input edge. The output is loaded by a capacitor of the table's load. The gpiov2 PAD's tables count the pin's own capacitance in the load (their first load is the Liberty PAD capacitance plus 10 fF) while its netlist carries that capacitance itself, so PAD is loaded by the table load less the Liberty PAD capacitance of the corner.

Thresholds are read from each Liberty file and apply to the swing of each pin's own supply (PAD on vddio, every other pin on vccd):

- delay from the input's 50/50 % to the output's 50/50 % (rise/fall), transitions from 20/20 % to 80/80 %, slew_derate_from_library 1 (sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib, sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib, sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib, sky130_fd_sc_hd__ff_n40C_1v95.lib, sky130_fd_sc_hd__ss_100C_1v60.lib, sky130_fd_sc_hd__tt_025C_1v80.lib)

Transitions are the output's lower-to-upper threshold time divided by the derating. Crossings use linear interpolation between the raw samples. Each edge is given its ramp and then 4 times the table's delay and transition plus 200 ps, and the input and output must hold their levels within 2 % of the swing before the first edge and over the last tenth of each edge's span, or the run fails. The maximum step is the shorter of 10 ps and a 20th of the shortest expected output transition. The gpiov2 runs find the operating point first at KLU's pivot threshold 1e-3, with the source behind 100 ohm (at ff the operating point with the source right on OUT was not found), and the transient starts Newton there with the source on the pin, as the cell paths do. Every deck pivots as the cell paths do at its corner (0.1 at tt and ss, 1e-3 at ff). The gpiov2's pins are tied as on the paths (input mode DM 001, INP_DIS 0, OE_N 1, OUT 0; output mode DM 110, INP_DIS 1, OE_N 0; ENABLE_H, ENABLE_INP_H, HLD_H_N and ENABLE_VDDIO high, IB_MODE_SEL, VTRIP_SEL, SLOW, HLD_OVR, the analog controls, ENABLE_VDDA_H and ENABLE_VSWITCH_H low), its ESD substitute is `wmin`, and each analog bus leaks 1 Mohm to ground.

Each arc's table is the one whose `when` holds for those pin states. Its points are the between point, near where the paths operate the arc, and the grid points at the corners of the table cell that holds it. The between point is the same at every corner, and the grid points are taken from each corner's own table.

| arc | Liberty when | sense | between slew (ps) | between load (fF) | where the paths operate |
|---|---|---|---|---|---|
| gpiov2/PAD_IN | ( !IB_MODE_SEL & !VTRIP_SEL ) | positive_unate | 600 | 100 | PAD at a 1 ns ramp (600 ps from 20 to 80 %), IN into a line of 5 to 200 fF |
| gpiov2/OUT_PAD | ( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) | positive_unate | 100 | 6000 | OUT from buf_16 through a line, PAD into 5 pF and its own capacitance |
| clkbuf_8/A_X | none | positive_unate | 150 | 5 | A from the gpiov2's IN through a line, X into 5 fF |
| inv_4/A_Y | none | negative_unate | 150 | 5 | A from the gpiov2's IN through a line, Y into 5 fF |
| buf_16/A_X | none | positive_unate | 60 | 100 | A at about 60 ps, X into a line of 20 to 200 fF and the gpiov2's OUT |

| arc | corner | lower grid (ps, fF) | upper grid (ps, fF) |
|---|---|---|---|
| gpiov2/PAD_IN | tt | 10, 51.98 | 4170, 118.51 |
| gpiov2/OUT_PAD | tt | 10, 3462.4 | 260, 15580 |
| clkbuf_8/A_X | tt | 122.5, 1.7468 | 282.3, 6.1027 |
| inv_4/A_Y | tt | 122.5, 1.6128 | 282.3, 5.2019 |
| buf_16/A_X | tt | 28.17, 50 | 79.37, 232.08 |
| gpiov2/PAD_IN | ss | 10, 94.383 | 4170, 199.46 |
| gpiov2/OUT_PAD | ss | 10, 3508.2 | 260, 15625 |
| clkbuf_8/A_X | ss | 79.37, 1.9907 | 223.6, 7.9255 |
| inv_4/A_Y | ss | 79.37, 1.8338 | 223.6, 6.7256 |
| buf_16/A_X | ss | 28.17, 50 | 79.37, 232.08 |
| gpiov2/PAD_IN | ff | 10, 58.404 | 4170, 141.15 |
| gpiov2/OUT_PAD | ff | 10, 3393 | 260, 15510 |
| clkbuf_8/A_X | ff | 122.5, 1.8249 | 282.3, 6.6606 |
| inv_4/A_Y | ff | 122.5, 1.6857 | 282.3, 5.6833 |
| buf_16/A_X | ff | 28.17, 50 | 79.37, 232.08 |

## Arcs

Figures in ps, load the table's total output load, error ngspice less Liberty in percent of Liberty. For PAD the capacitor placed is given in parentheses. Where Liberty's delay is only a few ps, as when a slow input ramp and a fast output cross their 50 % points at nearly the same time, a small difference is a large percentage, so the difference is also given in ps.

### gpiov2/PAD_IN

| corner | netlists | point | slew (ps) | load (fF) | figure | Liberty | ngspice | difference | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | lower grid | 10 | 51.98 | cell_rise | 1186 | 815.7 | -370 | -31.2 |
| tt | plain | lower grid | 10 | 51.98 | cell_fall | 1350 | 942.2 | -408 | -30.2 |
| tt | plain | lower grid | 10 | 51.98 | rise_transition | 115.7 | 60.6 | -55.1 | -47.6 |
| tt | plain | lower grid | 10 | 51.98 | fall_transition | 122.1 | 71.37 | -50.7 | -41.5 |
| tt | plain | between | 600 | 100 | cell_rise | 1364 | 1023 | -340 | -25.0 |
| tt | plain | between | 600 | 100 | cell_fall | 1554 | 1155 | -399 | -25.7 |
| tt | plain | between | 600 | 100 | rise_transition | 163.7 | 102.8 | -60.9 | -37.2 |
| tt | plain | between | 600 | 100 | fall_transition | 154.5 | 103 | -51.5 | -33.4 |
| tt | plain | upper grid | 4170 | 118.51 | cell_rise | 2237 | 1806 | -431 | -19.3 |
| tt | plain | upper grid | 4170 | 118.51 | cell_fall | 2569 | 2043 | -526 | -20.5 |
| tt | plain | upper grid | 4170 | 118.51 | rise_transition | 182.1 | 119.3 | -62.8 | -34.5 |
| tt | plain | upper grid | 4170 | 118.51 | fall_transition | 168.4 | 114.3 | -54.1 | -32.1 |
| tt | extracted | lower grid | 10 | 51.98 | run failed |  |  |  |  |
| tt | extracted | between | 600 | 100 | cell_rise | 1364 | 1546 | +182 | +13.4 |
| tt | extracted | between | 600 | 100 | cell_fall | 1554 | 1707 | +153 | +9.8 |
| tt | extracted | between | 600 | 100 | rise_transition | 163.7 | 188.6 | +24.9 | +15.2 |
| tt | extracted | between | 600 | 100 | fall_transition | 154.5 | 156.9 | +2.43 | +1.6 |
| tt | extracted | upper grid | 4170 | 118.51 | cell_rise | 2237 | 2295 | +57.3 | +2.6 |
| tt | extracted | upper grid | 4170 | 118.51 | cell_fall | 2569 | 2748 | +179 | +7.0 |
| tt | extracted | upper grid | 4170 | 118.51 | rise_transition | 182.1 | 209 | +26.9 | +14.8 |
| tt | extracted | upper grid | 4170 | 118.51 | fall_transition | 168.4 | 168.6 | +0.241 | +0.1 |
| ss | plain | lower grid | 10 | 94.383 | cell_rise | 1918 | 1155 | -763 | -39.8 |
| ss | plain | lower grid | 10 | 94.383 | cell_fall | 2222 | 1359 | -864 | -38.9 |
| ss | plain | lower grid | 10 | 94.383 | rise_transition | 248.1 | 129.3 | -119 | -47.9 |
| ss | plain | lower grid | 10 | 94.383 | fall_transition | 255.5 | 142.6 | -113 | -44.2 |
| ss | plain | between | 600 | 100 | cell_rise | 2095 | 1342 | -753 | -35.9 |
| ss | plain | between | 600 | 100 | cell_fall | 2403 | 1508 | -894 | -37.2 |
| ss | plain | between | 600 | 100 | rise_transition | 256.9 | 135.7 | -121 | -47.2 |
| ss | plain | between | 600 | 100 | fall_transition | 261.5 | 147.6 | -114 | -43.6 |
| ss | plain | upper grid | 4170 | 199.46 | cell_rise | 3241 | 2378 | -863 | -26.6 |
| ss | plain | upper grid | 4170 | 199.46 | cell_fall | 3568 | 2475 | -1.09e+03 | -30.6 |
| ss | plain | upper grid | 4170 | 199.46 | rise_transition | 409.5 | 249.9 | -160 | -39.0 |
| ss | plain | upper grid | 4170 | 199.46 | fall_transition | 364.5 | 231.9 | -133 | -36.4 |
| ss | extracted | lower grid | 10 | 94.383 | run failed |  |  |  |  |
| ss | extracted | between | 600 | 100 | cell_rise | 2095 | 2083 | -11.6 | -0.6 |
| ss | extracted | between | 600 | 100 | cell_fall | 2403 | 2303 | -99.5 | -4.1 |
| ss | extracted | between | 600 | 100 | rise_transition | 256.9 | 251.4 | -5.5 | -2.1 |
| ss | extracted | between | 600 | 100 | fall_transition | 261.5 | 227.9 | -33.6 | -12.9 |
| ss | extracted | upper grid | 4170 | 199.46 | cell_rise | 3241 | 3120 | -121 | -3.7 |
| ss | extracted | upper grid | 4170 | 199.46 | cell_fall | 3568 | 3458 | -110 | -3.1 |
| ss | extracted | upper grid | 4170 | 199.46 | rise_transition | 409.5 | 395.4 | -14.1 | -3.4 |
| ss | extracted | upper grid | 4170 | 199.46 | fall_transition | 364.5 | 310.5 | -54 | -14.8 |
| ff | plain | lower grid | 10 | 58.404 | cell_rise | 674 | 508.3 | -166 | -24.6 |
| ff | plain | lower grid | 10 | 58.404 | cell_fall | 811.9 | 625.3 | -187 | -23.0 |
| ff | plain | lower grid | 10 | 58.404 | rise_transition | 85.01 | 51.41 | -33.6 | -39.5 |
| ff | plain | lower grid | 10 | 58.404 | fall_transition | 86.61 | 55.23 | -31.4 | -36.2 |
| ff | plain | between | 600 | 100 | cell_rise | 754.4 | 655.6 | -98.8 | -13.1 |
| ff | plain | between | 600 | 100 | cell_fall | 1029 | 845.1 | -184 | -17.9 |
| ff | plain | between | 600 | 100 | rise_transition | 114.5 | 81.08 | -33.4 | -29.2 |
| ff | plain | between | 600 | 100 | fall_transition | 106.4 | 75.54 | -30.9 | -29.0 |
| ff | plain | upper grid | 4170 | 141.15 | cell_rise | 1131 | 930.4 | -201 | -17.7 |
| ff | plain | upper grid | 4170 | 141.15 | cell_fall | 2229 | 1984 | -246 | -11.0 |
| ff | plain | upper grid | 4170 | 141.15 | rise_transition | 144.6 | 110.7 | -33.8 | -23.4 |
| ff | plain | upper grid | 4170 | 141.15 | fall_transition | 126.2 | 93.95 | -32.3 | -25.6 |
| ff | extracted | lower grid | 10 | 58.404 | run failed |  |  |  |  |
| ff | extracted | between | 600 | 100 | cell_rise | 754.4 | 953.1 | +199 | +26.3 |
| ff | extracted | between | 600 | 100 | cell_fall | 1029 | 1198 | +169 | +16.5 |
| ff | extracted | between | 600 | 100 | rise_transition | 114.5 | 148 | +33.4 | +29.2 |
| ff | extracted | between | 600 | 100 | fall_transition | 106.4 | 113.9 | +7.48 | +7.0 |
| ff | extracted | upper grid | 4170 | 141.15 | cell_rise | 1131 | 1195 | +64.2 | +5.7 |
| ff | extracted | upper grid | 4170 | 141.15 | cell_fall | 2229 | 2423 | +194 | +8.7 |
| ff | extracted | upper grid | 4170 | 141.15 | rise_transition | 144.6 | 184.2 | +39.6 | +27.4 |
| ff | extracted | upper grid | 4170 | 141.15 | fall_transition | 126.2 | 132.4 | +6.17 | +4.9 |

### gpiov2/OUT_PAD

| corner | netlists | point | slew (ps) | load (fF) | figure | Liberty | ngspice | difference | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | lower grid | 10 | 3462.4 (2345.2) | cell_rise | 3719 | 2509 | -1.21e+03 | -32.5 |
| tt | plain | lower grid | 10 | 3462.4 (2345.2) | cell_fall | 3765 | 2543 | -1.22e+03 | -32.5 |
| tt | plain | lower grid | 10 | 3462.4 (2345.2) | rise_transition | 1320 | 862 | -458 | -34.7 |
| tt | plain | lower grid | 10 | 3462.4 (2345.2) | fall_transition | 1023 | 801.5 | -221 | -21.6 |
| tt | plain | between | 100 | 6000 (4882.8) | cell_rise | 4001 | 2838 | -1.16e+03 | -29.1 |
| tt | plain | between | 100 | 6000 (4882.8) | cell_fall | 4132 | 2912 | -1.22e+03 | -29.5 |
| tt | plain | between | 100 | 6000 (4882.8) | rise_transition | 1469 | 911.5 | -557 | -37.9 |
| tt | plain | between | 100 | 6000 (4882.8) | fall_transition | 1338 | 1002 | -335 | -25.1 |
| tt | plain | upper grid | 260 | 15580 (14462) | cell_rise | 4995 | 3608 | -1.39e+03 | -27.8 |
| tt | plain | upper grid | 260 | 15580 (14462) | cell_fall | 5411 | 4031 | -1.38e+03 | -25.5 |
| tt | plain | upper grid | 260 | 15580 (14462) | rise_transition | 2030 | 1606 | -423 | -20.9 |
| tt | plain | upper grid | 260 | 15580 (14462) | fall_transition | 2526 | 2203 | -323 | -12.8 |
| tt | extracted | lower grid | 10 | 3462.4 (2345.2) | cell_rise | 3719 | 3943 | +224 | +6.0 |
| tt | extracted | lower grid | 10 | 3462.4 (2345.2) | cell_fall | 3765 | 4110 | +344 | +9.1 |
| tt | extracted | lower grid | 10 | 3462.4 (2345.2) | rise_transition | 1320 | 1478 | +159 | +12.0 |
| tt | extracted | lower grid | 10 | 3462.4 (2345.2) | fall_transition | 1023 | 1191 | +168 | +16.5 |
| tt | extracted | between | 100 | 6000 (4882.8) | cell_rise | 4001 | 4338 | +337 | +8.4 |
| tt | extracted | between | 100 | 6000 (4882.8) | cell_fall | 4132 | 4518 | +386 | +9.3 |
| tt | extracted | between | 100 | 6000 (4882.8) | rise_transition | 1469 | 1527 | +58.3 | +4.0 |
| tt | extracted | between | 100 | 6000 (4882.8) | fall_transition | 1338 | 1415 | +77.5 | +5.8 |
| tt | extracted | upper grid | 260 | 15580 (14462) | cell_rise | 4995 | 5229 | +234 | +4.7 |
| tt | extracted | upper grid | 260 | 15580 (14462) | cell_fall | 5411 | 5692 | +281 | +5.2 |
| tt | extracted | upper grid | 260 | 15580 (14462) | rise_transition | 2030 | 1987 | -42.5 | -2.1 |
| tt | extracted | upper grid | 260 | 15580 (14462) | fall_transition | 2526 | 2568 | +41.6 | +1.6 |
| ss | plain | lower grid | 10 | 3508.2 (2345.2) | cell_rise | 5712 | 3426 | -2.29e+03 | -40.0 |
| ss | plain | lower grid | 10 | 3508.2 (2345.2) | cell_fall | 5790 | 3483 | -2.31e+03 | -39.8 |
| ss | plain | lower grid | 10 | 3508.2 (2345.2) | rise_transition | 2260 | 1245 | -1.01e+03 | -44.9 |
| ss | plain | lower grid | 10 | 3508.2 (2345.2) | fall_transition | 1583 | 1127 | -456 | -28.8 |
| ss | plain | between | 100 | 6000 (4837) | cell_rise | 6138 | 3890 | -2.25e+03 | -36.6 |
| ss | plain | between | 100 | 6000 (4837) | cell_fall | 6266 | 3962 | -2.3e+03 | -36.8 |
| ss | plain | between | 100 | 6000 (4837) | rise_transition | 2414 | 1344 | -1.07e+03 | -44.3 |
| ss | plain | between | 100 | 6000 (4837) | fall_transition | 2009 | 1366 | -643 | -32.0 |
| ss | plain | upper grid | 260 | 15625 (14462) | cell_rise | 7684 | 4932 | -2.75e+03 | -35.8 |
| ss | plain | upper grid | 260 | 15625 (14462) | cell_fall | 7986 | 5412 | -2.57e+03 | -32.2 |
| ss | plain | upper grid | 260 | 15625 (14462) | rise_transition | 3010 | 2119 | -891 | -29.6 |
| ss | plain | upper grid | 260 | 15625 (14462) | fall_transition | 3656 | 3004 | -653 | -17.8 |
| ss | extracted | lower grid | 10 | 3508.2 (2345.2) | cell_rise | 5712 | 5432 | -280 | -4.9 |
| ss | extracted | lower grid | 10 | 3508.2 (2345.2) | cell_fall | 5790 | 5745 | -45.3 | -0.8 |
| ss | extracted | lower grid | 10 | 3508.2 (2345.2) | rise_transition | 2260 | 2113 | -146 | -6.5 |
| ss | extracted | lower grid | 10 | 3508.2 (2345.2) | fall_transition | 1583 | 1696 | +113 | +7.1 |
| ss | extracted | between | 100 | 6000 (4837) | cell_rise | 6138 | 6017 | -121 | -2.0 |
| ss | extracted | between | 100 | 6000 (4837) | cell_fall | 6266 | 6280 | +13.8 | +0.2 |
| ss | extracted | between | 100 | 6000 (4837) | rise_transition | 2414 | 2262 | -152 | -6.3 |
| ss | extracted | between | 100 | 6000 (4837) | fall_transition | 2009 | 1970 | -38.7 | -1.9 |
| ss | extracted | upper grid | 260 | 15625 (14462) | cell_rise | 7684 | 7256 | -428 | -5.6 |
| ss | extracted | upper grid | 260 | 15625 (14462) | cell_fall | 7986 | 7814 | -172 | -2.2 |
| ss | extracted | upper grid | 260 | 15625 (14462) | rise_transition | 3010 | 2744 | -266 | -8.8 |
| ss | extracted | upper grid | 260 | 15625 (14462) | fall_transition | 3656 | 3470 | -186 | -5.1 |
| ff | plain | lower grid | 10 | 3393 (2345.2) | cell_rise | 2178 | 1600 | -578 | -26.5 |
| ff | plain | lower grid | 10 | 3393 (2345.2) | cell_fall | 2049 | 1561 | -488 | -23.8 |
| ff | plain | lower grid | 10 | 3393 (2345.2) | rise_transition | 758.5 | 641.4 | -117 | -15.4 |
| ff | plain | lower grid | 10 | 3393 (2345.2) | fall_transition | 642 | 566.2 | -75.8 | -11.8 |
| ff | plain | between | 100 | 6000 (4952.2) | cell_rise | 2402 | 1858 | -543 | -22.6 |
| ff | plain | between | 100 | 6000 (4952.2) | cell_fall | 2307 | 1867 | -440 | -19.1 |
| ff | plain | between | 100 | 6000 (4952.2) | rise_transition | 968.1 | 726.1 | -242 | -25.0 |
| ff | plain | between | 100 | 6000 (4952.2) | fall_transition | 814.7 | 753.3 | -61.4 | -7.5 |
| ff | plain | upper grid | 260 | 15510 (14462) | cell_rise | 3170 | 2555 | -616 | -19.4 |
| ff | plain | upper grid | 260 | 15510 (14462) | cell_fall | 3157 | 2675 | -483 | -15.3 |
| ff | plain | upper grid | 260 | 15510 (14462) | rise_transition | 1734 | 1548 | -186 | -10.7 |
| ff | plain | upper grid | 260 | 15510 (14462) | fall_transition | 1449 | 1502 | +53 | +3.7 |
| ff | extracted | lower grid | 10 | 3393 (2345.2) | cell_rise | 2178 | 2468 | +289 | +13.3 |
| ff | extracted | lower grid | 10 | 3393 (2345.2) | cell_fall | 2049 | 2341 | +291 | +14.2 |
| ff | extracted | lower grid | 10 | 3393 (2345.2) | rise_transition | 758.5 | 1090 | +332 | +43.8 |
| ff | extracted | lower grid | 10 | 3393 (2345.2) | fall_transition | 642 | 768.1 | +126 | +19.7 |
| ff | extracted | between | 100 | 6000 (4952.2) | cell_rise | 2402 | 2775 | +374 | +15.6 |
| ff | extracted | between | 100 | 6000 (4952.2) | cell_fall | 2307 | 2659 | +352 | +15.3 |
| ff | extracted | between | 100 | 6000 (4952.2) | rise_transition | 968.1 | 1125 | +157 | +16.2 |
| ff | extracted | between | 100 | 6000 (4952.2) | fall_transition | 814.7 | 980.8 | +166 | +20.4 |
| ff | extracted | upper grid | 260 | 15510 (14462) | cell_rise | 3170 | 3498 | +328 | +10.3 |
| ff | extracted | upper grid | 260 | 15510 (14462) | cell_fall | 3157 | 3515 | +357 | +11.3 |
| ff | extracted | upper grid | 260 | 15510 (14462) | rise_transition | 1734 | 1787 | +53.6 | +3.1 |
| ff | extracted | upper grid | 260 | 15510 (14462) | fall_transition | 1449 | 1684 | +236 | +16.3 |

### clkbuf_8/A_X

| corner | netlists | point | slew (ps) | load (fF) | figure | Liberty | ngspice | difference | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | lower grid | 122.5 | 1.7468 | cell_rise | 131.6 | 107.5 | -24.1 | -18.3 |
| tt | plain | lower grid | 122.5 | 1.7468 | cell_fall | 157 | 137.6 | -19.5 | -12.4 |
| tt | plain | lower grid | 122.5 | 1.7468 | rise_transition | 24.49 | 16.39 | -8.1 | -33.1 |
| tt | plain | lower grid | 122.5 | 1.7468 | fall_transition | 22.44 | 16.22 | -6.22 | -27.7 |
| tt | plain | between | 150 | 5 | cell_rise | 146.2 | 122.2 | -23.9 | -16.4 |
| tt | plain | between | 150 | 5 | cell_fall | 175 | 156 | -19 | -10.9 |
| tt | plain | between | 150 | 5 | rise_transition | 30.65 | 21.58 | -9.06 | -29.6 |
| tt | plain | between | 150 | 5 | fall_transition | 26.82 | 19.79 | -7.03 | -26.2 |
| tt | plain | upper grid | 282.3 | 6.1027 | cell_rise | 188.8 | 157 | -31.9 | -16.9 |
| tt | plain | upper grid | 282.3 | 6.1027 | cell_fall | 236.8 | 215.2 | -21.6 | -9.1 |
| tt | plain | upper grid | 282.3 | 6.1027 | rise_transition | 36.61 | 27.85 | -8.76 | -23.9 |
| tt | plain | upper grid | 282.3 | 6.1027 | fall_transition | 30.12 | 24.19 | -5.92 | -19.7 |
| tt | extracted | lower grid | 122.5 | 1.7468 | cell_rise | 131.6 | 126.3 | -5.29 | -4.0 |
| tt | extracted | lower grid | 122.5 | 1.7468 | cell_fall | 157 | 158.1 | +1.03 | +0.7 |
| tt | extracted | lower grid | 122.5 | 1.7468 | rise_transition | 24.49 | 22.79 | -1.7 | -6.9 |
| tt | extracted | lower grid | 122.5 | 1.7468 | fall_transition | 22.44 | 23.59 | +1.15 | +5.1 |
| tt | extracted | between | 150 | 5 | cell_rise | 146.2 | 141.4 | -4.79 | -3.3 |
| tt | extracted | between | 150 | 5 | cell_fall | 175 | 175.9 | +0.946 | +0.5 |
| tt | extracted | between | 150 | 5 | rise_transition | 30.65 | 27.44 | -3.21 | -10.5 |
| tt | extracted | between | 150 | 5 | fall_transition | 26.82 | 26.87 | +0.0468 | +0.2 |
| tt | extracted | upper grid | 282.3 | 6.1027 | cell_rise | 188.8 | 181.2 | -7.58 | -4.0 |
| tt | extracted | upper grid | 282.3 | 6.1027 | cell_fall | 236.8 | 237.6 | +0.861 | +0.4 |
| tt | extracted | upper grid | 282.3 | 6.1027 | rise_transition | 36.61 | 33.91 | -2.7 | -7.4 |
| tt | extracted | upper grid | 282.3 | 6.1027 | fall_transition | 30.12 | 30.1 | -0.0112 | -0.0 |
| ss | plain | lower grid | 79.37 | 1.9907 | cell_rise | 193.5 | 137.2 | -56.3 | -29.1 |
| ss | plain | lower grid | 79.37 | 1.9907 | cell_fall | 222.9 | 161.2 | -61.7 | -27.7 |
| ss | plain | lower grid | 79.37 | 1.9907 | rise_transition | 42.62 | 24.46 | -18.2 | -42.6 |
| ss | plain | lower grid | 79.37 | 1.9907 | fall_transition | 37.83 | 24.02 | -13.8 | -36.5 |
| ss | plain | between | 150 | 5 | cell_rise | 235.7 | 175.7 | -60 | -25.4 |
| ss | plain | between | 150 | 5 | cell_fall | 265.2 | 203.8 | -61.4 | -23.2 |
| ss | plain | between | 150 | 5 | rise_transition | 50.4 | 30.36 | -20 | -39.8 |
| ss | plain | between | 150 | 5 | fall_transition | 43.95 | 29.06 | -14.9 | -33.9 |
| ss | plain | upper grid | 223.6 | 7.9255 | cell_rise | 279 | 214 | -65 | -23.3 |
| ss | plain | upper grid | 223.6 | 7.9255 | cell_fall | 308.7 | 246.6 | -62 | -20.1 |
| ss | plain | upper grid | 223.6 | 7.9255 | rise_transition | 58.01 | 36.23 | -21.8 | -37.5 |
| ss | plain | upper grid | 223.6 | 7.9255 | fall_transition | 49.8 | 33.59 | -16.2 | -32.6 |
| ss | extracted | lower grid | 79.37 | 1.9907 | cell_rise | 193.5 | 168.3 | -25.2 | -13.0 |
| ss | extracted | lower grid | 79.37 | 1.9907 | cell_fall | 222.9 | 193.7 | -29.2 | -13.1 |
| ss | extracted | lower grid | 79.37 | 1.9907 | rise_transition | 42.62 | 35.65 | -6.97 | -16.4 |
| ss | extracted | lower grid | 79.37 | 1.9907 | fall_transition | 37.83 | 35.27 | -2.56 | -6.8 |
| ss | extracted | between | 150 | 5 | cell_rise | 235.7 | 206 | -29.7 | -12.6 |
| ss | extracted | between | 150 | 5 | cell_fall | 265.2 | 235.5 | -29.6 | -11.2 |
| ss | extracted | between | 150 | 5 | rise_transition | 50.4 | 41.23 | -9.17 | -18.2 |
| ss | extracted | between | 150 | 5 | fall_transition | 43.95 | 40.05 | -3.9 | -8.9 |
| ss | extracted | upper grid | 223.6 | 7.9255 | cell_rise | 279 | 244.3 | -34.7 | -12.4 |
| ss | extracted | upper grid | 223.6 | 7.9255 | cell_fall | 308.7 | 278.1 | -30.5 | -9.9 |
| ss | extracted | upper grid | 223.6 | 7.9255 | rise_transition | 58.01 | 46.61 | -11.4 | -19.7 |
| ss | extracted | upper grid | 223.6 | 7.9255 | fall_transition | 49.8 | 44.5 | -5.3 | -10.6 |
| ff | plain | lower grid | 122.5 | 1.8249 | cell_rise | 92.27 | 78.46 | -13.8 | -15.0 |
| ff | plain | lower grid | 122.5 | 1.8249 | cell_fall | 119 | 115.9 | -3.08 | -2.6 |
| ff | plain | lower grid | 122.5 | 1.8249 | rise_transition | 19.6 | 15.15 | -4.45 | -22.7 |
| ff | plain | lower grid | 122.5 | 1.8249 | fall_transition | 17.31 | 14.18 | -3.13 | -18.1 |
| ff | plain | between | 150 | 5 | cell_rise | 100.2 | 88.32 | -11.9 | -11.9 |
| ff | plain | between | 150 | 5 | cell_fall | 132.8 | 131.4 | -1.37 | -1.0 |
| ff | plain | between | 150 | 5 | rise_transition | 24.27 | 19.67 | -4.6 | -19.0 |
| ff | plain | between | 150 | 5 | fall_transition | 21.14 | 17.76 | -3.38 | -16.0 |
| ff | plain | upper grid | 282.3 | 6.6606 | cell_rise | 120.2 | 106 | -14.2 | -11.8 |
| ff | plain | upper grid | 282.3 | 6.6606 | cell_fall | 182.7 | 177.8 | -4.83 | -2.6 |
| ff | plain | upper grid | 282.3 | 6.6606 | rise_transition | 31.34 | 26.32 | -5.02 | -16.0 |
| ff | plain | upper grid | 282.3 | 6.6606 | fall_transition | 27.87 | 23.79 | -4.08 | -14.6 |
| ff | extracted | lower grid | 122.5 | 1.8249 | cell_rise | 92.27 | 93.54 | +1.27 | +1.4 |
| ff | extracted | lower grid | 122.5 | 1.8249 | cell_fall | 119 | 131.7 | +12.7 | +10.7 |
| ff | extracted | lower grid | 122.5 | 1.8249 | rise_transition | 19.6 | 19.86 | +0.264 | +1.3 |
| ff | extracted | lower grid | 122.5 | 1.8249 | fall_transition | 17.31 | 20.2 | +2.89 | +16.7 |
| ff | extracted | between | 150 | 5 | cell_rise | 100.2 | 103.8 | +3.58 | +3.6 |
| ff | extracted | between | 150 | 5 | cell_fall | 132.8 | 147.1 | +14.3 | +10.8 |
| ff | extracted | between | 150 | 5 | rise_transition | 24.27 | 24.3 | +0.0335 | +0.1 |
| ff | extracted | between | 150 | 5 | fall_transition | 21.14 | 22.99 | +1.85 | +8.7 |
| ff | extracted | upper grid | 282.3 | 6.6606 | cell_rise | 120.2 | 125.5 | +5.3 | +4.4 |
| ff | extracted | upper grid | 282.3 | 6.6606 | cell_fall | 182.7 | 197.1 | +14.5 | +7.9 |
| ff | extracted | upper grid | 282.3 | 6.6606 | rise_transition | 31.34 | 31.59 | +0.243 | +0.8 |
| ff | extracted | upper grid | 282.3 | 6.6606 | fall_transition | 27.87 | 29.19 | +1.33 | +4.8 |

### inv_4/A_Y

| corner | netlists | point | slew (ps) | load (fF) | figure | Liberty | ngspice | difference | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | lower grid | 122.5 | 1.6128 | cell_rise | 59.25 | 52.19 | -7.05 | -11.9 |
| tt | plain | lower grid | 122.5 | 1.6128 | cell_fall | 26.97 | 20.08 | -6.89 | -25.6 |
| tt | plain | lower grid | 122.5 | 1.6128 | rise_transition | 32.9 | 27.49 | -5.41 | -16.4 |
| tt | plain | lower grid | 122.5 | 1.6128 | fall_transition | 22.67 | 19.23 | -3.44 | -15.2 |
| tt | plain | between | 150 | 5 | cell_rise | 78.13 | 74.05 | -4.09 | -5.2 |
| tt | plain | between | 150 | 5 | cell_fall | 37.21 | 32.06 | -5.15 | -13.8 |
| tt | plain | between | 150 | 5 | rise_transition | 45.76 | 41.33 | -4.43 | -9.7 |
| tt | plain | between | 150 | 5 | fall_transition | 31.88 | 29.27 | -2.61 | -8.2 |
| tt | plain | upper grid | 282.3 | 5.2019 | cell_rise | 111.3 | 106.2 | -5.08 | -4.6 |
| tt | plain | upper grid | 282.3 | 5.2019 | cell_fall | 42.96 | 35.21 | -7.76 | -18.1 |
| tt | plain | upper grid | 282.3 | 5.2019 | rise_transition | 68.02 | 61.27 | -6.74 | -9.9 |
| tt | plain | upper grid | 282.3 | 5.2019 | fall_transition | 48.92 | 44.93 | -3.99 | -8.2 |
| tt | extracted | lower grid | 122.5 | 1.6128 | cell_rise | 59.25 | 61.32 | +2.08 | +3.5 |
| tt | extracted | lower grid | 122.5 | 1.6128 | cell_fall | 26.97 | 26.8 | -0.172 | -0.6 |
| tt | extracted | lower grid | 122.5 | 1.6128 | rise_transition | 32.9 | 32.67 | -0.232 | -0.7 |
| tt | extracted | lower grid | 122.5 | 1.6128 | fall_transition | 22.67 | 22.82 | +0.152 | +0.7 |
| tt | extracted | between | 150 | 5 | cell_rise | 78.13 | 81.69 | +3.56 | +4.6 |
| tt | extracted | between | 150 | 5 | cell_fall | 37.21 | 37.73 | +0.526 | +1.4 |
| tt | extracted | between | 150 | 5 | rise_transition | 45.76 | 45.59 | -0.171 | -0.4 |
| tt | extracted | between | 150 | 5 | fall_transition | 31.88 | 32.16 | +0.275 | +0.9 |
| tt | extracted | upper grid | 282.3 | 5.2019 | cell_rise | 111.3 | 116.7 | +5.47 | +4.9 |
| tt | extracted | upper grid | 282.3 | 5.2019 | cell_fall | 42.96 | 42.98 | +0.0111 | +0.0 |
| tt | extracted | upper grid | 282.3 | 5.2019 | rise_transition | 68.02 | 67.16 | -0.853 | -1.3 |
| tt | extracted | upper grid | 282.3 | 5.2019 | fall_transition | 48.92 | 49.02 | +0.096 | +0.2 |
| ss | plain | lower grid | 79.37 | 1.8338 | cell_rise | 65.63 | 53.8 | -11.8 | -18.0 |
| ss | plain | lower grid | 79.37 | 1.8338 | cell_fall | 49.13 | 32.26 | -16.9 | -34.3 |
| ss | plain | lower grid | 79.37 | 1.8338 | rise_transition | 29.37 | 24.1 | -5.27 | -17.9 |
| ss | plain | lower grid | 79.37 | 1.8338 | fall_transition | 20.25 | 16.69 | -3.57 | -17.6 |
| ss | plain | between | 150 | 5 | cell_rise | 102.3 | 93.1 | -9.21 | -9.0 |
| ss | plain | between | 150 | 5 | cell_fall | 76.07 | 54.38 | -21.7 | -28.5 |
| ss | plain | between | 150 | 5 | rise_transition | 53.71 | 45.83 | -7.88 | -14.7 |
| ss | plain | between | 150 | 5 | fall_transition | 36.99 | 33.34 | -3.65 | -9.9 |
| ss | plain | upper grid | 223.6 | 6.7256 | cell_rise | 140.3 | 126.2 | -14 | -10.0 |
| ss | plain | upper grid | 223.6 | 6.7256 | cell_fall | 104 | 71.3 | -32.7 | -31.5 |
| ss | plain | upper grid | 223.6 | 6.7256 | rise_transition | 74.58 | 64.43 | -10.2 | -13.6 |
| ss | plain | upper grid | 223.6 | 6.7256 | fall_transition | 53.68 | 47.7 | -5.99 | -11.2 |
| ss | extracted | lower grid | 79.37 | 1.8338 | cell_rise | 65.63 | 62.31 | -3.32 | -5.1 |
| ss | extracted | lower grid | 79.37 | 1.8338 | cell_fall | 49.13 | 38.95 | -10.2 | -20.7 |
| ss | extracted | lower grid | 79.37 | 1.8338 | rise_transition | 29.37 | 27.81 | -1.55 | -5.3 |
| ss | extracted | lower grid | 79.37 | 1.8338 | fall_transition | 20.25 | 19.93 | -0.321 | -1.6 |
| ss | extracted | between | 150 | 5 | cell_rise | 102.3 | 102.5 | +0.161 | +0.2 |
| ss | extracted | between | 150 | 5 | cell_fall | 76.07 | 61.66 | -14.4 | -18.9 |
| ss | extracted | between | 150 | 5 | rise_transition | 53.71 | 50.44 | -3.28 | -6.1 |
| ss | extracted | between | 150 | 5 | fall_transition | 36.99 | 36.73 | -0.261 | -0.7 |
| ss | extracted | upper grid | 223.6 | 6.7256 | cell_rise | 140.3 | 136.9 | -3.39 | -2.4 |
| ss | extracted | upper grid | 223.6 | 6.7256 | cell_fall | 104 | 79.46 | -24.6 | -23.6 |
| ss | extracted | upper grid | 223.6 | 6.7256 | rise_transition | 74.58 | 69.48 | -5.09 | -6.8 |
| ss | extracted | upper grid | 223.6 | 6.7256 | fall_transition | 53.68 | 51.43 | -2.25 | -4.2 |
| ff | plain | lower grid | 122.5 | 1.6857 | cell_rise | 47.46 | 41.97 | -5.49 | -11.6 |
| ff | plain | lower grid | 122.5 | 1.6857 | cell_fall | 5.482 | 6.48 | +0.998 | +18.2 |
| ff | plain | lower grid | 122.5 | 1.6857 | rise_transition | 28.06 | 26.16 | -1.9 | -6.8 |
| ff | plain | lower grid | 122.5 | 1.6857 | fall_transition | 20.03 | 17.22 | -2.81 | -14.0 |
| ff | plain | between | 150 | 5 | cell_rise | 63.38 | 60.53 | -2.85 | -4.5 |
| ff | plain | between | 150 | 5 | cell_fall | 10.24 | 13.97 | +3.73 | +36.4 |
| ff | plain | between | 150 | 5 | rise_transition | 38.9 | 39.61 | +0.709 | +1.8 |
| ff | plain | between | 150 | 5 | fall_transition | 28.28 | 25.96 | -2.32 | -8.2 |
| ff | plain | upper grid | 282.3 | 5.6833 | cell_rise | 94.43 | 88.21 | -6.22 | -6.6 |
| ff | plain | upper grid | 282.3 | 5.6833 | cell_fall | 0.6727 | 8.47 | +7.8 | +1159.1 |
| ff | plain | upper grid | 282.3 | 5.6833 | rise_transition | 56.84 | 57.97 | +1.12 | +2.0 |
| ff | plain | upper grid | 282.3 | 5.6833 | fall_transition | 43.87 | 40.61 | -3.26 | -7.4 |
| ff | extracted | lower grid | 122.5 | 1.6857 | cell_rise | 47.46 | 49.6 | +2.14 | +4.5 |
| ff | extracted | lower grid | 122.5 | 1.6857 | cell_fall | 5.482 | 11.53 | +6.05 | +110.3 |
| ff | extracted | lower grid | 122.5 | 1.6857 | rise_transition | 28.06 | 31.44 | +3.38 | +12.0 |
| ff | extracted | lower grid | 122.5 | 1.6857 | fall_transition | 20.03 | 20.3 | +0.262 | +1.3 |
| ff | extracted | between | 150 | 5 | cell_rise | 63.38 | 67.06 | +3.68 | +5.8 |
| ff | extracted | between | 150 | 5 | cell_fall | 10.24 | 18.29 | +8.05 | +78.6 |
| ff | extracted | between | 150 | 5 | rise_transition | 38.9 | 44.01 | +5.12 | +13.2 |
| ff | extracted | between | 150 | 5 | fall_transition | 28.28 | 28.49 | +0.206 | +0.7 |
| ff | extracted | upper grid | 282.3 | 5.6833 | cell_rise | 94.43 | 96.34 | +1.91 | +2.0 |
| ff | extracted | upper grid | 282.3 | 5.6833 | cell_fall | 0.6727 | 14 | +13.3 | +1980.4 |
| ff | extracted | upper grid | 282.3 | 5.6833 | rise_transition | 56.84 | 63.81 | +6.97 | +12.3 |
| ff | extracted | upper grid | 282.3 | 5.6833 | fall_transition | 43.87 | 43.87 | +0.007 | +0.0 |

### buf_16/A_X

| corner | netlists | point | slew (ps) | load (fF) | figure | Liberty | ngspice | difference | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | lower grid | 28.17 | 50 | cell_rise | 118.6 | 77.28 | -41.3 | -34.8 |
| tt | plain | lower grid | 28.17 | 50 | cell_fall | 137.4 | 97.9 | -39.5 | -28.7 |
| tt | plain | lower grid | 28.17 | 50 | rise_transition | 71.21 | 40.83 | -30.4 | -42.7 |
| tt | plain | lower grid | 28.17 | 50 | fall_transition | 47.14 | 26.6 | -20.5 | -43.6 |
| tt | plain | between | 60 | 100 | cell_rise | 163.9 | 112.9 | -51 | -31.1 |
| tt | plain | between | 60 | 100 | cell_fall | 170.6 | 126 | -44.6 | -26.2 |
| tt | plain | between | 60 | 100 | rise_transition | 120.8 | 73.16 | -47.6 | -39.4 |
| tt | plain | between | 60 | 100 | fall_transition | 71.27 | 39.05 | -32.2 | -45.2 |
| tt | plain | upper grid | 79.37 | 232.08 | cell_rise | 261.5 | 181.3 | -80.3 | -30.7 |
| tt | plain | upper grid | 79.37 | 232.08 | cell_fall | 229.1 | 164.8 | -64.3 | -28.1 |
| tt | plain | upper grid | 79.37 | 232.08 | rise_transition | 251.7 | 159.6 | -92.1 | -36.6 |
| tt | plain | upper grid | 79.37 | 232.08 | fall_transition | 134.6 | 71.41 | -63.2 | -47.0 |
| tt | extracted | lower grid | 28.17 | 50 | cell_rise | 118.6 | 88.89 | -29.7 | -25.0 |
| tt | extracted | lower grid | 28.17 | 50 | cell_fall | 137.4 | 113.7 | -23.7 | -17.2 |
| tt | extracted | lower grid | 28.17 | 50 | rise_transition | 71.21 | 46.58 | -24.6 | -34.6 |
| tt | extracted | lower grid | 28.17 | 50 | fall_transition | 47.14 | 31.9 | -15.2 | -32.3 |
| tt | extracted | between | 60 | 100 | cell_rise | 163.9 | 124.7 | -39.2 | -23.9 |
| tt | extracted | between | 60 | 100 | cell_fall | 170.6 | 142.2 | -28.4 | -16.7 |
| tt | extracted | between | 60 | 100 | rise_transition | 120.8 | 78.79 | -42 | -34.8 |
| tt | extracted | between | 60 | 100 | fall_transition | 71.27 | 44.42 | -26.9 | -37.7 |
| tt | extracted | upper grid | 79.37 | 232.08 | cell_rise | 261.5 | 193.6 | -68 | -26.0 |
| tt | extracted | upper grid | 79.37 | 232.08 | cell_fall | 229.1 | 182 | -47.1 | -20.6 |
| tt | extracted | upper grid | 79.37 | 232.08 | rise_transition | 251.7 | 165.1 | -86.6 | -34.4 |
| tt | extracted | upper grid | 79.37 | 232.08 | fall_transition | 134.6 | 76.66 | -58 | -43.1 |
| ss | plain | lower grid | 28.17 | 50 | cell_rise | 192.8 | 111.6 | -81.2 | -42.1 |
| ss | plain | lower grid | 28.17 | 50 | cell_fall | 232.9 | 138.1 | -94.7 | -40.7 |
| ss | plain | lower grid | 28.17 | 50 | rise_transition | 107.1 | 57.28 | -49.9 | -46.5 |
| ss | plain | lower grid | 28.17 | 50 | fall_transition | 74.84 | 38.62 | -36.2 | -48.4 |
| ss | plain | between | 60 | 100 | cell_rise | 259.1 | 158 | -101 | -39.0 |
| ss | plain | between | 60 | 100 | cell_fall | 277.7 | 173.6 | -104 | -37.5 |
| ss | plain | between | 60 | 100 | rise_transition | 179.3 | 101.2 | -78 | -43.5 |
| ss | plain | between | 60 | 100 | fall_transition | 110.9 | 57.91 | -53 | -47.8 |
| ss | plain | upper grid | 79.37 | 232.08 | cell_rise | 405.8 | 251.4 | -154 | -38.1 |
| ss | plain | upper grid | 79.37 | 232.08 | cell_fall | 366 | 227.6 | -138 | -37.8 |
| ss | plain | upper grid | 79.37 | 232.08 | rise_transition | 370.1 | 219.1 | -151 | -40.8 |
| ss | plain | upper grid | 79.37 | 232.08 | fall_transition | 207 | 108.3 | -98.6 | -47.7 |
| ss | extracted | lower grid | 28.17 | 50 | cell_rise | 192.8 | 130 | -62.8 | -32.6 |
| ss | extracted | lower grid | 28.17 | 50 | cell_fall | 232.9 | 162.4 | -70.4 | -30.2 |
| ss | extracted | lower grid | 28.17 | 50 | rise_transition | 107.1 | 66.03 | -41.1 | -38.4 |
| ss | extracted | lower grid | 28.17 | 50 | fall_transition | 74.84 | 46.43 | -28.4 | -38.0 |
| ss | extracted | between | 60 | 100 | cell_rise | 259.1 | 176.8 | -82.4 | -31.8 |
| ss | extracted | between | 60 | 100 | cell_fall | 277.7 | 198.5 | -79.2 | -28.5 |
| ss | extracted | between | 60 | 100 | rise_transition | 179.3 | 109.8 | -69.5 | -38.7 |
| ss | extracted | between | 60 | 100 | fall_transition | 110.9 | 65.8 | -45.1 | -40.7 |
| ss | extracted | upper grid | 79.37 | 232.08 | cell_rise | 405.8 | 270.4 | -135 | -33.4 |
| ss | extracted | upper grid | 79.37 | 232.08 | cell_fall | 366 | 253.9 | -112 | -30.6 |
| ss | extracted | upper grid | 79.37 | 232.08 | rise_transition | 370.1 | 227.5 | -143 | -38.5 |
| ss | extracted | upper grid | 79.37 | 232.08 | fall_transition | 207 | 116 | -90.9 | -43.9 |
| ff | plain | lower grid | 28.17 | 50 | cell_rise | 86.64 | 60.89 | -25.7 | -29.7 |
| ff | plain | lower grid | 28.17 | 50 | cell_fall | 97.08 | 80.15 | -16.9 | -17.4 |
| ff | plain | lower grid | 28.17 | 50 | rise_transition | 55.62 | 35.49 | -20.1 | -36.2 |
| ff | plain | lower grid | 28.17 | 50 | fall_transition | 36.73 | 21.71 | -15 | -40.9 |
| ff | plain | between | 60 | 100 | cell_rise | 119.5 | 91.32 | -28.2 | -23.6 |
| ff | plain | between | 60 | 100 | cell_fall | 125.3 | 103.4 | -21.9 | -17.5 |
| ff | plain | between | 60 | 100 | rise_transition | 95.01 | 64.72 | -30.3 | -31.9 |
| ff | plain | between | 60 | 100 | fall_transition | 55.97 | 30.33 | -25.6 | -45.8 |
| ff | plain | upper grid | 79.37 | 232.08 | cell_rise | 193.3 | 150.9 | -42.4 | -21.9 |
| ff | plain | upper grid | 79.37 | 232.08 | cell_fall | 172.1 | 133.5 | -38.5 | -22.4 |
| ff | plain | upper grid | 79.37 | 232.08 | rise_transition | 198.5 | 142.4 | -56.1 | -28.3 |
| ff | plain | upper grid | 79.37 | 232.08 | fall_transition | 106.7 | 52.73 | -54 | -50.6 |
| ff | extracted | lower grid | 28.17 | 50 | cell_rise | 86.64 | 69.21 | -17.4 | -20.1 |
| ff | extracted | lower grid | 28.17 | 50 | cell_fall | 97.08 | 92.39 | -4.69 | -4.8 |
| ff | extracted | lower grid | 28.17 | 50 | rise_transition | 55.62 | 40.05 | -15.6 | -28.0 |
| ff | extracted | lower grid | 28.17 | 50 | fall_transition | 36.73 | 26.09 | -10.6 | -29.0 |
| ff | extracted | between | 60 | 100 | cell_rise | 119.5 | 100.3 | -19.2 | -16.1 |
| ff | extracted | between | 60 | 100 | cell_fall | 125.3 | 115.9 | -9.33 | -7.5 |
| ff | extracted | between | 60 | 100 | rise_transition | 95.01 | 69.2 | -25.8 | -27.2 |
| ff | extracted | between | 60 | 100 | fall_transition | 55.97 | 34.78 | -21.2 | -37.9 |
| ff | extracted | upper grid | 79.37 | 232.08 | cell_rise | 193.3 | 160.6 | -32.7 | -16.9 |
| ff | extracted | upper grid | 79.37 | 232.08 | cell_fall | 172.1 | 146.9 | -25.1 | -14.6 |
| ff | extracted | upper grid | 79.37 | 232.08 | rise_transition | 198.5 | 146.8 | -51.7 | -26.0 |
| ff | extracted | upper grid | 79.37 | 232.08 | fall_transition | 106.7 | 57.05 | -49.7 | -46.5 |

## Worst error

The figure of each arc, corner and netlist set that lies furthest from its Liberty value, over the three points and four figures.

| arc | corner | netlists | worst error (%) | where |
|---|---|---|---|---|
| gpiov2/PAD_IN | tt | plain | -47.6 | rise_transition at the lower grid point, 10 ps and 51.98 fF, -55.1 ps |
| gpiov2/OUT_PAD | tt | plain | -37.9 | rise_transition at the between point, 100 ps and 6000 fF, -557 ps |
| clkbuf_8/A_X | tt | plain | -33.1 | rise_transition at the lower grid point, 122.5 ps and 1.747 fF, -8.1 ps |
| inv_4/A_Y | tt | plain | -25.6 | cell_fall at the lower grid point, 122.5 ps and 1.613 fF, -6.89 ps |
| buf_16/A_X | tt | plain | -47.0 | fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -63.2 ps |
| gpiov2/PAD_IN | tt | extracted | runs failed |  |
| gpiov2/OUT_PAD | tt | extracted | +16.5 | fall_transition at the lower grid point, 10 ps and 3462 fF, +168 ps |
| clkbuf_8/A_X | tt | extracted | -10.5 | rise_transition at the between point, 150 ps and 5 fF, -3.21 ps |
| inv_4/A_Y | tt | extracted | +4.9 | cell_rise at the upper grid point, 282.3 ps and 5.202 fF, +5.47 ps |
| buf_16/A_X | tt | extracted | -43.1 | fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -58 ps |
| gpiov2/PAD_IN | ss | plain | -47.9 | rise_transition at the lower grid point, 10 ps and 94.38 fF, -119 ps |
| gpiov2/OUT_PAD | ss | plain | -44.9 | rise_transition at the lower grid point, 10 ps and 3508 fF, -1.01e+03 ps |
| clkbuf_8/A_X | ss | plain | -42.6 | rise_transition at the lower grid point, 79.37 ps and 1.991 fF, -18.2 ps |
| inv_4/A_Y | ss | plain | -34.3 | cell_fall at the lower grid point, 79.37 ps and 1.834 fF, -16.9 ps |
| buf_16/A_X | ss | plain | -48.4 | fall_transition at the lower grid point, 28.17 ps and 50 fF, -36.2 ps |
| gpiov2/PAD_IN | ss | extracted | runs failed |  |
| gpiov2/OUT_PAD | ss | extracted | -8.8 | rise_transition at the upper grid point, 260 ps and 1.563e+04 fF, -266 ps |
| clkbuf_8/A_X | ss | extracted | -19.7 | rise_transition at the upper grid point, 223.6 ps and 7.925 fF, -11.4 ps |
| inv_4/A_Y | ss | extracted | -23.6 | cell_fall at the upper grid point, 223.6 ps and 6.726 fF, -24.6 ps |
| buf_16/A_X | ss | extracted | -43.9 | fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -90.9 ps |
| gpiov2/PAD_IN | ff | plain | -39.5 | rise_transition at the lower grid point, 10 ps and 58.4 fF, -33.6 ps |
| gpiov2/OUT_PAD | ff | plain | -26.5 | cell_rise at the lower grid point, 10 ps and 3393 fF, -578 ps |
| clkbuf_8/A_X | ff | plain | -22.7 | rise_transition at the lower grid point, 122.5 ps and 1.825 fF, -4.45 ps |
| inv_4/A_Y | ff | plain | +1159.1 | cell_fall at the upper grid point, 282.3 ps and 5.683 fF, +7.8 ps |
| buf_16/A_X | ff | plain | -50.6 | fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -54 ps |
| gpiov2/PAD_IN | ff | extracted | runs failed |  |
| gpiov2/OUT_PAD | ff | extracted | +43.8 | rise_transition at the lower grid point, 10 ps and 3393 fF, +332 ps |
| clkbuf_8/A_X | ff | extracted | +16.7 | fall_transition at the lower grid point, 122.5 ps and 1.825 fF, +2.89 ps |
| inv_4/A_Y | ff | extracted | +1980.4 | cell_fall at the upper grid point, 282.3 ps and 5.683 fF, +13.3 ps |
| buf_16/A_X | ff | extracted | -46.5 | fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -49.7 ps |

## Pending rows

Arcs whose extracted netlist misses one of its figures by more than 10 %, as rows of the pending list (the cell without its library prefix):

```
miss:arc:gpiov2/OUT_PAD/tt  gpiov2/OUT_PAD at tt on the extracted netlists misses the kit's Liberty by +16.5 % (fall_transition at the lower grid point, 10 ps and 3462 fF, +168 ps), more than 10 %; on the plain netlists its worst error is -37.9 % (rise_transition at the between point, 100 ps and 6000 fF, -557 ps)
miss:arc:gpiov2/OUT_PAD/ff  gpiov2/OUT_PAD at ff on the extracted netlists misses the kit's Liberty by +43.8 % (rise_transition at the lower grid point, 10 ps and 3393 fF, +332 ps), more than 10 %; on the plain netlists its worst error is -26.5 % (cell_rise at the lower grid point, 10 ps and 3393 fF, -578 ps)
miss:arc:clkbuf_8/A_X/tt  clkbuf_8/A_X at tt on the extracted netlists misses the kit's Liberty by -10.5 % (rise_transition at the between point, 150 ps and 5 fF, -3.21 ps), more than 10 %; on the plain netlists its worst error is -33.1 % (rise_transition at the lower grid point, 122.5 ps and 1.747 fF, -8.1 ps)
miss:arc:clkbuf_8/A_X/ss  clkbuf_8/A_X at ss on the extracted netlists misses the kit's Liberty by -19.7 % (rise_transition at the upper grid point, 223.6 ps and 7.925 fF, -11.4 ps), more than 10 %; on the plain netlists its worst error is -42.6 % (rise_transition at the lower grid point, 79.37 ps and 1.991 fF, -18.2 ps)
miss:arc:clkbuf_8/A_X/ff  clkbuf_8/A_X at ff on the extracted netlists misses the kit's Liberty by +16.7 % (fall_transition at the lower grid point, 122.5 ps and 1.825 fF, +2.89 ps), more than 10 %; on the plain netlists its worst error is -22.7 % (rise_transition at the lower grid point, 122.5 ps and 1.825 fF, -4.45 ps)
miss:arc:inv_4/A_Y/ss  inv_4/A_Y at ss on the extracted netlists misses the kit's Liberty by -23.6 % (cell_fall at the upper grid point, 223.6 ps and 6.726 fF, -24.6 ps), more than 10 %; on the plain netlists its worst error is -34.3 % (cell_fall at the lower grid point, 79.37 ps and 1.834 fF, -16.9 ps)
miss:arc:inv_4/A_Y/ff  inv_4/A_Y at ff on the extracted netlists misses the kit's Liberty by +1980.4 % (cell_fall at the upper grid point, 282.3 ps and 5.683 fF, +13.3 ps), more than 10 %; on the plain netlists its worst error is +1159.1 % (cell_fall at the upper grid point, 282.3 ps and 5.683 fF, +7.8 ps)
miss:arc:buf_16/A_X/tt  buf_16/A_X at tt on the extracted netlists misses the kit's Liberty by -43.1 % (fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -58 ps), more than 10 %; on the plain netlists its worst error is -47.0 % (fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -63.2 ps)
miss:arc:buf_16/A_X/ss  buf_16/A_X at ss on the extracted netlists misses the kit's Liberty by -43.9 % (fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -90.9 ps), more than 10 %; on the plain netlists its worst error is -48.4 % (fall_transition at the lower grid point, 28.17 ps and 50 fF, -36.2 ps)
miss:arc:buf_16/A_X/ff  buf_16/A_X at ff on the extracted netlists misses the kit's Liberty by -46.5 % (fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -49.7 ps), more than 10 %; on the plain netlists its worst error is -50.6 % (fall_transition at the upper grid point, 79.37 ps and 232.1 fF, -54 ps)
```

## Pin capacitance

Each pin is ramped up and down by a voltage source at the slew given, the other pins tied as on the path, and its capacitance is the charge that the source delivers over an edge's span divided by the swing. The hd cells' outputs carry 5 fF, the gpiov2 PAD 5 pF, and dfxtp_1's clock is held low. Each span is the ramp and 1 ns (hd) or 20 ns (gpiov2), and the current over its last tenth, kept up over the whole span, must add under 2 % to the charge. Liberty's figure is the pin's rise_capacitance or fall_capacitance, or its capacitance where it gives no edge of its own.

| pin | corner | netlists | slew (ps) | edge | Liberty (fF) | ngspice (fF) | error (%) |
|---|---|---|---|---|---|---|---|
| clkbuf_8/A | tt | plain | 150 | rise | 4.157 | 3.4168 | -17.8 |
| clkbuf_8/A | tt | plain | 150 | fall | 3.677 | 3.4162 | -7.1 |
| inv_4/A | tt | plain | 150 | rise | 9.408 | 8.2156 | -12.7 |
| inv_4/A | tt | plain | 150 | fall | 8.6 | 8.2315 | -4.3 |
| dfxtp_1/D | tt | plain | 150 | rise | 1.674 | 1.0918 | -34.8 |
| dfxtp_1/D | tt | plain | 150 | fall | 1.681 | 1.088 | -35.3 |
| buf_16/A | tt | plain | 60 | rise | 14.308 | 12.337 | -13.8 |
| buf_16/A | tt | plain | 60 | fall | 12.97 | 12.335 | -4.9 |
| gpiov2/OUT | tt | plain | 100 | rise | 37.418 | 11.244 | -70.0 |
| gpiov2/OUT | tt | plain | 100 | fall | 36.167 | 11.231 | -68.9 |
| clkbuf_8/A | tt | extracted | 150 | rise | 4.157 | 4.2447 | +2.1 |
| clkbuf_8/A | tt | extracted | 150 | fall | 3.677 | 4.246 | +15.5 |
| inv_4/A | tt | extracted | 150 | rise | 9.408 | 9.5878 | +1.9 |
| inv_4/A | tt | extracted | 150 | fall | 8.6 | 9.5984 | +11.6 |
| dfxtp_1/D | tt | extracted | 150 | rise | 1.674 | 1.8282 | +9.2 |
| dfxtp_1/D | tt | extracted | 150 | fall | 1.681 | 1.829 | +8.8 |
| buf_16/A | tt | extracted | 60 | rise | 14.308 | 14.395 | +0.6 |
| buf_16/A | tt | extracted | 60 | fall | 12.97 | 14.39 | +11.0 |
| gpiov2/OUT | tt | extracted | 100 | rise | 37.418 | 46.412 | +24.0 |
| gpiov2/OUT | tt | extracted | 100 | fall | 36.167 | 45.988 | +27.2 |
| clkbuf_8/A | ss | plain | 150 | rise | 4.151 | 3.333 | -19.7 |
| clkbuf_8/A | ss | plain | 150 | fall | 3.72 | 3.3326 | -10.4 |
| inv_4/A | ss | plain | 150 | rise | 9.306 | 8.0121 | -13.9 |
| inv_4/A | ss | plain | 150 | fall | 8.64 | 7.9986 | -7.4 |
| dfxtp_1/D | ss | plain | 150 | rise | 1.536 | 1.0448 | -32.0 |
| dfxtp_1/D | ss | plain | 150 | fall | 1.62 | 1.0441 | -35.6 |
| buf_16/A | ss | plain | 60 | rise | 13.919 | 12.032 | -13.6 |
| buf_16/A | ss | plain | 60 | fall | 12.708 | 12.026 | -5.4 |
| gpiov2/OUT | ss | plain | 100 | rise | 37.125 | 10.912 | -70.6 |
| gpiov2/OUT | ss | plain | 100 | fall | 35.95 | 10.915 | -69.6 |
| clkbuf_8/A | ss | extracted | 150 | rise | 4.151 | 4.1627 | +0.3 |
| clkbuf_8/A | ss | extracted | 150 | fall | 3.72 | 4.1632 | +11.9 |
| inv_4/A | ss | extracted | 150 | rise | 9.306 | 9.3888 | +0.9 |
| inv_4/A | ss | extracted | 150 | fall | 8.64 | 9.3762 | +8.5 |
| dfxtp_1/D | ss | extracted | 150 | rise | 1.536 | 1.7847 | +16.2 |
| dfxtp_1/D | ss | extracted | 150 | fall | 1.62 | 1.7822 | +10.0 |
| buf_16/A | ss | extracted | 60 | rise | 13.919 | 14.085 | +1.2 |
| buf_16/A | ss | extracted | 60 | fall | 12.708 | 14.081 | +10.8 |
| gpiov2/OUT | ss | extracted | 100 | rise | 37.125 | 46.214 | +24.5 |
| gpiov2/OUT | ss | extracted | 100 | fall | 35.95 | 45.63 | +26.9 |
| clkbuf_8/A | ff | plain | 150 | rise | 4.19 | 3.4756 | -17.0 |
| clkbuf_8/A | ff | plain | 150 | fall | 3.724 | 3.4773 | -6.6 |
| inv_4/A | ff | plain | 150 | rise | 9.449 | 8.378 | -11.3 |
| inv_4/A | ff | plain | 150 | fall | 8.624 | 8.3818 | -2.8 |
| dfxtp_1/D | ff | plain | 150 | rise | 1.748 | 1.1291 | -35.4 |
| dfxtp_1/D | ff | plain | 150 | fall | 1.783 | 1.1252 | -36.9 |
| buf_16/A | ff | plain | 60 | rise | 14.391 | 12.577 | -12.6 |
| buf_16/A | ff | plain | 60 | fall | 13.047 | 12.573 | -3.6 |
| gpiov2/OUT | ff | plain | 100 | rise | 37.416 | 11.447 | -69.4 |
| gpiov2/OUT | ff | plain | 100 | fall | 36.384 | 11.485 | -68.4 |
| clkbuf_8/A | ff | extracted | 150 | rise | 4.19 | 4.3075 | +2.8 |
| clkbuf_8/A | ff | extracted | 150 | fall | 3.724 | 4.3096 | +15.7 |
| inv_4/A | ff | extracted | 150 | rise | 9.449 | 9.7481 | +3.2 |
| inv_4/A | ff | extracted | 150 | fall | 8.624 | 9.7572 | +13.1 |
| dfxtp_1/D | ff | extracted | 150 | rise | 1.748 | 1.8691 | +6.9 |
| dfxtp_1/D | ff | extracted | 150 | fall | 1.783 | 1.8671 | +4.7 |
| buf_16/A | ff | extracted | 60 | rise | 14.391 | 14.615 | +1.6 |
| buf_16/A | ff | extracted | 60 | fall | 13.047 | 14.63 | +12.1 |
| gpiov2/OUT | ff | extracted | 100 | run failed |  |  |  |

## Run times

Seconds per run on one core, the operating point included, from the smallest to the largest of the runs in each row.

| runs | corner | netlists | count | seconds |
|---|---|---|---|---|
| gpiov2/PAD_IN | tt | plain | 3 | 99 to 177 |
| gpiov2/OUT_PAD | tt | plain | 3 | 118 to 159 |
| clkbuf_8/A_X | tt | plain | 3 | 10 to 12 |
| inv_4/A_Y | tt | plain | 3 | 11 to 13 |
| buf_16/A_X | tt | plain | 3 | 12 to 13 |
| gpiov2/PAD_IN | tt | extracted | 3 | 149 to 3625 |
| gpiov2/OUT_PAD | tt | extracted | 3 | 181 to 263 |
| clkbuf_8/A_X | tt | extracted | 3 | 8 to 12 |
| inv_4/A_Y | tt | extracted | 3 | 9 to 12 |
| buf_16/A_X | tt | extracted | 3 | 11 to 12 |
| gpiov2/PAD_IN | ss | plain | 3 | 96 to 150 |
| gpiov2/OUT_PAD | ss | plain | 3 | 202 to 261 |
| clkbuf_8/A_X | ss | plain | 3 | 9 to 11 |
| inv_4/A_Y | ss | plain | 3 | 10 to 11 |
| buf_16/A_X | ss | plain | 3 | 7 to 11 |
| gpiov2/PAD_IN | ss | extracted | 3 | 147 to 3631 |
| gpiov2/OUT_PAD | ss | extracted | 3 | 253 to 375 |
| clkbuf_8/A_X | ss | extracted | 3 | 12 to 12 |
| inv_4/A_Y | ss | extracted | 3 | 11 to 12 |
| buf_16/A_X | ss | extracted | 3 | 9 to 11 |
| gpiov2/PAD_IN | ff | plain | 3 | 140 to 258 |
| gpiov2/OUT_PAD | ff | plain | 3 | 132 to 175 |
| clkbuf_8/A_X | ff | plain | 3 | 11 to 12 |
| inv_4/A_Y | ff | plain | 3 | 9 to 10 |
| buf_16/A_X | ff | plain | 3 | 10 to 11 |
| gpiov2/PAD_IN | ff | extracted | 3 | 224 to 3630 |
| gpiov2/OUT_PAD | ff | extracted | 3 | 210 to 255 |
| clkbuf_8/A_X | ff | extracted | 3 | 11 to 12 |
| inv_4/A_Y | ff | extracted | 3 | 10 to 11 |
| buf_16/A_X | ff | extracted | 3 | 11 to 12 |
| clkbuf_8/A capacitance | tt | plain | 1 | 11 |
| inv_4/A capacitance | tt | plain | 1 | 10 |
| dfxtp_1/D capacitance | tt | plain | 1 | 9 |
| buf_16/A capacitance | tt | plain | 1 | 11 |
| gpiov2/OUT capacitance | tt | plain | 1 | 135 |
| clkbuf_8/A capacitance | tt | extracted | 1 | 11 |
| inv_4/A capacitance | tt | extracted | 1 | 12 |
| dfxtp_1/D capacitance | tt | extracted | 1 | 8 |
| buf_16/A capacitance | tt | extracted | 1 | 11 |
| gpiov2/OUT capacitance | tt | extracted | 1 | 219 |
| clkbuf_8/A capacitance | ss | plain | 1 | 8 |
| inv_4/A capacitance | ss | plain | 1 | 8 |
| dfxtp_1/D capacitance | ss | plain | 1 | 10 |
| buf_16/A capacitance | ss | plain | 1 | 11 |
| gpiov2/OUT capacitance | ss | plain | 1 | 175 |
| clkbuf_8/A capacitance | ss | extracted | 1 | 11 |
| inv_4/A capacitance | ss | extracted | 1 | 9 |
| dfxtp_1/D capacitance | ss | extracted | 1 | 10 |
| buf_16/A capacitance | ss | extracted | 1 | 8 |
| gpiov2/OUT capacitance | ss | extracted | 1 | 247 |
| clkbuf_8/A capacitance | ff | plain | 1 | 11 |
| inv_4/A capacitance | ff | plain | 1 | 10 |
| dfxtp_1/D capacitance | ff | plain | 1 | 10 |
| buf_16/A capacitance | ff | plain | 1 | 11 |
| gpiov2/OUT capacitance | ff | plain | 1 | 196 |
| clkbuf_8/A capacitance | ff | extracted | 1 | 11 |
| inv_4/A capacitance | ff | extracted | 1 | 12 |
| dfxtp_1/D capacitance | ff | extracted | 1 | 10 |
| buf_16/A capacitance | ff | extracted | 1 | 11 |
| gpiov2/OUT capacitance | ff | extracted | 1 | 252 |

## Failed runs

- gpiov2/PAD_IN tt extracted lower grid: ngspice timed out after 3600 s, run folder build/cell_arcs/extracted/tt/gpiov2_pad_in/lower_grid
- gpiov2/PAD_IN ss extracted lower grid: ngspice timed out after 3600 s, run folder build/cell_arcs/extracted/ss/gpiov2_pad_in/lower_grid
- gpiov2/PAD_IN ff extracted lower grid: ngspice timed out after 3600 s, run folder build/cell_arcs/extracted/ff/gpiov2_pad_in/lower_grid
- gpiov2/OUT ff extracted capacitance: ArcError: run folder /work/main/build/cell_arcs/extracted/ff/pin_gpiov2_out: the current into gpiov2/OUT has not died down by the end of the rise edge's span (2.62e-15 C still to come against 9.33e-14 C, allowed 2 %)

## Not run

- Corners other than tt, ss, ff.
- Arcs of other pins and cells, and the gpiov2's other modes and `when` states.
- Constraint, power and three-state tables.
- The capacitance of PAD itself in the netlists, which the PAD loads above take to be Liberty's.
