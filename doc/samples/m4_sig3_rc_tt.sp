* FERN RC-limit model of case m4_sig3: R_DC per segment and the extracted capacitance, nothing inductive
* case       m4_sig3
* model      rc
* corner     tt (sky130A, 25 C, resistor setting nom)
* frequency  none (R_DC at the corner)
* sigma_si   10000 S/m
* h_si       300 um
* wef        none (RC limit, no inductance)
* level      none (RC limit, no inductance)
* C          1.1719403e-13 F from Magic, split over segment nodes as pi sections
* fern       0.1.0, commit 3876cc8
.subckt m4_sig3_rc_tt sig0_0 sig0_10 sig1_0 sig1_10 sig2_0 sig2_10
* line sig0
R0 sig0_0 sig0_1 2.31854307769
R1 sig0_1 sig0_2 2.31854307769
R2 sig0_2 sig0_3 2.31854307769
R3 sig0_3 sig0_4 2.31854307769
R4 sig0_4 sig0_5 2.31854307769
R5 sig0_5 sig0_6 2.31854307769
R6 sig0_6 sig0_7 2.31854307769
R7 sig0_7 sig0_8 2.31854307769
R8 sig0_8 sig0_9 2.31854307769
R9 sig0_9 sig0_10 2.31854307769
* line sig1
R10 sig1_0 sig1_1 2.31854307769
R11 sig1_1 sig1_2 2.31854307769
R12 sig1_2 sig1_3 2.31854307769
R13 sig1_3 sig1_4 2.31854307769
R14 sig1_4 sig1_5 2.31854307769
R15 sig1_5 sig1_6 2.31854307769
R16 sig1_6 sig1_7 2.31854307769
R17 sig1_7 sig1_8 2.31854307769
R18 sig1_8 sig1_9 2.31854307769
R19 sig1_9 sig1_10 2.31854307769
* line sig2
R20 sig2_0 sig2_1 2.31854307769
R21 sig2_1 sig2_2 2.31854307769
R22 sig2_2 sig2_3 2.31854307769
R23 sig2_3 sig2_4 2.31854307769
R24 sig2_4 sig2_5 2.31854307769
R25 sig2_5 sig2_6 2.31854307769
R26 sig2_6 sig2_7 2.31854307769
R27 sig2_7 sig2_8 2.31854307769
R28 sig2_8 sig2_9 2.31854307769
R29 sig2_9 sig2_10 2.31854307769
* capacitance at segment nodes, to ground and between lines
C0 sig0_0 0 1.22856e-15
C1 sig0_1 0 2.45712e-15
C2 sig0_2 0 2.45712e-15
C3 sig0_3 0 2.45712e-15
C4 sig0_4 0 2.45712e-15
C5 sig0_5 0 2.45712e-15
C6 sig0_6 0 2.45712e-15
C7 sig0_7 0 2.45712e-15
C8 sig0_8 0 2.45712e-15
C9 sig0_9 0 2.45712e-15
C10 sig0_10 0 1.22856e-15
C11 sig1_0 0 4.089515e-16
C12 sig1_1 0 8.17903e-16
C13 sig1_2 0 8.17903e-16
C14 sig1_3 0 8.17903e-16
C15 sig1_4 0 8.17903e-16
C16 sig1_5 0 8.17903e-16
C17 sig1_6 0 8.17903e-16
C18 sig1_7 0 8.17903e-16
C19 sig1_8 0 8.17903e-16
C20 sig1_9 0 8.17903e-16
C21 sig1_10 0 4.089515e-16
C22 sig2_0 0 1.22856e-15
C23 sig2_1 0 2.45712e-15
C24 sig2_2 0 2.45712e-15
C25 sig2_3 0 2.45712e-15
C26 sig2_4 0 2.45712e-15
C27 sig2_5 0 2.45712e-15
C28 sig2_6 0 2.45712e-15
C29 sig2_7 0 2.45712e-15
C30 sig2_8 0 2.45712e-15
C31 sig2_9 0 2.45712e-15
C32 sig2_10 0 1.22856e-15
C33 sig0_0 sig1_0 1.496815e-15
C34 sig0_1 sig1_1 2.99363e-15
C35 sig0_2 sig1_2 2.99363e-15
C36 sig0_3 sig1_3 2.99363e-15
C37 sig0_4 sig1_4 2.99363e-15
C38 sig0_5 sig1_5 2.99363e-15
C39 sig0_6 sig1_6 2.99363e-15
C40 sig0_7 sig1_7 2.99363e-15
C41 sig0_8 sig1_8 2.99363e-15
C42 sig0_9 sig1_9 2.99363e-15
C43 sig0_10 sig1_10 1.496815e-15
C44 sig1_0 sig2_0 1.496815e-15
C45 sig1_1 sig2_1 2.99363e-15
C46 sig1_2 sig2_2 2.99363e-15
C47 sig1_3 sig2_3 2.99363e-15
C48 sig1_4 sig2_4 2.99363e-15
C49 sig1_5 sig2_5 2.99363e-15
C50 sig1_6 sig2_6 2.99363e-15
C51 sig1_7 sig2_7 2.99363e-15
C52 sig1_8 sig2_8 2.99363e-15
C53 sig1_9 sig2_9 2.99363e-15
C54 sig1_10 sig2_10 1.496815e-15
.ends m4_sig3_rc_tt
