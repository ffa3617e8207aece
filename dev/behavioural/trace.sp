.subckt trace near0 near1 near2 far0 far1 far2
R0_0 near0 m0_0 1
L0_0 m0_0 c0_1 0.3n
C0_0 c0_1 0 0.12p
R0_1 c0_1 m0_1 1
L0_1 m0_1 c0_2 0.3n
C0_1 c0_2 0 0.12p
R0_2 c0_2 m0_2 1
L0_2 m0_2 c0_3 0.3n
C0_2 c0_3 0 0.12p
R0_3 c0_3 m0_3 1
L0_3 m0_3 c0_4 0.3n
C0_3 c0_4 0 0.12p
R0_4 c0_4 m0_4 1
L0_4 m0_4 c0_5 0.3n
C0_4 c0_5 0 0.12p
R0_5 c0_5 m0_5 1
L0_5 m0_5 c0_6 0.3n
C0_5 c0_6 0 0.12p
R0_6 c0_6 m0_6 1
L0_6 m0_6 c0_7 0.3n
C0_6 c0_7 0 0.12p
R0_7 c0_7 m0_7 1
L0_7 m0_7 c0_8 0.3n
C0_7 c0_8 0 0.12p
R0_8 c0_8 m0_8 1
L0_8 m0_8 c0_9 0.3n
C0_8 c0_9 0 0.12p
R0_9 c0_9 m0_9 1
L0_9 m0_9 c0_10 0.3n
C0_9 c0_10 0 0.12p
R0_10 c0_10 m0_10 1
L0_10 m0_10 c0_11 0.3n
C0_10 c0_11 0 0.12p
R0_11 c0_11 m0_11 1
L0_11 m0_11 c0_12 0.3n
C0_11 c0_12 0 0.12p
R0_12 c0_12 m0_12 1
L0_12 m0_12 c0_13 0.3n
C0_12 c0_13 0 0.12p
R0_13 c0_13 m0_13 1
L0_13 m0_13 c0_14 0.3n
C0_13 c0_14 0 0.12p
R0_14 c0_14 m0_14 1
L0_14 m0_14 c0_15 0.3n
C0_14 c0_15 0 0.12p
R0_15 c0_15 m0_15 1
L0_15 m0_15 c0_16 0.3n
C0_15 c0_16 0 0.12p
R0_16 c0_16 m0_16 1
L0_16 m0_16 c0_17 0.3n
C0_16 c0_17 0 0.12p
R0_17 c0_17 m0_17 1
L0_17 m0_17 c0_18 0.3n
C0_17 c0_18 0 0.12p
R0_18 c0_18 m0_18 1
L0_18 m0_18 c0_19 0.3n
C0_18 c0_19 0 0.12p
R0_19 c0_19 m0_19 1
L0_19 m0_19 c0_20 0.3n
C0_19 c0_20 0 0.12p
R0_20 c0_20 m0_20 1
L0_20 m0_20 c0_21 0.3n
C0_20 c0_21 0 0.12p
R0_21 c0_21 m0_21 1
L0_21 m0_21 c0_22 0.3n
C0_21 c0_22 0 0.12p
R0_22 c0_22 m0_22 1
L0_22 m0_22 c0_23 0.3n
C0_22 c0_23 0 0.12p
R0_23 c0_23 m0_23 1
L0_23 m0_23 c0_24 0.3n
C0_23 c0_24 0 0.12p
R0_24 c0_24 m0_24 1
L0_24 m0_24 c0_25 0.3n
C0_24 c0_25 0 0.12p
R0_25 c0_25 m0_25 1
L0_25 m0_25 c0_26 0.3n
C0_25 c0_26 0 0.12p
R0_26 c0_26 m0_26 1
L0_26 m0_26 c0_27 0.3n
C0_26 c0_27 0 0.12p
R0_27 c0_27 m0_27 1
L0_27 m0_27 c0_28 0.3n
C0_27 c0_28 0 0.12p
R0_28 c0_28 m0_28 1
L0_28 m0_28 c0_29 0.3n
C0_28 c0_29 0 0.12p
R0_29 c0_29 m0_29 1
L0_29 m0_29 far0 0.3n
C0_29 far0 0 0.12p
R1_0 near1 m1_0 1
L1_0 m1_0 c1_1 0.3n
C1_0 c1_1 0 0.12p
R1_1 c1_1 m1_1 1
L1_1 m1_1 c1_2 0.3n
C1_1 c1_2 0 0.12p
R1_2 c1_2 m1_2 1
L1_2 m1_2 c1_3 0.3n
C1_2 c1_3 0 0.12p
R1_3 c1_3 m1_3 1
L1_3 m1_3 c1_4 0.3n
C1_3 c1_4 0 0.12p
R1_4 c1_4 m1_4 1
L1_4 m1_4 c1_5 0.3n
C1_4 c1_5 0 0.12p
R1_5 c1_5 m1_5 1
L1_5 m1_5 c1_6 0.3n
C1_5 c1_6 0 0.12p
R1_6 c1_6 m1_6 1
L1_6 m1_6 c1_7 0.3n
C1_6 c1_7 0 0.12p
R1_7 c1_7 m1_7 1
L1_7 m1_7 c1_8 0.3n
C1_7 c1_8 0 0.12p
R1_8 c1_8 m1_8 1
L1_8 m1_8 c1_9 0.3n
C1_8 c1_9 0 0.12p
R1_9 c1_9 m1_9 1
L1_9 m1_9 c1_10 0.3n
C1_9 c1_10 0 0.12p
R1_10 c1_10 m1_10 1
L1_10 m1_10 c1_11 0.3n
C1_10 c1_11 0 0.12p
R1_11 c1_11 m1_11 1
L1_11 m1_11 c1_12 0.3n
C1_11 c1_12 0 0.12p
R1_12 c1_12 m1_12 1
L1_12 m1_12 c1_13 0.3n
C1_12 c1_13 0 0.12p
R1_13 c1_13 m1_13 1
L1_13 m1_13 c1_14 0.3n
C1_13 c1_14 0 0.12p
R1_14 c1_14 m1_14 1
L1_14 m1_14 c1_15 0.3n
C1_14 c1_15 0 0.12p
R1_15 c1_15 m1_15 1
L1_15 m1_15 c1_16 0.3n
C1_15 c1_16 0 0.12p
R1_16 c1_16 m1_16 1
L1_16 m1_16 c1_17 0.3n
C1_16 c1_17 0 0.12p
R1_17 c1_17 m1_17 1
L1_17 m1_17 c1_18 0.3n
C1_17 c1_18 0 0.12p
R1_18 c1_18 m1_18 1
L1_18 m1_18 c1_19 0.3n
C1_18 c1_19 0 0.12p
R1_19 c1_19 m1_19 1
L1_19 m1_19 c1_20 0.3n
C1_19 c1_20 0 0.12p
R1_20 c1_20 m1_20 1
L1_20 m1_20 c1_21 0.3n
C1_20 c1_21 0 0.12p
R1_21 c1_21 m1_21 1
L1_21 m1_21 c1_22 0.3n
C1_21 c1_22 0 0.12p
R1_22 c1_22 m1_22 1
L1_22 m1_22 c1_23 0.3n
C1_22 c1_23 0 0.12p
R1_23 c1_23 m1_23 1
L1_23 m1_23 c1_24 0.3n
C1_23 c1_24 0 0.12p
R1_24 c1_24 m1_24 1
L1_24 m1_24 c1_25 0.3n
C1_24 c1_25 0 0.12p
R1_25 c1_25 m1_25 1
L1_25 m1_25 c1_26 0.3n
C1_25 c1_26 0 0.12p
R1_26 c1_26 m1_26 1
L1_26 m1_26 c1_27 0.3n
C1_26 c1_27 0 0.12p
R1_27 c1_27 m1_27 1
L1_27 m1_27 c1_28 0.3n
C1_27 c1_28 0 0.12p
R1_28 c1_28 m1_28 1
L1_28 m1_28 c1_29 0.3n
C1_28 c1_29 0 0.12p
R1_29 c1_29 m1_29 1
L1_29 m1_29 far1 0.3n
C1_29 far1 0 0.12p
R2_0 near2 m2_0 1
L2_0 m2_0 c2_1 0.3n
C2_0 c2_1 0 0.12p
R2_1 c2_1 m2_1 1
L2_1 m2_1 c2_2 0.3n
C2_1 c2_2 0 0.12p
R2_2 c2_2 m2_2 1
L2_2 m2_2 c2_3 0.3n
C2_2 c2_3 0 0.12p
R2_3 c2_3 m2_3 1
L2_3 m2_3 c2_4 0.3n
C2_3 c2_4 0 0.12p
R2_4 c2_4 m2_4 1
L2_4 m2_4 c2_5 0.3n
C2_4 c2_5 0 0.12p
R2_5 c2_5 m2_5 1
L2_5 m2_5 c2_6 0.3n
C2_5 c2_6 0 0.12p
R2_6 c2_6 m2_6 1
L2_6 m2_6 c2_7 0.3n
C2_6 c2_7 0 0.12p
R2_7 c2_7 m2_7 1
L2_7 m2_7 c2_8 0.3n
C2_7 c2_8 0 0.12p
R2_8 c2_8 m2_8 1
L2_8 m2_8 c2_9 0.3n
C2_8 c2_9 0 0.12p
R2_9 c2_9 m2_9 1
L2_9 m2_9 c2_10 0.3n
C2_9 c2_10 0 0.12p
R2_10 c2_10 m2_10 1
L2_10 m2_10 c2_11 0.3n
C2_10 c2_11 0 0.12p
R2_11 c2_11 m2_11 1
L2_11 m2_11 c2_12 0.3n
C2_11 c2_12 0 0.12p
R2_12 c2_12 m2_12 1
L2_12 m2_12 c2_13 0.3n
C2_12 c2_13 0 0.12p
R2_13 c2_13 m2_13 1
L2_13 m2_13 c2_14 0.3n
C2_13 c2_14 0 0.12p
R2_14 c2_14 m2_14 1
L2_14 m2_14 c2_15 0.3n
C2_14 c2_15 0 0.12p
R2_15 c2_15 m2_15 1
L2_15 m2_15 c2_16 0.3n
C2_15 c2_16 0 0.12p
R2_16 c2_16 m2_16 1
L2_16 m2_16 c2_17 0.3n
C2_16 c2_17 0 0.12p
R2_17 c2_17 m2_17 1
L2_17 m2_17 c2_18 0.3n
C2_17 c2_18 0 0.12p
R2_18 c2_18 m2_18 1
L2_18 m2_18 c2_19 0.3n
C2_18 c2_19 0 0.12p
R2_19 c2_19 m2_19 1
L2_19 m2_19 c2_20 0.3n
C2_19 c2_20 0 0.12p
R2_20 c2_20 m2_20 1
L2_20 m2_20 c2_21 0.3n
C2_20 c2_21 0 0.12p
R2_21 c2_21 m2_21 1
L2_21 m2_21 c2_22 0.3n
C2_21 c2_22 0 0.12p
R2_22 c2_22 m2_22 1
L2_22 m2_22 c2_23 0.3n
C2_22 c2_23 0 0.12p
R2_23 c2_23 m2_23 1
L2_23 m2_23 c2_24 0.3n
C2_23 c2_24 0 0.12p
R2_24 c2_24 m2_24 1
L2_24 m2_24 c2_25 0.3n
C2_24 c2_25 0 0.12p
R2_25 c2_25 m2_25 1
L2_25 m2_25 c2_26 0.3n
C2_25 c2_26 0 0.12p
R2_26 c2_26 m2_26 1
L2_26 m2_26 c2_27 0.3n
C2_26 c2_27 0 0.12p
R2_27 c2_27 m2_27 1
L2_27 m2_27 c2_28 0.3n
C2_27 c2_28 0 0.12p
R2_28 c2_28 m2_28 1
L2_28 m2_28 c2_29 0.3n
C2_28 c2_29 0 0.12p
R2_29 c2_29 m2_29 1
L2_29 m2_29 far2 0.3n
C2_29 far2 0 0.12p
.ends
