* knotrow_array: 16 columns; column c takes wd when c is even and wdb when odd, so cell (r, c) is written wd ^ c[0].
.subckt knotrow_array wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd wdb saen sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv vss
XCOL0 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_0 vddv vss knotrow_column
XCOL1 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_1 vddv vss knotrow_column
XCOL2 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_2 vddv vss knotrow_column
XCOL3 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_3 vddv vss knotrow_column
XCOL4 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_4 vddv vss knotrow_column
XCOL5 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_5 vddv vss knotrow_column
XCOL6 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_6 vddv vss knotrow_column
XCOL7 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_7 vddv vss knotrow_column
XCOL8 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_8 vddv vss knotrow_column
XCOL9 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_9 vddv vss knotrow_column
XCOL10 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_10 vddv vss knotrow_column
XCOL11 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_11 vddv vss knotrow_column
XCOL12 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_12 vddv vss knotrow_column
XCOL13 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_13 vddv vss knotrow_column
XCOL14 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_14 vddv vss knotrow_column
XCOL15 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_15 vddv vss knotrow_column
* estimated wordline wire: 16 columns x 1.9 um of Metal1/Metal3 at about 0.2 fF/um
CW_WL0 wl_0 vss 6f
CW_WL1 wl_1 vss 6f
CW_WL2 wl_2 vss 6f
CW_WL3 wl_3 vss 6f
CW_WL4 wl_4 vss 6f
CW_WL5 wl_5 vss 6f
CW_WL6 wl_6 vss 6f
CW_WL7 wl_7 vss 6f
CW_WL8 wl_8 vss 6f
CW_WL9 wl_9 vss 6f
CW_WL10 wl_10 vss 6f
CW_WL11 wl_11 vss 6f
CW_WL12 wl_12 vss 6f
CW_WL13 wl_13 vss 6f
CW_WL14 wl_14 vss 6f
CW_WL15 wl_15 vss 6f
.ends knotrow_array
