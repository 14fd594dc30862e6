*SPEF "IEEE 1481-1998"
*DESIGN "m4_sig3_in_clk"
*DATE "none"
*VENDOR "FERN"
*PROGRAM "fern"
*VERSION "0.1.0, commit 3876cc8"
*DESIGN_FLOW "MISSING_NETS" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// case m4_sig3, path kind in_clk, signal lines sig0, sig1, sig2
// corner tt (sky130A, 25 C, resistor setting nom), R_DC per segment, capacitance from Magic split over segment nodes
// coupling to a power bus is written as ground capacitance, because a bus is no net of the harness

*D_NET sig0 54.5075
*CONN
*I driver_sig0:IN O *D sky130_fd_io__top_gpiov2
*I load_sig0:A I
*CAP
1 driver_sig0:IN 1.22856
2 sig0:1 2.45712
3 sig0:2 2.45712
4 sig0:3 2.45712
5 sig0:4 2.45712
6 sig0:5 2.45712
7 sig0:6 2.45712
8 sig0:7 2.45712
9 sig0:8 2.45712
10 sig0:9 2.45712
11 load_sig0:A 1.22856
12 driver_sig0:IN driver_sig1:IN 1.496815
13 sig0:1 sig1:1 2.99363
14 sig0:2 sig1:2 2.99363
15 sig0:3 sig1:3 2.99363
16 sig0:4 sig1:4 2.99363
17 sig0:5 sig1:5 2.99363
18 sig0:6 sig1:6 2.99363
19 sig0:7 sig1:7 2.99363
20 sig0:8 sig1:8 2.99363
21 sig0:9 sig1:9 2.99363
22 load_sig0:A load_sig1:A 1.496815
*RES
1 driver_sig0:IN sig0:1 2.31854308
2 sig0:1 sig0:2 2.31854308
3 sig0:2 sig0:3 2.31854308
4 sig0:3 sig0:4 2.31854308
5 sig0:4 sig0:5 2.31854308
6 sig0:5 sig0:6 2.31854308
7 sig0:6 sig0:7 2.31854308
8 sig0:7 sig0:8 2.31854308
9 sig0:8 sig0:9 2.31854308
10 sig0:9 load_sig0:A 2.31854308
*END

*D_NET sig1 68.05163
*CONN
*I driver_sig1:IN O *D sky130_fd_io__top_gpiov2
*I load_sig1:A I
*CAP
1 driver_sig1:IN 0.4089515
2 sig1:1 0.817903
3 sig1:2 0.817903
4 sig1:3 0.817903
5 sig1:4 0.817903
6 sig1:5 0.817903
7 sig1:6 0.817903
8 sig1:7 0.817903
9 sig1:8 0.817903
10 sig1:9 0.817903
11 load_sig1:A 0.4089515
12 driver_sig1:IN driver_sig0:IN 1.496815
13 sig1:1 sig0:1 2.99363
14 sig1:2 sig0:2 2.99363
15 sig1:3 sig0:3 2.99363
16 sig1:4 sig0:4 2.99363
17 sig1:5 sig0:5 2.99363
18 sig1:6 sig0:6 2.99363
19 sig1:7 sig0:7 2.99363
20 sig1:8 sig0:8 2.99363
21 sig1:9 sig0:9 2.99363
22 load_sig1:A load_sig0:A 1.496815
23 driver_sig1:IN driver_sig2:IN 1.496815
24 sig1:1 sig2:1 2.99363
25 sig1:2 sig2:2 2.99363
26 sig1:3 sig2:3 2.99363
27 sig1:4 sig2:4 2.99363
28 sig1:5 sig2:5 2.99363
29 sig1:6 sig2:6 2.99363
30 sig1:7 sig2:7 2.99363
31 sig1:8 sig2:8 2.99363
32 sig1:9 sig2:9 2.99363
33 load_sig1:A load_sig2:A 1.496815
*RES
1 driver_sig1:IN sig1:1 2.31854308
2 sig1:1 sig1:2 2.31854308
3 sig1:2 sig1:3 2.31854308
4 sig1:3 sig1:4 2.31854308
5 sig1:4 sig1:5 2.31854308
6 sig1:5 sig1:6 2.31854308
7 sig1:6 sig1:7 2.31854308
8 sig1:7 sig1:8 2.31854308
9 sig1:8 sig1:9 2.31854308
10 sig1:9 load_sig1:A 2.31854308
*END

*D_NET sig2 54.5075
*CONN
*I driver_sig2:IN O *D sky130_fd_io__top_gpiov2
*I load_sig2:A I
*CAP
1 driver_sig2:IN 1.22856
2 sig2:1 2.45712
3 sig2:2 2.45712
4 sig2:3 2.45712
5 sig2:4 2.45712
6 sig2:5 2.45712
7 sig2:6 2.45712
8 sig2:7 2.45712
9 sig2:8 2.45712
10 sig2:9 2.45712
11 load_sig2:A 1.22856
12 driver_sig2:IN driver_sig1:IN 1.496815
13 sig2:1 sig1:1 2.99363
14 sig2:2 sig1:2 2.99363
15 sig2:3 sig1:3 2.99363
16 sig2:4 sig1:4 2.99363
17 sig2:5 sig1:5 2.99363
18 sig2:6 sig1:6 2.99363
19 sig2:7 sig1:7 2.99363
20 sig2:8 sig1:8 2.99363
21 sig2:9 sig1:9 2.99363
22 load_sig2:A load_sig1:A 1.496815
*RES
1 driver_sig2:IN sig2:1 2.31854308
2 sig2:1 sig2:2 2.31854308
3 sig2:2 sig2:3 2.31854308
4 sig2:3 sig2:4 2.31854308
5 sig2:4 sig2:5 2.31854308
6 sig2:5 sig2:6 2.31854308
7 sig2:6 sig2:7 2.31854308
8 sig2:7 sig2:8 2.31854308
9 sig2:8 sig2:9 2.31854308
10 sig2:9 load_sig2:A 2.31854308
*END
